* wa_bias: test-mode level for the write-assist gates (wal)
.subckt wa_bias test_wa wal vdd vss

* enable inverter
xip test_wa_b test_wa vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load, low leakage
xin test_wa_b test_wa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load

* clamp in normal use
xcl wal test_wa_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds wal at vss against the kick of an assist gate

* vwa divider
xld wal test_wa_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, sets a few uA
xdi wal wal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, tracks the assist threshold
.ends
