# Crossings of the operating range

The sign-off corners pair slow devices with cold and low supply, and fast devices with hot and high supply, with the resistors and the MIM capacitor at the matching end. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI. The corners are defined in signoff/dev/crossings.toml, a development copy of the configuration that includes signoff/sram16x16.toml. Slow and cold is the ss corner itself (1.5 V, -40 C, resistors and capacitors high), which CI runs.

| Corner | Devices | vdd (V) | Temperature (C) | Resistors and MIM |
|---|---|---|---|---|
| ff_hot_low | ff | 1.5 | 85 | low |
| ff_cold_high | ff | 1.95 | -40 | low |
| ss_passive_low | ss | 1.5 | -40 | low |
| ff_passive_high | ff | 1.95 | 85 | high |

Every run below was made on 2026-12-25 with `signoff sim signoff/dev/crossings.toml BENCH --corner CORNER`, adding `--samples 30` for the mismatch rows and `--at vdd=1.95` for the second supply of a row that the specification sets at 1.5 V. Each bench holds the block named and the blocks it needs around it, as in CI.

## Results

Bitcell, sense latch and write driver (30 mismatch samples, mean minus 3 sigma, or sigma for the latch). These ran before the ref capacitor and wa_bias were changed, and neither is in these benches' path (wa_bias is idle in a normal write).

| Bench, figure | Limit | ff_hot_low | ff_cold_high | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| hold_snm, 1.5 V (mV) | at least 120 | 396.7 | 424.9 | 486.7 | 396.7 |
| hold_snm, 1.95 V (mV) | at least 120 | | 513.8 | | 444.8 |
| latch_offset, sigma (mV) | at most 12 | 7.26 | 8.81 | 6.47 | 7.37 |
| write_margin, wm0 / wm1 nominal, 1.5 V (mV) | at least 80 / 50 | 607 / 607 | 825 / 825 | 203.9 / 194.5 | 987.7 / 987.7 |

write_margin ran with `--samples 0` at the crossings, because its search costs about 20 core-minutes for 30 samples. At ff_cold_high it gave the same 825 mV at 1.95 V.

Control, decoder and read path, nominal, at the circuit that CI signs off (column_read simulates the extracted column pair):

| Bench, figure | Limit | ff_hot_low | ff_cold_high | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| control_timing, fill_step (ns) | at least 6 | 9.57 | 9.73 | 9.30 | 9.72 |
| control_timing, data_step (ns) | at least 1.2 | 2.25 | 1.241 | 3.11 | 1.36 |
| control_timing, wbl_hold (ns) | at least 0.2 | 0.58 | 0.37 | 1.14 | 0.38 |
| decoder_walk, wrong rows | 0 | 0 | 0 | 0 | 0 |
| column_read, access at 1.5 V (ns) | at most 8 | 4.91 | 4.80 | 7.42 | 4.90 |
| column_read, sense0 / sense1 at 1.5 V (mV) | at least 100 | 165.3 / 193.5 | 223.1 / 262.3 | 275.5 / 330.5 | 194.5 / 171.7 |
| column_read, access at 1.95 V (ns) | | | 2.72 | | 3.20 |
| column_read, sense0 / sense1 at 1.95 V (mV) | | | 232.6 / 281.5 | | 222.1 / 171.5 |
| weak_read, weak0 / sense1 at 1.5 V (mV) | at least 100 | 133.7 / 192.1 | 134.3 / 268.0 | 200.5 / 316.0 | 165.8 / 166.2 |
| test_mode, misses, at the corner's own supply | 0 | 0 | 0 | 0 | 0 |
| test_mode, vwa (mV) | | 867 | 1173 | 671 | 1259 |

test_mode ran with the final wa_bias, the source follower, and its nine cases. The other benches hold wa_bias idle or not at all. Every block works at every crossing and every row is met. The thinnest figure is data_step at ff_cold_high, 1.241 ns against 1.2 ns. The delay cells that make the data step are slowest at ss and fastest at ff and cold, where the write still has 41 ps to spare. The ff_passive_high corner, with the MIM at its high end, is where ref is heaviest against rbl, so the 1 read there has less margin than the 0 read, the opposite of ff with the MIM low.

Nothing missed at the crossings, so no case was added as a row of the project's own.
