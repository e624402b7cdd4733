# CI times

Sign-off of sram16x16 (`signoff run signoff/sram16x16.toml`) makes 487 bench runs, and that of the drawn pair five more. Most of the time goes into the benches that simulate the whole macro (macro_pattern at five corners, power and vmin) or large parts of it (test_mode, column_read, model_access). A whole-macro run holds about 2.7 GB. CI must fit a 2-core machine with 24 GB and take at most 170 core-minutes in all.

## How the macro runs are kept short

### Start without an operating point

A whole-macro run used to spend 4.5 to 5.5 minutes in the DC operating point before its transient (279 s at tt, 329 s at ss, see the table below). The macro decks now start their transient with `uic` from a defined idle state, written as `.ic` lines by benches/make_decks.py:

| State | Nodes | Level |
|---|---|---|
| Cells | q and qb of all 256 cells | 0 stored, or as the deck sets |
| Read path | every rbl, tbl and ref | vdd (precharged) |
| Sense latches | s_n, r_n, fp, fn and q, qb of the hold latch | reset, q at vdd and qb at 0 |
| Outputs | dout0 to dout15 | vdd |
| Registers | master and slave nodes of every data register and of the write register (the input latches are open while clk is low and need none) | holding 0, clock low |
| Control | clock buffers, wbl_en timing cells, the wwl replica cells and the data-step replica cell | idle levels |
| Row and write drivers | rwl_b, wwl_b and ag of every row, wbl_b of every write driver | vdd |

The registers need their own levels. Left to themselves they power up at 1 in a uic start, so the first clock edge fired a write (ce_q and we_q at 1) before they had loaded the idle inputs. In a 62 ns cut of the tt deck with the registers set, run with ngspice on 2026-12-25, every register output stayed below 5 mV, the sense latches and dout held their rails, no wordline rose above 0.2 V before the first access, and the first write of word 0 wrote exactly its checkerboard while no other cell moved by more than 0.5 mV. Nodes without an `.ic` start at 0 V and reach their levels within the first few picoseconds. In that step every cell's low node is kicked to 0.35 V and is back at 0 V after 1 ns, well before the first clock edge at 20 ns.

An `.ic` that names a node which no longer exists is ignored by ngspice with a warning (`IC on non-existent node`). benches/pattern_check.py and benches/vmin.py fail the run on that warning, so a renamed net can't leave part of the macro undefined. The drawn column pair keeps the net names of its schematic (xcell3_q, xsense_q, xwrite_wbl_b), and only those names are used on xpair.

Standby is the exception that needs time to settle. From the uic start its array current reaches the operating-point value only after several microseconds, because stack and junction nodes charge by leakage alone (6% high after 220 ns at tt, 40% at ss). The standby deck holds the whole macro with the clock low, the control on a supply of its own and the control's idle state from benches/make_decks.py, and runs 20 us in 40 ns steps. It prints drift_pct, the change of the core's current between the last two 2 us windows, which was 0.005% at tt and 0.04% at ss with 20 ns steps.

### Standby with the control

Adding the control to the standby deck took the run from 33 to 48 s of ngspice time at ff (`rusage all`: expansion 6.9 and 9.8 s, transient 26.1 and 37.9 s). Steps of up to 40 ns instead of 20 ns bring it back to 28 s (expansion 7.5 s, transient 19.7 s), and gave the same figures at ff to six digits (idd_ua 3.74788 and 3.747878 uA, macro_idd_ua 4.0271 uA in both) and at ss to 0.01% (idd_ua 0.076662 and 0.076656 uA, drift_pct 0.030% in both). Each was run with `signoff sim -j 1 signoff/sram16x16.toml standby --corner CORNER` on 2026-12-25, two runs side by side, and `signoff sim` took 38 s of wall time against 36 s for the deck without the control. The bench's cost in CI stays near 0.6 core-minutes.

### Solver

The macro decks use KLU (`.option klu`). At tt it halved the transient of macro_pattern (357 s against 706 s with the default solver, both from the uic start) and gave the same wl_glitch_mv and wbl_hold_ns to five digits. We also tried a 1 ns step limit with the default solver (`.tran 0.2n 360n 0 1n uic`). It took 577 s with the same two figures, so KLU alone was kept and the step limit left at its default.

### Kit flag

Both configurations pass `set skywaterpdk` to ngspice ([spice] init), which skips one of the two slow scans of the kit's model files. On hold_snm and latch_offset at tt (6 samples each) it gave the same figures in 5% and 19% less time, and the sign-off at b05325e gave the same figure for every row as the one before it.

### vmin

vmin runs the macro_pattern deck in one ngspice session. It starts at 1.2 V, where the last sign-off found vmin, and steps by 0.1 V down while the pattern passes or up while it fails, so two supplies usually settle it. Each later supply is set with `alterparam vdd=...` and `reset`, which reloads the netlist with every source and `.ic` level at the new supply. With the default solver, the session's second supply (1.1 V) and a standalone run of the same deck (`signoff sim signoff/sram16x16.toml macro_pattern --corner tt --at vdd=1.1`) started from the same levels (within 50 uV on every saved node) and gave the same 96 bit errors. At 1.1 V the pattern fails throughout, and single edges then differ by up to 0.5 ns between the two runs.

### write_margin

Only the worst case of each margin is reported (wm0_mv and wm1_mv). The cases are taken in a fixed order, starting with the one that most often sets both margins at ss, and every later case is first probed one grid step past the worst edge found so far. A case that passes there can't set a margin and is not searched. The search grid is unchanged, so the figures are exactly those of a full search. At ss the 30-sample runs took 15.0 probes a sample on average instead of 38.8, and gave the same mean-minus-3-sigma figures (141.82 mV for wm0 and 132.42 mV for wm1).

### write_margin at each corner's own edge

At ff the margins lie near 600 mV, three times those at ss, so a search that started at 187 mV took 29 probes a sample, and at ff every sample's margins were set by 0001_over_0000, not by the case searched first. A known corner now searches first the case that most often set both margins there, starting at its median edge from the sign-off at commit 33774cb, with a stride of four grid steps (benches/write_margin.py, CORNER_START). The grid and the cases are unchanged. In the sign-off at adfe8cf the search took 12.4 probes a sample on average (ff 9.3, sf 10.0, tt 13.0, ss 13.4, fs 16.5) against 20.3 in the one at 33774cb, and the bench's time fell from 28.2 to 19.2 core-minutes.

Every figure of the 150 runs was the same except one. At ff, sample 4 gave wm0_mv 590.6 mV against 585.9 mV before, because its fffe_over_0000 case, which the old order searched to 585.9 mV, passed its one probe at 593.0 mV in the new order. A probe's outcome this close to an edge depends on what the session ran before it, which we have not traced further. The row's figure at ff moved from 572.27 to 572.47 mV (the limit is 80 mV, and the worst corner, ss, gave 147.42 and 146.44 mV in both runs, also when run alone with `signoff sim -j 2 signoff/sram16x16.toml write_margin --corner ss --samples 30`).

### KLU where the figure is a count

test_mode's column run and decoder_walk judge counts (cases that misbehaved, rows that moved), so they now use KLU too. test_mode gave 0 misses at all five corners with KLU, and its column run at tt took 121 s against 209 s (`signoff sim -j 1 signoff/sram16x16.toml test_mode --corner tt`, 2026-12-25, with and without the option). The margins it prints beside the count moved by up to 10.5 mV at ss (ref01_nominal_mv 132.3 against 142.8 mV) and by 0.1 mV at tt, which is the numerical spread of a sense margin taken at the moment sae crosses vdd/2. decoder_walk at tt gave wrong_rows 0, idle_moves 0 and unselected_peak_mv 1.1 against 1.0 mV, in 3.5 minutes. column_read, weak_read and control_timing keep the default solver, because their judged figures moved with KLU (the table below).

## Measured runs

Each run was made on 2026-12-25 with `signoff sim -j 1 --out DIR signoff/sram16x16.toml BENCH --corner CORNER` (write_margin with `-j 2 --samples 30`), on the 8-core machine shared with other jobs. "Before" is the decks of commit fe8a973, with the operating point and the default solver, run beside the new ones. The splits are those of ngspice's `rusage all` and the wall time that of the whole `signoff sim`, all in seconds.

| Bench, corner | Deck | Expansion | Operating point | Transient | Wall, s | Figures |
|---|---|---|---|---|---|---|
| macro_pattern, tt | before | 13 | 279 | 797 | 1092 | bit_errors 1, wl_glitch_mv 18.988, wbl_hold_ns 0.68859 |
| macro_pattern, tt | new | 16 | 0 | 357 | 375 | bit_errors 1, wl_glitch_mv 18.986, wbl_hold_ns 0.68855 |
| macro_pattern, ss | before | 15 | 329 | 861 | 1207 | bit_errors 0, wl_glitch_mv 7.8452, wbl_hold_ns 1.6006 |
| macro_pattern, ss | new | 12 | 0 | 375 | 389 | bit_errors 0, wl_glitch_mv 7.8234, wbl_hold_ns 1.6005 |
| power, tt | before | 14 | 271 | 452 | 739 | macro_uw 312.03 |
| power, tt | new | 14 | 0 | 222 | 238 | macro_uw 311.10 |
| power, ss | before | 12 | 214 | 486 | 714 | macro_uw 305.84 |
| power, ss | new | 11 | 0 | 207 | 220 | macro_uw 305.62 |
| standby, tt | before | 11 | 101 | 138 | 252 | idd_ua 0.30429 |
| standby, tt | new | 7 | 0 | 27 | 35 | idd_ua 0.30438, drift_pct 0.005 |
| standby, ss | before | 10 | 92 | 146 | 249 | idd_ua 0.050319 |
| standby, ss | new | 6 | 0 | 27 | 35 | idd_ua 0.050419, drift_pct 0.044 |
| vmin, tt | new | 11 and 4 | 0 | 276 and 198 | 493 | bit_errors_120 0, bit_errors_110 96, vdd_min_v 1.2, vdd_fail_v 1.1 |
| write_margin, ss, 30 samples | before | | | | 5.3 min, 10.3 core-min | wm0_mv 141.82, wm1_mv 132.42 |
| write_margin, ss, 30 samples | new | | | | 2.1 min, 4.1 core-min | wm0_mv 141.82, wm1_mv 132.42 |

The wall times here are about 1.7 times those of the last full CI run, because other jobs shared the machine. The estimate below therefore scales each bench's CI time by its new-to-before ratio measured side by side.

Four results need a word.

- The bit error at tt comes from column 0, not from the start, and the pattern_typical row failed with both decks. Reading a 1 in column 0 fails or passes depending on numerical detail. With the operating point it failed in cycle 5, with the uic start and the default solver it passed, with KLU it failed in cycle 5 again, and with the 1 ns step limit in cycle 7. A run that saved column 0 showed why. When sae fires, the kickback of the latch's input pair pulls rbl of column 0 from 1.90 V to 1.09 V, below ref at 1.15 V, while rbl of column 2 falls only to 1.29 V. The schematic of the drawn column pair carries no wire load, so its rbl lacks the 8 fF that every other column's rbl has, and its sense margin for a 1 collapses at the latch. column_read takes sense1_mv just before sae fires (175 mV at tt with the column pair of commit fe8a973), so its figure does not show the collapse. The configuration now simulates the extracted pair, whose rbl carries 15.9 fF of wire, and the pattern then passed at tt and ss with the new decks (0 bit errors, wl_glitch_mv 16.41 and 6.60, wbl_hold_ns 0.716 and 1.625, same command, 2026-12-25).
- Power at tt is 0.3% lower with the uic start (0.07% at ss). Traces of the supply current at ss show that the difference sits in the first read (20 fC less in cycle 2) and at the end of the schedule, while the cycles between agree to 0.01%. The read path's stack and tail nodes reach the first read from their start levels rather than their DC levels.
- wl_glitch_mv at ss is 0.02 mV lower. The wordline peak is taken at the simulator's time points, which differ between the two runs.
- The standby figures above are with every hold latch at dout high. The deck now sets them to 0, their leakier state, which at ff, 85 C gives 3.74 uA against 2.30 uA (the operating point of the old deck had found that state too, 3.75 uA). Standby at ss is 0.2% higher than from the operating point, and still falls by 0.04% in the last 2 us, so it errs on the high side. The row is set at ff, where leakage is larger and settles sooner. No ff run was made.

## The last sign-off

The table below was made by `python3 doc/ci_times.py build/signoff/sram16x16/spec build/signoff/column_pair/spec --cores 2` after `.ci/run` on a fresh clone of main at commit 36cc9b4 with an empty HOME, on 2026-12-25, on the 8-core machine with 24 GB and nothing else running. signoff ran with seven jobs (`-j 7`). Each run's wall time is taken from the stamps of its run folder, so the sums are core-minutes with seven runs side by side. column_read counts both configurations' runs (five each, the second without the search). bist_flow runs the OpenROAD flow with two threads, so its 1.8 minutes take about 3.6 core-minutes. The run at commit adfe8cf, the last before the kit's cells were simulated from their layout, is given beside it.

| Bench | Runs | Longest run, min | Median run, min | Sum, core-min | At adfe8cf, core-min |
|---|---|---|---|---|---|
| bist_bench | 1 | 0.0 | 0.0 | 0.0 | 0.0 |
| bist_flow | 1 | 1.8 | 1.8 | 1.8 | 1.9 |
| bist_reset | 1 | 0.0 | 0.0 | 0.0 | 0.0 |
| column_read | 10 | 2.6 | 1.8 | 18.0 | 14.7 |
| control_timing | 5 | 0.9 | 0.9 | 4.3 | 4.3 |
| decoder_walk | 1 | 4.2 | 4.2 | 4.2 | 4.7 |
| hold_snm | 150 | 0.1 | 0.0 | 7.1 | 8.0 |
| latch_offset | 150 | 0.1 | 0.1 | 12.5 | 13.8 |
| macro_pattern | 5 | 5.0 | 4.9 | 24.1 | 29.8 |
| model_access | 5 | 2.2 | 1.7 | 9.1 | 9.2 |
| power | 1 | 3.2 | 3.2 | 3.2 | 3.5 |
| standby | 1 | 0.5 | 0.5 | 0.5 | 0.6 |
| test_mode | 5 | 3.0 | 2.5 | 13.3 | 17.4 |
| vmin | 1 | 8.0 | 8.0 | 8.0 | 8.8 |
| weak_read | 5 | 2.6 | 2.0 | 10.7 | 6.4 |
| write_margin | 150 | 0.2 | 0.1 | 17.6 | 19.2 |
| all | 492 | | | 134 | 142 |

The faults took 224 s of wall time side by side in signoff/sram16x16.toml and 172 s in signoff/column_pair.toml: the predecoder fault reran address_walk at tt (3.5 minutes), the sae driver fault, now in column_pair.toml, reran read_access at five corners without the search (6.3 core-minutes), and the engine's fault reran bist_bench in seconds (`python3 doc/ci_times.py` on the faults' run folders). The drawn pair's DRC, LVS and extraction took under 10 s. The whole of `.ci/run` took 1,790 s (30 minutes) of wall time and 143 minutes of user time (4.4 of system time), the set-up, sizing tables and unit tests included.

## The sign-off at 860e50b

The table below was made by `python3 doc/ci_times.py build/signoff/sram16x16/spec build/signoff/column_pair/spec --cores 2` after `.ci/run` on a fresh clone of commit 860e50b with an empty HOME, on 2026-12-26, on the 8-core machine with nothing else running. Both configurations ended in SIGNOFF PASS. The run at 36cc9b4 is given beside it.

| Bench | Runs | Longest run, min | Median run, min | Sum, core-min | At 36cc9b4, core-min |
|---|---|---|---|---|---|
| bist_flow | 1 | 1.7 | 1.7 | 1.7 | 1.8 |
| column_read | 10 | 2.4 | 1.7 | 17.4 | 18.0 |
| control_timing | 5 | 1.9 | 1.9 | 9.4 | 4.3 |
| decoder_walk | 1 | 5.7 | 5.7 | 5.7 | 4.2 |
| hold_snm | 150 | 0.1 | 0.0 | 7.9 | 7.1 |
| idle | 1 | 0.9 | 0.9 | 0.9 | |
| latch_offset | 150 | 0.1 | 0.1 | 13.1 | 12.5 |
| macro_pattern | 5 | 6.6 | 6.5 | 32.0 | 24.1 |
| model_access | 5 | 2.3 | 2.3 | 10.6 | 9.1 |
| power | 1 | 3.8 | 3.8 | 3.8 | 3.2 |
| setup_hold | 5 | 2.0 | 1.8 | 9.1 | |
| standby | 1 | 0.6 | 0.6 | 0.6 | 0.5 |
| test_mode | 5 | 3.6 | 3.5 | 16.7 | 13.3 |
| vmin | 1 | 9.9 | 9.9 | 9.9 | 8.0 |
| weak_read | 5 | 3.4 | 3.2 | 15.8 | 10.7 |
| write_margin | 150 | 0.2 | 0.1 | 21.1 | 17.6 |
| all | 498 | | | 176 | 134 |

The faults took 295 s of wall time side by side in signoff/sram16x16.toml (the predecoder fault reran address_walk, 5.7 minutes) and 158 s in signoff/column_pair.toml. The whole of `.ci/run` took 2,213 s (37 minutes) of wall time, 186 minutes of user time and 4.5 of system time: 190 CPU-minutes, over the 170 that CI may take. Scheduling the runs longest first on two cores gives 88 minutes for the benches, and with the faults, the set-up and the drawn pair's checks about 96 minutes, inside the 120-minute limit.

Most of the growth comes from the control that takes every input at one instant. Its entry gates and delay cells on every pin, the capture and hold latches and the clock gate add about 500 transistors and their extracted capacitors to every deck that holds it. A run of macro_pattern at tt on each control, side by side, took 331 s of user time on the earlier one and 377 s on this one (14%, `signoff sim -j 1 signoff/sram16x16.toml macro_pattern --corner tt` on commit 72d7cb7 and on the present tree, 2026-12-26). control_timing now writes and reads at three duties (six cycles instead of three), and setup_hold is new. The benches that hold no control (write_margin, latch_offset, hold_snm) also took 5 to 20% longer than at 36cc9b4, which is about the spread of the machine between two runs of one commit.

Three levers were tried this time:

1. KLU in control_timing and in the column read decks. control_timing at ss gave the same figures to four digits in 115 s of transient against 176 s, and column_read at ss the same access and sense margins (6.18313 against 6.18316 ns, 371.5 and 261.2 mV in both) in 164 against 215 s of user time (`signoff sim -j 1 signoff/sram16x16.toml control_timing --corner ss` and `column_read --corner ss`, on copies of the tree with and without the option, 2026-12-26). Both are adopted, and they are in the run above.
2. The setup and hold of every pin, which the full search gives in 55 to 75 trials a corner (about 15 CPU-minutes at ss, 80 for five corners), is confirmed in CI by six trials at the rows' limits (9.1 core-minutes for five corners). The search is a make target outside CI (doc/setup_hold.md).
3. KLU in weak_read moved its figures at ss by 3.3 and 10.2 mV (323.2 and 273.9 against 326.5 and 284.1 mV, `signoff sim -j 1 signoff/sram16x16.toml weak_read --corner ss` on a copy with the option, 2026-12-26), and was not adopted, as before.

The budget is missed by about 20 core-minutes, and signoff/pending lists it. The next levers are the entry stage's cells, whose delay cells could be shared between pins that need the same hold, and the test_mode and weak_read column runs (32 core-minutes), which simulate the same deck twice with different weak cells.

## The run at 9f66923

Commit 9f66923 changed documents and comments only, so its sign-off ran the same circuits and benches as 860e50b. `.ci/run` on a fresh clone with an empty HOME (2026-12-26, the 8-core machine with nothing else running) ended in SIGNOFF PASS for both configurations and took 1,969 s of wall time, 162.2 minutes of user time and 5.3 of system time, 167.5 CPU-minutes against the 170 that CI may take. `python3 doc/ci_times.py build/signoff/sram16x16/spec build/signoff/column_pair/spec --cores 2` gave 154 core-minutes for the benches (176 at 860e50b) and 77 minutes for them on two cores. The faults took 250 s and 171 s of wall time in the two configurations, which with the set-up and the drawn pair's checks gives about 85 minutes on two cores. On the same decks most benches ran faster than at 860e50b (macro_pattern 30.4 against 32.0 core-minutes, weak_read 11.8 against 15.8, control_timing 7.0 against 9.4), and hold_snm slower (8.6 against 7.9). That is the machine's spread between two runs, which was not traced further, and the budget stays listed in signoff/pending until a run after a change to the benches keeps it.

## Against the budget

CI may take 170 core-minutes in all. The run at 36cc9b4 took 148 CPU-minutes, 143 of user time and 4.4 of system time, against 156 at adfe8cf. The sense-margin search added about 7 core-minutes to column_read and 4 to weak_read (below). The new control is quicker to simulate than the old one, whose decode-done path and delay chains switched on every access: macro_pattern fell by 6 core-minutes and test_mode by 4. The sae driver fault moved to signoff/column_pair.toml, whose column read runs without the search, which kept about 5 core-minutes of search out of the faults.

Three more levers were measured on single runs and not adopted, because each moved a judged figure:

| Lever | Runs | Time | Figures |
|---|---|---|---|
| KLU in column_read, control_timing and weak_read | ss, ss, ff | 20% to 35% faster | sense0_mv at ss 331.9 against 323.6 mV, t_rwl_ns at ss 2.570 against 2.449 ns, weak0_mv at ff 130.7 against 132.9 mV |
| A 1 ns step limit in test_mode | ss | | ref01_weak_mv -212.9 against -257.9 mV, sae 0.12 ns earlier |
| A 1 ns step limit in the macro decks | tt, ss, power at tt | about 10% faster | wbl_hold_ns 0.716 against 0.723 ns, macro_uw 330.1 against 329.1 |

Each was run with `signoff sim -j 1 signoff/sram16x16.toml BENCH --corner CORNER` on a copy of the tree with the change, beside a run without it, on 2026-12-25.

## Sense-margin search

The sense-margin search adds four reads to column_read and weak_read after their own reads, and the fifteen probe columns carry 210 more devices (the read devices of the rows that hold no cell in the bench). signoff/column_pair.toml and model_access run the column read without the search (benches/column_access.sp), but with the probe columns. Each run below was made on 2026-12-25 with `signoff sim -j 1 --out DIR signoff/sram16x16.toml BENCH --corner C` (column_pair.toml for its own row), two runs side by side on the shared 8-core machine. "Before" is the tree at commit c864dc9, which already simulates the kit's cells from their extracted layout, run the same way. The times are the wall time of the whole `signoff sim`, in seconds.

| Bench, corner | Before | After | Added |
|---|---|---|---|
| column_read, ss | 105.8 | 199.4 | 93.6 |
| column_read, ff | 68.8 | 158.1 | 89.3 |
| column_read, tt, sf and fs | | 186.4, 216.2 and 161.2 | |
| weak_read, ss | 104.5 | 177.3 | 72.8 |
| weak_read, ff | 90.1 | 173.7 | 83.6 |
| weak_read, tt, sf and fs | | 176.6, 191.3 and 170.6 | |
| test_mode, ss | 207.0 | 180.3 | none seen |
| column_read of column_pair.toml, ss | 105.8 | 125.9 | 20.1 |

`rusage all` in the column read gives the split. At ss the search deck took 189 s, of which 5 s expansion, about 40 s operating point and 144 s transient, and the deck without the search took 116 s with 69 s of transient, so the four search reads take about 75 s of transient at ss. At ff the two decks took 126 and 65 s of analysis (118.9 and 57.5 s of transient).

Scaled to the runs of CI, column_read adds about 90 s a run over five runs (7.5 core-minutes), weak_read about 80 s a run (6.5 core-minutes), and the probe columns in column_pair.toml's five runs and model_access's five column reads up to 20 s a run each (3.4 core-minutes, from the one run at ss). test_mode showed no change beyond the spread of the machine. That is about 14 core-minutes for the search and up to 17 with the probe columns. In signoff/sram16x16.toml the planted sae driver fault reran read_access, whose figure is column_read's access_ns, with the search at five corners, about another 7.5 core-minutes. It now sits in signoff/column_pair.toml, whose column read has no search. The whole run at 36cc9b4 (above) measured the search's cost in CI at about 11 core-minutes. model_access could not be timed before, because it stopped at c864dc9 (doc/failures.md), and took 120 s at ff with the probe columns. Two ways to cut it were tried or weighed and not adopted:

- A coarse grid fixed at 4% to 24% of vdd from the start in weak_read, whose own reads judge nothing, saves a pair of reads (about 35 s a run). It gave 141.0 mV for the weak 0 at ff against 135.8 mV from the later cycles, so the figure depends on the cycles in which it is taken, and the later, lower figure was kept.
- One search stage on a window predicted from the difference at sae (the margins came out at 0.98 to 1.15 times the probe columns' difference at sae) would halve the search, at 9 to 17 mV of resolution instead of 2 to 5 mV.

## Two cores

On a 2-core machine CI runs `signoff run` with `-j 2` (.ci/run takes the number of cores, at most seven). Scheduling the runs of the table longest first on two cores gives 67 minutes for the benches of both configurations (the command above). The faults take about 5 minutes more on two cores, and the set-up, sizing tables and unit tests (2 minutes) and the drawn pair's checks run alone, which gives about 75 minutes for the whole of CI, inside the 120-minute limit. At most two macro runs are then side by side, about 5.4 GB of the 24 GB. These run times were measured with seven runs side by side on eight cores, so a run alone on a core may well be shorter.

`python3 doc/ci_times.py build/signoff/sram16x16/spec` prints the bench table and the wall time of `-j 2` after any sign-off (`--cores N` for another count).
