# Real-number model

model/sram16x16.sv is a SystemVerilog model of the macro with the same pins as the transistor netlist. It stores the sixteen words as bits and works out each read from the read path's physics, with the bitline, ref and tbl voltages held as `real` values. The self-test bench runs over it in Icarus, and the model_access bench checks its access time against the transistor column read at every corner. Its default parameters are the block figures of tt at 1.5 V, so it runs at 50 MHz without a parameter file.

## Behaviour at the pins

| Case | Behaviour |
|---|---|
| Rising clk | ce, we, a, d and the test pins are sampled |
| ce low | nothing happens, dout holds |
| we = 1 | d is written into word a at the edge |
| we = 0 | dout takes word a one access time after the edge, each bit at its own latch delay, then holds |
| Power-up | dout is 16'hffff (the hold latches power up at 1), every word is unknown (X), so a read of a word never written gives X |
| An input inside its setup or hold window | the access is spoiled as described under Setup and hold below, and a warning names the pin |

A write takes no time in the model, so a write's own timing (the fill and data steps) is not modelled and the shmoo below judges reads only.

## Setup and hold

Every input pin is checked against the rising edge of clk. The setup and hold figures come in four groups, each a pair of parameters:

| Group | Pins | Parameters |
|---|---|---|
| address | a[3:0] | T_SETUP_ADDRESS_NS, T_HOLD_ADDRESS_NS |
| data | d[15:0] | T_SETUP_DATA_NS, T_HOLD_DATA_NS |
| control | ce, we | T_SETUP_CONTROL_NS, T_HOLD_CONTROL_NS |
| test | test_ref0, test_ref1, test_wa | T_SETUP_TEST_NS, T_HOLD_TEST_NS |

Both figures are measured between the clk pin and the input pin at mid-supply. A change that lands exactly on a limit passes. The model's defaults are the macro's limits, a setup of 3 ns and a hold of 0.1 ns, and model/setup_hold.csv holds the figures of each corner. benches/setup_hold_start.py types the table out from the full setup and hold search at the five corners (doc/setup_hold.md): each group's worst setup and hold, 0.1 ns out, because the search does not tell a pin's rising change from its falling one, and a hold below zero kept at zero, because the model only looks for changes after the edge. The test pins keep the limits, because no bench moves them near the edge. `make model_timing` runs the model's own timing bench at each corner of the table, and a case that moves a pin into a hold window is left out where that window is zero (the bench prints which).

A pin whose value is unknown at the edge is treated like a pin that changed inside its window. A violation only counts where the pin can change what the edge does. For example, d is only checked when a write may take place, and test_ref only when a read may. The model then spoils the access as follows:

| Violation | Write | Read |
|---|---|---|
| d[i] | bit i of the addressed word becomes X | no effect |
| a[i] | every word whose address matches in the other bits becomes X (two words for one late bit) | dout becomes X |
| ce or we | every word that could have been written becomes X | dout becomes X |
| test_ref0, test_ref1 | no effect | dout becomes X |
| test_wa | the addressed word becomes X | no effect |

A spoiled read cancels the read in flight and sets dout to X at once, not at the access time. A hold violation is found after the edge, so the write it spoils has already been made, and the model then overwrites the affected bits with X. Each violation prints one line, for example

    timing_bench.dut: hold violation on d[3], changed at 290.050 ns, 0.050 ns from the clk edge at 290.000 ns

and increments the model's `violations` counter, which a testbench can read by hierarchical name.

The engine in benches/bist_bench.sv launches the macro's inputs from its own registers on the same clock. In RTL those registers have no clock-to-Q, so their outputs would change at the edge itself and break the 0.1 ns hold. The bench therefore delays the pins by 1 ns on their way to the model, well past the macro's hold, which flow/bist.sdc asks of the routed engine (0.1 ns) and bist_hold_slack confirms. With the delay set to 0, the bench gave 28 wrong verdicts of 32 in Icarus on 2026-12-26. The engine compares with `!==`, so an unknown dout fails it in simulation, and the bench also counts the engine's compare edges with an unknown dout itself and marks the case wrong if there are any.

model/timing_bench.sv checks the behaviour above. It reads a word never written, writes and reads with pins moved 10 ps outside their windows, and writes and reads with d, a, ce, we, test_ref0 and test_wa moved inside them, then reads back what the model kept. `make model_timing` runs it at the five corners of the table through benches/model_timing.py, which prints timing_checks and timing_wrong and fails on any wrong outcome. On 2026-12-26, with the limits in every row, it gave 38 checks and 0 wrong at every corner (model, Icarus).

## Read equations

Times are from the rising clock edge, in ns, currents in uA and capacitances in fF, so a current over a capacitance is a slope in V/ns. Each line is kicked above vdd by the channel charge of its rising wordline (V_KICK), and from T_START after its wordline's 50% point it falls in a straight line at its stack current over its capacitance.

sae fires when tbl has fallen from its kick to vdd/2, one buffer delay later:

    t_sae = T_RWL_REPLICA + T_START_TBL + (V_KICK_TBL + vdd/2) * C_TBL / I_TBL + T_SAE

At that moment ref and the read bitline stand at

    v_ref = vdd + V_KICK_REF - I_REF(code) / C_REF * (t_sae - T_RWL_REPLICA - T_START_REF)
    v_rbl = vdd + V_KICK_RBL - f * I_CELL / C_RBL * (t_sae - T_RWL - T_START_RBL)       (cell holding 0)
    v_rbl = vdd + V_KICK_RBL1 - I_LEAK / C_RBL * (t_sae - T_RWL - T_START_RBL)          (cell holding 1)

where f is the cell's read current as a fraction of nominal (1 for a nominal cell). The latch goes the way of dV = v_rbl - v_ref, right or wrong, and dout changes at

    t_dout = t_sae + T_LATCH + TAU_LATCH * ln(DV_LATCH / |dV|)

with T_LATCH and TAU_LATCH taken separately for a rising and a falling dout. |dV| is floored at 0.1 mV.

For example, with the defaults (tt, 1.5 V), tbl falls at 13.05 / 20.72 = 0.63 V/ns from 0.35 V above vdd, so it reaches 0.75 V 1.81 + 0.49 + 1.10 / 0.63 = 4.04 ns after the edge and sae fires at 4.82 ns. ref has then fallen at 0.122 V/ns for 2.44 ns to 1.30 V, and a 0 cell's rbl at 0.264 V/ns for 2.41 ns to 1.02 V. dV is -0.28 V and dout falls 0.86 + 0.036 ln(0.1 / 0.28) = 0.82 ns later, at 5.64 ns.

The precharge starts T_PRECHARGE after the clock falls. If sae has not fired by then, tbl is pulled back up, sae never fires and dout keeps its last value. This is what fails a read at a short period with a 50% duty clock.

## Parameters

The last column comes from the tt run of the agreement table below. The model's defaults are the figures of an earlier run, on the control before its redesign, and every bench run replaces them with its own block runs.

| Parameter | Meaning | Block run | tt, 1.5 V |
|---|---|---|---|
| T_RWL_NS | clock edge to the read row's rwl at 50% | control and decoder | 0.972 ns |
| T_RWL_REPLICA_NS | clock edge to rwl_replica at 50% | control and decoder | 0.998 ns |
| T_SAE_NS | tbl at vdd/2 to sae at vdd/2 | control and decoder | 0.855 ns |
| T_PRECHARGE_NS | clock fall to pre_n fall | control and decoder | 0.500 ns |
| I_CELL_UA | read stack of a cell holding 0, rbl and rwl at vdd | DC | 6.527 uA |
| I_LEAK_UA | read stack of a cell holding 1 | DC | 3.7 pA |
| I_REF00_UA to I_REF11_UA | replica ref stacks at each test_ref code | DC | 52.22, 13.05, 65.27, 84.85 uA |
| I_TBL_UA, I_TBL01_UA | replica tbl stacks, both or one (code 01) | DC | 13.05, 6.53 uA |
| C_RBL_FF, C_REF_FF, C_TBL_FF | line capacitance, stack current over falling slope | column pair and DC | 24.75, 426.6, 20.69 fF |
| V_KICK_RBL_V, V_KICK_REF_V, V_KICK_TBL_V | peak above vdd after the wordline rises | column pair | 0.172, 0.106, 0.390 V |
| T_START_RBL_NS, T_START_REF_NS, T_START_TBL_NS | wordline at 50% to the start of the straight fall | column pair | 0.415, 0.376, 0.296 ns |
| V_KICK_RBL1_V | rbl above vdd at sae over a cell holding 1 | column pair | 0.050 V |
| T_LATCH_RISE_NS, TAU_LATCH_RISE_NS | sae to dout rising, at 100 mV, and its log slope | sense latch | 0.700, 0.048 ns |
| T_LATCH_FALL_NS, TAU_LATCH_FALL_NS | the same for dout falling | sense latch | 0.857, 0.037 ns |
| W1_MARGIN_MV, WA_SCREEN_MV | default write-1 margin of a cell, and the test_wa screen | README, doc/test_mode.md | 146, 50 mV |

The kicks of the column pair's block run agree with the excursions that column_read prints on the whole read path (rbl 147, ref 96 and tbl 347 mV above vdd at tt), which is a useful check that the block is loaded as in the macro.

## Weak cells and the test mode

Each cell has three variables, indexed by 16 * word + bit, which a testbench sets by hierarchical name:

| Variable | Default | Meaning |
|---|---|---|
| read_fraction | 1.0 | read current of a 0 cell as a fraction of I_CELL_UA |
| leak_ua | I_LEAK_UA | read current of a 1 cell |
| write1_margin_mv | W1_MARGIN_MV | write-1 margin |

For example, `dut.read_fraction[16 * 3 + 5] = 0.65;` makes bit 5 of word 3 a slow 0 cell. test_ref1 and test_ref0 pick I_REF, and code 01 also takes I_TBL01, so sae comes later. A slow 0 cell whose rbl stays above ref reads 1, and a leaky 1 cell whose rbl falls below ref reads 0. A write of 1 over 0 fails when the cell's write-1 margin is not positive, and under test_wa when it is below WA_SCREEN_MV. That is all the write assist does in the model.

Note that a leaky 1 cell's current is taken to start with a 0 cell's (T_START_RBL). In the transistors it starts about a nanosecond later, because the nearly-off qb device must first empty the node between the read devices (doc/test_mode.md), so the model reads leaky 1 cells as 0 somewhat earlier than the circuit does.

## The model_access bench

benches/model_access.py runs at the corner that signoff gives, at 1.5 V:

1. One ngspice run with the DC currents (a cell holding 0 and one holding 1, each held by its access device, and the schematic replica column at each code, all on one swept line) and the sense latch alone. The latch's inputs come through the latch_offset bench's 30 kOhm and bitline loads, sae through kit inverters with fifteen more latches' load, and dout drives a buf_1 and 18 fF. It fires at 30 and 250 mV of either sign, and the log law is fitted to the difference seen at sae.
2. The control and decoder with their loads (as in control_timing) for one read of word 3.
3. The extracted column pair alone, its rows driven by row drivers from kit buffers, ref shared with the other fifteen columns' latches, tbl loaded by copies of the control's first sae stage and sae held low. It reads word 3 (0), then word 12 (1).
4. The model in Icarus (model/read_bench.sv) reads word 12, word 3 and word 12 again as column_read does. The parameters go in as a generated include, sram16x16_params.svh in $SIGNOFF_DIR, which the bench splices into the model's parameter list.
5. The column_read deck, typed out by benches/make_decks.py, on the same cell netlist.

The control block and the column pair run apart, because together their operating point took ten times as long at sf. No model parameter comes from the column read. The bench prints model_ns, transistor_ns and error_pct with every parameter. With MODEL_PARAMETERS_ONLY=1 in its environment it stops after writing model_parameters.json, which the sweeps below use.

## Agreement with the transistor read

From the model_access runs of the sign-off at 36cc9b4 (README), 1.5 V, 2026-12-25, seven runs side by side on the 8-core machine:

| Corner | model_ns | transistor_ns | error_pct | Wall time |
|---|---|---|---|---|
| tt | 4.773 | 4.931 | 3.20 | 101 s |
| ss | 5.940 | 6.096 | 2.56 | 130 s |
| ff | 4.024 | 4.162 | 3.31 | 98 s |
| sf | 4.924 | 5.135 | 4.12 | 124 s |
| fs | 4.917 | 5.109 | 3.75 | 94 s |

model_ns and transistor_ns are the worse of the two reads, which is the read of the 0 (word 3) at every corner. The block runs took about 30 s of each, and the column read the rest. The model is 2.6% to 4.1% fast. With the earlier control it was about 2% fast, and most of that gap lay in the latch stage (at tt the transistor latch took 0.93 ns from sae to dout against the model's 0.82 ns). The latch is unchanged, and the part of the gap that the new control adds was not traced.

## Supply shmoo

`python3 model/sweeps.py shmoo -j 2` (what `make shmoo` runs), 2026-12-26, on the present control, writes doc/shmoo.csv, and doc/shmoo.py draws doc/shmoo.png from it. At each corner and supply the bench's block runs give the parameters (the bench with MODEL_PARAMETERS_ONLY=1, through `signoff sim ... --at vdd=...`), and the model then runs two writes and four reads of alternating data (model/shmoo_bench.sv) at each period from 4 to 20 ns in 0.5 ns steps, with a 50% duty clock. A period passes when every read gives its word just before the next rising edge. Writes take no time in the model, so they always pass.

The inputs of the shmoo bench are launched 0.5 ns after each rising edge, as from a register, so they meet the 3 ns setup down to the 4 ns period. With the model's default parameters this gives the same result at every period as the earlier bench, which changed them at the edge. The table below was not run again after that change.

![Shmoo of the model at tt and ss](shmoo.png)

| vdd (V) | tt access (ns) | tt shortest period (ns) | ss access (ns) | ss shortest period (ns) |
|---|---|---|---|---|
| 1.3 | 7.201 | 10.5 | | |
| 1.4 | 5.747 | 8.5 | | |
| 1.5 | 4.773 | 7 | 5.939 | 8.5 |
| 1.6 | 4.081 | 6 | 4.836 | 7 |
| 1.7 | 3.578 | 5.5 | 4.083 | 6 |
| 1.8 | 3.195 | 5 | 3.540 | 5.5 |
| 1.95 | 2.770 | 4.5 | 2.969 | 4.5 |

The shortest period is set by the clock's high phase, not by the access time. sae must fire before the precharge starts, T_PRECHARGE after the clock falls, so the period must be at least twice (t_sae - T_PRECHARGE). At ss, 1.3 and 1.4 V no parameters were found, because the sense latch block did not turn dout within its 2.6 ns evaluation window at 30 mV of input (ss, -40 C). These supplies are below the specified range and are drawn grey.

## Test-mode sweep

`python3 model/sweeps.py test_mode -j 2` (what `make test_mode_sweep` runs), 2026-12-26, on the present control, writes doc/test_mode_sweep.csv. It takes the block parameters at tt and ss at 1.5 V and reads, under each test_ref code, 128 cells holding 0 with read currents from 0.2 to 0.99 of nominal (steps of 0.00625) and 128 cells holding 1 whose read stacks leak from 0 to 0.635 of a nominal cell's current (steps of 0.005), in model/test_mode_bench.sv. The script checks that the wrong reads lie on one side of one edge for each code, so each code is summed up by its edge:

| Corner | test_ref | 0 cells that read 1 (read current of I0) | 1 cells that read 0 (leak of I0) | Required (doc/test_mode.md) |
|---|---|---|---|---|
| tt | 00 | 0.5625 and below | 0.385 and above | nominal cells read right |
| tt | 01 | none | 0.070 and above | 1 cell at 0.4375 reads 0 |
| tt | 10 | 0.681 and below | 0.505 and above | 0 cell at 0.5625 reads 1 |
| tt | 11 | 0.856 and below | none up to 0.635 | 0 cell at 0.71875 reads 1 |
| ss | 00 | 0.506 and below | 0.385 and above | nominal cells read right |
| ss | 01 | none | 0.080 and above | 1 cell at 0.4375 reads 0 |
| ss | 10 | 0.619 and below | 0.495 and above | 0 cell at 0.5625 reads 1 |
| ss | 11 | 0.781 and below | none up to 0.635 | 0 cell at 0.71875 reads 1 |

In the model every code catches its stated weak cell and passes nominal cells at both corners. At tt a 0 cell at 0.5625 of I0 already reads 1 in a normal read, right at the edge (0.5625 at tt and 0.506 at ss), so in the model the normal read at tt is as strict as code 10's stated weak cell. The 01 edge at 0.070 is much lower than the transistor circuit's, because the model starts a leaky cell's current with a 0 cell's, without the nanosecond that the circuit needs to empty the node between the read devices. The model therefore overstates how many leaky 1 cells code 01 catches.
