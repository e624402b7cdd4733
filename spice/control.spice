* control: predecode, input latches and registers, read and write phases, sae
.subckt control clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ test_ref0 test_ref1 test_wa tbl sel_low0 sel_low1 sel_low2 sel_low3 sel_high0 sel_high1 sel_high2 sel_high3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 test_ref_q0 test_ref_q1 test_wa_q ren wen pre_n sae fill wbl_en vdd vss

* clock gate
* ce is taken by the gate's own latch, so the capture clock rises only in an
* access cycle, and with ce low no register or latch behind it moves.
xcen ce vss vss vdd vdd ce_en sky130_fd_sc_hd__buf_2  $ 26 entry gates and the clock gate
cw_ce_en ce_en vss 20f
xcg clk ce_en vss vss vdd vdd cap sky130_fd_sc_hd__dlclkp_4  $ the read gates and the capture buffer, kept light for the read
cw_cap cap vss 6f
xcb cap vss vss vdd vdd cap_buf sky130_fd_sc_hd__clkbuf_8  $ 30 capture clocks and 100 um
cw_cap_buf cap_buf vss 20f

* entry gates
* Every input is held at 0 while ce is low, so a busy bus toggles nothing inside.
* A delay cell behind each gate matches the capture clock's own delay through
* the clock gate and its buffer, which keeps the hold at the pins short. The
* data registers sample later than the latches close, so the data pins take the
* longer cell (their hold was 0.02 ns at ff with the shorter one).
xgd0 d0 ce_en vss vss vdd vdd d0_e sky130_fd_sc_hd__and2_1
xyd0 d0_e vss vss vdd vdd d0_g sky130_fd_sc_hd__dlygate4sd2_1
xgd1 d1 ce_en vss vss vdd vdd d1_e sky130_fd_sc_hd__and2_1
xyd1 d1_e vss vss vdd vdd d1_g sky130_fd_sc_hd__dlygate4sd2_1
xgd2 d2 ce_en vss vss vdd vdd d2_e sky130_fd_sc_hd__and2_1
xyd2 d2_e vss vss vdd vdd d2_g sky130_fd_sc_hd__dlygate4sd2_1
xgd3 d3 ce_en vss vss vdd vdd d3_e sky130_fd_sc_hd__and2_1
xyd3 d3_e vss vss vdd vdd d3_g sky130_fd_sc_hd__dlygate4sd2_1
xgd4 d4 ce_en vss vss vdd vdd d4_e sky130_fd_sc_hd__and2_1
xyd4 d4_e vss vss vdd vdd d4_g sky130_fd_sc_hd__dlygate4sd2_1
xgd5 d5 ce_en vss vss vdd vdd d5_e sky130_fd_sc_hd__and2_1
xyd5 d5_e vss vss vdd vdd d5_g sky130_fd_sc_hd__dlygate4sd2_1
xgd6 d6 ce_en vss vss vdd vdd d6_e sky130_fd_sc_hd__and2_1
xyd6 d6_e vss vss vdd vdd d6_g sky130_fd_sc_hd__dlygate4sd2_1
xgd7 d7 ce_en vss vss vdd vdd d7_e sky130_fd_sc_hd__and2_1
xyd7 d7_e vss vss vdd vdd d7_g sky130_fd_sc_hd__dlygate4sd2_1
xgd8 d8 ce_en vss vss vdd vdd d8_e sky130_fd_sc_hd__and2_1
xyd8 d8_e vss vss vdd vdd d8_g sky130_fd_sc_hd__dlygate4sd2_1
xgd9 d9 ce_en vss vss vdd vdd d9_e sky130_fd_sc_hd__and2_1
xyd9 d9_e vss vss vdd vdd d9_g sky130_fd_sc_hd__dlygate4sd2_1
xgd10 d10 ce_en vss vss vdd vdd d10_e sky130_fd_sc_hd__and2_1
xyd10 d10_e vss vss vdd vdd d10_g sky130_fd_sc_hd__dlygate4sd2_1
xgd11 d11 ce_en vss vss vdd vdd d11_e sky130_fd_sc_hd__and2_1
xyd11 d11_e vss vss vdd vdd d11_g sky130_fd_sc_hd__dlygate4sd2_1
xgd12 d12 ce_en vss vss vdd vdd d12_e sky130_fd_sc_hd__and2_1
xyd12 d12_e vss vss vdd vdd d12_g sky130_fd_sc_hd__dlygate4sd2_1
xgd13 d13 ce_en vss vss vdd vdd d13_e sky130_fd_sc_hd__and2_1
xyd13 d13_e vss vss vdd vdd d13_g sky130_fd_sc_hd__dlygate4sd2_1
xgd14 d14 ce_en vss vss vdd vdd d14_e sky130_fd_sc_hd__and2_1
xyd14 d14_e vss vss vdd vdd d14_g sky130_fd_sc_hd__dlygate4sd2_1
xgd15 d15 ce_en vss vss vdd vdd d15_e sky130_fd_sc_hd__and2_1
xyd15 d15_e vss vss vdd vdd d15_g sky130_fd_sc_hd__dlygate4sd2_1
xga0 a0 ce_en vss vss vdd vdd a0_e sky130_fd_sc_hd__and2_1
xya0 a0_e vss vss vdd vdd a0_g sky130_fd_sc_hd__dlygate4sd1_1
xga1 a1 ce_en vss vss vdd vdd a1_e sky130_fd_sc_hd__and2_1
xya1 a1_e vss vss vdd vdd a1_g sky130_fd_sc_hd__dlygate4sd1_1
xga2 a2 ce_en vss vss vdd vdd a2_e sky130_fd_sc_hd__and2_1
xya2 a2_e vss vss vdd vdd a2_g sky130_fd_sc_hd__dlygate4sd1_1
xga3 a3 ce_en vss vss vdd vdd a3_e sky130_fd_sc_hd__and2_1
xya3 a3_e vss vss vdd vdd a3_g sky130_fd_sc_hd__dlygate4sd1_1
xgwe we ce_en vss vss vdd vdd we_e sky130_fd_sc_hd__and2_1
xywe we_e vss vss vdd vdd we_g sky130_fd_sc_hd__dlygate4sd1_1
xgtr0 test_ref0 ce_en vss vss vdd vdd test_ref0_e sky130_fd_sc_hd__and2_1
xytr0 test_ref0_e vss vss vdd vdd test_ref0_g sky130_fd_sc_hd__dlygate4sd1_1
xgtr1 test_ref1 ce_en vss vss vdd vdd test_ref1_e sky130_fd_sc_hd__and2_1
xytr1 test_ref1_e vss vss vdd vdd test_ref1_g sky130_fd_sc_hd__dlygate4sd1_1
xgtwa test_wa ce_en vss vss vdd vdd test_wa_e sky130_fd_sc_hd__and2_1
xytwa test_wa_e vss vss vdd vdd test_wa_g sky130_fd_sc_hd__dlygate4sd1_1

* predecode
* The address is decoded in the low phase and taken at the edge, so only the
* read gate and the row gate stand between the clock and a wordline.
xpl0 a0_g a1_g vss vss vdd vdd sel_low0_d sky130_fd_sc_hd__nor2_1
xpl1 a1_g a0_g vss vss vdd vdd sel_low1_d sky130_fd_sc_hd__and2b_1
xpl2 a0_g a1_g vss vss vdd vdd sel_low2_d sky130_fd_sc_hd__and2b_1
xpl3 a0_g a1_g vss vss vdd vdd sel_low3_d sky130_fd_sc_hd__and2_1
xph0 a2_g a3_g vss vss vdd vdd sel_high0_d sky130_fd_sc_hd__nor2_1
xph1 a3_g a2_g vss vss vdd vdd sel_high1_d sky130_fd_sc_hd__and2b_1
xph2 a2_g a3_g vss vss vdd vdd sel_high2_d sky130_fd_sc_hd__and2b_1
xph3 a2_g a3_g vss vss vdd vdd sel_high3_d sky130_fd_sc_hd__and2_1

* capture
* Every input is taken at the rising edge of cap_buf. The latches are open while
* it is low, and the data registers and the latches close on the same net.
xclow0 sel_low0_d cap_buf vss vss vdd vdd sel_low0_c sky130_fd_sc_hd__dlxtn_1
xclow1 sel_low1_d cap_buf vss vss vdd vdd sel_low1_c sky130_fd_sc_hd__dlxtn_1
xclow2 sel_low2_d cap_buf vss vss vdd vdd sel_low2_c sky130_fd_sc_hd__dlxtn_1
xclow3 sel_low3_d cap_buf vss vss vdd vdd sel_low3_c sky130_fd_sc_hd__dlxtn_1
xchigh0 sel_high0_d cap_buf vss vss vdd vdd sel_high0_c sky130_fd_sc_hd__dlxtn_1
xchigh1 sel_high1_d cap_buf vss vss vdd vdd sel_high1_c sky130_fd_sc_hd__dlxtn_1
xchigh2 sel_high2_d cap_buf vss vss vdd vdd sel_high2_c sky130_fd_sc_hd__dlxtn_1
xchigh3 sel_high3_d cap_buf vss vss vdd vdd sel_high3_c sky130_fd_sc_hd__dlxtn_1
xcwe we_g cap_buf vss vss vdd vdd we_l sky130_fd_sc_hd__dlxtn_1
xctr0 test_ref0_g cap_buf vss vss vdd vdd test_ref_q0 sky130_fd_sc_hd__dlxtn_1
xctr1 test_ref1_g cap_buf vss vss vdd vdd test_ref_q1 sky130_fd_sc_hd__dlxtn_1
xctwa test_wa_g cap_buf vss vss vdd vdd test_wa_c sky130_fd_sc_hd__dlxtn_1
xrd0 cap_buf d0_g vss vss vdd vdd dq0 sky130_fd_sc_hd__dfxtp_1
xrd1 cap_buf d1_g vss vss vdd vdd dq1 sky130_fd_sc_hd__dfxtp_1
xrd2 cap_buf d2_g vss vss vdd vdd dq2 sky130_fd_sc_hd__dfxtp_1
xrd3 cap_buf d3_g vss vss vdd vdd dq3 sky130_fd_sc_hd__dfxtp_1
xrd4 cap_buf d4_g vss vss vdd vdd dq4 sky130_fd_sc_hd__dfxtp_1
xrd5 cap_buf d5_g vss vss vdd vdd dq5 sky130_fd_sc_hd__dfxtp_1
xrd6 cap_buf d6_g vss vss vdd vdd dq6 sky130_fd_sc_hd__dfxtp_1
xrd7 cap_buf d7_g vss vss vdd vdd dq7 sky130_fd_sc_hd__dfxtp_1
xrd8 cap_buf d8_g vss vss vdd vdd dq8 sky130_fd_sc_hd__dfxtp_1
xrd9 cap_buf d9_g vss vss vdd vdd dq9 sky130_fd_sc_hd__dfxtp_1
xrd10 cap_buf d10_g vss vss vdd vdd dq10 sky130_fd_sc_hd__dfxtp_1
xrd11 cap_buf d11_g vss vss vdd vdd dq11 sky130_fd_sc_hd__dfxtp_1
xrd12 cap_buf d12_g vss vss vdd vdd dq12 sky130_fd_sc_hd__dfxtp_1
xrd13 cap_buf d13_g vss vss vdd vdd dq13 sky130_fd_sc_hd__dfxtp_1
xrd14 cap_buf d14_g vss vss vdd vdd dq14 sky130_fd_sc_hd__dfxtp_1
xrd15 cap_buf d15_g vss vss vdd vdd dq15 sky130_fd_sc_hd__dfxtp_1

* write hold
* A write runs on into the low phase, while the capture latches take the next
* access. These latches keep the written row until the write is over. A write
* still running at the next edge only delays that access, which the capture
* latches and registers have already taken.
xhlow0 sel_low0_c busy vss vss vdd vdd sel_low0 sky130_fd_sc_hd__dlxtn_4  $ eight row gates and 40 um
xhlow1 sel_low1_c busy vss vss vdd vdd sel_low1 sky130_fd_sc_hd__dlxtn_4
xhlow2 sel_low2_c busy vss vss vdd vdd sel_low2 sky130_fd_sc_hd__dlxtn_4
xhlow3 sel_low3_c busy vss vss vdd vdd sel_low3 sky130_fd_sc_hd__dlxtn_4
xhhigh0 sel_high0_c busy vss vss vdd vdd sel_high0 sky130_fd_sc_hd__dlxtn_4
xhhigh1 sel_high1_c busy vss vss vdd vdd sel_high1 sky130_fd_sc_hd__dlxtn_4
xhhigh2 sel_high2_c busy vss vss vdd vdd sel_high2 sky130_fd_sc_hd__dlxtn_4
xhhigh3 sel_high3_c busy vss vss vdd vdd sel_high3 sky130_fd_sc_hd__dlxtn_4
xhtwa test_wa_c busy vss vss vdd vdd test_wa_q sky130_fd_sc_hd__dlxtn_1

* read phase
* The gated clock starts the read, and ren is cut as soon as sae fires. pre_n is
* released for the whole high phase of a read, until the clock falls.
xread we_l busy vss vss vdd vdd read_c sky130_fd_sc_hd__nor2_1
xren cap read_c sae_mid vss vss vdd vdd ren sky130_fd_sc_hd__and3_4  $ 17 row gates and 40 um
cw_ren ren vss 8f
xpre cap read_c vss vss vdd vdd pre_n sky130_fd_sc_hd__and2_4  $ 18 precharge gates and 105 um
cw_pre_n pre_n vss 21f

* write register
* It takes the captured we a gate after the edge, so read and write are decided
* from the one copy in xcwe. A write still running at the edge (write_overrun,
* taken at the edge) holds the clock back until its row is released, so the
* next write starts on its own row. A write that starts and ends within one
* high phase must not clock the register again, which is why the hold-off is
* taken at the edge and not followed.
xgoh wwl_replica_late cap_buf vss vss vdd vdd write_overrun sky130_fd_sc_hd__dlxtn_1
xgon write_overrun wwl_replica_late vss vss vdd vdd write_free sky130_fd_sc_hd__nand2_1
xgo cap_buf write_free vss vss vdd vdd write_clock sky130_fd_sc_hd__and2_1
xrwrite write_clock we_l write_reset_b vss vss vdd vdd write_go sky130_fd_sc_hd__dfrtp_4  $ eight gates, on the write's path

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

* fill timer
* The fill step ends an RC time after the write starts, so it does not follow
* the clock's duty. The row asks for 6 ns at every corner, and ss must still end
* the write well before the next edge, which a chain of gates (3 to 1 from ss to
* ff) cannot do. The capacitor is an NMOS gate: its capacitance falls at ss where
* the poly resistor rises, and the timer spreads 1.3 to 1 where a MIM gave 2.2 to 1.
xftb write_go vss vss vdd vdd fill_drive sky130_fd_sc_hd__buf_1
xftr fill_drive fill_rc vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 100 kohm
xftc vss fill_rc vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ about 150 fF above threshold
xftn fill_rc write_go_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the timer after a write
xfti write_go vss vss vdd vdd write_go_b sky130_fd_sc_hd__inv_1
xftd fill_rc vss vss vdd vdd fill_time sky130_fd_sc_hd__buf_1  $ trips near half supply

* test fill
* With test_wa set the fill ends a fixed chain after the write starts, which the
* screen of doc/test_mode.md was set on. Each half of the chain is cleared by
* write_go, so it is empty before the next write.
xtfs write_go test_wa_q vss vss vdd vdd test_fill0 sky130_fd_sc_hd__and2_1  $ idle in normal use
xtf1 test_fill0 vss vss vdd vdd test_fill1 sky130_fd_sc_hd__clkdlybuf4s50_1  $ 1.3 ns a cell at ss, 0.4 ns at ff
xtf2 test_fill1 vss vss vdd vdd test_fill2 sky130_fd_sc_hd__clkdlybuf4s50_1
xtf3 test_fill2 vss vss vdd vdd test_fill3 sky130_fd_sc_hd__clkdlybuf4s50_1
xtfa test_fill3 write_go vss vss vdd vdd test_fill_half sky130_fd_sc_hd__and2_1
xtf4 test_fill_half vss vss vdd vdd test_fill4 sky130_fd_sc_hd__clkdlybuf4s50_1
xtf5 test_fill4 vss vss vdd vdd test_fill5 sky130_fd_sc_hd__clkdlybuf4s50_1
xtfb test_fill5 write_go vss vss vdd vdd test_fill_done sky130_fd_sc_hd__and2_1
xfsel fill_time test_fill_done test_wa_q vss vss vdd vdd fill_over sky130_fd_sc_hd__mux2_1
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
xwhold wwl_replica vss vss vdd vdd wwl_replica_late sky130_fd_sc_hd__buf_1  $ margin for a fast write driver threshold
xwbll write_go wwl_replica_late vss vss vdd vdd busy sky130_fd_sc_hd__or2_4  $ nine hold latch gates, the read gate and wbl_en
xwbl busy vss vss vdd vdd wbl_en sky130_fd_sc_hd__buf_4  $ sixteen write drivers and 105 um
cw_wbl_en wbl_en vss 21f
.ends control
