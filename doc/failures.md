# Design failures

Each entry gives what failed, why, and what was changed. Figures are from the schematic unless stated, run with `signoff sim signoff/sram16x16.toml BENCH --corner C` (or a development copy of the configuration) on 2026-12-25.

## Bitcell and write

**No write 1 at ss.** With an nfet_01v8 access device, a 0-to-1 write failed at ss even with the wordline at full supply. q stopped near vwl minus the threshold, about 0.65 V, level with inverter 1's trip point. The access device became an LVT device, 1.0 um wide, and inverter 1's NMOS an LVT device, 1.5 um wide, which moved the trip point down. The write-1 margin at ss is now about 150 mV (3 samples).

**Row driver leakage.** With regular-VT PMOS the row driver leaked 276 nA at ff, 85 C. HVT PMOS brought it to 0.29 nA, and the drivers were widened to 6 um to keep the wordline edges near 0.15 ns.

**Write-margin bench levels.** The first write-margin deck fed the kit inverters inverted levels, so the selects were low and test_wa was high. This was found from wwl staying at 0 V and wal at 0.7 V.

**Write-margin search bracket.** With the failing end of the search at 0.9 V, every ff sample stopped with an error because 0.9 V still wrote. The failing end is now 0.3 V.

**HVT PMOS bins.** pfet_01v8_hvt at w = 0.42 um with l = 0.45 or 0.5 um stops ngspice with a BSIM4 fatal error at ss (Pclm and Dsub negative). We stay at l = 0.35 um or shorter.

## Read path

**Bitline excursions past the rails.** When rwl_replica rises, the channel charge of the two enabled 5 um rwl devices lifts tbl above the supply for a moment, and pushes it below ground when rwl_replica falls. rbl and ref move by less. column_read prints the extremes over its three reads (tbl_high_mv, tbl_low_mv and the same for ref and rbl, in mV past vdd and vss). On the extracted pair at 1.5 V, tbl reaches 358 mV over vdd and 119 mV under vss at ff, and 365 and 86 mV at fs; rbl reaches 159 and 161 mV over vdd and stays above vss, and ref 113 and 107 mV over vdd (`signoff sim signoff/sram16x16.toml column_read --corner ff` and `--corner fs`, 2026-12-25). At ss the swing is 287 mV over and 333 mV under. The junction of the precharge PMOS drain and its reverse channel are then forward biased. A DC run of that PMOS (1/0.15 um) and a read-stack NMOS (0.42/5 um) with their drains held past the rails (ff, 85 C, 1.5 V) gave 0.95 uA back into vdd at 0.36 V, 21 nA at 0.16 V and 0.03 nA for each NMOS at 0.12 V under vss. The 0.95 uA flows for under half a nanosecond, under 2% of the 30 fC that tbl moves in a read, and pulls tbl back towards the rail, so it does not matter at these figures and nothing was changed. The kit models include these junctions, so the access figures already carry them.

**read_access over its limit at ss.** With the kit's cells simulated from their extracted layout, column_read at ss gives access_ns 8.317 ns against the 8 ns of read_access, on this tree and on commit c864dc9 alike (8.31738 and 8.31771 ns, `signoff sim -j 1 signoff/sram16x16.toml column_read --corner ss`, 2026-12-25). The registers and gates of the control are slower from their layout: control_timing at ss gives 3.24 ns from clk to rwl, against 2.45 ns in the last sign-off (`signoff sim -j 1 signoff/sram16x16.toml control_timing --corner ss`, 2026-12-25). The fix belongs in the control's read path, and none has been made yet.

**Bitlines discharged before sae could act.** With both read-stack devices at 0.42/0.15 um, a cell holding 0 drew about 100 uA at tt, 1.5 V, and rbl fell at about 6 V/ns. By the time tbl had crossed the sae inverter's threshold and sae had risen, rbl was at 0.02 V and ref at 0.31 V. Both inputs of the NMOS pair were below threshold, so the latch did not resolve until the clock fell and precharge lifted its inputs. The pattern at tt still passed, because dout is sampled at the end of the cycle, but the access time for a 0 was 12.2 ns (column_read, tt, 1.5 V). The rwl device of the read stack became 5 um long, which brings the read current to 6.8 uA at ss and 12.4 uA at ff, and the row pitch estimate grew from 3.0 to 6.5 um to hold it. The access time is now 6.7 ns at ss, with 301 mV between ref and rbl at sae for a 0. We tried four tbl stacks instead of two as well: the access time at ss fell to 6.0 ns, but the margin at ff fell to 67 mV for a 0, so two stacks were kept.

**Offset bench with the full ref on one latch.** In the first latch_offset bench one latch carried the whole 270 fF of ref, so its kickback landed on inp alone and every input within 100 mV read as 0. In the macro sixteen latches kick ref together, so per latch ref moves as rbl does. The bench now loads inn with one latch's share of ref.

**NAND hold latch on the regeneration nodes.** Driving the NAND latch straight from s_n and r_n made its input load depend on the last result. That gave 27 mV of hysteresis and 25 mV of nominal offset. Isolation inverters now feed a NOR latch, and the hysteresis is under 5 mV.

**Latch stall at 1.5 V, -40 C.** With a regular-VT PMOS cross pair, Vtn plus |Vtp| is about equal to the supply at ss and sf, so on sub-millivolt inputs the regeneration nodes sat near 0.6 V for more than 4 ns. An LVT PMOS cross pair (1.5/0.35 um) resolves in under 0.7 ns.

**Offset from the cross-coupled NMOS and the reset devices.** An LVT NMOS cross pair, and a regular-VT 2.0/0.3 um pair, each added about 6 mV of offset at ff. A 3.0/0.5 um pair adds 3.9 mV. Minimum-size reset PMOS added 2.8 mV, and 0.6/0.3 um brings every device outside the pairs to 0.77 mV together.

**Macro standby over 4 uA.** With the control in the standby deck the macro drew 4.03 uA at ff, 1.95 V, 85 C, the core 3.75 uA and the control 0.28 uA (`signoff sim signoff/sram16x16.toml standby --corner ff`, 2026-12-25, on the earlier control). The largest leaks were the dout buffer PMOS of the sixteen latches (1.44 uA), regular VT and 2.0/0.15 um, which holds the full supply while dout is low, and the decoder's predecode line drivers (1.03 uA). An HVT buffer of 2.8/0.15 um leaked 0.02 nA and kept sae to dout within 0.05 ns of the old one at ss, and a hand rerun with it in columns 1 to 15 gave 2.68 uA for the macro. The new control then moved the predecode into a few kit gates ahead of its input latches, and the macro draws 2.87 uA with the regular-VT buffer (`python3 doc/standby_split.py`, 2026-12-25), so the buffer was left as drawn.

**Latch bench sampling.** Sampling dout 1.8 ns after sae caught it mid-swing, and a 200 ps step limit lost decisions. The bench now waits 3.5 ns, raises an error on any undecided level, and limits the step to 50 ps.

**Probe latches on a light rbl.** The first sense-margin search put its offset sources on the fifteen other columns of column_read as they stood, with the cells of the two rows read and nothing else on rbl. Without the read devices of the other fourteen rows, their rbl fell faster than column 0's. At ff a 0 left 239 mV between ref and their rbl at sae, against 175 mV on column 0, and the search gave a read-0 margin of 287 mV. Each probe column now carries the rbl device of every other row, gate on that row's rwl and inner node on vss as in a cell holding 0, and sees 182 mV at sae against column 0's 180 mV (`signoff sim -j 1 signoff/sram16x16.toml column_read --corner ff`, 2026-12-25). The heavier columns kick ref a little later, and access_ns at ff moved from 5.3125 to 5.3205 ns.

## Test mode

**test_ref 01 passed a leaky 1 cell.** Code 01 must make a 1 cell whose read stack passes 0.4375 of a 0 cell's current read 0. With six ref stacks it did not, at any corner (rbl stayed 42 to 155 mV above ref at sae). When rwl rises, the long rwl device charges the node between the two read devices to about 0.86 V (tt), and the nearly-off qb device needs about 1 ns of the 1.8 ns window to empty it, so the leaky cell moved rbl only 0.15 as far as a nominal 0. Code 01 now turns on two ref stacks and one of tbl's two stacks (en_b = test_ref1 | !test_ref0), so sae fires 0.8 to 1.7 ns later and ref falls at 0.125 of a 0 cell's rate. The leaky cell reads 0 at every corner (doc/test_mode.md).

**test_wa passed a weak cell at sf.** The wa_bias diode copied the assist device (2/0.15 um) at about 1 uA, so wal sat at 0.61 V at sf, about the threshold of the cold assist NMOS. vga still rose to 0.46 V and a cell with 50 mV of write-1 margin flipped in about 2.5 ns of the fill step. A PMOS load of 0.42/1 um on a 0.42/2 um diode, run at a high current density, raised vwa to 0.89 V at sf (1.01 V at ss, 1.44 V at fs) and the 50 mV cell then failed at every corner.

**test_wa then failed good cells at ss.** The sixteen cells of a word share vga, so the last cell to flip fights the assist alone. At ss a nominal cell only just beats a grounded vga, and with vwa at 1.0 V a cell whose access threshold was 5 mV above its word-mates stayed 0 (a scratch run of the write_margin word with test_wa set and a 9.5 ns fill step). The usable window at ss is narrow (about 0.665 to 0.685 V), while sf needs about 0.77 V, because the NMOS devices gain much more than the PMOS load from ss to sf, so a PMOS load on an NMOS diode moves the wrong way (1007 mV at ss, 892 mV at sf). wa_bias now lifts wal with a copy of the access device (LVT 1/0.15 um) as a source follower into a 0.42/6 um NMOS, which gives 673 mV at ss and 785 mV at sf and settles within 1.2 ns. The test_mode bench gained a good cell that is 3 sigma slow on its access device (42.3 mV, from the kit's mismatch term) among nominal word-mates, which must write 1. It writes at every corner and the 50 mV cell still fails. Candidates dropped on DC alone: a copy of the write stack (618 mV at ss, 653 mV at sf, too little spread), a two-stage PMOS bias (0.3 to 0.6 V), a follower into a PMOS sink (nA of current, far too slow) and a follower with a second LVT diode (too low).

**test_wa depends on the fill step at ss.** With the follower, the access shift at which the last cell of a word stays 0 at ss is 3 mV with a 6 ns fill step, 40 mV at 8 ns, 84 mV at 9.3 ns and 127 mV at 11 ns. control gives 9.30 ns at ss, so the 3 sigma slow cell writes, but the fill_step row's minimum of 6 ns is not enough for test_wa at ss, where about 8 ns is needed. The screen is also steep in vwa at ss (about 5 mV of shift per mV). Nothing has been run with mismatch samples under test_wa.

**test_wa passes the 50 mV cell at ss again.** With the kit's cells simulated from their extracted layout, test_mode at ss wrote the 50 mV cell to 1 (test_mode_misses 1, wa_weak_mv 1499.6), on this tree and on the one before the sense-margin search (c864dc9). control_timing at ss now gives 8.86 ns of fill step and 4.58 ns of data step, against 9.30 and 3.11 ns with the bare SPICE, so wwl stays high about 1 ns longer under the assist. No fix has been made. The screen needs the write's timing at ss settled first, and vwa may then need retuning (doc/test_mode.md).

**Operating point of weak_read.** On the same tree, weak_read at ff stopped with "Dynamic gmin stepping failed" before the sense-margin search was added, because measure/spice.py took the warning for an error although true gmin stepping then found the operating point. A warning of one stepping method now counts only when no later method completes. With the read devices of the other rows on the probe columns, the operating point at sf and fs then fell back on source stepping, which took minutes. Nodesets at the precharged and reset levels of the probe columns bring it back to dynamic gmin stepping. The first read of column 0 depends on the operating point found: at ff weak0_sae_mv was 138.7 mV without the nodesets and 130.2 mV with them, while the searched weak0_mv moved by 1 mV.

**Test-mode bench.** Cells holding 1 settled at 0 in the DC table at ss until vga was put at vdd. Currents near the leakage floor were not monotonic at ss, so points below 1% of the nominal current are dropped. Measure names clashed with the nodes rbl1 and dout1 and now carry a read_ prefix. The bench broke with a TypeError when the write_margin search began to return how far it searched along with its margins, and now reads the margin by name.

**test_mode stopped in every mismatch sample.** Each point of the read-current table, from which the bench sizes its weak cells, drew its own mismatch, so the table was not monotonic and the bench stopped with "current is not monotonic in the shift". The sizing runs (the table and the write_margin search) now use a copy of the corner header with MC_MM_SWITCH at 0, and the judged transient keeps the sample's draw. test_mode at ss without samples printed the same figures before and after (`signoff sim -j 1 signoff/sram16x16.toml test_mode --corner ss`, 2026-12-26).

**The test_wa screen misses over mismatch (listed miss).** With mismatch on every device, the screen missed in 9 of 10 samples at ss as built (`make test_mode_mismatch`, 2026-12-26): vwa from the one LVT follower spread 648 to 696 mV (16 mV sigma), and the limit on one word from -24 to 222 mV. Three attempts were recorded:

1. Eight follower copies against eight sinks: vwa sigma fell to 5.7 mV, and 6 of 10 samples missed at ss and 2 of 10 at sf (same command). Not kept: on the control that takes every input at one instant, the nominal test_mode bench at ss then left the 50 mV cell at 481 mV at the end of its cycle, one miss against 0 with the single pair (`signoff sim -j 1 signoff/sram16x16.toml test_mode --corner ss`, 2026-12-26). In four ss samples and both sf misses the 50 mV cell wrote, in two the 3 sigma slow cell stayed 0, and in one a nominal word-mate stayed 0. The bias current with test_wa set was 46 to 85 uA, and each follower leaks 0.41 nA at ff, 85 C.
2. Seven sinks against eight copies (not kept): on the one-word deck, the limit averaged 88 mV with 63 mV sigma at ss and 161 mV with 71 mV sigma at sf, no narrower.
3. A larger assist device (8/0.6 um for 2/0.15 um) in a copy of row_driver (diagnostic only): the nominal limit at ss fell to 3 mV at the present vwa, with 43 mV of sigma left, so vwa would have to be set again for it.

Runs of the one-word deck with the mismatch of every other group switched off put the limit between 7 and 194 mV with the row drivers alone and between 112 and 181 mV with the cells alone, so each word's own assist device and the cells' inverter-2 pull-down now set the spread, which no bias mends. The next step is the assist device's area with vwa set again, in the row driver. signoff/pending lists the miss, and the test_mode row in CI, without samples, is met at every corner. Under mismatch code 01 also read its leaky 1 as 1 in two samples at ss as built, so the read screens need a mismatch study of their own.

**Read screens short on the drawn ref at ss (listed in doc/test_mode.md).** The fractions of codes 10 and 11 (0.5625 and 0.71875 of I0) hold in the test_mode bench, whose replica column is a schematic with estimated line loads (ref 28 fF, tbl 13 fF). On the macro with column 0 and the replica from their extraction at ss, a 0 cell at either fraction read 0 under its code, with rbl 7.4 mV above ref at sae under 10 and 7.6 mV below it under 11, against 55.5 and 48.8 mV above it in the test_mode table. The same case on the schematic pair with the estimated loads read both cells as 1 (34.4 and 23.0 mV), and with the extraction ref stood 21 to 31 mV higher at sae under every code. Under 11 the 0.5625 cell still read 1 and was caught, code 01 still caught the leaky 1, and every nominal cell read right. These figures come from a copy of the macro deck at ss with bench copies of the weakened cells in row 3 of columns 1 to 3, made outside the project's benches and not kept (2026-12-26), and were not run again here. The extraction gives ref 33.1 fF of wire, 4.9 fF of it to rwl_replica, against the 28 fF estimate (`signoff extract signoff/column_pair.toml column_pair`, capacitors of build/extracted/column_pair.spice summed by net, 2026-12-26). The heavier, slower ref uses up the half step that the stated fractions keep. No bench runs a test code on the drawn ref (column_read reads under 00 alone), and nothing was changed in the circuit. The specification sets no fraction, so the documents now give the fractions as the bench's and say that the two screens fail there.

## Control

**sae too slow at ss.** inv_1 and buf_8 gave 0.60 ns from tbl to sae, and inv_2, inv_6 and inv_16 gave 0.54 ns, against 0.5 ns. The kit inverters trip low (0.63 V) and rise slowly at ss, -40 C. The first stage is now our own inverter (PMOS 2 um, NMOS 0.5 um), which trips at 0.71 V and gives 0.43 ns.

**Data step too long at sf.** Two dlygate4sd3 cells gave only 1.65 ns at ss. Four of them and a dlygate4sd1 gave 2.95 ns at ss but 4.78 ns at sf, because the long devices in dlygate4sd3 are 2.3 times slower at sf. Two dlygate4sd3 and two clkdlybuf4s50 give 3.14 ns at ss, 3.98 ns at sf and 1.36 ns at ff.

**wbl_en hold thin at ff.** An or2 and buf_4 held wbl_en only 0.26 ns past the fall of wwl at ff. A dlygate4sd1 on the replica wordline branch delays only the falling edge and gives 0.36 ns.

**Decode-done recovery.** No failure was seen, but the decode-done register's reset was released at the same moment as its clock edge. The reset now comes from the first clock buffer, so it is released earlier.

**Read access missed once the kit's cells carried their layout.** With the kit's standard cells simulated from their extracted layout in both configurations, column_read at ss gave 8.32 ns against 8 ns (`signoff sim signoff/sram16x16.toml column_read --corner ss`, and the same on signoff/column_pair.toml, 2026-12-25). clk to rwl took 3.41 ns, because the read wordline waited for two clock buffers, the decode-done register, copies of the predecode gate and of the row driver, and2, and3b and buf_8. The address is now decoded in the low phase and held in latches from the rising edge, and the clock gates the read wordline through one and3_4. clk to rwl fell to 1.53 ns and the read to 6.40 ns at ss. Doubling the rwl pull-up of the row driver to 12 um brought the read to 6.09 ns.

**ren through a nor2_4.** A first cut kept edge-triggered registers for the selects and a read register whose Q_N went with sae into a nor2_4. The flops took 0.9 to 1.0 ns from clk_fast at ss, and the nor2_4's series PMOS raised ren in 0.73 ns into the seventeen row gates, so the read still took 7.72 ns at ss. The latches and the and3_4 replaced them.

**Write ended 0.44 ns before the next edge at sf.** With the kit's cells from layout, the chain of delay cells that timed the data step took 5.89 ns at sf. The data step now ends once a replica cell in the control, written 1 in the fill step and 0 in the data step by its own write driver, has flipped, and a dlygate4sd3 later. control_timing gives a data step of 4.13 ns at sf and 3.30 ns at ss, and the write ends 3.29 and 3.89 ns before the next edge (`signoff sim signoff/sram16x16.toml control_timing --corner sf` and `--corner ss`, 2026-12-25).

**vmin rose from 1.2 to 1.3 V.** With the new control the pattern passes at 1.3 V at tt and gives 64 bit errors at 1.2 V, where the old control passed (`signoff sim signoff/sram16x16.toml vmin --corner tt`, 2026-12-25). At 1.2 V the kit cells are about three times slower than at 1.8 V, the write of word 0 ran on until just past the next rising edge, and the input latches, which a write keeps closed until wbl_en falls, never opened for the next address. Every later access then went to word 0. The data step's margin delay was a dlygate4sd3 (3.7 ns at 1.2 V) and then a clkdlybuf4s50 (2.8 ns), and is now four buf_1 (1.1 ns), which still leaves the write past the edge at 1.2 V. vmin is a stretch row and gates nothing, and at 1.5 V the write ends at least 3.5 ns before the edge at every corner. A fill step that ends earlier than the falling edge at low supply would be the next thing to try.

**vmin after the write was timed from its edge.** With the fill step timed from the write's start and a write that overruns holding the next access back only until it ends, the pattern still passes at 1.3 V at tt and gives 40 bit errors at 1.2 V (`signoff sim -j 1 signoff/sram16x16.toml vmin --corner tt`, 2026-12-26). The lock-up is gone. At 1.2 V the kit cells around the write are about three times slower, each write of the pattern's back-to-back run ends up to 7.4 ns past the next edge, and the accesses behind it are held back until reads fall past their own cycle. The overrun bench shows that the macro recovers once the clock slows: five writes at 50 MHz, each running past the next edge, then four writes and four reads at 25 MHz, which read back with 0 wrong bits (`make overrun`, tt, 1.2 V, 2026-12-26). vmin stays a stretch row, and a faster write at low supply would be the next thing to try.

**Data step short at a crossing.** With four buffers after the replica cell's detector, the data step was 1.19 ns at ff_cold_high (ff, 1.95 V, -40 C) against the data_step row's 1.2 ns, while the sign-off corners gave 1.25 ns at ff at least (`signoff sim signoff/dev/crossings.toml control_timing --corner ff_hot_low,ff_cold_high,ss_passive_low,ff_passive_high`, 2026-12-26). A fifth buffer gives 1.25 ns at ff_cold_high and 1.31 ns at ff, and leaves the write over 3.48 ns before the next edge at ss (same command at ff_cold_high, and `signoff sim signoff/sram16x16.toml control_timing --corner ff` and `--corner ss`). The test_wa write at ss then had a 7.95 ns fill step and a 3.71 ns data step, and test_mode still met all ten cases there, and macro_pattern gave 0 bit errors at ss.

**Selects searched after the read edge.** control_timing looked for the select edges after the read's clock edge and stopped with "no falling crossing", because the latched selects now settle before the edge. It searches from the fall of the write's wordline and prints how long before the edge they settled (select_lead_ns).

**test_wa wrote its weak cell at ss.** With the test-mode fill step timed by seven clkdlybuf4s50 cells, the fill lasted 10.36 ns at ss and the data step after it 3.5 ns, during which wbl stays high for a 1 and the assist stays partly on. The 50 mV cell had 13.9 ns and flipped just as its wordline fell, so test_mode missed one case at ss (`signoff sim signoff/sram16x16.toml test_mode --corner ss`, 2026-12-25). The old control gave 9.30 ns of fill and 3.11 ns of data step. Six cells passed once, but with an and2 added at the chain's input, so that the chain idles in normal use, the fill was 9.30 ns and the 50 mV cell was still at 534 mV just before the next edge, which the bench counts as wrong. A 25 MHz run showed it settling to 0 later in the cycle. With five cells the fill is 7.93 ns at ss, the weak cell is at 0 and the slow good cell writes at every corner (`signoff sim signoff/sram16x16.toml test_mode --corner CORNER`, 2026-12-25).

**Data taken from the next cycle.** With the inputs launched as an SoC launches them, the earlier control's data registers, two clock buffers behind the pin, took d 0.42 to 0.45 ns after the clk pin at ss, while the pins changed 0.31 to 0.44 ns after it. setup_hold gave a data hold of 0.417 ns at ss and 0.179 ns at tt against the 0.1 ns row, and macro_pattern at ss gave 48 bit errors (`signoff sim -j 1 signoff/dev/setup_hold.toml setup_hold --corner ss` and `signoff sim -j 1 signoff/sram16x16.toml macro_pattern --corner ss`, on commit 72d7cb7 with the launched inputs, 2026-12-26). The address latches and the write register closed at two other instants. The control now takes every input at one edge of one clock branch.

**An address change just before the edge selected no row, or two.** On the earlier control, a change 0.10 to 0.30 ns before the edge at ss read or wrote no row or two rows, and with a2 at -0.18 ns no wordline rose at all, because the predecoded selects pass through a moment where both are low, and a latch that closes then holds neither. setup_hold gave an address setup of 0.30 ns (same run). The address is still predecoded ahead of its latches, so such a change is a setup violation, and the setup row bounds how early the address must settle. setup_hold charges a row-less access to the address bits that changed near the edge.

**Idle power of 133.5 uW with ce low.** On the earlier control, the address latches were open in every low phase and passed each pin change to the predecoders, and the sixteen data registers were clocked at every edge (`signoff sim -j 1 signoff/dev/setup_hold.toml idle --corner tt`, commit 72d7cb7, 2026-12-26). The capture clock is now gated by ce and every input passes an entry gate held at 0 while ce is low: 1.40 uW in the same run on the new control.

**Fill timer on a MIM capacitor.** The fill step now ends an RC time after the write starts, so that it no longer follows the falling edge. The first timer was a 100 um poly resistor (res_high_po, 0.35 um wide) into a 7 by 7 um MIM, sensed by a buf_1. At ss it gave a 13.15 ns fill step, and the write ran 1.5 ns past the next edge (`signoff sim -j 1 signoff/sram16x16.toml control_timing --corner ss`, 2026-12-26). A scratch deck of the timer alone, kit buffer in and out, gave 12.3 ns at ss and 5.6 ns at ff with the MIM, a spread of 2.2 to 1, because the resistor and the MIM both sit at their high corner at ss and their low one at ff, and the buffer's trip on a slow ramp adds the logic's own spread. The same resistor into an NMOS gate (10/4 um) gave 17.7 and 13.4 ns, a spread of 1.3 to 1: the gate's capacitance is lower at ss, where the resistor is higher. The timer now uses a 4.2/4 um NMOS gate, which gives a 9.6 ns fill step at ss and 6.2 ns at ff.

**Read slowed by the capture clock.** With the read gates and all thirty capture clocks on the clock gate's output, ren rose 1.40 ns after the clk pin at ss, against 0.45 ns from the earlier clkbuf_8, and dfxtp took 1.3 ns from that slow edge. The read gates now sit alone on the clock gate's output, and a clkbuf_8 behind it drives the capture clocks (cap_buf). rwl then rises 1.46 ns after the clk pin at ss, against 1.39 ns before the redesign, and column_read gives 6.23 ns at ss (`signoff sim -j 1 signoff/sram16x16.toml column_read --corner ss`, 2026-12-26).

**Write over too late at ss.** With the fill timer set for 6.2 ns at ff, the write at ss ended 1.47 ns before the next edge against the write_end row's 2 ns, because the write now starts behind the clock gate, its buffer and the write register. A lighter timer (NMOS 4.55 to 4.2 um wide) gave 1.89 ns, an or2_4 for the hold signal, which drives nine latch gates, 1.95 ns, and a buf_1 in place of the dlygate4sd1 that delays the wwl replica for wbl_en gave 2.34 ns, with wbl_hold at 0.47 ns at ff against its 0.2 ns row. The gate that holds the write register's clock back (below) took 0.14 ns of it, and the write now ends 2.20 ns before the edge at ss (`signoff sim -j 1 signoff/sram16x16.toml control_timing --corner ss` and `--corner ff` after each change, 2026-12-26).

**Overrunning writes all went to the first row.** In the first cut the write register was clocked at every edge. In the overrun bench (tt, 1.2 V, 50 MHz, `make overrun`, 2026-12-26) a write still running at the next edge ended its data step just before the register took the next write, so the hold signal never fell between the two writes, the hold latches never let the new address through, and the writes of words 5 and 10 went to word 0. The first access after the clock was slowed took the row of the write before it. The write register's clock is now held back while the write before it still holds its row, and the next write starts once the row is released.

**Two writes in one cycle at ff.** That hold-off first followed the wwl replica directly. At ff the write ends before the falling edge, so the register's clock rose a second time when the replica fell, and the word was written twice in the same cycle (control_timing at ff, 60% duty, 2026-12-26). The data was the same, so no bit went wrong, and select_lead fell from 7.1 to 2.3 ns, which is how it showed. The hold-off is now taken at the edge by a latch (write_overrun), so a write that starts and ends in one high phase cannot clock the register again. control_timing counts the wordline pulses of every access (extra_pulses, row single_access).

**Fill step short at a crossing (listed miss).** The RC timer that ends the fill step runs fastest with fast devices in the cold. At ff_cold_high (ff, 1.95 V, -40 C) control_timing gave a fill step of 5.06 ns at 40, 50 and 60% duty against the fill_step row's 6 ns, with the written data right, and data_step, write_end, wbl_hold, select_lead and single_access met (`signoff sim -j 1 signoff/dev/crossings.toml control_timing --corner ff_cold_high`, 2026-12-26, commit 7589339). The sign-off corners give 6.22 ns at ff, at 85 C. The crossing runs of doc/crossings.md were made on the control before this one, whose fill step ended near the falling edge, and were not repeated after the timer came in. No requirement of the specification is missed there, because the write margins are set at 1.5 V and the write at 1.95 V still wrote every cell right. No circuit change was made, and signoff/pending lists the miss.

## Sign-off runs

**Out of memory.** A whole-macro ngspice run holds about 3 GB. In the first full sign-off, five macro_pattern runs, power, standby and vmin's five supplies side by side ran at once on a 24 GB machine, and the kernel killed the sf pattern run and the standby run. vmin now runs its supplies one after another, and CI runs signoff with seven jobs at most.

**A warning taken for an error.** measure/spice.py treated any line ending in "ignored" as an ngspice error, so the subcircuit redefinition warnings that a command bench's netlist produces failed vmin. Only invalid lines that ngspice ignores count now.

**Write margin without visible mismatch at ff.** With a 9.4 mV search grid every ff sample gave the same 581.2 mV, so the spread was not measured. The grid is now 2.3 mV.

**CI over its budget.** The benches of signoff/sram16x16.toml took 215 core-minutes at commit 0011b29 against the 120 allowed them. Three attempts were recorded, each measured with `python3 doc/ci_times.py build/signoff/sram16x16/spec` after a whole `.ci/run` on a fresh clone (2026-12-25).

1. The macro decks start without an operating point and use KLU, vmin searches its edge in one ngspice session, and the write-margin search skips cases that cannot set a margin: 146 core-minutes (commit fd472e5).
2. Both configurations pass the kit's skywaterpdk flag: 132 core-minutes (commit b05325e), with the same figure for every row as attempt 1.
3. KLU in the smaller decks and a 1 ns step limit in test_mode and the macro decks, each measured on single runs beside the unchanged deck: 10% to 35% faster, but they moved sense0_mv by 8 mV, a test_mode read by 45 mV and wbl_hold_ns by 1%, so none was adopted (doc/ci-times.md).

A later run of the same decks (commit 33774cb) took 143 core-minutes, so runs of one commit spread by about 8% on this machine. The budget was missed by 12 to 23 core-minutes.

4. The write-margin search starts at each corner's usual edge, and test_mode's column run and decoder_walk, whose judged figures are counts, use KLU: the same benches took 131 core-minutes at commit adfe8cf. With the model, the logic and two more faults added, the whole of `.ci/run` took 152 CPU-minutes against the 170 that CI may take, and the 120 for the benches alone, a split of that 170, no longer binds (doc/ci-times.md). The row left signoff/pending.

**CI over its budget again.** With the control that takes every input at one instant, control_timing at three duties, the setup and hold check and the idle deck, the whole of `.ci/run` took 190 CPU-minutes on a fresh clone of 860e50b against 170 (2026-12-26). KLU in control_timing and the column read decks (adopted, same figures) and a setup and hold check of six trials at the limits in place of the full search (adopted) are in that run, and KLU in weak_read moved its figures by up to 10 mV and was not adopted (doc/ci-times.md). signoff/pending lists the miss.

**Registers undecided without an operating point.** When the macro decks first started their transient with `uic`, the control registers powered up at 1, so the first clock edge began a write (go rose to 1.8 V, fill to 0.5 V) before they had loaded the idle inputs. Every register's master and slave nodes now get an `.ic` that holds 0, and benches/make_decks.py writes them with the rest of the idle state.

**Standby not settled after a `uic` start.** After 220 ns the array current was 6% high at tt and 40% high at ss, because the stack and junction nodes charge by leakage alone. The standby deck now runs 20 us in 20 ns steps and prints drift_pct over its last two 2 us windows (0.005% at tt, 0.04% at ss).

**Standby read low from one latch state.** The first uic standby deck set every hold latch to dout high and gave 2.30 uA at ff, 85 C, against 3.75 uA in the last sign-off. Each hold latch leaks about 90 nA more while it holds 0, and the operating point of the old deck had found that state. With the latches set to 0 the deck gives 3.74 uA, and cells holding 1 give 3.28 uA against 3.74 uA for cells holding 0 (`signoff sim signoff/sram16x16.toml standby --corner ff` on copies of the deck, 2026-12-25). The deck now starts from the leakier state of both.

**Standby split by block.** The first split of the standby current ran one word of the array with each group on its own supply, and put 2.14 of the core's 3.75 uA at ff, 85 C into the sense latches, which the datasheet then blamed on their LVT cross-coupled PMOS. Those devices hold no voltage in standby, because s_n, r_n, fp and fn all sit at vdd. doc/standby_split.py now charges every MOSFET of the standby deck with the power that it dissipates, and the latches' current sits in the dout buffer PMOS (1.44 uA) and the hold stages (0.67 uA).

**Device split short at -40 C.** The first run of the device split missed the core's 7.7 nA at -40 C by 1.6 nA and stopped. The gap is ngspice's gmin, which no device reports, and it is 1.1 to 1.7 nA a supply at every temperature at ff and 2.2 nA in the core at ss. The check now allows 3 nA or 1%, whichever is larger.

**Control standby at ss.** With the control in the standby deck, the earlier control drew 3.0 uA at ss, 1.95 V, 85 C against 0.28 uA at ff (`signoff sim signoff/sram16x16.toml standby --corner ss`, 2026-12-25). The device split put 2.99 uA of it in the two dlygate4sd3_1 cells of the data step, 1.5 uA in each one's pfet_01v8_hvt of 0.42/0.5 um, which is off with its gate at vdd. That is the bin whose BSIM4 parameters the kit gets wrong at ss (the HVT PMOS bins note above), and signoff runs with model checks off. The standby rows are judged at ff alone. The control now holds no dlygate4sd3.

**A 1 read in column 0 collapsed at the latch.** With the schematic of the column pair, which carries no wire load, the kickback of the latch's input pair pulled column 0's rbl from 1.90 V to 1.09 V at sae, below ref at 1.15 V, and the tt pattern gave 0 or 1 bit errors depending on the solver and the start. The configuration now simulates the extracted pair, whose rbl carries its 15.9 fF of wire, and the pattern gives 0 bit errors at tt and ss (`signoff sim -j 1 signoff/sram16x16.toml macro_pattern --corner tt` and `--corner ss`, 2026-12-25).

## Model and self-test logic

**model_access without the control.** Once the control was no longer a listed cell, model_access's control block, which left out spice/control.spice because the cell netlist used to bring it, stopped with "unknown subckt" at every corner (also on commit c864dc9). It now includes the control itself, and at ff gave model_agreement 1.87% with transistor_ns 5.3205 ns, the column read's own access_ns (`signoff sim -j 1 signoff/sram16x16.toml model_access --corner ff`, 2026-12-25).

**Self-test engine clocked while idle.** The first cut of rtl/march_bist.sv clocked its 45 registers in every cycle. Through the flow (flow/bist.sh, `signoff sim signoff/sram16x16.toml bist_flow --corner tt`, 2026-12-25) it took 148.2 uW at tt and 50 MHz while idle, 91 uW in the registers' clock pins and 57 uW in the clock tree. The macro's own 329 uW and this came to 477 uW against the 500 uW of the power row, which is taken with the self-test idle. The engine now runs on a latch-based clock gate (rtl/clock_gate.sv, the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis) enabled by busy or a change of start, and takes 1.3 uW idle in the same run. bist_bench gained idle stretches of 300 cycles in which no edge may pass the gate.

**model_access under a slow sae.** With the planted sae driver fault (tests/faults/sae_driver_small.patch) at ss, model_access stopped with "the sweep 0.45 to 1.7 does not cover 0.380186 to 1.0547". rbl falls further before a late sae, and the DC sweep of the read currents started at 0.3 vdd. The sweep now starts at 0.05 V. At ss without the fault the figures did not move (model_ns 7.220 ns, error_pct 1.93), and under the fault the model reads in 9.56 ns against 13.09 ns on transistors (`signoff sim signoff/sram16x16.toml model_access --corner ss`, in a patched copy, 2026-12-25). The model's latch block is fired by a sharp sae, so it misses the extra latch delay of a slow sae edge, and model_agreement fails too (27%).

**Engine pins inside the model's hold.** With the model's hold check at 0.1 ns, bist_bench gave 28 of 32 wrong verdicts, because the engine's registers in RTL change mem_* at the very edge that the model samples. bist_bench now delays the engine's pins by 1 ns on their way to the model, the hold that flow/bist.sdc asked of the routed engine, and gives 0 wrong of 32 (`signoff sim -j 1 signoff/sram16x16.toml bist_bench bist_reset --corner tt`, 2026-12-26).

**The engine passed unknown reads.** With every word of the model unknown at power-up, a read of X compared as a match, because `mismatch != 0` is not true for X. The engine now compares with `!==`, which synthesis treats as `!=`, and bist_bench counts compares of an unknown dout as well.

**Model benches that relied on words at 0.** The weak-write case in tests/cases/model_cells.sv and words 0 to 7 of model/test_mode_bench.sv read words they had never written. They now write them first. model/shmoo_bench.sv changed its inputs at the edge itself, which gave 1,663 setup warnings, and now launches them 0.5 ns after it, with the same pass and fail at the default parameters.

**A cell holding 1 dips as wwl rises.** Before the fill drives wbl, a 1 cell of the written word falls to 0.31 V at tt, and the fill restores it. The first data_step_worst bench took that dip for the write of 0 and gave a false 11.3 ns margin. It now searches q from the fall of fill.

## Benches and tools

**Rowless accesses charged to every address pin.** The first setup_hold bench marked all four address pins disturbed when an access touched no row, which put the address figures near 0.8 ns at tt. Such a trial is now charged only to the pins that changed between the latest clean new-value capture and the earliest clean old-value capture of the group.

**PWL times on a 0.1 ns grid.** setup_hold wrote its source times with four significant figures, so changes late in a run fell on a 0.1 ns grid. They are written in fixed point now, and a unit test checks it.

**Setup and hold checks near the searched edges.** The first check of the recorded edges in the sign-off changed data, address and we together in each trial, each pin one step (50 ps) past its own group's edge. At ss three of its six trials failed (`signoff sim -j 1 signoff/sram16x16.toml setup_hold --corner ss`, 2026-12-26). In one, we fell 0.42 ns before the edge, where the search had seen the old value taken with we changing alone: the capture latch's output followed 0.65 ns after its input, the write register had already taken the old we, and the read gate opened on the new one, so the cycle both wrote and read. A second cut put half of an address's bits on each side, and at tt and fs that read touched no clean row. A third moved all pins of one group together two steps (0.1 ns) out, and failed at tt, ss and sf (same command, each corner). At ss the data pins that fell 0.21 ns before the edge kept their old value, where the search had put the data's setup edge at -0.117 ns: the search does not tell a pin's rising change from its falling one, and near the edge it had sampled only rising pins. The sign-off now confirms the rows' limits themselves (3 ns before the edge and 0.1 ns after it), which lie well clear of every edge, and the datasheet says which way the search's figures may be short.

**data_step_worst stopped at ss.** On the present control the bench stopped at ss with "timestep too small" at 89.9 ns, in the voltage source that shifts the weak cell's access device, with the default solver and with KLU (`signoff sim -j 1 signoff/dev/data_step_worst.toml data_step_worst --corner ss`, 2026-12-26). The other four corners ran, and the earlier control's run at ss (3.19 ns of margin) stands in the datasheet in parentheses. The step at which it stops was not traced.

**Kit cells missing in command benches.** A command bench's netlist holds only the cells named in its `cell` list, so kit cells used inside control failed with "unknown subckt". Every kit cell that a command bench needs is listed.

**Decks run by hand.** Plain `ngspice` stopped with a BSIM4 model check on the HVT PMOS inside dlygate4sd3. signoff runs ngspice with its own start-up file (model checks off, `ngbehavior=hsa`), which a hand run must use too (SPICE_USERINIT_DIR).

**Slow transients.** A `.tran` print step also limits the largest time step, so a 10 ps step made a 75 ns run take 3.6 minutes. The benches set a step of 50 to 200 ps.

**Netlist expansion grows with the square of the device count.** ngspice took 0.4, 2.1 and 40.5 s to expand 100, 400 and 1600 kit nfets, and about 6 minutes for the whole macro before its transient starts. Benches are kept small where they can be, and the cost is counted in doc/ci-times.md.

## Layout

Checks on build/gds/column_pair.gds from layout/column_pair.py, run with `signoff run signoff/column_pair.toml --only drc,lvs,pex` on 2026-12-25. While drawing, each block was first checked alone against its own netlist in a scratch copy of the repository.

**Array ends read as PMOS.** The cells share their vss, rbl and wbl contacts with the mirrored neighbour, so the contact diffusion runs 0.145 um past the cell edge. At the two ends of the array no neighbour covers that overhang with nsdm, and Magic took it for p-diffusion (licon.1, poly.7 and LU.3 errors on the first and last row). The cell's nsdm now reaches 0.27 um past both shared edges.

**Pads next to a shared edge.** Poly contacts within 0.4 um of a shared edge clashed with their mirror image: npc boxes 0.06 um apart, and in the replica row li pads 0.15 um apart, because a pad whose li runs along y is 0.33 um tall. The npc of such pads is drawn up to the edge so that the two copies merge, and their li runs along x.

**Implant boxes per device.** nsdm drawn 0.125 um around each diffusion left gaps under 0.38 um between neighbours. Implants are drawn as one region for each group of devices.

**Wells of the array and the write driver.** The array's nwell column ends at the bottom cell edge and the write driver's nwell started 0.5 um below it, under the 1.27 um spacing. They are joined by a bridge that keeps 0.34 um from the n-diffusion of the bottom row.

**Replica supplies through the substrate.** LVS stopped with "reaches the rest of its net only through the well or substrate" for the replica's enable gates: the replica's vss rails touched the column's only through taps, and its vdd only through the well. An m1 strap now joins the vss rails at every shared vss edge, and an m3 strap joins the two vdd lines.

**Via pads on narrow pitches.** Via2 pads, 0.37 um wide, on the enable gates' met2 stubs 0.415 um apart broke the met2 spacing, and 0.33 um via pads on 0.3 um met3 tracks left notches. The stub pads run along y and the tracks are 0.33 um wide, at a 0.65 um pitch.

**Replica revision.** After the replica's enables were regrouped (two stacks always on, six on en_b, and the second tbl stack on en_b), LVS failed on en_b until the two tables in the script were edited. The tbl stack's enable stub had to reach the en_b line on the ref side, so it now runs 0.5 um higher than the ref stack's stub and takes the nearest line of its net.

**ref too light for the drawn column.** The MIM plate (9.6 by 9.6 um) was sized for 40 um column lines at 0.2 fF/um, 8 fF each. The drawn column is 90 um tall, and its extraction gives 15.9 fF of wire on rbl, 27.7 fF on ref and 12.9 fF on tbl. On the extracted pair, ref came to about eleven times rbl instead of sixteen, so ref fell too fast. A 0 read only 99.2 mV under ref at ff (row sense_margin_0, at least 100 mV), and the read at ss took 7.49 ns against 5.87 ns on the schematic (`signoff sim signoff/sram16x16.toml column_read --corner ff` and `--corner ss` with the pair's layout key, 2026-12-25). The plate is now 9.6 by 15 um, and the wire estimates of the undrawn columns and the schematic replica take the extracted figures (spice/generate.py, LINE_FF). The 0 read at ff is then 165.3 mV under ref and the 1 read 193.5 mV over it, and the ss read takes 7.37 ns.

**Latch input pair with unequal drains.** The four input fingers of the sense latch shared one strip, A B B A, so the rbl side (fp) took both end drains (0.71 um2 and 5.57 um each in the extraction) and the ref side (fn) shared the middle one (0.35 um2 and 2.78 um each), about 0.7 fF more junction on fp. The pair is now two mirrored strips, each drain, gate, tail, gate, drain, with the dummy strips outside, and all four drains come out at 0.7125 um2 and 5.57 um. spice/sense_latch.spice takes the drawn junctions (ad 0.7125, as 0.35, pd 5.57, ps 2.78).

**fp routed beside sae.** Equal drains were not enough. The line from fp to its reset device ran 5.5 um beside sae's met2 at 0.3 um, so sae coupled 0.53 fF into fp and 0.04 fF into fn, and fp carried about 0.6 fF more to the supplies. The extracted latch then read ref 21.2 mV below rbl as equal at tt, against 0.8 mV for the schematic. sae now steps out to x 6.3 above the r_n pad, and fn runs in met1 across the pair and in a met2 stub beside sae, which brings the coupling to 0.27 fF on fp and 0.28 fF on fn. The stub's length was set at tt. Figures are from the latch_systematic bench (`make latch_systematic`, 2026-12-25), and the datasheet gives all five corners.

**Offset bench with a floating rbl.** The first latch_systematic deck let a 0 cell discharge rbl and left it floating, with ref on a 1 kohm source. The latch's kick then moved rbl by about 300 mV. With the fifteen other latches of the row on ref, ref fell by about 230 mV too, the latch decided while the two lines crossed, and 0.1 fF added to fn moved the extracted figure by 8 mV at tt. rbl is now brought out as a port of a bench copy of each netlist, and both lines are driven through 100 ohm. The schematic pair's own offset is then within 1.1 mV of zero at every corner, and the same 0.1 fF moves the figure by 1.6 mV.

**The drawn latch remembers its last result.** In a search at ff on the first drawing, ref minus rbl of -46.04 mV read 0 after a cycle that read 1, and -46.00 mV read 1 after a cycle that read 0. On the final layout at sf the extracted latch gave +4.47 mV when the cycles near the edge followed a 1 and -3.83 mV when each followed a 0, against +0.07 and -0.51 mV for the schematic. The bench now puts a cycle at the failing end before every judged one. The likely path is the hold latch, because the extraction gives s_n 0.14 fF to qb and dout and r_n 0.02 fF. This has not been tested further.

**Systematic offset of 3.3 mV at sf (listed miss).** The row wants under 2 mV at every corner, and sf gives 3.32 mV. The regeneration nodes are not balanced either. sae couples 0.14 fF into s_n and 0.33 fF into r_n, and s_n carries about 0.2 fF more to the supplies. The figure is steep in these. In runs of the bench on copies of the final extraction with one capacitor added (before each judged cycle followed a 0, 2026-12-25), 0.2 fF from sae to s_n moved the extracted offset by -22.5 mV at ff and -9.5 mV at sf, and 0.2 fF from r_n to vss by +8.6 and +3.2 mV. Every stub we tried moves the ff figure about twice as far as the sf one, so no stub on fn, s_n or r_n centres both corners. The fix is to route s_n and r_n, and fp and fn, as mirror images of each other, which needs the reset devices moved beside their own nodes. It has not been done.


**Reflected latch with the input pair side by side (second drawing, not kept).** In a scratch branch the StrongARM stage was redrawn as its rbl half reflected about the axis of the isolation inverters, with each reset device beside its own node, the cross PMOS across the axis and sae down the axis in met3. sae then coupled 0.227 and 0.225 fF into s_n and r_n. The input pair stayed ABBA on two strips side by side, which a reflection cannot map onto itself because it swaps fp and fn, and fp carried 0.37 fF more to vss than fn. The systematic offset grew to 7.61, 5.37, 9.77, 7.47 and 9.23 mV at tt, ss, ff, sf and fs (`signoff sim -j 2 signoff/dev/latch_systematic.toml latch_systematic --corner tt,ss,ff,sf,fs`, 2026-12-25), because the old skew of sae into r_n had been cancelling fp's extra load.

**Input pair in two stacked strips (third drawing, not kept).** The same reflected latch with the pair as two stacked strips, each fp drain, rbl gate, tail, ref gate, fn drain, gave 0.29, 1.37, 0.44, 3.23 and 0.29 mV (same command, 2026-12-25), so sf was still missed. The two sides' centroids were then 0.63 um apart, where ABBA has them coincide, and the specification asks for a common-centroid pair, so the first drawing above was kept. Runs of the bench at sf on edited copies of that extraction showed that the rest no longer comes from a difference between the sides: replacing every coupling of the latch's nets by the mean of itself and its mirror image moved the extracted figure from -3.74 to -3.64 mV, and moving the couplings of s_n and r_n to the hold latch onto vss did not move it, while removing the 0.765 fF between s_n and r_n brought it to -1.93 mV and removing all wiring on s_n, r_n, fp, fn and tail to -0.42 mV (the schematic gives -0.51 mV). A smaller figure at sf needs less capacitance between s_n and r_n, probably in the cross-coupled devices, where each drain contact faces the other node's gates. After three drawings the figure stays at 3.32 mV at sf on the kept drawing, and signoff/pending lists it.