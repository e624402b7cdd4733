* sense_latch: StrongARM comparator, NOR hold latch and dout buffer
.subckt sense_latch inp inn sae dout vdd vss

* tail
* 3.0/0.15 so that the tail does not starve the pair at ss 1.5 V
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, two fingers a side, drawn ABBA on two strips
* Junctions as drawn: each finger owns an end drain and shares its tail contact.
* 2 x 2.5/0.35 a side, 4.8 mV of pair sigma from the kit's threshold term. gm/ID is
* only 1.5 to 2.5 /V at the sae common mode (nfet_01v8.csv, VGS 1.3 to 1.6 V), so the
* threshold term dominates, and L above 0.3 keeps the kit's short-channel factor down.
xinp1 fp inp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.7125 as=0.35 pd=5.57 ps=2.78
xinp2 fp inp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.7125 as=0.35 pd=5.57 ps=2.78
xinn1 fn inn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.7125 as=0.35 pd=5.57 ps=2.78
xinn2 fn inn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.7125 as=0.35 pd=5.57 ps=2.78

* regeneration
* LVT PMOS at 1.5/0.35, the shortest LVT bin. With regular VT, Vtn + |Vtp| is about
* 1.5 V at ss cold, and on sub-mV inputs s_n and r_n stalled near 0.6 V for over 4 ns.
* The NMOS stay regular VT at 3.0/0.5. At ff, 2.0/0.3 (regular or LVT) added 6 mV
* to the input, and 3.0/0.5 adds 4 mV.
xnp s_n r_n fp vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnn r_n s_n fn vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpp s_n r_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpn r_n s_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset
* 0.6/0.3, because minimum-size devices, with their large mismatch, turned off
* unevenly and added 2.5 mV at ff
xrsp s_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrsn r_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrfp fp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrfn fn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78

* isolation inverters
* These start from the same state every cycle, so s_n and r_n see a load that
* does not depend on the last result. A NAND latch on s_n and r_n gave 27 mV of hysteresis.
xsetp set s_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetn set s_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstp rst r_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn rst r_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold latch, NOR pair, series PMOS doubled
xqpa qa rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xqpb q qb qa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xqna q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqnb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbpa qba set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xqbpb qb q qba vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xqbna qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbnb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dout buffer
* 2.0/1.0 gives a 0.17 ns 20-80 % rise into 20 fF at ss 1.5 V
xbufp dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn dout qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_latch
