* replica_column: ref and tbl with replica read stacks
.subckt replica_column rwl_replica pre_n test_ref0 test_ref1 ref tbl vdd vss

* precharge
* ref carries sixteen times rbl, so it gets sixteen copies and recovers as fast
xpre_ref0 pre_n ref vdd precharge
xpre_ref1 pre_n ref vdd precharge
xpre_ref2 pre_n ref vdd precharge
xpre_ref3 pre_n ref vdd precharge
xpre_ref4 pre_n ref vdd precharge
xpre_ref5 pre_n ref vdd precharge
xpre_ref6 pre_n ref vdd precharge
xpre_ref7 pre_n ref vdd precharge
xpre_ref8 pre_n ref vdd precharge
xpre_ref9 pre_n ref vdd precharge
xpre_ref10 pre_n ref vdd precharge
xpre_ref11 pre_n ref vdd precharge
xpre_ref12 pre_n ref vdd precharge
xpre_ref13 pre_n ref vdd precharge
xpre_ref14 pre_n ref vdd precharge
xpre_ref15 pre_n ref vdd precharge
xpre_tbl pre_n tbl vdd precharge

* stack enables, minimum-size static gates
xt0b_p t0b test_ref0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0b_n t0b test_ref0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1b_p t1b test_ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1b_n t1b test_ref1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* en_b = test_ref1 | !test_ref0
xenb_pa en_b t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_pb en_b test_ref0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_na en_b t1b enb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xenb_nb enb_s test_ref0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42

* en_c = test_ref1
xenc_p en_c t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenc_n en_c t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* en_d = test_ref1 & test_ref0
xnd_pa end_n test_ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_pb end_n test_ref0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_na end_n test_ref1 end_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xnd_nb end_s test_ref0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xend_p en_d end_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xend_n en_d end_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ref read stacks, the bitcell's read port exactly
* 00 turns on 8 of 16, half of rbl's rate. 01, 10 and 11 turn on 2, 10 and 13.
* always on, two stacks
xref_rw0 ref rwl_replica ref_m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en0 ref_m0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw1 ref rwl_replica ref_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en1 ref_m1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
* en_b, six stacks
xref_rw2 ref rwl_replica ref_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en2 ref_m2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw3 ref rwl_replica ref_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en3 ref_m3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw4 ref rwl_replica ref_m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en4 ref_m4 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw5 ref rwl_replica ref_m5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en5 ref_m5 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw6 ref rwl_replica ref_m6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en6 ref_m6 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw7 ref rwl_replica ref_m7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en7 ref_m7 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
* en_c, two stacks
xref_rw8 ref rwl_replica ref_m8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en8 ref_m8 en_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw9 ref rwl_replica ref_m9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en9 ref_m9 en_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
* en_d, three stacks
xref_rw10 ref rwl_replica ref_m10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en10 ref_m10 en_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw11 ref rwl_replica ref_m11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en11 ref_m11 en_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw12 ref rwl_replica ref_m12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en12 ref_m12 en_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
* dummy read ports, never selected
xref_rw13 ref vss ref_m13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en13 ref_m13 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw14 ref vss ref_m14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en14 ref_m14 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xref_rw15 ref vss ref_m15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xref_en15 ref_m15 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42

* ref load
* The MIM plate brings ref to about sixteen times rbl once the sixteen latch gates of
* the macro hang on it. rbl is sixteen read ports, its own precharge, one latch and the
* 90 um line of the drawn column (about 16 fF extracted). A 9.6 um square plate, sized
* for a 40 um line, left ref near eleven times rbl on the extracted pair, and a 0 read
* only 99 mV under ref at ff. The wire of ref and tbl is added where the schematic is
* instanced, or comes from extraction.
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=9.6 l=15

* tbl, one stack always on and one on en_b, so sae comes later under 01
* A leaky 1 cell first has to empty its read node, which the long rwl device
* charges when rwl rises, so it needs the extra time to move rbl before sae.
xtbl_rw0 tbl rwl_replica tbl_m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en0 tbl_m0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw1 tbl rwl_replica tbl_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en1 tbl_m1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
* dummy read ports
xtbl_rw2 tbl vss tbl_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en2 tbl_m2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw3 tbl vss tbl_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en3 tbl_m3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw4 tbl vss tbl_m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en4 tbl_m4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw5 tbl vss tbl_m5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en5 tbl_m5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw6 tbl vss tbl_m6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en6 tbl_m6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw7 tbl vss tbl_m7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en7 tbl_m7 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw8 tbl vss tbl_m8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en8 tbl_m8 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw9 tbl vss tbl_m9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en9 tbl_m9 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw10 tbl vss tbl_m10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en10 tbl_m10 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw11 tbl vss tbl_m11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en11 tbl_m11 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw12 tbl vss tbl_m12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en12 tbl_m12 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw13 tbl vss tbl_m13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en13 tbl_m13 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw14 tbl vss tbl_m14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en14 tbl_m14 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xtbl_rw15 tbl vss tbl_m15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xtbl_en15 tbl_m15 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
.ends replica_column
