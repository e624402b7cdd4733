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

Control, decoder and read path, nominal, on the control before the present one (input latches, a clock-gated read wordline, and a fill step that ended near the clock's falling edge) with the kit's cells from their extracted layout. column_read simulates the extracted column pair, and its sense margins are the offsets searched at the probe latches (doc/datasheet.md). These runs were made on 2026-12-26, after the sign-off at 36cc9b4, control_timing (all rows but the second data_step row), column_read and weak_read with the data step of that commit, and decoder_walk, test_mode and the second data_step row with its fifth buffer:

| Bench, figure | Limit | ff_hot_low | ff_cold_high | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| control_timing, fill_step (ns) | at least 6 | 9.53 | 9.69 | 9.14 | 9.70 |
| control_timing, data_step with four buffers (ns) | at least 1.2 | 2.00 | 1.19 | 3.51 | 1.25 |
| control_timing, data_step with five buffers (ns) | at least 1.2 | | 1.25 | | |
| control_timing, write_end (ns) | at least 2 | 6.59 | 7.93 | 3.69 | 7.82 |
| control_timing, wbl_hold (ns) | at least 0.2 | 0.82 | 0.52 | 1.68 | 0.54 |
| decoder_walk, wrong rows | 0 | 0 | 0 | 0 | 0 |
| column_read, access at 1.5 V (ns) | at most 8 | 4.16 | 3.87 | 6.19 | 4.14 |
| column_read, sense_margin_0 / sense_margin_1 at 1.5 V (mV) | at least 100 | 197.0 / 193.5 | 268.2 / 269.2 | 298.6 / 329.5 | 255.3 / 138.8 |
| weak_read, weak_read_0 / weak_read_1 at 1.5 V (mV) | at least 100 | 159.8 / 214.5 | 215.4 / 294.3 | 242.3 / 361.7 | 218.1 / 157.3 |
| test_mode, misses, at the corner's own supply | 0 | 0 | 0 | 0 | 0 |
| test_mode, test_wa fill / data step (ns) | | 3.82 / 1.99 | 2.10 / 1.25 | 7.98 / 3.79 | 2.19 / 1.30 |

The data step missed its 1.2 ns at ff_cold_high, fast devices at 1.95 V and -40 C, with four buffers after the replica cell's detector (1.19 ns). A fifth buffer mends it (1.25 ns), and the sign-off corners keep it above 1.2 ns as well (1.31 ns at ff). The crossing gives 0.06 ns less than ff, so the row data_step at ff keeps watch on it, and the crossing itself stays a run outside CI, because a corner added to the configuration would carry every row. Apart from that, every bench in the two tables worked at every crossing and met its rows, on the control of those runs. The rows that the specification sets at 1.5 V read the same at ff_hot_low as at ff, which is the same corner at 1.5 V.

The present control ends the fill step on an RC timer (a poly resistor into an NMOS gate), which runs fastest with fast devices in the cold. At ff_cold_high its fill step is shorter than the 6 ns of the fill_step row, so this case fails. control_timing gave 5.06 ns at every duty, while data_step (1.31 ns), write_end, wbl_hold, select_lead, single_access and written_data were met (`signoff sim -j 1 signoff/dev/crossings.toml control_timing --corner ff_cold_high`, 2026-12-26, commit 7589339). The other benches of the control table were not run again on the present control. signoff/pending lists the miss.


