# Test mode

The test mode lets a production tester find cells that still pass a normal read or write but have little to spare. Two pins do it. test_ref[1:0] changes how fast ref falls during a read, so the latches compare rbl with a higher or lower threshold. test_wa keeps each word's write-assist device partly on during the fill step of a write, so a write 1 gets harder. Both pins are registered at the rising edge of clk like every other input, and 00 with test_wa low is the normal mode.

## Read reference steps

During a read, ref is discharged by replica read stacks under rwl_replica. ref carries sixteen times the load of rbl, so one stack moves ref at 1/16 of the rate at which a 0 cell moves rbl. The code turns on a number of stacks and so sets ref's rate as a fraction of a 0 cell's:

| test_ref | Stacks on | ref rate | Catches | Must read wrong |
|---|---|---|---|---|
| 00 | 8 | 0.5 | normal read | |
| 01 | 6 | 0.375 | leaky 1 cells | a 1 cell whose read stack passes 0.4375 I0 reads 0 |
| 10 | 10 | 0.625 | slow 0 cells | a 0 cell with a read current of 0.5625 I0 reads 1 |
| 11 | 13 | 0.8125 | slower 0 cells | a 0 cell with a read current of 0.71875 I0 reads 1 |

I0 is the read current of a nominal 0 cell at the same corner and supply, taken as the DC current of its read stack with rwl and rbl at vdd (10.7 uA at tt and 1.8 V). A code above 0.5 makes ref fall faster, so a 0 cell must pull rbl down faster to still read 0. A code below 0.5 keeps ref nearer vdd, so a 1 cell whose rbl sags reads 0.

Each stated fraction sits halfway between the code's rate and the next rate towards 0.5. For example, a 0 cell at 0.56 I0 passes the normal read and must fail under 10, and a 0 cell at 0.72 I0 passes 10 and must fail under 11. The remaining half step is left for things that move the effective threshold, mainly ref's load ratio (17.3 times rbl at ss, 15.0 at ff) and the latch offset. Cells between a stated fraction and the code's own rate may go either way.

## Write assist step

In a normal write, the fill step turns the word's assist device off, so vga floats and every cell goes to 1 through its access device with almost no fight from inverter 2. With test_wa set, wa_bias drives wal to vwa (about 0.66 V at tt), the assist gate sits at wal while wwl is high, and the assist device holds vga down. A cell with a slow access device then cannot pull q over inverter 1's trip point in time and keeps its 0.

test_wa must fail a cell whose write-1 margin is below 50 mV, the specification's write-1 limit. The margin is the one the write_margin bench measures (wordline underdrive with a 6 ns fill step).

Note that wal settles slowly. After test_wa_q rises, wal needs about 9 ns to reach vwa (tt, 1.8 V), so a write in the first cycle with test_wa set is not screened. The tester must set test_wa at least one cycle before the first write of a pattern and hold it for the whole pattern. test_wa has no effect on reads.

## Testbench

The test_mode bench runs one column through the real control, decoder, wa_bias and replica column, with the fifteen other latches on ref and the other columns' cells on every row that is used, as column_read does. Inputs come from kit buffers with 0.2 ns edges. test_wa is held high from the first cycle. One run per corner does this sequence at 50 MHz:

| Cycle | Access | Setting | Cell | dout or q must be |
|---|---|---|---|---|
| 1 | read word 5 | test_ref 01 | nominal 1 | 1 |
| 2 | read word 10 | test_ref 01 | leaky 1 | 0 |
| 3 | read word 0 | test_ref 10 | nominal 0 | 0 |
| 4 | read word 15 | test_ref 10 | 0 cell at 0.5625 I0 | 1 |
| 5 | read word 0 | test_ref 11 | nominal 0 | 0 |
| 6 | read word 3 | test_ref 11 | 0 cell at 0.71875 I0 | 1 |
| 7 | write 0xFFFF to word 12 over 0 | test_wa | nominal cells in columns 1 to 15, weak cell in column 0 | 1 for nominal, 0 for weak |

Reads are judged from dout 15 ns after the edge and writes from q just before the next edge. A level between 30% and 70% of vdd counts as wrong. test_mode_misses is the number of the eight cases that did not behave as required, and its limit is 0 at every corner.

A weakened cell is a bench copy of the bitcell (bitcell_weak), made at run time from spice/bitcell.spice, with a voltage source in series with the gate of one device. A source of V in series with an NMOS gate lowers the gate drive by exactly V at every bias, which is what a threshold raised by V does, so the source is a threshold shift without touching the kit's model. The offsets are sized at the corner before the transient:

- For a read fraction, a DC run tabulates the read current against the offset (5 mV steps on the rwl device, 10 mV on the qb device), and the bench interpolates the offset that gives the fraction of I0. A slow 0 gets the offset on its rwl device. A leaky 1 gets a negative offset on the device gated by qb, so it conducts with qb at 0.
- For test_wa the bench first runs the write_margin bench's search at the corner, takes the worst write-1 margin of the nominal word, and raises the access device's threshold by that margin less 50 mV. The offset on one cell's access device is that cell's own wordline underdrive.

The bench prints each offset (shift_ref01_mv and so on), write1_margin_mv, read_current_ua, rbl minus ref at sae for each read (ref01_nominal_mv and so on, positive reads 1), and q of the written cells (wa_nominal_mv is the lowest of the fifteen nominal cells).

## Read margin of a 4 sigma weak cell

The bench's --weak-read mode (bench weak_read, at 1.5 V) reads a 0 from a cell whose read current is 4 sigma low and then a 1 from a nominal cell. It prints weak0_mv (ref minus rbl at sae for the weak 0) and sense1_mv (rbl minus ref at sae for the 1). Both must be at least 100 mV at every corner.

The sigma comes from the kit's own mismatch term. The nfet_01v8 subcircuit gives each device a threshold shift of sw_mm_vth0 (3.356 mV um) over the square root of W L, times the geometry factors (0.064/L + 0.992), (0.245/W + 0.965) and (0.056/(W L) + 0.999) with W and L in um. That is 55.4 mV for the qb device (0.42/0.15) and 3.7 mV for the rwl device (0.42/5). The bench reads sw_mm_vth0 from the parameter files that the corner header includes and stops if the kit's geometry factors differ from these.

We add the two in read current, not in threshold. The DC table gives the slope of the read current against each device's offset, and the current sigma is the root sum of squares of slope times threshold sigma. The long rwl device sets the current, and the qb device, driven with its full gate voltage, works as a nearly closed switch, so its threshold moves the current forty to seventy times less per volt (1.5 V fs and 1.8 V tt). The current sigma comes out at 0.65% to 0.82% of I0. The cell gets the rwl offset that lowers its current by 4 sigma (about 16 mV).

A mismatch run of the whole bench costs about a minute a sample, so 30 samples at five corners would take about 150 core-minutes. Instead, the replica's eight ref stacks get a common 4 sigma shift of their summed current, which is the per-stack current sigma times 4 over the square root of 8. It goes on a gate offset source between rwl_replica and the ref stacks of a bench copy of the replica column (tbl keeps its nominal stacks). The shift is adverse for each read, so ref's stacks are strong while the weak 0 is read and weak while the 1 is read.

For comparison, the weak_read bench can also put the threshold sum of both devices (4 times 55.5 mV, 222 mV) on the rwl device, with the replica shifted by that over the square root of 8 (--combine threshold). This overstates the weakness, because most of that sigma belongs to the qb device, which hardly sets the current.

## Results

Schematic, nominal process at each corner, no mismatch samples.

test_mode at each corner's own supply:

| Corner | vdd (V) | I0 (uA) | 01 nominal / leaky | 10 nominal / weak | 11 nominal / weak | test_wa q nominal / weak (mV) | test_mode_misses |
|---|---|---|---|---|---|---|---|
| ss | 1.5 | 6.78 | 262.4 / 72.5 | -251.1 / 110.4 | -151.4 / 90.6 | 1500 / 0 | 1 |
| tt | 1.8 | 10.69 | 204.3 / 129.4 | -191.0 / 121.6 | -112.0 / 96.6 | 1800 / 0 | 1 |
| ff | 1.95 | 12.44 | 176.6 / 147.3 | -112.2 / 146.6 | -46.1 / 118.6 | 1950 / 0 | 1 |
| sf | 1.5 | 9.02 | 294.3 / 41.6 | -233.2 / 142.7 | -131.9 / 120.5 | 1500 / 1500 | 2 |
| fs | 1.95 | 10.07 | 168.1 / 154.9 | -145.4 / 113.4 | -73.4 / 95.8 | 1950 / 0 | 1 |

The read columns give rbl minus ref at sae in mV, so a positive value reads 1. The leaky 1 must come out negative, the nominal 0 negative and the weak 0 positive. The offsets that the bench sized were:

| Corner | qb offset, leaky 1 (mV) | rwl offset, 0.5625 I0 (mV) | rwl offset, 0.71875 I0 (mV) | write-1 margin (mV) | access offset (mV) |
|---|---|---|---|---|---|
| ss | -928.0 | 237.0 | 145.7 | 194.5 | 144.5 |
| tt | -831.7 | 348.5 | 215.3 | 684.1 | 634.1 |
| ff | -743.1 | 416.9 | 258.2 | 987.7 | 937.7 |
| sf | -755.4 | 252.6 | 155.2 | 344.5 | 294.5 |
| fs | -906.9 | 400.9 | 248.2 | 752.5 | 702.5 |

weak_read at 1.5 V:

| Corner | Cell offset (mV) | Replica offsets (mV) | weak0_mv | sense1_mv |
|---|---|---|---|---|
| ss | 16.1 | -5.6 / 5.7 | 288.2 | 327.0 |
| tt | 15.5 | -5.4 / 5.5 | 216.8 | 253.7 |
| ff | 15.2 | -5.3 / 5.4 | 149.9 | 201.9 |
| sf | 15.3 | -5.4 / 5.4 | 256.3 | 343.2 |
| fs | 15.8 | -5.6 / 5.6 | 171.1 | 193.7 |

Both rows are met at every corner, and both reads came out right. With the threshold sum instead (--combine threshold, 222 mV on the cell and 79 mV on the replica) the weak 0 reads 1 at ss (weak0_mv is -77.0, sense1_mv 275.2). We take the current sum as the 4 sigma cell, for the reason given above.

## Known misses

test_ref 01 misses its leaky 1 at every corner. A 1 cell whose read stack passes 0.4375 I0 at DC moves rbl much less than that during a read, and it still reads 1 (by 41.6 mV at sf up to 154.9 mV at fs). When rwl rises, the channel of the long rwl device pulls the node between the two read devices up to about 0.86 V (tt, 1.8 V). A leaky qb device, which is nearly off, needs about a nanosecond of the 1.8 ns window to bring that node back down, and only then does its DC current flow. At tt the leaky cell took 84 mV off rbl by sae, 0.15 of a nominal 0's 574 mV, while ref fell 214 mV. To screen this cell, 01 would need about two stacks (0.125) rather than six. Restating the leaky-1 weakness as discharge within the read window instead of DC current is the other way out, and it is a choice about the screen rather than the circuit.

test_wa misses its weak cell at sf. There, wal sits at 0.612 V, which is about the threshold of the cold, slow assist NMOS, so vga still floats up to 0.46 V in the fill step. The weak cell then flips in about 2.5 ns, well inside a fill step of about 10 ns (nominal cells flip in 0.5 ns). We would raise vwa by about 100 mV, for example by running the wa_bias diode at a higher current density (a shorter load PMOS), and then rerun test_mode at every corner, because a higher vwa also makes the nominal write 1 harder at ss. That change has not been simulated.

The closest pass is the nominal 0 under 11 at ff, which leads ref by only 46.1 mV.
