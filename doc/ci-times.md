# CI times

The table below was made by `python3 doc/ci_times.py build/signoff/sram16x16/spec` after `.ci/run` on a fresh clone of main at commit 0011b29 with an empty HOME, on 2026-12-25, on an 8-core machine with 24 GB. Each run's wall time is taken from the stamps of its run folder. signoff ran with seven jobs (`-j 7`).

| Bench | Runs | Longest run, min | Median run, min | Sum, core-min |
|---|---|---|---|---|
| column_read | 5 | 1.5 | 1.0 | 5.3 |
| control_timing | 5 | 0.7 | 0.7 | 3.3 |
| decoder_walk | 1 | 5.2 | 5.2 | 5.2 |
| hold_snm | 150 | 0.1 | 0.1 | 8.2 |
| latch_offset | 150 | 0.1 | 0.1 | 13.0 |
| macro_pattern | 5 | 22.1 | 10.8 | 64.9 |
| power | 1 | 7.4 | 7.4 | 7.4 |
| standby | 1 | 3.7 | 3.7 | 3.7 |
| test_mode | 5 | 5.4 | 3.3 | 18.5 |
| vmin | 1 | 34.7 | 34.7 | 34.7 |
| weak_read | 5 | 1.7 | 1.1 | 5.8 |
| write_margin | 150 | 0.4 | 0.3 | 44.7 |
| all | 479 | | | 215 |

The planted fault reran address_walk in 347 s, and the unit tests and the sizing tables took about a minute. The whole of `.ci/run` took 3,677 s (61 minutes) of wall time.

## Against the aim

CI used about 220 core-minutes, over the 200 that the plan allows, and 61 minutes of wall time against the 30-minute aim. It stays inside the 120-minute limit on this machine. On a 2-core machine the same work would take about 110 minutes, which leaves almost no room.

Most of the wall time is vmin. It runs its supplies one after another, because a whole-macro ngspice run holds about 3 GB and the first full sign-off ran out of memory with vmin's supplies side by side. All other benches had finished after 39 minutes. In this run vmin also stopped at 1.2 V on an error in its own figure code (a write wordline that did not fall inside its cycle left wbl_hold undefined), so 1.1 V was never simulated. vmin now counts bit errors alone and stops at the first failing supply.

Each macro run spends about 6 minutes expanding the netlist before its transient starts, because ngspice's expansion of the kit's device subcircuits grows with the square of the device count. Ten macro-sized runs (five pattern corners, vmin's supplies, power and standby) carry about an hour of that overhead between them.

## Timed macro run at ss

One macro_pattern run at ss, 1.5 V, -40 C took 888 s of wall time (`signoff sim signoff/sram16x16.toml macro_pattern --corner ss`, 2026-12-25, beside a tt run on the same machine), of which about 6 minutes is netlist expansion.
