# Setup and hold at the pins

An SoC drives the macro from its own registers on the same clock, so every input changes a clock-to-Q after the rising edge, and the clock's duty can be anywhere from 40 to 60%. The macro must therefore take each input at the rising edge and let go of it quickly. benches/setup_hold.py measures how early an input must arrive and how long it must stay, at the pins, for every input pin. It drives the control and the decoder through kit buffers with real edges and loads them as the macro does.

## Definitions

Every time is taken where a waveform crosses vdd/2, and an offset runs from the clk pin's rising edge to the input pin's change. A positive offset is a change after the edge. We use the usual STA sense of the two figures, and both can be negative.

| Figure | Meaning |
|---|---|
| hold_ns | The latest change after the edge that still disturbed the capture. A pin that holds its old value for longer than this after the edge has that old value taken every time. |
| setup_ns | Minus the earliest change that did not give the new value. A pin that has its new value this long before the edge has the new value taken every time. |
| clk_to_dout_ns | The clk pin's edge to dout crossing vdd/2 in a clean read. This is the delay that a Liberty file would carry. |

For example, at tt the data registers took the new value for every change up to 0.18 ns after the edge and the old value for every change from 0.23 ns on, so the data pins have a setup_ns of -0.23 ns and a hold_ns of 0.18 ns. The true edge lies somewhere in the 50 ps between. Each figure is the worst over the pins of its group, and setup_ns and hold_ns are the worst over the groups.

## How the bench works

The netlist holds the control and the decoder with every row line loaded by its wire, real cells on rows 0, 5, 10 and 15, precharge and a write driver on every column, the replica column, and sense latches with their dout loads on columns 0 and 1. Every input is a PWL source into sky130_fd_sc_hd__buf_1 and the clock comes through sky130_fd_sc_hd__clkbuf_4, as in the macro decks. Pins that are not under test change 7 ns before the edge.

A trial is one rising edge at which a group of pins changes from an old to a new value, each pin at its own offset. The groups are:

| Group | Pins | Access | How the value taken is read |
|---|---|---|---|
| data | d15..d0 | write of row 0, every bit changing | each cell's q after the write |
| address_write | a3..a0 | write, from word 5 to word 10 or back | which wordlines rose |
| address_read | a3..a0 | read, from word 5 to word 10 or back | which wordlines rose, and dout must be the row's data |
| we_up, we_down | we | a read turning into a write of row 15, and back | the access done |
| ce_up, ce_down | ce | idle turning into a write of row 15, and a read turning idle | the access done |

A wordline above a quarter of vdd counts as touched. An address bit on which the touched rows disagree took neither value. For ce and we the cycle must do exactly the old access or exactly the new one, and do it right: a write leaves its data in the row, a read gives the row's data on dout and leaves the cells alone, and an idle cycle touches nothing. Anything else (both, neither, a short wordline or wrong data) counts as disturbed. A trial that gives no value per pin (no row touched, say) is charged to the pins that changed between the latest clean new-value capture and the earliest clean old-value capture of the group, because a change outside that window would have been taken like its neighbours.

The bench runs in rounds, each one ngspice run with an idle cycle before and after its trials. The first round surveys each group from -2.5 ns to 2.5 ns, with every pin at both ends. Later rounds place new offsets inside the two brackets that remain, the one around the setup edge and the one around the hold edge, and give pins that have not yet shown both values an offset on either side. Sixteen data pins fill a bracket in one trial, and a single pin halves its bracket each round. The bench stops when both edges of every group are resolved to 50 ps, measured on the pins' actual crossings. It fails, and reports no figure, if a group's old or new value is not seen within 3 ns of the edge, if a pin has not shown both values, or if seven rounds do not resolve every edge. Every sample is written to samples.csv in the run folder.

## The check in the sign-off

The full search takes 55 to 75 trials a corner, about 15 CPU-minutes at ss, which CI cannot afford at five corners. `make setup_hold_full` runs it outside CI, and benches/setup_hold_start.py types out its edges into benches/setup_hold_start.csv (for each corner and group, minus the setup and the hold found, and the mean lag of a pin's crossing behind its source's step in each direction) and the model's windows into model/setup_hold.csv.

The setup_hold bench of signoff/sram16x16.toml (`python3 benches/setup_hold.py --check benches/setup_hold_start.csv`) confirms the rows' limits at every corner in six trials. In each, every pin that changes does so either 0.1 ns after the edge, so the old access must be done exactly, or 3 ns before it, so the new one must, and the six put every group's pins on both sides:

| Check | Access before, after | Pins moved | Side | Must do |
|---|---|---|---|---|
| hold_write | write row 5, read row 10 | d, a, we | 0.1 ns after | the write |
| setup_read | write row 5, read row 10 | d, a, we | 3 ns before | the read |
| hold_read | read row 5, idle | d, a, we, ce | 0.1 ns after | the read |
| setup_write | idle, write row 5 | d, a, we, ce | 3 ns before | the write |
| hold_enable | idle, write row 15 | ce | 0.1 ns after | nothing |
| setup_enable | read row 15, idle | ce | 3 ns before | nothing |

A cycle must do its access exactly: a write only its own row, with its data, and a read only its own row, with the row's data on dout and every cell left alone. The bench places the changes with the table's lags. If every check passes, it prints setup_ns = 3 and hold_ns = 0.1, the bounds it has confirmed, and the setup and hold rows are met. If one fails, the bench fails and names it. The check assumes that a change further from the edge than the limit is taken the same way, which the full search saw for every pin out to 2.5 ns.

Checks closer to the edges failed. A first cut changed data, address and we together in each trial, each pin one step (50 ps) past its own group's edge, and at ss three of its six trials failed: a we change 0.42 ns before the edge, which the search had seen taken as the old value alone, gave both a read and a write once the address and data changed beside it. Later cuts kept one group to a trial, first with half of an address's bits on each side, which at tt and fs read no clean row, then with all of its pins two steps (0.1 ns) past its edges, which failed at tt, ss and sf. At ss the eight data pins that fell 0.21 ns before the edge kept their old value, where the search had put the data's setup edge at -0.117 ns. The search does not tell a pin's rising change from its falling one, and near the edge it had sampled only rising data pins, while the falling path through the entry gate and delay cell is slower. The figures of the full search below are therefore those of the direction that it sampled near each edge, and a falling change can need up to about 0.1 ns more setup at ss. The limits are far enough from every edge that this does not move the rows.

## Results

Runs on 2026-12-26 with `signoff sim -j 2 --out DIR signoff/dev/setup_hold.toml setup_hold_full --corner C` (the dev configuration's full search, two ngspice runs at once), on the control with one capture instant. The control, the decoder and the cells are schematics, and the kit's standard cells are simulated from their extracted layout. Each entry is setup / hold in ns.

| Group | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| data | 0.011 / -0.046 | 0.117 / -0.158 | -0.021 / -0.019 | 0.026 / -0.065 | 0.015 / -0.041 |
| address_read | 0.347 / -0.347 | 1.420 / -0.699 | 0.346 / -0.115 | 1.381 / -0.670 | 0.344 / -0.252 |
| address_write | 0.348 / -0.284 | 1.039 / -0.445 | 0.204 / -0.111 | 0.992 / -0.322 | 0.223 / -0.251 |
| we_up | 0.232 / -0.135 | 0.769 / -0.375 | 0.125 / -0.055 | 0.765 / -0.566 | 0.173 / -0.040 |
| we_down | 0.161 / -0.161 | 0.595 / -0.465 | 0.113 / -0.066 | 0.663 / -0.445 | 0.088 / -0.131 |
| ce_up | 0.613 / -0.427 | 1.632 / -1.088 | 0.435 / -0.468 | 1.499 / -0.876 | 0.488 / -0.537 |
| ce_down | 0.390 / -0.427 | 0.951 / -0.985 | 0.263 / -0.305 | 0.981 / -0.981 | 0.287 / -0.325 |
| every pin | 0.613 / -0.046 | 1.632 / -0.158 | 0.435 / -0.019 | 1.499 / -0.065 | 0.488 / -0.040 |
| clk_to_dout_ns | 3.67 | 6.92 | 2.94 | 5.01 | 3.38 |
| rounds, trials | 6, 59 | 7, 72 | 6, 58 | 7, 72 | 6, 58 |

Both limits are met at every corner: hold at most 0.1 ns (the data pins, -0.019 ns at ff, come closest) and setup at most 3 ns (ce, 1.63 ns at ss).

Runs on the earlier control (commit 72d7cb7), with the same bench at tt and ss, found its three capture instants. The data registers took d 0.42 to 0.45 ns after the clk pin at ss, so setup_hold gave a data hold of 0.179 ns at tt and 0.417 ns at ss, and the address, predecoded ahead of its latches, a setup of 0.30 ns at ss, where a change 0.10 to 0.30 ns before the edge read or wrote no row or two (doc/failures.md).

## Input launch in the macro decks

benches/make_decks.py launches the inputs of cycle N just after edge N-1, as an SoC register would: each PWL source ramps over 0.2 ns from `LAUNCH_NS` (0.3 ns) after the bench clock's edge. The clock comes through sky130_fd_sc_hd__clkbuf_4 and each pin through sky130_fd_sc_hd__buf_1, as in the setup and hold bench, whose first rounds put such a pin's crossing 0.34 to 0.41 ns after the clk pin at tt and 0.31 to 0.44 ns at ss. The clock duty is `DUTY` in measure/pattern.py (0.5 by default), which `clock()` also takes as an argument. tests/test_launch.py checks that every edge still samples its own cycle's levels and that every change starts at a launch time.

With this launch, macro_pattern at tt gave 0 bit errors, a highest unselected wordline of 15.1 mV and a wbl hold of 0.946 ns (`signoff sim -j 1 --out build/runs/mp signoff/sram16x16.toml macro_pattern --corner tt`, 2026-12-26, control of commit 72d7cb7, extracted column pair and kit cells, 5 min 31 s). At ss (1.5 V, -40 C) the same deck gave 48 bit errors (`--out build/runs/mp_ss ... --corner ss`, 5 min 28 s), because the data registers there took d after the launched data had arrived. On the present control the sign-off runs every macro deck with this launch at every corner, and the column read at 40% duty.

## Idle power

benches/idle.sp runs the whole macro at 50 MHz with ce low while every address and data pin turns over each cycle, launched as above. It prints idle_uw, the supply power over four whole cycles after one settling cycle, and the sign-off judges it at tt against 10 uW (row idle_power).

With ce low, the clock gate of the input stage passes no edge, and every input's entry gate holds its output at 0, so neither the capture latches nor the data registers move. The deck gave 1.40 uW at tt, 1.8 V, 27 C (`signoff sim -j 1 signoff/dev/setup_hold.toml idle --corner tt`, 2026-12-26, extracted column pair and kit cells, before the deck moved into signoff/sram16x16.toml). The earlier control gave 133.5 uW in the same deck, because its address latches were open in every low phase and passed each change to the predecoders, and its sixteen data registers loaded on every edge. No other corner was run.
