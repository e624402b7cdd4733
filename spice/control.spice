* control: predecode, input latches and registers, read and write phases, sae
.subckt control clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ test_ref0 test_ref1 test_wa tbl sel_low0 sel_low1 sel_low2 sel_low3 sel_high0 sel_high1 sel_high2 sel_high3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 test_ref_q0 test_ref_q1 test_wa_q ren wen pre_n sae fill wbl_en vdd vss

* clock tree
* The read enable and the input latches sit on their own branch straight from
* the pin, so the wordlines are not held up by the data registers' buffer.
xclkf clk vss vss vdd vdd clk_fast sky130_fd_sc_hd__clkbuf_8  $ read gates, write_go and the latch gate, 30 um
cw_clk_fast clk_fast vss 6f
xclk1 clk vss vss vdd vdd clk_mid sky130_fd_sc_hd__clkbuf_2  $ light load on the pin
xclk2 clk_mid vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_8  $ sixteen data registers, 100 um
cw_clk_buf clk_buf vss 20f

* predecode, ahead of the latches
* The address is decoded in the low phase and held from the rising edge, so only
* the read gate and the row gate stand between the clock and a wordline.
xpl0 a0 a1 vss vss vdd vdd sel_low0_d sky130_fd_sc_hd__nor2_1
xpl1 a1 a0 vss vss vdd vdd sel_low1_d sky130_fd_sc_hd__and2b_1
xpl2 a0 a1 vss vss vdd vdd sel_low2_d sky130_fd_sc_hd__and2b_1
xpl3 a0 a1 vss vss vdd vdd sel_low3_d sky130_fd_sc_hd__and2_1
xph0 a2 a3 vss vss vdd vdd sel_high0_d sky130_fd_sc_hd__nor2_1
xph1 a3 a2 vss vss vdd vdd sel_high1_d sky130_fd_sc_hd__and2b_1
xph2 a2 a3 vss vss vdd vdd sel_high2_d sky130_fd_sc_hd__and2b_1
xph3 a2 a3 vss vss vdd vdd sel_high3_d sky130_fd_sc_hd__and2_1

* input latches
* Transparent in the low phase, and held from the rising edge until a write has
* ended, because a write runs on past the falling edge.
xhold clk_fast wbl_en_raw vss vss vdd vdd hold sky130_fd_sc_hd__or2_4  $ twelve latch gates and 40 um
cw_hold hold vss 8f
xlslow0 sel_low0_d hold vss vss vdd vdd sel_low0 sky130_fd_sc_hd__dlxtn_4  $ eight row gates and 40 um
xlslow1 sel_low1_d hold vss vss vdd vdd sel_low1 sky130_fd_sc_hd__dlxtn_4
xlslow2 sel_low2_d hold vss vss vdd vdd sel_low2 sky130_fd_sc_hd__dlxtn_4
xlslow3 sel_low3_d hold vss vss vdd vdd sel_low3 sky130_fd_sc_hd__dlxtn_4
xlshigh0 sel_high0_d hold vss vss vdd vdd sel_high0 sky130_fd_sc_hd__dlxtn_4
xlshigh1 sel_high1_d hold vss vss vdd vdd sel_high1 sky130_fd_sc_hd__dlxtn_4
xlshigh2 sel_high2_d hold vss vss vdd vdd sel_high2 sky130_fd_sc_hd__dlxtn_4
xlshigh3 sel_high3_d hold vss vss vdd vdd sel_high3 sky130_fd_sc_hd__dlxtn_4
xread we ce vss vss vdd vdd read_d sky130_fd_sc_hd__and2b_1
xlread read_d hold vss vss vdd vdd read_l sky130_fd_sc_hd__dlxtn_1
xltr0 test_ref0 hold vss vss vdd vdd test_ref_q0 sky130_fd_sc_hd__dlxtn_1
xltr1 test_ref1 hold vss vss vdd vdd test_ref_q1 sky130_fd_sc_hd__dlxtn_1
xltwa test_wa hold vss vss vdd vdd test_wa_q sky130_fd_sc_hd__dlxtn_1

* write register
xwrite ce we vss vss vdd vdd write_d sky130_fd_sc_hd__and2_1
xrwrite clk_fast write_d write_reset_b vss vss vdd vdd write_go sky130_fd_sc_hd__dfrtp_1

* data registers
xrd0 clk_buf d0 vss vss vdd vdd dq0 sky130_fd_sc_hd__dfxtp_1
xrd1 clk_buf d1 vss vss vdd vdd dq1 sky130_fd_sc_hd__dfxtp_1
xrd2 clk_buf d2 vss vss vdd vdd dq2 sky130_fd_sc_hd__dfxtp_1
xrd3 clk_buf d3 vss vss vdd vdd dq3 sky130_fd_sc_hd__dfxtp_1
xrd4 clk_buf d4 vss vss vdd vdd dq4 sky130_fd_sc_hd__dfxtp_1
xrd5 clk_buf d5 vss vss vdd vdd dq5 sky130_fd_sc_hd__dfxtp_1
xrd6 clk_buf d6 vss vss vdd vdd dq6 sky130_fd_sc_hd__dfxtp_1
xrd7 clk_buf d7 vss vss vdd vdd dq7 sky130_fd_sc_hd__dfxtp_1
xrd8 clk_buf d8 vss vss vdd vdd dq8 sky130_fd_sc_hd__dfxtp_1
xrd9 clk_buf d9 vss vss vdd vdd dq9 sky130_fd_sc_hd__dfxtp_1
xrd10 clk_buf d10 vss vss vdd vdd dq10 sky130_fd_sc_hd__dfxtp_1
xrd11 clk_buf d11 vss vss vdd vdd dq11 sky130_fd_sc_hd__dfxtp_1
xrd12 clk_buf d12 vss vss vdd vdd dq12 sky130_fd_sc_hd__dfxtp_1
xrd13 clk_buf d13 vss vss vdd vdd dq13 sky130_fd_sc_hd__dfxtp_1
xrd14 clk_buf d14 vss vss vdd vdd dq14 sky130_fd_sc_hd__dfxtp_1
xrd15 clk_buf d15 vss vss vdd vdd dq15 sky130_fd_sc_hd__dfxtp_1

* falling edge
xclkn clk vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_1

* read phase
* The clock gates the read wordline, and ren is cut as soon as sae fires.
* pre_n is released for the whole high phase of a read, until the clock falls.
xren clk_fast read_l sae_mid vss vss vdd vdd ren sky130_fd_sc_hd__and3_4  $ 17 row gates and 40 um
cw_ren ren vss 8f
xpre clk_fast read_l vss vss vdd vdd pre_n sky130_fd_sc_hd__and2_4  $ 18 precharge gates and 105 um
cw_pre_n pre_n vss 21f

* sense enable
* The first stage is our own, with a strong PMOS, so it trips near vdd/2 at
* every corner (0.71 V at ss, where inv_2 trips at 0.63 V) and rises quickly.
xsaep sae_b tbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast rise into inv_6
xsaen sae_b tbl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak, lifts the trip point
xsae2 sae_b vss vss vdd vdd sae_mid sky130_fd_sc_hd__inv_6  $ fanout of three per stage
xsae3 sae_mid vss vss vdd vdd sae sky130_fd_sc_hd__inv_16  $ sixteen latch tails and 105 um, 110 fF
cw_sae sae vss 21f

* write phase
xwen write_go vss vss vdd vdd wen sky130_fd_sc_hd__buf_8  $ 18 row gates and 40 um
cw_wen wen vss 8f

* fill step
* The fill ends at the falling edge in normal use. With test_wa set it ends a fixed
* chain after the write starts, so the screen does not move with the tester's clock.
* Each half of the chain is cleared by write_go, so it is empty before the next write.
xtfs write_go test_wa_q vss vss vdd vdd test_fill0 sky130_fd_sc_hd__and2_1  $ idle in normal use
xtf1 test_fill0 vss vss vdd vdd test_fill1 sky130_fd_sc_hd__clkdlybuf4s50_1  $ 1.3 ns a cell at ss, 0.4 ns at ff
xtf2 test_fill1 vss vss vdd vdd test_fill2 sky130_fd_sc_hd__clkdlybuf4s50_1
xtf3 test_fill2 vss vss vdd vdd test_fill3 sky130_fd_sc_hd__clkdlybuf4s50_1
xtfa test_fill3 write_go vss vss vdd vdd test_fill_half sky130_fd_sc_hd__and2_1
xtf4 test_fill_half vss vss vdd vdd test_fill4 sky130_fd_sc_hd__clkdlybuf4s50_1
xtf5 test_fill4 vss vss vdd vdd test_fill5 sky130_fd_sc_hd__clkdlybuf4s50_1
xtfb test_fill5 write_go vss vss vdd vdd test_fill_done sky130_fd_sc_hd__and2_1
xfsel clk_n test_fill_done test_wa_q vss vss vdd vdd fill_over sky130_fd_sc_hd__mux2_1
xfill fill_over write_go vss vss vdd vdd fill_raw sky130_fd_sc_hd__and2b_1
xfillb fill_raw vss vss vdd vdd fill sky130_fd_sc_hd__buf_4  $ sixteen write drivers and 105 um
cw_fill fill vss 21f

* wwl replica
* A copy of the row's wwl path into sixteen cells' access gates tells us when
* the real wwl is down. Fifteen are plain cells holding 0, the sixteenth is the data-step replica.
xwrow vdd vdd vss wen vss vdd wrep_rwl wwl_replica wrep_vga vdd vss row_driver
xwcell0 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell1 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell2 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell3 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell4 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell5 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell6 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell7 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell8 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell9 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell10 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell11 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell12 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell13 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
xwcell14 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
cw_wwl_replica wwl_replica vss 22.8f

* data step replica
* A cell with its own write driver and its own vga is written 1 in the fill step
* and 0 in the data step, as a 0 of the real word. Once it has flipped, and a
* few buffers later for the slower cells of the word, the write ends.
xreprow vdd vdd vss wen vss vdd rep_rwl rep_wwl rep_vga vdd vss row_driver
xrepdrv vss fill wbl_en rep_wbl vdd vss write_driver
cw_rep_wbl rep_wbl vss 14f
xrepn1 rep_qb rep_q vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ the bitcell's devices
xrepp1 rep_qb rep_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrepn2 rep_q rep_qb rep_vga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrepp2 rep_q rep_qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrepa rep_q wwl_replica rep_wbl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Plain buffers keep the data step at 1.2 ns or more at ff. The kit's delay
* cells slow down far more at low supply (dlygate4sd3 took 3.7 ns and
* clkdlybuf4s50 2.8 ns at 1.2 V) and pushed the end of a write past the next edge.
xrepz rep_qb vss vss vdd vdd rep_zero sky130_fd_sc_hd__buf_1
xrepd1 rep_zero vss vss vdd vdd rep_zero1 sky130_fd_sc_hd__buf_1
xrepd2 rep_zero1 vss vss vdd vdd rep_zero2 sky130_fd_sc_hd__buf_1
xrepd3 rep_zero2 vss vss vdd vdd rep_zero3 sky130_fd_sc_hd__buf_1
xrepd4 rep_zero3 vss vss vdd vdd rep_zero4 sky130_fd_sc_hd__buf_1
xrepd5 rep_zero4 vss vss vdd vdd rep_zero_late sky130_fd_sc_hd__buf_1
* Reset only while wwl_replica is up, so the pulse ends once the write is over.
xwrst fill_over rep_zero_late wwl_replica vss vss vdd vdd write_reset_b sky130_fd_sc_hd__nand3_1

* wbl_en hold
xwhold wwl_replica vss vss vdd vdd wwl_replica_late sky130_fd_sc_hd__dlygate4sd1_1  $ margin for a fast write driver threshold
xwbll write_go wwl_replica_late vss vss vdd vdd wbl_en_raw sky130_fd_sc_hd__or2_1
xwbl wbl_en_raw vss vss vdd vdd wbl_en sky130_fd_sc_hd__buf_4  $ sixteen write drivers and 105 um
cw_wbl_en wbl_en vss 21f
.ends control
