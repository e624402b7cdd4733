* wa_bias: test-mode level for the write-assist gates (wal)
.subckt wa_bias test_wa wal vdd vss

* enable inverter
xip test_wa_b test_wa vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load, low leakage
xin test_wa_b test_wa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load

* clamp in normal use
xcl wal test_wa_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds wal at vss against the kick of an assist gate

* vwa follower
* wal is lifted by a copy of the cell's access device, so vwa follows what sets a
* write 1. It sits near the assist's threshold at ss, where a nominal cell barely
* beats a grounded vga, and well above it at every other corner.
xfo vdd test_wa wal vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the access device
xsk wal test_wa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, 6 to 11 uA puts vwa at 0.67 V at ss
.ends
