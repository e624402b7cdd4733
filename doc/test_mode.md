# Test mode

The test mode lets a production tester find cells that still pass a normal read or write but have little to spare. Two pins do it. test_ref[1:0] changes how fast ref falls during a read, so the latches compare rbl with a higher or lower threshold. test_wa keeps the written word's write-assist device on during the fill step of a write, so a write 1 gets harder. Both pins are registered at the rising edge of clk like every other input, and 00 with test_wa low is the normal mode.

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

In a normal write, the fill step turns the word's assist device off, so vga floats and every cell goes to 1 through its access device with almost no fight from inverter 2. wa_bias is idle then, with its load off and its clamp holding wal at vss. With test_wa set, wa_bias drives wal to vwa, the assist gate sits at wal while wwl is high, and the assist device holds vga down. A cell with a slow access device then cannot pull q over inverter 1's trip point in time and keeps its 0.

test_wa must fail a cell whose write-1 margin is below 50 mV, the specification's write-1 limit. The margin is the one the write_margin bench measures (wordline underdrive with a 6 ns fill step).

vwa comes from a PMOS load (0.42/1 um) on a diode-connected NMOS (0.42/2 um). The diode is narrow and long, so it runs at a high current density and vwa stands well above the assist's threshold at every corner, from 0.89 V at sf to 1.44 V at fs. The divider draws 3 to 13 uA while test_wa is set. A diode that copies the assist device at a few microamperes is not enough. It only mirrors its current into the assist, and at sf the cell's short NMOS devices are about 30% stronger than at ss while the PMOS load is not. vwa then sits at the assist's threshold (0.61 V), vga floats up to about 0.46 V, and a 50 mV cell writes. A nominal cell still writes 1 against a grounded vga at every corner, so a high vwa does not stop a nominal write. We checked that on the write_margin bench's word with wal held at vdd and all sixteen bits written 1 over 0 (every corner, 2026-12-25), where the cells flipped within 6.0 ns at ss and 0.7 ns at sf.

Note that wal settles slowly. The divider's few microamperes charge it, and it needs up to about 12 ns to reach 90% of vwa (ss, a transient of wa_bias alone with the assist gates and the wire of wal as load, 2026-12-25), so a write in the first cycle with test_wa set is not screened. The tester must set test_wa at least one cycle before the first write of a pattern and hold it for the whole pattern. test_wa has no effect on reads.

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

The bench prints each offset (shift_ref01_mv and so on), write1_margin_mv, read_current_ua, rbl minus ref at sae for each read (ref01_nominal_mv and so on, positive reads 1), the time from the clock edge to sae for each read (ref01_nominal_sae_ns and so on), q of the written cells (wa_nominal_mv is the lowest of the fifteen nominal cells) and wal at the write's clock edge (vwa_mv).

## Read margin of a 4 sigma weak cell

The bench's --weak-read mode (bench weak_read, at 1.5 V) reads a 0 from a cell whose read current is 4 sigma low and then a 1 from a nominal cell. It prints weak0_mv (ref minus rbl at sae for the weak 0) and sense1_mv (rbl minus ref at sae for the 1). Both must be at least 100 mV at every corner.

The sigma comes from the kit's own mismatch term. The nfet_01v8 subcircuit gives each device a threshold shift of sw_mm_vth0 (3.356 mV um) over the square root of W L, times the geometry factors (0.064/L + 0.992), (0.245/W + 0.965) and (0.056/(W L) + 0.999) with W and L in um. That is 55.4 mV for the qb device (0.42/0.15) and 3.7 mV for the rwl device (0.42/5). The bench reads sw_mm_vth0 from the parameter files that the corner header includes and stops if the kit's geometry factors differ from these.

We add the two in read current, not in threshold. The DC table gives the slope of the read current against each device's offset, and the current sigma is the root sum of squares of slope times threshold sigma. The long rwl device sets the current, and the qb device, driven with its full gate voltage, works as a nearly closed switch, so its threshold moves the current forty to seventy times less per volt (1.5 V fs and 1.8 V tt). The current sigma comes out at 0.65% to 0.82% of I0. The cell gets the rwl offset that lowers its current by 4 sigma (about 16 mV).

A mismatch run of the whole bench costs about a minute a sample, so 30 samples at five corners would take about 150 core-minutes. Instead, the replica's eight ref stacks get a common 4 sigma shift of their summed current, which is the per-stack current sigma times 4 over the square root of 8. It goes on a gate offset source between rwl_replica and the ref stacks of a bench copy of the replica column (tbl keeps its nominal stacks). The shift is adverse for each read, so ref's stacks are strong while the weak 0 is read and weak while the 1 is read.

For comparison, the weak_read bench can also put the threshold sum of both devices (4 times 55.5 mV, 222 mV) on the rwl device, with the replica shifted by that over the square root of 8 (--combine threshold). This overstates the weakness, because most of that sigma belongs to the qb device, which hardly sets the current.

## Results

Schematic, nominal process at each corner, no mismatch samples.

test_mode at each corner's own supply, with the ref plate and line loads that match the extracted column pair (`signoff sim -j 1 signoff/sram16x16.toml test_mode --corner CORNER`, each corner, 2026-12-25):

| Corner | vdd (V) | I0 (uA) | 01 nominal / leaky | 10 nominal / weak | 11 nominal / weak | sae under 01 / 10 (ns) | test_wa q nominal / weak (mV) | vwa (mV) | test_mode_misses |
|---|---|---|---|---|---|---|---|---|---|
| ss | 1.5 | 6.78 | 132.5 / -258.4 | -220.3 / 79.6 | -130.5 / 69.9 | 8.32 / 6.28 | 1500 / 0 | 1007 | 0 |
| tt | 1.8 | 10.69 | 107.7 / -148.3 | -134.3 / 101.3 | -76.9 / 91.8 | 4.47 / 3.37 | 1800 / 0 | 1249 | 0 |
| ff | 1.95 | 12.44 | 116.6 / -122.9 | -89.5 / 137.9 | -34.6 / 125.9 | 3.79 / 2.81 | 1950 / 0 | 1366 | 0 |
| sf | 1.5 | 9.02 | 148.9 / -274.7 | -177.0 / 121.1 | -103.3 / 108.0 | 6.79 / 5.25 | 1500 / 0 | 892 | 0 |
| fs | 1.95 | 10.07 | 108.9 / -105.2 | -137.9 / 95.7 | -65.3 / 85.7 | 4.36 / 3.24 | 1950 / 0 | 1439 | 0 |

The read columns give rbl minus ref at sae in mV, so a positive value reads 1. The leaky 1 must come out negative, the nominal 0 negative and the weak 0 positive. All eight cases behave as required at every corner. The sae column gives the time from the clock edge to sae for the nominal cell's read. The offsets that the bench sized were:

| Corner | qb offset, leaky 1 (mV) | rwl offset, 0.5625 I0 (mV) | rwl offset, 0.71875 I0 (mV) | write-1 margin (mV) | access offset (mV) |
|---|---|---|---|---|---|
| ss | -928.0 | 237.0 | 145.7 | 194.5 | 144.5 |
| tt | -831.7 | 348.5 | 215.3 | 684.1 | 634.1 |
| ff | -743.1 | 416.9 | 258.2 | 987.7 | 937.7 |
| sf | -755.4 | 252.6 | 155.2 | 344.5 | 294.5 |
| fs | -906.9 | 400.9 | 248.2 | 752.5 | 702.5 |

The regrouping and the new wa_bias leave the normal read as it was, because 00 keeps the same eight ref stacks and both tbl stacks. write_margin at ss (`--samples 0`, same date) gave wm1_mv 194.5 and wm0_mv 203.9. wa_bias is idle in a normal write, and wm1_mv equals the write-1 margin in the test_mode runs above.

weak_read at 1.5 V (`signoff sim -j 1 signoff/sram16x16.toml weak_read --corner CORNER`, each corner, 2026-12-25):

| Corner | Cell offset (mV) | Replica offsets (mV) | weak0_mv | sense1_mv |
|---|---|---|---|---|
| ss | 16.1 | -5.6 / 5.7 | 252.9 | 285.2 |
| tt | 15.5 | -5.4 / 5.5 | 182.4 | 225.0 |
| ff | 15.2 | -5.3 / 5.4 | 133.7 | 192.1 |
| sf | 15.3 | -5.4 / 5.4 | 222.6 | 289.4 |
| fs | 15.8 | -5.6 / 5.6 | 147.8 | 185.7 |

Both rows are met at every corner, and both reads came out right. In a run before the ref plate grew, the threshold sum instead (--combine threshold, 222 mV on the cell and 79 mV on the replica) made the weak 0 read 1 at ss (weak0_mv is -77.0, sense1_mv 275.2). We take the current sum as the 4 sigma cell, for the reason given above.

## Closest passes

The closest pass is the nominal 0 under 11 at ff, which leads ref by only 34.6 mV. Under 10 and 11 the weak 0 at ss is 79.6 and 69.9 mV above ref. Under 01, the leaky 1 at fs is 105.2 mV below ref and the nominal 1 at tt 107.7 mV above it.

The write under test_wa is a race at ss. All sixteen cells of the word fight the assist together, and once the nominal cells have flipped, vga falls and the last cell fights a grounded vga alone. A cell whose access threshold is only 5 mV above the rest of its word then stays 0 (the write_margin bench's word with test_wa set and a 9.5 ns fill step, ss, 2026-12-25). Schematic runs with identical nominal cells do not show this, and it has not been run with mismatch samples, so the case stands in signoff/pending.
