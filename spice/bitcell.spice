* bitcell: asymmetric single-ended 8T cell (seven devices, assist in row_driver)
.subckt bitcell wbl rbl wwl rwl vga vdd vss

* inverter 1, q to qb
xn1 qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ strong LVT, trips below the weak 1 passed at ss cold
xp1 qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long and weak, so a weak 1 on q flips it

* inverter 2, qb to q
xn2 q qb vga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ source on the word's assist
xp2 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak HVT so a write 0 wins, short to finish a slow write 1

* write access
xa q wwl wbl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT passes a higher 1, wide for write speed and matching

* read stack
xr1 rs qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42  $ copied by the replica column
xr2 rbl rwl rs vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.063 pd=1.42 ps=1.14  $ long, so rbl falls near 0.4 V/ns and sae fires in time
.ends
