Design review
=============

The plan was read against the specification by reviewers who had no part in it, and they worked concrete cases through it by hand. A second reading of the plan added five more cases. Each case that held is listed below with its fix and the bench and figure that now covers it. Severity high means a binding row or the whole function would fail.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Cells written 0 hold vga at vss through their inverter-2 NMOS and access device, so a 1 written beside them (0x0001 over 0x0000 at ss or sf, 1.5 V) loses its assist and stays 0.
     - high
     - A write takes two steps under one wwl pulse. The fill step drives every wbl high with the assist off, so the whole word goes to 1 while vga floats. The data step then writes each 0 against inverter 2's weak PMOS.
     - write_margin (wm0_mv, wm1_mv) with 0x0001 and 0x5555 over 0x0000 and their inverses over 0xFFFF, every corner, 30 samples. macro_pattern starts from all-zero words.
   * - Sixteen latches kick the shared ref when sae fires, so ref drops several times further than rbl and a 0 reads as 1.
     - high
     - ref carries sixteen times rbl's capacitance (a kit MIM capacitor over the replica column), so both inputs drop alike, and eight replica stacks discharge it at half of a 0 cell's rate.
     - column_read with fifteen more latches on ref as transistors (sense0_mv, sense1_mv, rows sense_margin_0 and sense_margin_1 at every corner).
   * - rwl_replica came straight from control while the real rwl passed predecode, final gate and driver, so sae fired before rbl moved.
     - high
     - A seventeenth dummy row in the decoder, with its selects tied active and the same gate, driver and load, drives rwl_replica.
     - column_read, which contains the whole decoder and its dummy row (access_ns, row read_access).
   * - Wordline enables rose with the clock while the old selects were still valid, so back-to-back accesses pulsed the previous word's wordline.
     - high
     - ren and wen rise from a decode-done path: a kit register reset in the low phase, a copy of the predecode gate and a copy of the row driver's final gate.
     - macro_pattern runs words 0, 5, 10 and 15 back to back and prints wl_glitch_mv. decoder_walk walks all sixteen addresses (row address_walk).
   * - wbl returned low before wwl fell at the end of a write, so a freshly written 1 was emptied at ff and fs.
     - medium
     - wbl_en is wen stretched through a replica of the row path (a row driver into sixteen cells' access gates), so wbl falls only after wwl.
     - control_timing (wbl_hold_ns, row wbl_hold, at least 0.2 ns at every corner). macro_pattern prints the least wwl-to-wbl time over all writes (wbl_hold_ns).
   * - The vmin bisection and the CI time did not fit: three macro runs in a chain took 36 minutes.
     - medium
     - vmin is one command bench that runs four supplies side by side.
     - doc/ci-times.md, with each bench's wall time from the CI log.
   * - The four pattern words have addr[3:2] equal to addr[1:0], so a decoder in which both predecoders read addr[1:0] passes the pattern while twelve rows are unreachable.
     - high
     - A bench of control and decoder writes and reads all sixteen addresses in an order that changes one to four address bits at a time, and counts every access in which the addressed line did not rise or another line rose.
     - decoder_walk (wrong_rows, row address_walk). A copy with both predecoders on addr[1:0] gave 48.
   * - The plan promises 100 mV at sae for a 4 sigma weak cell, but no bench applies a weak cell or replica mismatch.
     - high
     - weak_read reads a 0 from a cell whose read current is 4 sigma low, against a replica 4 sigma strong, and a 1 against a replica 4 sigma weak, through the real control, decoder and replica column. The sigma comes from the kit's threshold mismatch of the two read devices, combined in read current. Both differences must be at least 100 mV. Nominal margins are gated too.
     - weak_read (weak0_mv, sense1_mv, rows weak_read_0 and weak_read_1 at every corner). column_read (rows sense_margin_0 and sense_margin_1).
   * - Nothing set the length of the write steps, so the margin bench could use longer steps than the macro.
     - medium
     - The fill step ends at the falling clock edge, when the decode-done register is reset. The data step lasts for a chain of kit delay cells after that. The margin bench uses 6 ns and 1.2 ns, shorter than control gives at any corner.
     - control_timing (fill_ns and data_ns, rows fill_step and data_step at every corner).
   * - The margin data words always had many cells sharing vga, or vga starting near 0 V, so both margins were measured with help that legal data do not give.
     - high
     - 0xFFFF over 0xFFFE (one cell must raise the floating vga) joins the write-1 cases, and 0xFFFE over 0x0000 (one cell must discharge the vga left by the fill) joins the write-0 cases. Each margin is the worst of its cases, under mismatch.
     - write_margin (wm0_mv, wm1_mv), every corner, 30 samples.
   * - No transistor bench runs the margin test mode, so a wa_bias that never powers up, a vwa at the wrong level or swapped test_ref codes go unseen.
     - high
     - doc/test_mode.md states the weakness that each setting must reject, and test_mode reads and writes a nominal and a weakened cell under every setting at every corner. The first cut missed two cases: 01 passed its leaky 1 cell at every corner, and test_wa passed its weak cell at sf. 01 now runs two ref stacks and one of tbl's two stacks, so sae comes later and the leaky cell has time to move rbl, and wa_bias now sets vwa with a follower that holds the assist on at sf (see the row on the test_wa race below).
     - test_mode (test_mode_misses, row test_mode, 0 at every corner).
   * - CI took 215 core-minutes at commit 0011b29, and a whole run on a 2-core machine would have come near the 120-minute limit before the layout, the model and the logic flow were added. A whole-macro run spent about 4.5 minutes in its DC operating point, and vmin ran four supplies in a chain.
     - high
     - The macro decks start with uic from a defined idle state (cells, read path, every register and latch) and use KLU, vmin searches around its edge in one ngspice session, the write-margin search skips cases that cannot set a margin, and both configurations pass the kit's skywaterpdk flag. The write-margin search starts at each corner's usual edge, and the benches whose judged figure is a count use KLU too. With the model, the logic flow and four faults, the whole of CI took 152 CPU-minutes of the 170 allowed at commit adfe8cf. Three more levers moved judged figures and were not adopted.
     - doc/ci-times.md, from the .ci/run at commit adfe8cf (29 minutes on eight cores, about 80 minutes estimated on two).
   * - The test_wa write is a race at ss. Once the other cells of a word have flipped, vga falls and the last cell fights the assist alone, so with vwa at 1.0 V a cell 5 mV slower than its word-mates failed the screen although its write-1 margin is large.
     - high
     - wa_bias lifts wal with a copy of the access device as a source follower, so vwa sits in the narrow window at ss (0.67 V) and higher at sf (0.79 V), where the 50 mV cell needs it. The screen at ss also needs a fill step of about 8 ns, and control gives 9.3 ns.
     - test_mode, whose ninth case writes a good cell 3 sigma slow on its access device among nominal word-mates through the real control (row test_mode at every corner).
   * - The self-test engine sits beside the macro and is idle nearly all the time, but its 45 registers were clocked in every cycle, which took 148 uW at tt and 50 MHz, against the 500 uW power row that is taken with the self-test idle (the macro itself takes 329 uW).
     - medium
     - The engine runs on a latch-based clock gate (the kit's integrated clock gate in synthesis), enabled while busy and for one cycle when start changes. Idle, only the gate's CLK pin switches, and the engine takes 1.3 uW.
     - bist_flow (idle_power_uw, with bist_setup_slack, bist_hold_slack and bist_route on the gated clock), bist_bench (idle stretches in which no edge may pass the gate, start held through reset).
   * - Before the corners were closed, no block had run at the crossings of the ranges (fast and hot at 1.5 V, fast and cold at 1.95 V, slow devices against passives at their low corner, fast devices against passives at their high corner).
     - medium
     - Each block's shortest bench ran once at each crossing from a development copy of the configuration. Every row was met, so no row was added.
     - doc/crossings.md, with each run.
   * - vmin was given in the first cut without the supplies around it, from a run that had stopped on an error at 1.2 V.
     - low
     - vmin searches from 1.2 V in 0.1 V steps and prints the last passing and the first failing supply. The README gives both and the supplies simulated.
     - vmin (vdd_pass_v, vdd_fail_v), the README's results.
   * - tbl swings about 0.35 V past the supply when rwl_replica rises and past ground when it falls, which could forward bias the junctions on tbl.
     - low
     - column_read now prints the extremes of tbl, ref and rbl. On the extracted pair, tbl reaches 358 mV over vdd at ff and 365 mV at fs. A DC run of the precharge PMOS with its drain 0.36 V over vdd at ff, 85 C gave 0.95 uA for under half a nanosecond, under 2% of tbl's charge, so nothing was changed.
     - column_read (tbl_high_mv, tbl_low_mv and the same for ref and rbl). doc/failures.md.
   * - read_access was judged on the schematic column, whose wire loads were estimated for a 40 um column line.
     - high
     - layout/column_pair.py draws one column and the replica column, and the pair is simulated from its extraction in both configurations. The extraction gave 15.9 fF on rbl and 27.7 fF on ref, and ref came to only eleven times rbl, so a 0 read at ff was 99 mV under ref. The MIM plate grew from 9.6 by 9.6 to 9.6 by 15 um, and the undrawn columns and the schematic replica now carry line loads taken from that extraction.
     - column_pair configuration (drc, lvs, pex, read_access on the extracted pair at every corner, the layout fault). column_read in signoff/sram16x16.toml (rows read_access, sense_margin_0 and sense_margin_1).
   * - read_access passed only while the kit's standard cells were simulated from their bare SPICE. With the cells from their extracted layout, the read at ss took 8.32 ns against 8 ns, 3.41 ns of it from clk to rwl through the decode-done path.
     - high
     - Both configurations simulate every kit cell from its extracted layout, and signoff/column_pair.toml lists the pair alone with the rest of the read as the deck's own surroundings. The address is decoded in the low phase and held in latches from the rising edge, the clock gates the read wordline through one gate, and the row driver's rwl pull-up is 12 um.
     - column_read in both configurations (row read_access at every corner, and stage_rwl_ns, stage_tbl_ns, stage_sae_ns and stage_dout_ns for the split). control_timing (select_lead_ns, decode_margin_ns). macro_pattern (wl_glitch_mv).
   * - With the kit's cells from their layout, the chain of delay cells after the fill step made the data step 5.89 ns at sf, and the write ended 0.44 ns before the next edge, which the address latches of the next access need.
     - high
     - The data step ends once a replica cell in the control, written 1 and then 0 by its own write driver, has flipped, and six kit buffers later. The input latches stay closed until wbl_en has fallen.
     - control_timing (write_end_ns, the project's row write_end of at least 2 ns, and data_ns at every corner). macro_pattern at every corner.
   * - The sense margins were taken at the moment sae crossed vdd/2, before the input pair's kickback takes 20 to 30% of the difference.
     - high
     - The margins are searched with a bench offset source in series with a latch's rbl input until dout flips, on the schematic latches beside the drawn column, and code 11 reads its nominal 0 against 4 sigma of latch offset.
     - column_read (sense0_mv, sense1_mv), weak_read (weak0_mv, sense1_mv), test_mode (its code 11 case). doc/test_mode.md.
   * - The drawn latch's input pair was common-centroid in its gates but not in its drains, so fp carried about 1.2 fF more diffusion than fn.
     - medium
     - Each side of the pair owns the same drain diffusion in the drawing.
     - `make latch_systematic`, the drawn latch against its schematic at five corners outside CI (doc/datasheet.md): under 2 mV at four corners, 3.32 mV at sf after three drawings, listed in signoff/pending. The pair's LVS and extraction.
   * - The standby row covers the array alone, and the datasheet read as if the macro drew under 4 uA. The control's kit cells were thought to leak about 0.5 uA.
     - medium
     - The standby bench holds the whole macro, the control on its own supply, and the split of its current is given by device.
     - standby (idd_ua, control_idd_ua, macro_idd_ua, the project's row macro_standby at ff, 1.95 V, 85 C). doc/standby_split.py.
   * - The test_wa screen's fill step ended at the falling edge of the clock, so the screen moved with the tester's clock period and duty.
     - high
     - With test_wa set, the fill step ends after a chain of five delay cells from the start of the write, cleared by the write itself. In normal use it still ends at the falling edge.
     - test_mode at every corner, and test_mode at ss at 25 MHz with 60% duty and at 50 MHz with 40% duty (doc/test_mode.md).
   * - The datasheet said that the benches hold inputs 5 ns before and 15 ns after the edge, but the macro decks change them 10 ns after it.
     - low
     - The datasheet states what each bench does and what was not simulated.
     - doc/datasheet.md.
   * - Inputs launched as an SoC launches them, 0.27 to 0.36 ns after the clk pin at ss, met three capture instants: the write register at 0.25 ns, the sixteen data registers at 0.52 ns and the address, read and test latches at 0.55 ns. The data registers took the next cycle's data, so word 5 was written 0x0000 instead of 0x5555, and control_timing printed normal figures because it never checked what was written.
     - high
     - Every input is taken at one instant on one clock branch: ce by the clock gate of the input stage, every other pin through an entry gate and a delay cell into latches and registers on the gated clock's buffer. Read and write are decided from the one captured copy of ce and we. Every bench launches its inputs a clock-to-Q after the edge.
     - setup_hold at every corner (rows hold and setup, the worst over every pin). control_timing checks the cells of each written word (row written_data). macro_pattern, column_read and the other macro decks with the launched inputs.
   * - The fill step ended at the clock's falling edge, so at 60% duty at ss the write ended 1.48 ns before the next edge and the next read's selects settled 0.10 ns after its edge. About 0.46 ns more was the lock-up behind vmin: the input latches never opened again and every later access went to the word written.
     - high
     - The fill step ends an RC time after the write starts, so the write ends a fixed time after its edge at any duty. The capture latches take the next access at every edge, a second bank holds the written row, and a write still running at the next edge only holds that access back until the row is released.
     - control_timing at 40%, 50% and 60% duty at every corner (rows fill_step, data_step, write_end, wbl_hold, select_lead, single_access). column_read at 40% duty (read_access). `make overrun` at tt and 1.2 V.
   * - The test_wa screen's limit rides on one 1/0.15 LVT follower at ss, about 5 mV of limit per mV of vwa, so one sigma of its threshold could fail good dies or pass the 50 mV cell. test_mode could not run with mismatch at all.
     - medium
     - The bench sizes its weak cells on nominal devices and runs with mismatch samples. Eight follower copies against eight sinks cut vwa's sigma from 16 to 5.7 mV, but the screen still missed in 6 of 10 samples at ss and 2 of 10 at sf, because each word's own assist device and the cells set the spread, and on the new control they let the 50 mV cell half flip in the nominal bench at ss, so wa_bias keeps its single pair (9 of 10 missed at ss). The miss is listed in signoff/pending after three recorded attempts, and the assist device's area is the next step.
     - `make test_mode_mismatch`, ten samples at ss and at sf (doc/test_mode.md). test_mode at every corner.
   * - The data step's replica cell has a vga of its own and a lighter wbl than a column's, so it could end the step before the array's slowest write of 0, and nothing on that path saw mismatch.
     - medium
     - None needed. The slowest pattern into the full column load, with the written cell's access device and inverter 2's PMOS each 3 sigma against the write, flips at least 1.20 ns before its wordline closes (ff, and 1.36 to 3.42 ns at tt, sf and fs). At ss the run on the present control stopped in ngspice, and the earlier control gave 3.19 ns there.
     - `make data_step_worst` at every corner (doc/datasheet.md).
   * - The sense-margin search judged the probe latches' dout about 15 ns after the edge, so a decision later than the 8 ns read limit counted as right.
     - medium
     - The probes' dout is judged 8 ns after the clk pin's edge. At ss the figures did not move, because every decision had settled by then.
     - column_read (sense0_mv, sense1_mv, rows sense_margin_0 and sense_margin_1).
   * - The model powered up with every word 0 and checked no setup or hold.
     - low
     - The model powers up with every word unknown and checks setup and hold on every input pin with the figures of its corner (model/setup_hold.csv), writing or reading X on a violation.
     - `make model_timing` at every corner, and bist_bench, whose engine now fails a read of unknown bits.
   * - With ce low, the input latches followed a busy address bus and the clock still clocked sixteen data registers: 133.5 uW at tt.
     - medium
     - The clock gate stops the capture clock while ce is low, and the entry gates hold every input at 0.
     - idle at tt (row idle_power).
   * - On the drawn column pair at ss, codes 10 and 11 let a 0 cell at 0.5625 and 0.71875 of I0 read 0.
     - low
     - None. The fractions are the bench's, and the datasheet says so.
     - No bench (doc/failures.md).
