# Test mode

The test mode lets a production tester find cells that still pass a normal read or write but have little to spare. Two pins do it. test_ref[1:0] changes how fast ref falls during a read, so the latches compare rbl with a higher or lower threshold. test_wa keeps the written word's write-assist device on during the fill step of a write, so a write 1 gets harder. Both pins are sampled at the rising edge of clk like every other input (they pass through the control's input latches), and 00 with test_wa low is the normal mode.

## Read reference steps

During a read, ref is discharged by replica read stacks under rwl_replica. ref carries sixteen times the load of rbl, so one stack moves ref at 1/16 of the rate at which a 0 cell moves rbl. The code turns on a number of stacks and so sets ref's rate as a fraction of a 0 cell's:

| test_ref | Stacks on | ref rate | sae | Catches | Must read wrong |
|---|---|---|---|---|---|
| 00 | 8 | 0.5 | normal | normal read | |
| 01 | 2 | 0.125 | late, tbl at half rate | leaky 1 cells | a 1 cell whose read stack passes 0.4375 I0 reads 0 |
| 10 | 10 | 0.625 | normal | slow 0 cells | a 0 cell with a read current of 0.5625 I0 reads 1 |
| 11 | 13 | 0.8125 | normal | slower 0 cells | a 0 cell with a read current of 0.71875 I0 reads 1 |

I0 is the read current of a nominal 0 cell at the same corner and supply, taken as the DC current of its read stack with rwl and rbl at vdd (10.7 uA at tt and 1.8 V). A code above 0.5 makes ref fall faster, so a 0 cell must pull rbl down faster to still read 0. A code below 0.5 keeps ref nearer vdd, so a 1 cell whose rbl sags reads 0.

The stacks are grouped by enable. Two ref stacks are always on, six are on en_b (test_ref1 or not test_ref0, so low only under 01), two on en_c (test_ref1) and three on en_d (both bits). tbl has one stack always on and one on en_b.

For 10 and 11, the stated fraction sits halfway between the code's rate and the next rate towards 0.5. For example, a 0 cell at 0.56 I0 passes the normal read and must fail under 10, and a 0 cell at 0.72 I0 passes 10 and must fail under 11. The remaining half step is left for things that move the effective threshold, mainly ref's load ratio, which follows the MIM's corner, and the latch offset. Cells between a stated fraction and the code's own rate may go either way.

Code 01 cannot work from the stack count alone. A leaky 1 cell moves rbl much less during a read than its DC current suggests. When rwl rises, the channel of the long rwl device charges the node between the two read devices, and a leaky qb device, which is nearly off, needs about a nanosecond to empty it before its current reaches rbl. Six stacks with the normal sae would let a cell at 0.4375 I0 read 1 at every corner. So 01 turns off one of tbl's two stacks as well. tbl then falls at half its rate, sae fires 0.8 to 1.7 ns later than in the other codes, and the leaky cell has the time to pull rbl below ref, which falls at only 0.125 of a 0 cell's rate. A nominal 1 loses only leakage in the longer window. The fraction 0.4375 is kept, halfway between 0.375 and 0.5, because it states the weakness and not the circuit.

## Write assist step

In a normal write, the fill step turns the word's assist device off, so vga floats and every cell goes to 1 through its access device with almost no fight from inverter 2. wa_bias is idle then, with both of its current paths off and its clamp holding wal at vss. With test_wa set, wa_bias drives wal to vwa, the assist gate sits at wal while wwl is high, and the assist device holds vga down. A cell with a slow access device then cannot pull q over inverter 1's trip point in time and keeps its 0.

test_wa must fail a cell whose write-1 margin is below 50 mV, the specification's write-1 limit. The margin is the one the write_margin bench measures (wordline underdrive with a 6 ns fill step). It must also write a good cell, and we take a cell whose access device is 3 sigma slow as the weakest good one.

The write under test_wa is a race. The sixteen cells of a word share vga, and once the others have flipped, the last cell's inverter 2 is the only current into vga. Whether that cell flips is decided by its own current against the assist. With the assist fully on, vga sits at vss, and at ss a nominal cell only just wins against a grounded vga. A bias that drives the assist hard (the earlier 1.0 V at ss) therefore failed a cell whose access threshold was 5 mV above the rest of its word. At ss vwa must leave the assist weak enough that one cell's current lifts vga, and the window is narrow. With wal held at a fixed level on the write_margin bench's word (9.5 ns fill step, ss, 2026-12-25), the access shift at which the last cell stays 0 falls from 166 mV at a vwa of 0.66 V to 61 mV at 0.68 V and 5 mV at 0.70 V. At sf the cells are much stronger. A nominal cell beats a grounded vga with 122 mV of access shift to spare, and below about 0.77 V the assist lets the 50 mV cell write. vwa must therefore be about 100 mV higher at sf than at ss. From ss to sf the NMOS devices get much stronger (an LVT 1/0.15 device passes 30 times more current at sf with 0.6 V on its gate), while the PMOS devices get weaker.

vwa comes from a copy of the access device (LVT, 1/0.15 um) with its gate and drain on test_wa and vdd, which lifts wal as a source follower, against a long NMOS (0.42/6 um) gated by test_wa, which works as a resistor to vss. vwa is the level to which an access device lifts a node against a fixed load, so it rises and falls with the strength of the access devices that the screen judges. A divider of a PMOS load and an NMOS diode moves the wrong way, because at sf its diode gets stronger and its load weaker (the earlier divider gave 1007 mV at ss and 892 mV at sf). At ss the follower runs near its own threshold, so vwa moves one to one with the follower's threshold mismatch, 14.1 mV of sigma. Eight copies against eight sinks keep vwa where one pair puts it and cut that to about 5 mV, and were tried (see the mismatch section below), but with the control that takes every input at one instant they let the 50 mV cell reach 481 mV by the end of its cycle at ss, which test_mode counts as a miss, so wa_bias keeps its single pair. The levels are below. The one-pair rows come from a DC run of wa_bias alone at each corner's supply and temperature (2026-12-25), the eight-pair vwa from the test_mode runs of 2026-12-26 (`signoff sim -j 2 signoff/sram16x16.toml test_mode --corner tt,ss,ff,sf,fs`, on the earlier control), and the eight-pair current and limit from the screen_limit bench at each corner without mismatch (`signoff sim -j 1 signoff/dev/test_mode_mismatch.toml screen_limit --corner tt,ss,ff,sf,fs`, 2026-12-26).

| Corner | ss | tt | ff | sf | fs |
|---|---|---|---|---|---|
| vwa, one pair (mV) | 673 | 1026 | 1257 | 785 | 1130 |
| vwa, eight pairs (mV) | 671 | 1026 | 1259 | 785 | 1130 |
| Current while test_wa is set, one pair (uA) | 5.8 | 9.1 | 10.6 | 7.7 | 8.6 |
| Current while test_wa is set, eight pairs (uA) | 46.0 | 73.0 | 85.0 | 61.8 | 68.5 |
| Access shift at which the last cell stays 0, eight pairs (mV) | 102.7 | 243.4 | 544.1 | 149.6 | 282.4 |
| 3 sigma slow cell / 50 mV cell (mV) | 42.3 / 144.5 | 42.3 / 634.1 | 42.3 / 937.7 | 42.3 / 294.5 | 42.3 / 702.5 |

The third row is the screen's limit on one word (the screen_limit bench, described under Testbench), with the fill and data steps that the test_mode runs measured at each corner. It must lie between the two figures of the last row, which are the offsets that the test_mode bench puts on its slow good cell and its 50 mV cell. At ss it moves by about 5 mV per mV of vwa, and an earlier bisection with a 9.5 ns fill step and no load on wal other than the written row (2026-12-25, single follower) gave 90 mV at ss, 278 mV at tt, 570 mV at ff, 151 mV at sf and 307 mV at fs.

The screen also depends on the length of the fill step, because the last cell flips slowly near its limit. At ss the access shift at which the last cell stays 0 is 3 mV with a 6 ns fill step, 40 mV at 8 ns, 84 mV at 9.3 ns and 127 mV at 11 ns (same word and bias, 2026-12-25). A normal write's fill step ends on an RC timer in the control, about 6.2 ns at ff and 9.6 ns at ss, which suits the write margins but not the screen, and it ended at the falling edge of clk in an earlier control, which would tie the screen to the tester's clock. With test_wa set, the control ends the fill step after a chain of five clkdlybuf4s50 cells from the start of the write, and each half of the chain is cleared by the write itself so that it is empty before the next one. The data step after it keeps wbl high for a 1 with the assist still partly on, so the time that decides the race is the two steps together. The test-mode fill step is 7.9 ns at ss and 7.4 ns at sf, and 2.2 to 3.0 ns at the fast and typical corners, where the window between the slow good cell and the 50 mV cell is several hundred millivolts wide (test_fill_ns and test_data_ns below). The chain first had seven and then six cells: the 50 mV cell then wrote at ss, or was left half flipped at the end of the cycle (doc/failures.md).

wal reaches 90% of vwa within 1.2 ns of test_wa_q rising at ss and within 0.5 to 1.1 ns at the other corners (a transient of wa_bias with the sixteen row drivers and the wire of wal as load, 2026-12-25, with one pair, not rerun with eight). A write in the cycle that registers test_wa has not been simulated, so the tester should still set test_wa at least one cycle before the first write of a pattern and hold it for the whole pattern. test_wa has no effect on reads.

## Testbench

The test_mode bench runs one column through the real control, decoder, wa_bias and replica column, with the fifteen other latches on ref and the other columns' cells on every row that is used, as column_read does. Inputs come from kit buffers with 0.2 ns edges. test_wa is held high from the first cycle. One run per corner does this sequence at 50 MHz:

| Cycle | Access | Setting | Cell | dout or q must be |
|---|---|---|---|---|
| 1 | read word 5 | test_ref 01 | nominal 1 | 1 |
| 2 | read word 10 | test_ref 01 | leaky 1 | 0 |
| 3 | read word 0 | test_ref 10 | nominal 0 | 0 |
| 4 | read word 15 | test_ref 10 | 0 cell at 0.5625 I0 | 1 |
| 5 | read word 0 | test_ref 11 | nominal 0 | 0 |
| 5 | read word 0 | test_ref 11 | nominal 0 in column 1, with 4 sigma of latch offset against it | 0 in dout1 |
| 6 | read word 3 | test_ref 11 | 0 cell at 0.71875 I0 | 1 |
| 7 | write 0xFFFF to word 12 over 0 | test_wa | nominal cells in columns 1 to 15, weak cell in column 0 | 1 for nominal, 0 for weak |
| 8 | write 0xFFFF to word 7 over 0 | test_wa | nominal cells in columns 1 to 15, 3 sigma slow cell in column 0 | 1 for the slow cell |

Reads are judged from dout 15 ns after the edge and writes from q just before the next edge. The bench also prints the length of the fill and data steps of the first test_wa write (test_fill_ns, from wwl rising to fill falling, and test_data_ns, from fill falling to wwl falling). It takes the clock's period and duty as options (`--period-ns`, `--duty`), which the inputs follow: they change half a period before each rising edge. A level between 30% and 70% of vdd counts as wrong. test_mode_misses is the number of the ten cases that did not behave as required, and its limit is 0 at every corner.

Code 11 puts ref closest to a nominal 0, so its nominal read must also survive the latch's own offset. In cycle 5, column 1's latch takes rbl through a bench voltage source that adds 4 sigma of the latch's input offset against the read, so the latch sees rbl that much higher. The source holds 0 V outside the cycle and changes in the middle of the low phase, while sae is low. Column 1 reads the same nominal 0 of word 0 as column 0, and its rbl carries the read devices of the nine rows that hold no cell in the bench, so its load matches column 0's. The sigma is the latch_offset row's figure at the corner, typed into measure/test_mode.py from 30-sample runs of the present netlists (`signoff sim -j 1 signoff/sram16x16.toml latch_offset --corner C --samples 30`, each corner, 2026-12-25, schematic latch with the kit's cells from their extracted layout):

| Corner | ss | tt | ff | sf | fs |
|---|---|---|---|---|---|
| Latch offset sigma (mV) | 6.46 | 7.81 | 8.00 | 6.46 | 7.75 |
| Offset against the read, 4 sigma (mV) | 25.8 | 31.2 | 32.0 | 25.8 | 31.0 |

The last full sign-off, which simulated the kit's cells from their bare SPICE, gave 8.33 mV at fs. A corner that is not in the table (the crossings of doc/crossings.md) takes the largest sigma, 8.00 mV.

A weakened cell is a bench copy of the bitcell (bitcell_weak), made at run time from spice/bitcell.spice, with a voltage source in series with the gate of one device. A source of V in series with an NMOS gate lowers the gate drive by exactly V at every bias, which is what a threshold raised by V does, so the source is a threshold shift without touching the kit's model. The offsets are sized at the corner before the transient:

- For a read fraction, a DC run tabulates the read current against the offset (5 mV steps on the rwl device, 10 mV on the qb device), and the bench interpolates the offset that gives the fraction of I0. A slow 0 gets the offset on its rwl device. A leaky 1 gets a negative offset on the device gated by qb, so it conducts with qb at 0.
- For test_wa the bench first runs the write_margin bench's search at the corner, takes the worst write-1 margin of the nominal word, and raises the access device's threshold by that margin less 50 mV. The offset on one cell's access device is that cell's own wordline underdrive.
- The slow good cell of cycle 8 gets 3 sigma of the access device's threshold mismatch. The nfet_01v8_lvt subcircuit adds sw_mm_vth0 (5.456 mV um) over the square root of W L to its threshold, outside its geometry factors, which is 14.09 mV for the access device (1/0.15). The bench reads sw_mm_vth0 from the parameter files that the corner header includes, as the weak_read mode does, and stops if the kit's mismatch term has another form. Its fifteen word-mates are nominal, so the slow cell is the last of its word to flip and fights the assist alone.

The sizing runs (the read-current table and the write_margin search) read a copy of the corner header with the kit's mismatch switch (MC_MM_SWITCH) set to 0. In a mismatch sample the weak cells therefore keep the offsets of the nominal corner, and only the judged transient carries the sample's draw. Without the copy every point of the current table drew its own devices, the table was not monotonic and every sample stopped.

The bench prints each offset (shift_ref01_mv and so on), write1_margin_mv, read_current_ua, rbl minus ref at sae for each read (ref01_nominal_mv and so on, positive reads 1), the time from the clock edge to sae for each read (ref01_nominal_sae_ns and so on), q of the written cells (wa_nominal_mv is the lowest of the fifteen nominal cells of word 12, wa_weak_mv the weak cell, wa_slow_mv the slow cell and wa_slow_mates_mv the lowest of its word-mates), sigma_access_mv and shift_slow_mv, wal at the first write's clock edge (vwa_mv), and for the tenth case latch_sigma_mv, the offset ref11_offset_mv and dout1 15 ns after the edge (ref11_offset_dout_mv).

The read differences at sae are those of column 0 at the moment sae crosses vdd/2. The latch decides a little later, while rbl keeps moving away from ref and the input pair's kickback pulls both lines, so they are a guide and not the margin that the latch sees (see the next section).

## Read margin of a 4 sigma weak cell

The bench's --weak-read mode (bench weak_read, at 1.5 V) reads a 0 from a cell whose read current is 4 sigma low and then a 1 from a nominal cell. Both margins are taken as the latch sees them, in the same way as column_read's sense margins (doc/datasheet.md). After column 0's two reads, the run stops in the low phase and puts a bench voltage source in series with the rbl input of each of the fifteen other latches. Latches 1 to 8, whose row 3 cell is the same weak cell, read the weak 0 against a rising offset, and latches 9 to 15 read the 1 against a falling one. A coarse pair of reads and a fine pair inside the coarse step where dout flipped give weak0_mv and sense1_mv, the largest offsets at which dout still read right. Both must be at least 100 mV at every corner. The least offsets that read wrong are printed as weak0_wrong_mv and sense1_wrong_mv, and column 0's differences at the moment sae crosses vdd/2, the figures of the earlier bench, as weak0_sae_mv and sense1_sae_mv.

The sigma comes from the kit's own mismatch term. The nfet_01v8 subcircuit gives each device a threshold shift of sw_mm_vth0 (3.356 mV um) over the square root of W L, times the geometry factors (0.064/L + 0.992), (0.245/W + 0.965) and (0.056/(W L) + 0.999) with W and L in um. That is 55.4 mV for the qb device (0.42/0.15) and 3.7 mV for the rwl device (0.42/5). The bench reads sw_mm_vth0 from the parameter files that the corner header includes and stops if the kit's geometry factors differ from these.

We add the two in read current, not in threshold. The DC table gives the slope of the read current against each device's offset, and the current sigma is the root sum of squares of slope times threshold sigma. The long rwl device sets the current, and the qb device, driven with its full gate voltage, works as a nearly closed switch, so its threshold moves the current forty to seventy times less per volt (1.5 V fs and 1.8 V tt). The current sigma comes out at 0.65% to 0.82% of I0. The cell gets the rwl offset that lowers its current by 4 sigma (about 16 mV).

A mismatch run of the whole bench costs about a minute a sample, so 30 samples at five corners would take about 150 core-minutes. Instead, the replica's eight ref stacks get a common 4 sigma shift of their summed current, which is the per-stack current sigma times 4 over the square root of 8. It goes on a gate offset source between rwl_replica and the ref stacks of a bench copy of the replica column (tbl keeps its nominal stacks). The shift is adverse for each read, so ref's stacks are strong while the weak 0 is read and weak while the 1 is read.

For comparison, the weak_read bench can also put the threshold sum of both devices (4 times 55.5 mV, 222 mV) on the rwl device, with the replica shifted by that over the square root of 8 (--combine threshold). This overstates the weakness, because most of that sigma belongs to the qb device, which hardly sets the current.

## Results

Schematic, nominal process at each corner, no mismatch samples.

test_mode at each corner's own supply, with the schematic replica column and column 0, the estimated line loads of spice/generate.py and the kit's cells from their extracted layout (`signoff sim signoff/sram16x16.toml test_mode --corner CORNER`, each corner, 2026-12-25, on the control with the five-cell fill chain):

| Corner | vdd (V) | I0 (uA) | 01 nominal / leaky | 10 nominal / weak | 11 nominal / weak | 11 nominal, 4 sigma against, dout1 (mV) | sae under 01 / 10 (ns) | test_wa fill / data step (ns) | test_wa q nominal / weak / slow (mV) | vwa (mV) | test_mode_misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.5 | 6.78 | 146.7 / -263.0 | -245.6 / 55.5 | -155.7 / 48.8 | 0.0 | 7.31 / 5.13 | 7.93 / 3.55 | 1500 / 0 / 1500 | 671 | 0 |
| tt | 1.8 | 10.69 | 107.0 / -151.6 | -178.6 / 81.7 | -100.4 / 77.2 | 0.0 | 4.05 / 2.86 | 3.00 / 1.62 | 1800 / 0 / 1800 | 1026 | 0 |
| ff | 1.95 | 12.44 | 110.1 / -124.2 | -133.0 / 112.5 | -55.0 / 104.7 | 0.1 | 3.42 / 2.35 | 2.22 / 1.21 | 1950 / 0 / 1950 | 1259 | 0 |
| sf | 1.5 | 9.02 | 147.8 / -290.8 | -236.2 / 88.5 | -133.9 / 81.4 | 0.0 | 5.91 / 4.19 | 7.41 / 3.43 | 1500 / 0 / 1500 | 785 | 0 |
| fs | 1.95 | 10.07 | 107.3 / -110.3 | -135.0 / 83.0 | -68.4 / 76.5 | 0.0 | 3.98 / 2.76 | 2.61 / 1.42 | 1950 / 0 / 1950 | 1130 | 0 |

The read columns give rbl minus ref at sae in mV, so a positive value reads 1. The leaky 1 must come out negative, the nominal 0 negative and the weak 0 positive. The nominal 0 of code 11 also read 0 at every corner with 4 sigma of latch offset against it. Every read case behaves as required at every corner, and the slow cell's fifteen word-mates went to 1 as well. The sae column gives the time from the clock edge to sae for the nominal cell's read.

All ten cases behave as required at every corner in this bench. On the drawn column pair at ss, codes 10 and 11 let a 0 cell at 0.5625 and 0.71875 of I0 read 0, so those two screens fail there. The drawn ref falls more slowly than the schematic replica with its estimated wire (doc/failures.md).

With eight pairs in wa_bias, the same bench at the five corners (`signoff sim -j 2 --out build/runs/final_nominal signoff/sram16x16.toml test_mode --corner tt,ss,ff,sf,fs`, 2026-12-26, commit 0ca5dea) again gave test_mode_misses 0 at every corner, with the 50 mV cell at 0 and the slow cell and all its word-mates at 1. vwa was 671, 1026, 1259, 785 and 1130 mV at ss, tt, ff, sf and fs. The test_wa fill and data steps were 8.00 / 3.82 ns at ss, 3.03 / 1.69 at tt, 2.26 / 1.29 at ff, 7.44 / 3.50 at sf and 2.61 / 1.50 at fs. At ss, a run of the tree before the change (commit 72d7cb7, same command at ss alone) gave 7.95 / 3.71 ns and read figures within 0.5 mV of the table, so the eight pairs, which put eight times the gate area on test_wa_q, lengthened the two steps by 0.05 and 0.12 ns there. At the other corners the read figures differ from the table by up to 20 mV (code 10's nominal 0 at fs), and no run before the change was made there to split that from other changes since 2026-12-25. On the control that takes every input at one instant, the eight pairs missed one case at ss: the 50 mV cell stood at 481 mV just before the next edge (test_fill_ns 7.96, test_data_ns 3.95), while the single pair left it at 0 (`signoff sim -j 1 signoff/sram16x16.toml test_mode --corner ss`, 2026-12-26, before and after the merge of the two). wa_bias therefore keeps its single pair.

The screen does not depend on the tester's clock. `make test_mode_clocks` runs the same bench at ss at the two extremes of the tester's clock, 25 MHz with 60% duty (24 ns high) and 50 MHz with 40% duty (8 ns high), through a development configuration (signoff/dev/test_mode_clocks.toml, 2026-12-25). The test_wa write gave a fill step of 7.96 and 7.94 ns and a data step of 3.58 and 3.56 ns, against 7.93 and 3.55 ns at 50 MHz with 50% duty. The 50 mV cell stayed 0, the slow good cell and every word-mate went to 1, and test_mode_misses was 0 in both runs. Code 01's leaky 1 and code 11's nominal 0 moved by under 3 mV at sae. The test mode is specified from 25 to 50 MHz with 40% to 60% duty, and a clock slower than 25 MHz only stretches the low phase.

The offsets that the bench sized were:

| Corner | qb offset, leaky 1 (mV) | rwl offset, 0.5625 I0 (mV) | rwl offset, 0.71875 I0 (mV) | write-1 margin (mV) | access offset, 50 mV cell (mV) | access offset, slow cell (mV) |
|---|---|---|---|---|---|---|
| ss | -928.0 | 237.0 | 145.7 | 194.5 | 144.5 | 42.3 |
| tt | -831.7 | 348.5 | 215.3 | 684.1 | 634.1 | 42.3 |
| ff | -743.1 | 416.9 | 258.2 | 987.7 | 937.7 | 42.3 |
| sf | -755.4 | 252.6 | 155.2 | 344.5 | 294.5 | 42.3 |
| fs | -906.9 | 400.9 | 248.2 | 752.5 | 702.5 | 42.3 |

The read figures differ from earlier runs by a few millivolts because the other columns now carry the cells of word 7 as well. The follower in wa_bias leaves the normal write as it was. write_margin at ss (`signoff sim -j 1 signoff/sram16x16.toml write_margin --corner ss --samples 0`, 2026-12-25) gave wm1_mv 194.5 and wm0_mv 203.9, the same as with the earlier bias. wa_bias is idle in a normal write, and wm1_mv equals the write-1 margin in the test_mode runs above.

weak_read at 1.5 V (`signoff sim -j 1 signoff/sram16x16.toml weak_read --corner CORNER`, each corner, 2026-12-25, at commit f16c428). weak0_mv and sense1_mv are the offsets that the probe latches took and still read right, and the last two columns column 0's differences at sae:

| Corner | Cell offset (mV) | Replica offsets (mV) | weak0_mv | sense1_mv | weak0_sae_mv | sense1_sae_mv |
|---|---|---|---|---|---|---|
| ss | 16.1 | -5.6 / 5.7 | 286.1 | 276.9 | 263.5 | 280.4 |
| tt | 15.5 | -5.4 / 5.5 | 202.0 | 236.8 | 191.1 | 231.1 |
| ff | 15.2 | -5.3 / 5.4 | 135.8 | 215.3 | 130.2 | 192.5 |
| sf | 15.3 | -5.4 / 5.4 | 263.5 | 321.2 | 239.5 | 297.1 |
| fs | 15.8 | -5.6 / 5.6 | 155.8 | 190.2 | 160.4 | 185.6 |

Both rows are met at every corner, and both reads came out right. In a run before the ref plate grew, the threshold sum instead (--combine threshold, 222 mV on the cell and 79 mV on the replica) made the weak 0 read 1 at ss (ref minus rbl at sae was -77.0 mV, and rbl minus ref for the 1 275.2 mV). We take the current sum as the 4 sigma cell, for the reason given above.

## Closest passes

The closest pass is the nominal 0 under 11 at ff, which leads ref by only 43.7 mV at sae and still reads 0 with 32.0 mV of latch offset against it (4 sigma at ff). Copies of that run's column deck with the offset raised, run by hand with ngspice (2026-12-25), read 0 with 40 mV and 1 with 48 and 64 mV, so the case holds between 5 and 6 sigma at ff. Under 10 and 11 the weak 0 at ss is 80.0 and 67.3 mV above ref. Under 01, the leaky 1 at fs is 110.4 mV below ref and the nominal 1 at fs 98.3 mV above it. These are differences at sae. The latch decides a little later, and for the normal read the searched margins come out within a few percent of the difference at sae, or above it (doc/datasheet.md, Sense margins).

The write under test_wa is decided by the last cell of a word, which fights the assist alone once its word-mates have flipped. The 3 sigma slow cell writes at every corner and the 50 mV cell stays 0, but the screen's limit at ss is close to both of them. It moves by about 5 mV per mV of vwa and by about 30 mV per ns of fill step (see the write assist section), and the fill step now follows the kit's delay cells and not the clock. These are schematic runs at the nominal corners. With mismatch the screen misses in many samples at ss (next section).

## The test_wa screen over mismatch

`make test_mode_mismatch` runs the test_mode bench with ten mismatch samples (seeds 1 to 10) at ss and at sf, through the development configuration signoff/dev/test_mode_mismatch.toml (bench test_mode_screen, two jobs, about 70 core-minutes). Every kit device in the deck carries its sample's draw: the follower and sinks of wa_bias, the seventeen row drivers with their assist devices, every cell including the weakened copies, and the control's kit cells. The weak cells are still sized on nominal devices (see Testbench), so the 3 sigma slow cell has 42.3 mV and the 50 mV cell 144.5 mV (ss) or 294.5 mV (sf) on top of their own draw.

After the judged run, the bench option --screen finds the screen's limit by bisection on one word. The deck is the write_margin bench's word with the real wa_bias and test_wa set, wal loaded by fifteen idle rows, the dummy row and the wire across sixteen columns, and cell 0's access gate behind a source that sets its shift. It uses the fill and data steps that the judged run measured. The search covers -200 to 800 mV in steps of about 2 mV, and every probe is an `alter` in one ngspice session, so the die stays the same. The limit is the least shift at which cell 0 keeps its 0. The one-word deck draws its own devices under the sample's seed, so its limit belongs to another die than the two words of the judged run. Its figures are screen_limit_mv, screen_vwa_mv, screen_bias_ua (wa_bias's supply current), screen_mates_mv (the lowest word-mate at the last shift that still wrote cell 0), and screen_slow_writes and screen_weak_fails, which hold the limit against the two sized offsets. The bench screen_limit (option --limit-only) runs the one-word search alone, with the steps of TEST_STEPS_NS in benches/test_mode.py.

In the tables, the judged columns are q of the 50 mV cell (word 12) and of the slow cell (word 7), the lowest word-mate of each, vwa at the first write's edge and the cases missed. A 1500 mV mate means that all fifteen wrote.

As built, with one follower and one sink, the screen missed in nine of the ten samples at ss (`signoff sim -j 1 --samples 10 --out build/runs/mm_base signoff/dev/test_mode_mismatch.toml test_mode_screen --corner ss,sf` at commit 53dc12d, 2026-12-26, schematic; from ss sample 5 on, the bench also had wa_bias on a supply source of its own, as in commit 0ca5dea, which changes no draw). The run was stopped during the fourth sf sample, whose column transient had taken over 12 minutes, so sf has three samples.

| Corner | Sample | vwa (mV) | 50 mV cell (mV) | Slow cell (mV) | Lowest mate, word 12 / word 7 (mV) | Missed | One-word vwa (mV) | Limit (mV) | Lowest mate at the limit (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 1 | 696 | 0 | 1500 | 0 / 0 | wa_nominal | 668 | 221.9 | 1500 |
| ss | 2 | 648 | 1500 | 1500 | 1500 / 1500 | wa_weak | 683 | 32.4 | 1500 |
| ss | 3 | 680 | 0 | 1500 | 1500 / 1500 | none | 662 | -24.2 | 0 |
| ss | 4 | 694 | 0 | 0 | 0 / 0 | wa_nominal, wa_slow | 676 | 208.2 | 1500 |
| ss | 5 | 658 | 1500 | 1500 | 1500 / 1500 | wa_weak | 664 | 163.3 | 1500 |
| ss | 6 | 677 | 0 | 1500 | 0 / 1500 | ref01_weak, wa_nominal | 680 | 57.8 | 0 |
| ss | 7 | 662 | 479 | 1500 | 1500 / 1500 | ref01_weak, wa_weak | 664 | 63.7 | 1500 |
| ss | 8 | 676 | 539 | 1500 | 1500 / 1500 | wa_weak | 700 | 12.9 | 0 |
| ss | 9 | 673 | 0 | 0 | 1500 / 0 | wa_slow | 668 | 79.3 | 1500 |
| ss | 10 | 659 | 0 | 0 | 1500 / 1500 | wa_slow | 671 | 67.6 | 0 |
| sf | 1 | 809 | 0 | 1500 | 1500 / 1500 | none | 781 | 327.3 | 1500 |
| sf | 2 | 762 | 1500 | 1500 | 1500 / 1500 | wa_weak | 797 | 116.4 | 1500 |
| sf | 3 | 793 | 0 | 1500 | 1500 / 1500 | none | 775 | 38.3 | 1500 |

vwa spread from 648 to 696 mV at ss (16 mV sigma). The misses go both ways, and half of them follow vwa: a low vwa let the 50 mV cell write (samples 2, 5 and 7), and a high one kept the slow cell or a nominal word-mate at 0 (samples 1 and 4). In samples 8 to 10 vwa was near nominal, and the word's own assist device (nfet_01v8 2/0.15 um in the row driver, 11.2 mV of threshold sigma), which acts on the race exactly as vwa does, is the likely cause. The one-word limit ran from -24 to 222 mV against a window of 42.3 to 144.5 mV. Two other things show. A nominal word-mate can be the cell that stays 0 (sample 6, and the 0 mV mates of the one-word search in samples 3, 8 and 10), because each cell's own inverter-2 pull-down (0.42/0.15 um, 55 mV of threshold sigma) sets how hard it fights the assist. And code 01 read the leaky 1 as 1 in samples 6 and 7, so the read screens also need a mismatch study.

With eight copies of the follower and eight sinks (commit 0ca5dea), `make test_mode_mismatch` (2026-12-26, schematic) gave:

| Corner | Sample | vwa (mV) | 50 mV cell (mV) | Slow cell (mV) | Lowest mate, word 12 / word 7 (mV) | Missed | One-word vwa (mV) | Limit (mV) | Lowest mate at the limit (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 1 | 674 | 0 | 1500 | 1500 / 1500 | none | 670 | 122.3 | 0 |
| ss | 2 | 659 | 1500 | 1500 | 1500 / 1500 | wa_weak | 674 | 184.8 | 1500 |
| ss | 3 | 674 | 0 | 1500 | 1500 / 1500 | none | 665 | 141.8 | 1500 |
| ss | 4 | 674 | 0 | 1500 | 1500 / 1500 | none | 675 | 175.0 | 1500 |
| ss | 5 | 664 | 1500 | 1500 | 1500 / 1500 | wa_weak | 675 | 190.6 | 1500 |
| ss | 6 | 676 | 0 | 1500 | 0 / 1500 | wa_nominal | 679 | 28.5 | 0 |
| ss | 7 | 665 | 1500 | 0 | 1500 / 1500 | wa_weak, wa_slow | 671 | 196.5 | 1500 |
| ss | 8 | 671 | 1500 | 1500 | 1500 / 1500 | wa_weak | 673 | 149.6 | 1500 |
| ss | 9 | 672 | 0 | 0 | 1500 / 0 | wa_slow | 672 | 139.8 | 1500 |
| ss | 10 | 675 | 0 | 1500 | 1500 / 0 | none | 665 | 188.7 | 1500 |
| sf | 1 | 788 | 0 | 1500 | 1500 / 1500 | none | 783 | 186.7 | 1500 |
| sf | 2 | 772 | 1500 | 1500 | 1500 / 1500 | wa_weak | 787 | 274.6 | 1500 |
| sf | 3 | 787 | 0 | 1500 | 1500 / 1500 | none | 778 | 175.0 | 1500 |
| sf | 4 | 787 | 0 | 1500 | 1500 / 1500 | none | 789 | 257.0 | 1500 |
| sf | 5 | 777 | 1500 | 1500 | 1500 / 1500 | wa_weak | 788 | 237.5 | 1500 |
| sf | 6 | 789 | 0 | 1500 | 1500 / 1500 | none | 792 | 100.8 | 1500 |
| sf | 7 | 779 | 0 | 1500 | 1500 / 1500 | none | 785 | 294.1 | 1500 |
| sf | 8 | 784 | 0 | 1500 | 1500 / 1500 | none | 786 | 243.4 | 1500 |
| sf | 9 | 785 | 0 | 1500 | 1500 / 1500 | none | 785 | 171.1 | 1500 |
| sf | 10 | 788 | 0 | 1500 | 1500 / 1500 | none | 778 | 268.8 | 1500 |

Samples 3 to 5 at ss were killed by the host's out-of-memory killer in their column transient while other jobs filled the machine, so the make target ended with an error. They were rerun by hand with the header and netlist that the run had written for them (`python3 benches/test_mode.py --screen` with the sample's SIGNOFF_ settings, 2026-12-26), and the table gives those reruns.

vwa now spreads by 5.7 mV sigma at ss and at sf, against 16 mV before, but the screen still misses in six of the ten samples at ss (the 50 mV cell wrote in four, the slow cell stayed 0 in two and a nominal word-mate in one) and in two at sf (the 50 mV cell wrote). The one-word limit at ss averaged 152 mV with 50 mV sigma, above its nominal 102.7 mV, because a weak assist device lifts the limit much more than a strong one lowers it. At sf it averaged 221 mV with 60 mV sigma, inside the window in all ten samples. The screen therefore still misses after three recorded attempts (the eight pairs, the seven sinks below, and a larger assist device in the row driver at the end of this section). The best figure is that of the eight pairs, with six of ten samples missed at ss and two of ten at sf, but the eight pairs were not kept, because on the new control they missed a nominal case at ss (above). As built, with the single pair, nine of ten samples missed at ss.

A second attempt put seven sinks against the eight copies, which raises vwa by about 5 mV at every corner, on the one-word deck alone (the screen_limit bench on the netlists of the ten ss and sf samples of the first one-word runs, with wa_bias swapped by hand, 2026-12-26). The nominal limit fell to 55.9 mV at ss and 137.9 mV at sf, and the samples gave 88 mV mean with 63 mV sigma at ss and 161 mV with 71 mV sigma at sf, so the sigma did not improve, and it was not kept.

We looked for the rest by giving the mismatch to one group of devices at a time. Copies of the ss samples' netlists in which every other device had its mismatch term switched off (through the kit's mult parameter, which only that term reads), run on the one-word deck before it carried the wal load and without signoff's ngspice start-up file (2026-12-26, by hand, single follower), gave a limit from 7 to 206 mV with mismatch on wa_bias and the row drivers, 7 to 194 mV on the row drivers alone, and 112 to 181 mV on the cells alone. The 7 mV cases are dies in which a lone nominal cell cannot beat the assist. The word's own assist device therefore moves the limit about as much as the single follower did, and no level shared by sixteen words can follow it. A replica of the assist device setting vwa through a diode-connected copy would follow the assist's threshold from corner to corner, which the corner runs already cover, but not each word's own device, so it was not built.

The screen needs a larger assist device in the row driver as well. For example, 8/0.6 um instead of 2/0.15 um cuts its threshold sigma from 11.2 to 1.7 mV. With that device and the eight-copy bias, the one-word deck at ss (by hand, without signoff's start-up file) gave a nominal limit of only 3 mV, because the longer device is stronger at the same gate level, and 43 mV of sigma over ten samples. vwa would have to be set again for such a device, and the cells' own spread (the inverter-2 pull-down, which decides which cell of a word is last) remains. Neither change has been made.
