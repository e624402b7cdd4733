* control: input registers, decode-done, read and write phases, sae
.subckt control clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ test_ref0 test_ref1 test_wa tbl aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10
+ dq11 dq12 dq13 dq14 dq15 test_ref_q0 test_ref_q1 test_wa_q ren wen pre_n sae fill wbl_en vdd vss

* clock tree
xclk1 clk vss vss vdd vdd clk_mid sky130_fd_sc_hd__clkbuf_2  $ light load on the pin
xclk2 clk_mid vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_16  $ 26 register clocks and 150 um of wire
cw_clk_buf clk_buf vss 30f

* address registers
xra0 clk_buf a0 vss vss vdd vdd aq0 sky130_fd_sc_hd__dfxtp_2  $ complement inverter, two predecode gates, 40 um
xra1 clk_buf a1 vss vss vdd vdd aq1 sky130_fd_sc_hd__dfxtp_2  $ as xra0
xra2 clk_buf a2 vss vss vdd vdd aq2 sky130_fd_sc_hd__dfxtp_2  $ as xra0
xra3 clk_buf a3 vss vss vdd vdd aq3 sky130_fd_sc_hd__dfxtp_2  $ as xra0
cw_aq0 aq0 vss 8f
cw_aq1 aq1 vss 8f
cw_aq2 aq2 vss 8f
cw_aq3 aq3 vss 8f

* access registers
xrce clk_buf ce vss vss vdd vdd ce_q sky130_fd_sc_hd__dfxtp_1
xrwe clk_buf we vss vss vdd vdd we_q sky130_fd_sc_hd__dfxtp_1
xread we_q ce_q vss vss vdd vdd read_q sky130_fd_sc_hd__and2b_1
xwrite ce_q we_q vss vss vdd vdd write_q sky130_fd_sc_hd__and2_1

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

* test registers
xrtr0 clk_buf test_ref0 vss vss vdd vdd test_ref_q0 sky130_fd_sc_hd__dfxtp_1
xrtr1 clk_buf test_ref1 vss vss vdd vdd test_ref_q1 sky130_fd_sc_hd__dfxtp_1
xrtwa clk_buf test_wa vss vss vdd vdd test_wa_q sky130_fd_sc_hd__dfxtp_1

* decode-done register
* Reset is taken from clk_mid, so it clears in the low phase and is released
* ahead of clk_buf. The clock comes one buffer after clk_buf, so the release
* leads the edge that sets it by two buffer delays (recovery).
xdclk clk_buf vss vss vdd vdd clk_done sky130_fd_sc_hd__clkbuf_1
xdone clk_done vdd clk_mid vss vss vdd vdd done sky130_fd_sc_hd__dfrtp_1

* predecode copy
xpdp1 done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the decoder's predecode NAND
xpdp2 done_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off, kept for the NAND's output load
xpdn1 done_b done pds vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3  $ done on the upper input, as the later address bit
xpdn2 pds vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58  $ as xpdn1
xpip sel_done done_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the predecode line driver
xpin sel_done done_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xpip
cw_sel_done sel_done vss 8f

* row path copy
* The selects of a predecode line feed four row drivers, so three idle ones load
* sel_done beside the one that passes it on as go.
xgo sel_done vdd vdd vss vss vdd go go_wwl vss vdd vss row_driver
xgoload1 sel_done vss vss vss vss vdd go_rwl1 go_wwl1 vss vdd vss row_driver
xgoload2 sel_done vss vss vss vss vdd go_rwl2 go_wwl2 vss vdd vss row_driver
xgoload3 sel_done vss vss vss vss vdd go_rwl3 go_wwl3 vss vdd vss row_driver

* read phase
* ren is cut as soon as sae fires. pre_n follows the read phase alone, so the
* bitlines stay released until the clock falls.
xrph go read_q vss vss vdd vdd read_phase sky130_fd_sc_hd__and2_1
xpre read_phase vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_8  $ 18 precharge gates and 105 um
xrenl sae go read_q vss vss vdd vdd ren_raw sky130_fd_sc_hd__and3b_1
xren ren_raw vss vss vdd vdd ren sky130_fd_sc_hd__buf_8  $ 17 row driver inputs and 40 um
cw_ren ren vss 8f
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
xfill go write_q vss vss vdd vdd fill_raw sky130_fd_sc_hd__and2_1
xfillb fill_raw vss vss vdd vdd fill sky130_fd_sc_hd__buf_4  $ sixteen write drivers and 105 um
cw_fill fill vss 21f

* data step
* wen is held for the chain after fill falls, then it falls on its own.
* dlygate4sd3 is about twice as slow at sf as at ss, and clkdlybuf4s50 is not,
* so the chain mixes the two to stay near 3 ns at ss and 4 ns at sf.
xdly1 fill_raw vss vss vdd vdd fill_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2 fill_dly1 vss vss vdd vdd fill_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xdly3 fill_dly2 vss vss vdd vdd fill_dly3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly4 fill_dly3 vss vss vdd vdd fill_late sky130_fd_sc_hd__clkdlybuf4s50_1
xwenl fill_raw fill_late vss vss vdd vdd wen_raw sky130_fd_sc_hd__or2_1
xwen wen_raw vss vss vdd vdd wen sky130_fd_sc_hd__buf_8  $ 18 row driver inputs and 40 um
cw_wen wen vss 8f

* wbl_en hold
* A copy of the row's wwl path into sixteen cells' access gates tells us when
* the real wwl is down, and wbl_en is held until then.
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
xwcell15 vss vdd wwl_replica vss wrep_vga vdd vss bitcell
cw_wwl_replica wwl_replica vss 22.8f
xwhold wwl_replica vss vss vdd vdd wwl_replica_late sky130_fd_sc_hd__dlygate4sd1_1  $ margin for a fast write driver threshold
xwbll wen_raw wwl_replica_late vss vss vdd vdd wbl_en_raw sky130_fd_sc_hd__or2_1
xwbl wbl_en_raw vss vss vdd vdd wbl_en sky130_fd_sc_hd__buf_4  $ sixteen write drivers and 105 um
cw_wbl_en wbl_en vss 21f
.ends control
