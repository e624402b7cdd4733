* write_driver: one column's wbl, high in the fill step, din in the data step
.subckt write_driver din fill wbl_en wbl vdd vss

* wbl_b = not(wbl_en and (fill or din))
xpe wbl_b wbl_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load
xpf wbl_b fill pm vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58  $ two in series
xpd pm din vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3  $ two in series
xnf wbl_b fill nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3  $ either of fill or din
xnd wbl_b din nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3  $ either of fill or din
xne nm wbl_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58  $ in series with the pair

* wbl driver
xdp wbl wbl_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fills wbl and q of a 0 cell in the fill step
xdn wbl wbl_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sinks the cell current of a write 0 near vss
.ends
