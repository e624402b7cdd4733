# CI times

Sign-off of sram16x16 (`signoff run signoff/sram16x16.toml`) makes 479 bench runs. Most of its time goes into the benches that simulate the whole macro (macro_pattern at five corners, power and vmin) or its core (standby). A whole-macro run holds about 2.7 GB. CI must fit a 2-core machine with 24 GB, so these benches together should take at most 120 core-minutes.

## How the macro runs are kept short

### Start without an operating point

A whole-macro run used to spend 4.5 to 5.5 minutes in the DC operating point before its transient (279 s at tt, 329 s at ss, see the table below). The macro decks now start their transient with `uic` from a defined idle state, written as `.ic` lines by benches/make_decks.py:

| State | Nodes | Level |
|---|---|---|
| Cells | q and qb of all 256 cells | 0 stored, or as the deck sets |
| Read path | every rbl, tbl and ref | vdd (precharged) |
| Sense latches | s_n, r_n, fp, fn and q, qb of the hold latch | reset, q at vdd and qb at 0 |
| Outputs | dout0 to dout15 | vdd |
| Registers | master and slave nodes of every address, data, ce, we and test register | holding 0, clock low |
| Control | done register, clock buffers, delay and timing cells, replica write cells | idle levels |
| Row and write drivers | rwl_b, wwl_b and ag of every row, wbl_b of every write driver | vdd |

The registers need their own levels. Left to themselves they power up at 1 in a uic start, so the first clock edge fired a write (ce_q and we_q at 1) before they had loaded the idle inputs. In a 62 ns cut of the tt deck with the registers set, run with ngspice on 2026-12-25, every register output stayed below 5 mV, the sense latches and dout held their rails, no wordline rose above 0.2 V before the first access, and the first write of word 0 wrote exactly its checkerboard while no other cell moved by more than 0.5 mV. Nodes without an `.ic` start at 0 V and reach their levels within the first few picoseconds. In that step every cell's low node is kicked to 0.35 V and is back at 0 V after 1 ns, well before the first clock edge at 20 ns.

An `.ic` that names a node which no longer exists is ignored by ngspice with a warning (`IC on non-existent node`). benches/pattern_check.py and benches/vmin.py fail the run on that warning, so a renamed net can't leave part of the macro undefined. The drawn column pair keeps the net names of its schematic (xcell3_q, xsense_q, xwrite_wbl_b), and only those names are used on xpair.

Standby is the exception that needs time to settle. From the uic start its array current reaches the operating-point value only after several microseconds, because stack and junction nodes charge by leakage alone (6% high after 220 ns at tt, 40% at ss). The standby deck holds the core's inputs at their idle levels with kit buffers, leaves the control block out and runs 20 us in 20 ns steps. It prints drift_pct, the change between the last two 2 us windows, which was 0.005% at tt and 0.04% at ss.

### Solver

The macro decks use KLU (`.option klu`). At tt it halved the transient of macro_pattern (357 s against 706 s with the default solver, both from the uic start) and gave the same wl_glitch_mv and wbl_hold_ns to five digits. We also tried a 1 ns step limit with the default solver (`.tran 0.2n 360n 0 1n uic`). It took 577 s with the same two figures, so KLU alone was kept and the step limit left at its default.

### Kit flag

Both configurations pass `set skywaterpdk` to ngspice ([spice] init), which skips one of the two slow scans of the kit's model files. On hold_snm and latch_offset at tt (6 samples each) it gave the same figures in 5% and 19% less time, and the sign-off at b05325e gave the same figure for every row as the one before it.

### vmin

vmin runs the macro_pattern deck in one ngspice session. It starts at 1.2 V, where the last sign-off found vmin, and steps by 0.1 V down while the pattern passes or up while it fails, so two supplies usually settle it. Each later supply is set with `alterparam vdd=...` and `reset`, which reloads the netlist with every source and `.ic` level at the new supply. With the default solver, the session's second supply (1.1 V) and a standalone run of the same deck (`signoff sim signoff/sram16x16.toml macro_pattern --corner tt --at vdd=1.1`) started from the same levels (within 50 uV on every saved node) and gave the same 96 bit errors. At 1.1 V the pattern fails throughout, and single edges then differ by up to 0.5 ns between the two runs.

### write_margin

Only the worst case of each margin is reported (wm0_mv and wm1_mv). The cases are taken in a fixed order, starting with the one that most often sets both margins at ss, and every later case is first probed one grid step past the worst edge found so far. A case that passes there can't set a margin and is not searched. The search grid is unchanged, so the figures are exactly those of a full search. At ss the 30-sample runs took 15.0 probes a sample on average instead of 38.8, and gave the same mean-minus-3-sigma figures (141.82 mV for wm0 and 132.42 mV for wm1).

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

The table below was made by `python3 doc/ci_times.py build/signoff/sram16x16/spec --cores 2` after `.ci/run` on a fresh clone of main at commit 33774cb with an empty HOME, on 2026-12-25, on the 8-core machine with 24 GB and nothing else running. signoff ran with seven jobs (`-j 7`). Each run's wall time is taken from the stamps of its run folder, so the sums are core-minutes with seven runs side by side. The run at commit b05325e, whose decks are the same byte for byte, is given beside it, and so is the last run before this work.

| Bench | Runs | Longest run, min | Median run, min | Sum, core-min | At b05325e, core-min | At 0011b29, core-min |
|---|---|---|---|---|---|---|
| column_read | 5 | 2.5 | 1.3 | 8.0 | 6.6 | 5.3 |
| control_timing | 5 | 0.9 | 0.7 | 3.7 | 3.5 | 3.3 |
| decoder_walk | 1 | 5.9 | 5.9 | 5.9 | 5.2 | 5.2 |
| hold_snm | 150 | 0.1 | 0.1 | 9.2 | 8.3 | 8.2 |
| latch_offset | 150 | 0.1 | 0.1 | 13.0 | 12.4 | 13.0 |
| macro_pattern | 5 | 7.0 | 6.2 | 32.0 | 29.5 | 64.9 |
| power | 1 | 3.6 | 3.6 | 3.6 | 3.3 | 7.4 |
| standby | 1 | 0.6 | 0.6 | 0.6 | 0.5 | 3.7 |
| test_mode | 5 | 6.9 | 4.5 | 24.0 | 20.3 | 18.5 |
| vmin | 1 | 8.7 | 8.7 | 8.7 | 8.0 | 34.7 |
| weak_read | 5 | 1.8 | 1.1 | 6.0 | 5.4 | 5.8 |
| write_margin | 150 | 0.4 | 0.2 | 28.2 | 28.8 | 44.7 |
| all | 479 | | | 143 | 132 | 215 |

The two runs of the same decks differ by 8%, and almost every bench was slower in the second one, so the machine, not the benches, sets that spread. Both gave the same figure for every row. The configuration of the drawn pair, signoff/column_pair.toml, added 6.5 core-minutes (column_read at five corners on the extracted pair, 1.8 minutes at most) and under half a minute of DRC, LVS, extraction and its layout fault. The planted decoder fault reran address_walk in 341 s. The whole of `.ci/run` took 1,948 s (32 minutes) of wall time and 154 minutes of user time, the unit tests and the sizing tables included.

The run at fd472e5, one commit before the kit flag below, gave 146 core-minutes for these benches and the same figure for every row.

## Against the aim

The benches that existed before the column pair was drawn now take 132 to 143 core-minutes, against 215 at commit 0011b29 and against the 120 that the budget allows them. The aim is missed by 12 to 23 core-minutes. macro_pattern, power, standby and vmin came down from 111 to 41 to 45 core-minutes. column_read and test_mode grew, because column_read now simulates the extracted pair with its line loads and test_mode gained its ninth case, the slow good cell under test_wa. The whole of CI is about 155 to 160 core-minutes, which leaves 10 to 15 of the 170 for the model and the self-test logic and its flow, too little for them without further cuts.

Three more levers were measured on single runs and not adopted, because each moved a figure:

| Lever | Runs | Time | Figures |
|---|---|---|---|
| KLU in column_read, control_timing, decoder_walk, test_mode and weak_read | ss, ss, tt, sf and ss, ff | 20% to 35% faster | test_mode at sf identical, but sense0_mv at ss 331.9 against 323.6 mV, t_rwl_ns at ss 2.570 against 2.449 ns, weak0_mv at ff 130.7 against 132.9 mV |
| A 1 ns step limit in test_mode | ss | | ref01_weak_mv -212.9 against -257.9 mV, sae 0.12 ns earlier |
| A 1 ns step limit in the macro decks | tt, ss, power at tt | about 10% faster | wbl_hold_ns 0.716 against 0.723 ns, macro_uw 330.1 against 329.1 |

Each was run with `signoff sim -j 1 signoff/sram16x16.toml BENCH --corner CORNER` on a copy of the tree with the change, beside a run without it, on 2026-12-25. The write-margin search still spends 32 probes a sample at ff against 16 at ss, because its cold start (187 mV) was chosen from ss and the margins at ff lie near 600 mV. A start taken from the corner's own nominal margin is the next lever there.

## Two cores

On a 2-core machine CI runs `signoff run` with `-j 2` (.ci/run takes the number of cores, at most seven). Scheduling the runs of the table longest first on two cores gives 71 minutes for the sram16x16 benches and 75 minutes with the column_read runs of column_pair (`python3 doc/ci_times.py build/signoff/sram16x16/spec build/signoff/column_pair/spec --cores 2`). The set-up, sizing tables and unit tests (2 minutes), the drawn pair's checks (1 minute) and the decoder fault (6 minutes) run alone, which gives about 84 minutes for the whole of CI, inside the 120-minute limit. At most two macro runs are then side by side, about 5.4 GB of the 24 GB. These run times were measured with seven runs side by side on eight cores, so a run alone on a core may well be shorter.

`python3 doc/ci_times.py build/signoff/sram16x16/spec` prints the bench table and the wall time of `-j 2` after any sign-off (`--cores N` for another count).
