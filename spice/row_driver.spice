* row_driver: final decode, rwl and wwl drivers, word write assist
.subckt row_driver sel_low sel_high ren wen wal vwl rwl wwl vga vdd vss

* read decode
xrp1 rwl_b sel_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one input of three, light load
xrp2 rwl_b sel_high vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xrp1
xrp3 rwl_b ren vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xrp1
xrn1 rwl_b ren rs1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3  $ latest input nearest the output
xrn2 rs1 sel_high rs2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=3.3 ps=3.3  $ three in series, 1.5 each
xrn3 rs2 sel_low vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58  $ as xrn2

* rwl driver
xrdp rwl rwl_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ sixteen 5 um read gates, about 300 fF, on the read's critical path
xrdn rwl rwl_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ falling edge matched to rising

* write decode
xwp1 wwl_b sel_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xrp1
xwp2 wwl_b sel_high vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xrp1
xwp3 wwl_b wen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xrp1
xwn1 wwl_b wen ws1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3  $ as xrn1
xwn2 ws1 sel_high ws2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=3.3 ps=3.3  $ as xrn2
xwn3 ws2 sel_low vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58  $ as xrn2

* wwl driver
* The PMOS source is vwl, not vdd, so the margin bench can underdrive the wordline.
* Its well stays on vdd, so it is never forward biased when vwl is lowered.
xwdp wwl wwl_b vwl vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ sixteen access gates and 58 um of wire
xwdn wwl wwl_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast fall ends the write before wbl drops

* assist gate
* Driven from wwl itself, so the assist turns back on only after wwl has fallen.
* The NMOS source is wal (vss, or vwa in test mode), which sets the gate level during a write.
xagp ag wwl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one assist gate
xagn ag wwl wal vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ must win against xagp when wwl is underdriven

* write assist device
xwa vga ag vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sixteen inverter-2 pull-downs share it
.ends
