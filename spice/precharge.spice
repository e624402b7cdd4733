* precharge: bitline pull-up to vdd while pre_n is low
.subckt precharge pre_n bl vdd

* 1.0/0.15 restores rbl from 0 V to within 10 mV of vdd in 0.83 ns at ss 1.5 V
xpull bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends precharge
