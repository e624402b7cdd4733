# sram16x16 datasheet

sram16x16 is a synchronous single-port SRAM macro for SKY130 that stores sixteen words of sixteen bits. It reads and writes at 50 MHz from 1.5 V to 1.95 V over -40 C to 85 C, and draws 2.9 uA in standby at the fast corner and 85 C, control included. It is built for the packet buffer of a low-power radio SoC. A March C- self-test engine and a margin test mode let a production tester find weak cells, and a real-number SystemVerilog model stands in for the macro in SoC simulation.

The array uses an asymmetric single-ended 8T cell. A cross-coupled pair is written through one access device on a single write bitline (wbl), and a two-device read stack discharges the read bitline (rbl), so a read never disturbs the stored value. Each word shares a write-assist device under the inverter that drives the write node, and the device turns off while that word is written. Reads are timed by a replica column and sensed by a StrongARM latch in each column, against a reference bitline (ref) that the replica column discharges at half a cell's rate. The README has the block diagram.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | The rising edge samples every input and starts an access. |
| ce | input | Access enable. With ce low the cycle does nothing. |
| we | input | 1 writes d15..d0 to the addressed word, 0 reads it. |
| a3..a0 | input | Word address. |
| d15..d0 | input | Write data. |
| dout15..dout0 | output | Read data. It changes only after a read and holds until the next one. |
| test_ref1, test_ref0 | input | Read reference step of the test mode, sampled like the other inputs. 00 in normal use. |
| test_wa | input | Write-assist step of the test mode. 0 in normal use. |
| vdd, vss | supply | 1.5 V to 1.95 V. |

The contents of the cells and of dout are undefined at power-up. The model starts with every word unknown (X) and dout at 1 in every bit, and it checks setup and hold on every input pin (doc/model.md).

## Timing

Every input is taken at the rising edge of clk, at one instant. ce goes to the clock gate of the input stage (a kit dlclkp), so the capture clock behind it rises only in an access cycle. Each other input passes an entry gate that holds it at 0 while ce is low and a delay cell that matches the capture clock's own delay, which keeps the hold at the pins short. The address is then predecoded in the low phase and taken by latches that close on the capture clock, with we and the test pins beside them, while the data registers are clocked on the same net. Read and write are decided from the one captured copy of ce and we.

A read uses the high phase. The gated clock raises the read wordline through one gate, the replica column fires the sense latches, and dout changes once they have decided and holds until the next read. The read bitlines are precharged in the low phase, so the read must be over before the clock falls. The column read bench runs at 40% duty, the shortest high phase allowed.

A write takes two steps after the edge, a fill step that writes 1 into every cell of the word and a data step that writes the 0 bits. The fill step ends an RC time after the write starts (a poly resistor into an NMOS gate, 6.2 ns at ff and 9.6 ns at ss), and the data step ends once a replica cell in the control has been written 0. Neither step depends on the clock's falling edge, so a write ends a fixed time after its rising edge whatever the duty. A write runs on into the low phase, while the capture latches already take the next access, and a second bank of latches keeps the written row's selects until the write is over. A write that is still running at the next edge (at a supply below the rated range, say) delays that access but never loses it: the next access is taken at its edge, the write register's clock is held back until the old row is released, and a read waits for the same.

```
            edge k                         edge k+1
clk     ____/''''''''''''''''\_____________/''''''''
a, ce,  ===X=====valid for edge k+1========X========   launched a clock-to-Q after edge k
we, d
read:
rwl     _______/''''''\_____________________________
dout    ==============X=========new word============   valid at most 8 ns after edge k
write:
wwl     _______/'''''''''''''''''''''''\____________
fill    _______/'''''''''''''''\____________________   fill step timed from the write's start, then data step
```

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Read access, clock to dout at 1.5 V, 40% duty (ns) | at most 8 | 5.01 | 6.18 | 4.23 | 5.22 | 5.17 |
| clk to rwl, at 1.5 V (ns) | | 1.11 | 1.47 | 0.93 | 1.30 | 1.11 |
| rwl to tbl at half supply, at 1.5 V (ns) | | 2.12 | 2.05 | 2.10 | 1.60 | 2.65 |
| tbl to sae, at 1.5 V (ns) | | 0.83 | 1.40 | 0.44 | 1.21 | 0.46 |
| sae to dout, at 1.5 V (ns) | | 0.95 | 1.27 | 0.75 | 1.12 | 0.96 |
| sae before the clock falls at 40% duty (ns) | | 5.17 | 2.96 | 5.64 | 3.83 | 5.28 |
| Fill step, wwl rise to fill fall (ns) | at least 6 | 6.56 | 9.61 | 6.22 | 6.54 | 8.27 |
| Data step, fill fall to wwl fall (ns) | at least 1.2 | 1.85 | 3.99 | 1.36 | 3.86 | 1.55 |
| wbl_en fall after wwl fall (ns) | at least 0.2 | 0.64 | 1.47 | 0.50 | 1.34 | 0.56 |
| End of write to the next edge at 50 MHz (ns) | at least 2 | 9.67 | 2.20 | 10.93 | 5.93 | 8.43 |
| Selects of the next access settled before its edge, after a write (ns) | at least 0.3 | 6.80 | 1.39 | 7.12 | 5.14 | 6.99 |

The read figures come from column_read on the extracted column pair at 1.5 V in every corner and 40% duty, each stage from the previous one's 50% point (stage_rwl_ns, stage_tbl_ns, stage_sae_ns and stage_dout_ns, for the read of 0, which is the slower one at every corner). The write figures and sae's lead on the falling clock come from control_timing at each corner's own supply (ss and sf at 1.5 V and -40 C, ff and fs at 1.95 V and 85 C, tt at 1.8 V and 27 C), as the worst of a write at 40%, at 50% and at 60% duty, each followed by a read of another row. All are from the sign-off on a fresh clone of commit 860e50b (`.ci/run`, 2026-12-26). The fill step no longer depends on the duty, and its three writes gave the same figure to within 0.01 ns at every corner.

Every bench launches the inputs as an SoC's registers do, a clock-to-Q after the rising edge that ends the cycle before: the sources step 0.25 to 0.3 ns after the bench clock's edge, through the pin's kit buffer, so the pins cross mid-supply about 0.3 to 0.45 ns after the clk pin.

### Setup, hold and clock to dout

These are the figures that a Liberty view of the macro will carry. Setup and hold are taken between the clk pin and the input pin at mid-supply, as the worst over every pin of a group, by the full search of benches/setup_hold.py (`make setup_hold_full`, run on 2026-12-26, 50% duty, control, decoder and cells as schematics with the kit's cells from their extracted layout). A negative hold means that the pin may change before the edge. Clock to dout is the clk pin to dout at mid-supply in a read, at each corner's own supply, into a kit buffer and 18 fF.

| Figure (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Setup, d15..d0 | 0.011 | 0.117 | -0.021 | 0.026 | 0.015 |
| Hold, d15..d0 | -0.046 | -0.158 | -0.019 | -0.065 | -0.041 |
| Setup, a3..a0 before a read | 0.347 | 1.420 | 0.346 | 1.381 | 0.344 |
| Setup, a3..a0 before a write | 0.348 | 1.039 | 0.204 | 0.992 | 0.223 |
| Hold, a3..a0 | -0.284 | -0.445 | -0.111 | -0.322 | -0.251 |
| Setup, we | 0.232 | 0.769 | 0.125 | 0.765 | 0.173 |
| Hold, we | -0.135 | -0.375 | -0.055 | -0.445 | -0.040 |
| Setup, ce | 0.613 | 1.632 | 0.435 | 1.499 | 0.488 |
| Hold, ce | -0.427 | -0.985 | -0.305 | -0.876 | -0.325 |
| Clock to dout | 3.67 | 6.92 | 2.94 | 5.01 | 3.38 |

The limits are 3 ns of setup and 0.1 ns of hold on every pin at every corner. The data pins set the hold, at -0.019 ns at ff, and ce sets the setup, 1.63 ns at ss, because ce must open the clock gate and the entry gates of every other pin before the edge. An address changed less than its setup before a read can raise a wordline of the old row for a moment, which is why the read's address setup is longer than the write's. The test pins (test_ref1, test_ref0, test_wa) pass the same entry gate, delay cell and latch as we, but no bench moves them near the edge, and the tester must set them at least a cycle before a pattern and hold them through it.

The search does not tell a pin's rising change from its falling one, and near each edge it sampled one direction, so a change in the other can need up to about 0.1 ns more setup at ss (doc/setup_hold.md). The model's windows reach 0.1 ns past these edges for that reason. The sign-off confirms the limits themselves at every corner, with every pin of each group moved 3 ns before the edge and 0.1 ns after it.

### The data step against the slowest write of 0

The data step ends on a replica cell in the control with a vga of its own and a lighter write bitline than a column's, so it could end before the array's slowest write of 0. `make data_step_worst` writes word 5 through the real control and decoder into the full array, each wbl with its sixteen cells, wire and driver, in four patterns over 0xFFFF (0x0000, 0xFFFD, 0xFFF7 and 0x5555). The written cell of bit 1 has its access device 3 sigma slow (42.3 mV) and inverter 2's PMOS, which a write of 0 fights, 3 sigma strong (65.7 mV). The table gives, for the slowest pattern, the time from that cell's q falling through mid-supply to its wordline falling, so a positive figure means the cell was written before the wordline closed (`signoff sim -j 5 signoff/dev/data_step_worst.toml data_step_worst --corner tt,ss,ff,sf,fs`, 2026-12-26, schematic cells and the kit's cells from their layout). Every cell held its 0 after the write in every pattern.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Slowest pattern | 0xFFFD | (0xFFFD) | 0xFFFD | 0xFFFD | 0xFFFD |
| Worst cell written before wwl falls (ns) | 1.60 | (3.19) | 1.20 | 3.42 | 1.36 |
| Data step of that pattern (ns) | 1.81 | (3.65) | 1.36 | 3.82 | 1.54 |

At ss the run on the present control stopped in ngspice with a timestep too small at 89.9 ns, in the source that shifts the weak cell's access device, with the default solver and with KLU alike (same command at ss, 2026-12-26). The ss column in parentheses is the run on the control before the present one, whose data step at ss was 0.34 ns shorter than today's 3.99 ns. The 3 sigma cell flips only a few picoseconds after a nominal one, because a write of 0 is set by wbl falling, and the replica ends the step well after the slowest cell has flipped.

## Operating range

| Parameter | Range |
|---|---|
| Supply | 1.5 V to 1.95 V |
| Temperature | -40 C to 85 C |
| Clock | up to 50 MHz, 40% to 60% duty |
| Clock in the test mode | 25 MHz to 50 MHz, 40% to 60% duty |
| Process corners simulated | tt, ss, ff, sf, fs, with 30 mismatch samples where matching matters |

The lowest supply at which the checkerboard pattern still passes at tt and 50 MHz is 1.3 V (it fails at 1.2 V). This is a stretch figure and is not guaranteed.

## Test mode

The test mode lets a tester fail cells that still pass a normal read or write but have little margin. doc/test_mode.md explains the circuits. The tester sets the test pins, runs a March test (the self-test engine below, or its own), and keeps the pins for the whole run:

| test_ref1, test_ref0 | test_wa | Fails |
|---|---|---|
| 0 0 | 0 | normal operation |
| 0 1 | 0 | a 1 cell whose read stack leaks more than 0.4375 of a nominal 0 cell's read current |
| 1 0 | 0 | a 0 cell with less than 0.5625 of the nominal read current |
| 1 1 | 0 | a 0 cell with less than 0.71875 of the nominal read current |
| 0 0 | 1 | a cell whose write-1 margin is below 50 mV |

The fractions come from the test_mode bench, which holds a schematic replica column with estimated line loads. On the drawn column pair at ss, codes 10 and 11 let a 0 cell at those fractions read 0, so those two screens fail there (doc/test_mode.md).

The test_mode bench checks each setting at every corner on one column in transistors, with the real control, decoder, wa_bias and replica column, and its ten cases passed at all five corners. With test_wa set, the fill step of a write ends a fixed chain of delay cells after the write starts, where a normal write's ends on the RC timer, so the screen holds for a tester's clock from 25 to 50 MHz with 40% to 60% duty. The bench passed at ss at both ends of that range (doc/test_mode.md). The model's sweep of weak cells (doc/model.md) gives the whole screening curve.

## Self-test engine

rtl/march_bist.sv runs March C- over all sixteen words, {up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0} with words of all zeros and all ones, one operation a clock at the macro's clock. It sits between the SoC and the macro and passes the functional port through while it is idle.

| Pin | Direction | Function |
|---|---|---|
| clk | input | The macro's clock. |
| rst_n | input | Asynchronous active-low reset. Release it synchronously to clk. |
| start | input | A rising edge starts a run. A start held high through reset runs once after reset. |
| func_ce, func_we, func_a, func_d | input | The functional port, passed to the macro while the engine is idle. |
| mem_ce, mem_we, mem_a, mem_d | output | To the macro's ce, we, a3..a0 and d15..d0. |
| mem_dout | input | From the macro's dout15..dout0. |
| busy | output | High while a run owns the macro. |
| done | output | Rises 161 clocks after the edge that samples start and stays high until the next start. |
| pass, fail | output | The verdict, valid with done. fail rises at the first miscompare. |
| fail_addr, fail_element | output | The word and March element of the first miscompare. |
| fail_bits | output | Every bit that miscompared in the run. |

The test pins of the macro are driven by the tester, not by the engine, so a tester runs the engine once in each test-mode setting. The engine's 45 registers run on a latch-based clock gate (rtl/clock_gate.sv, the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis), which passes clock edges only while a run is busy and in the cycle that start changes. Idle, it takes 1.3 uW at tt and 50 MHz, against 148 uW before the gate. flow/bist.sh takes the engine through the kit's OpenROAD flow on sky130hd onto a die of 77 by 77 um with 3,591 um2 of cells, and times it at the slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. Its input and output delays assume the macro's 8 ns access, and its 3 ns setup and 0.1 ns hold at the clk pin.

## Results

Every figure in this table comes from one run of `.ci/run` on a fresh clone of commit 860e50b with an empty HOME, on 2026-12-26, which ran `signoff run -j 7` on signoff/column_pair.toml and signoff/sram16x16.toml (both SIGNOFF PASS). The figure is the worst over the corners that the row names, and the rows with samples take 30 fixed-seed mismatch samples at each corner. "Extracted" means that column 0 and the replica column are simulated from the capacitance extraction of their layout. The kit's standard cells are simulated from the extraction of theirs in every bench, and every other block is a schematic with estimated wire loads. Every bench launches its inputs a clock-to-Q after the rising edge, and the column read runs at 40% duty.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| read_access, clock to dout at 1.5 V | at most 8 ns | 6.18 ns | ss | transistors, extracted |
| pattern_typical, checkerboard and inverse over words 0, 5, 10, 15 at 50 MHz | 0 bit errors | 0 | tt | whole macro in transistors, extracted |
| pattern, the same at every corner | 0 bit errors | 0 at all five | | whole macro in transistors, extracted |
| hold_snm, mean minus 3 sigma at 1.5 V | at least 120 mV | 390 mV | sf | schematic, 30 samples |
| write_margin_0, wordline underdrive writing 0, mean minus 3 sigma at 1.5 V | at least 80 mV | 147 mV | ss | schematic, 30 samples |
| write_margin_1, the same writing 1 | at least 50 mV | 146 mV | ss | schematic, 30 samples |
| latch_offset, sigma before trim | at most 12 mV | 8.00 mV | fs | schematic, 30 samples |
| standby, array at 1.95 V, 85 C | at most 4 uA | 2.72 uA | ff | whole core in transistors, extracted |
| power, alternating reads and writes at 50 MHz, 1.8 V, self-test idle | at most 500 uW | 386 uW for the macro, 388 uW with the idle engine | tt | macro in transistors, extracted; engine from the flow's power report |
| vmin (stretch), lowest supply with a passing pattern at tt | none | 1.3 V (fails at 1.2 V) | tt | whole macro in transistors, extracted |
| model_agreement, model access against the transistor read at 1.5 V | at most 15% | 3.83% | sf | model against transistors, extracted |
| bist_bench, wrong verdicts of the March C- bench over the model | 0 | 0 of 32 | | Icarus, model |
| bist_reset, output bits unknown after reset | 0 | 0 | | Icarus, RTL |
| bist_setup_slack, slow and fast Liberty, 5% derate | at least 0 ns | 4.10 ns | slow | routed engine, OpenSTA |
| bist_hold_slack, the same | at least 0 ns | 0.274 ns | fast | routed engine, OpenSTA |
| bist_route, violations after detailed routing | 0 | 0 | | OpenROAD |

The engine's idle power is 1.3 uW at tt and 50 MHz (flow/bist.sh, report_power with the engine idle and its clock gated), and the macro's 386.5 uW is judged alone on its transistors. It was 371 uW with the control before this one, whose entry gates and delay cells on every pin now switch in every access cycle. With ce low they hold still, and the macro then takes 1.40 uW with every address and data pin turning over (row idle_power).

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| read_access on transistors at 1.5 V (ns) | 5.01 | 6.18 | 4.23 | 5.22 | 5.17 |
| the model at 1.5 V (ns) | 4.86 | 6.04 | 4.10 | 5.02 | 5.00 |
| model_agreement (%) | 2.92 | 2.28 | 2.97 | 3.83 | 3.29 |
| highest unselected wordline in the pattern (mV) | 15.3 | 6.3 | 19.4 | 5.8 | 22.7 |
| least time from wwl falling to wbl falling in the pattern (ns) | 0.85 | 1.95 | 0.67 | 1.78 | 0.74 |

The project's own rows guard the fixes of its design review (doc/design_review.rst):

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| sense_margin_0 and sense_margin_1, the largest offset against the read at a latch's rbl input that still reads right by the read limit, nominal cells, 1.5 V | at least 100 mV | 193.7 mV and 166.6 mV | ff and fs | latches of columns 1 to 15, extracted pair (see Sense margins) |
| weak_read_0 and weak_read_1, the same for a cell 4 sigma weak and a replica 4 sigma off | at least 100 mV | 155.2 mV and 193.5 mV | ff and fs | latches of columns 1 to 15, schematic column 0 |
| fill_step and data_step, worst of writes at 40, 50 and 60% duty | at least 6 ns and 1.2 ns | 6.22 ns and 1.36 ns | ff | schematic control and decoder, extracted kit cells |
| write_end, the write over before the next rising edge at 50 MHz, the same | at least 2 ns | 2.20 ns | ss | schematic control and decoder, extracted kit cells |
| wbl_hold, wbl_en falling after wwl, the same | at least 0.2 ns | 0.50 ns | ff | schematic control and decoder, extracted kit cells |
| select_lead, the next access's selects settled before its edge after a write, the same | at least 0.3 ns | 1.39 ns | ss | schematic control and decoder, extracted kit cells |
| single_access, wordline pulses beyond one in an access's cycle | 0 | 0 at all five | | schematic control and decoder, extracted kit cells |
| written_data, cells of a written word not holding the written bit | 0 | 0 at all five | | schematic control and decoder, extracted kit cells |
| hold and setup at the pins, worst over every pin | at most 0.1 ns and 3 ns | confirmed at every corner | | schematic control and decoder, extracted kit cells (see Setup, hold and clock to dout) |
| idle_power, ce low, every address and data pin turning over, 1.8 V | at most 10 uW | 1.40 uW | tt | whole macro in transistors, extracted |
| macro_standby, the whole macro with the control at 1.95 V, 85 C | at most 4 uA | 2.87 uA | ff | whole macro in transistors, extracted |
| address_walk, rows other than the addressed one that move | 0 | 0 | tt | schematic control and decoder, extracted kit cells |
| test_mode, cases of doc/test_mode.md that did not behave as required | 0 | 0 at all five | | transistors, schematic column 0 |

Four planted faults are caught in the same run: the high predecode gates wired to the low address bits (address_walk, 48 wrong rows), the last sae driver typed as inv_1 (the column pair's read_access, 9.58 ns at ss), the MIM's top plate left off ref in the layout (LVS of the column pair), and one March element run upward (bist_bench, 2 wrong verdicts). Under the sae fault the model read in 9.56 ns at ss instead of 7.22 ns with an earlier control, in a separate run of model_access on a patched copy, which was not repeated on the present control.

### Sense margins

A sense margin is the largest offset against a read that the latch can take and still read right. A bench voltage source in series with a latch's rbl input makes the latch see rbl plus the offset while a 0 is read, or rbl minus the offset while a 1 is read, and the offset is raised until dout flips. The rows sense_margin_0 and sense_margin_1 (column_read) and weak_read_0 and weak_read_1 (weak_read) judge this offset, at least 100 mV at every corner.

Column 0's rbl lies inside the drawn pair, where no source can be put in series with it, so the figures come from the schematic latches of columns 1 to 15 in the same run. Each of them sits on its own rbl with the cells of the rows read, the read devices of the other fourteen rows, precharge and an estimated line load, and all of them share ref with column 0. Latches 1 to 8 take the read of 0 and latches 9 to 15 the read of 1.

column_read first reads word 12 (1), word 3 (0) and word 12 again with every offset at 0, which gives access_ns as before, and then stops in the low phase. There each probe source is rewritten as a PWL that ramps to its offset within 0.2 ns while sae is low. A coarse pair of reads spreads the offsets from 0.2 to 1.1 times the probe columns' own difference at sae, and a fine pair splits the coarse step in which dout flipped into eight or nine. sense0_mv and sense1_mv are the largest offsets that still read right, and sense0_wrong_mv and sense1_wrong_mv the least that read wrong, 2 to 5 mV higher. Column 0's difference at the moment sae crosses vdd/2, which the rows judged before, is printed as sense0_sae_mv and sense1_sae_mv. weak_read works the same way, with the 4 sigma weak cell in row 3 of columns 0 to 8 (doc/test_mode.md). signoff/column_pair.toml and model_access run the same netlist without the search (benches/column_access.sp) and give the same access_ns to the last digit (6.09595 ns at ss in both configurations in the sign-off at 36cc9b4).

The figures below are from the column_read and weak_read runs of the sign-off at 36cc9b4, at each corner and 1.5 V, with the control before the present one and the probes judged 15 ns after the edge. Each probe is now judged at the read limit, 8 ns after the clk pin's edge, and the sign-off at 860e50b gave 193.7 mV (ff) and 166.6 mV (fs) for sense_margin_0 and sense_margin_1 at their worst, and 155.2 mV (ff) and 193.5 mV (fs) for weak_read_0 and weak_read_1. column_read holds the extracted pair, and weak_read a schematic column 0 and replica with estimated line loads. All figures are in mV.

| Corner | ss | tt | ff | sf | fs |
|---|---|---|---|---|---|
| sense_margin_0, nominal 0 | 375.1 | 272.6 | 197.0 | 375.8 | 206.6 |
| least offset that read the 0 wrong | 380.0 | 276.2 | 199.6 | 380.8 | 209.4 |
| ref minus rbl at sae, probe columns / column 0 | 345.5 / 360.4 | 251.1 / 254.4 | 181.5 / 178.2 | 346.2 / 354.9 | 192.8 / 192.7 |
| sense_margin_1, nominal 1 | 258.5 | 217.5 | 193.5 | 308.3 | 167.2 |
| least offset that read the 1 wrong | 263.3 | 221.3 | 196.9 | 313.9 | 170.2 |
| rbl minus ref at sae, probe columns / column 0 | 256.9 / 281.4 | 204.7 / 231.2 | 179.0 / 205.6 | 295.4 / 319.9 | 163.1 / 189.5 |
| weak_read_0, 4 sigma weak 0 | 325.1 | 229.5 | 158.1 | 316.1 | 170.2 |
| least offset that read the weak 0 wrong | 329.4 | 232.6 | 160.5 | 320.2 | 172.7 |
| ref minus rbl at sae, column 0 (weak0_sae_mv) | 303.4 | 214.2 | 162.8 | 291.1 | 175.2 |
| weak_read_1, nominal 1 with the replica 4 sigma weak | 281.8 | 241.9 | 214.5 | 329.5 | 187.2 |
| least offset that read the 1 wrong | 287.4 | 246.1 | 218.2 | 335.2 | 190.7 |
| rbl minus ref at sae, column 0 (sense1_sae_mv) | 296.7 | 223.7 | 198.4 | 304.7 | 186.0 |

The latch sees about as much as the difference at sae, and in most reads more. For a 0, rbl falls at twice ref's rate, and for a 1, ref keeps falling while rbl stays, so the lines keep moving apart while the input pair integrates, and that makes up for the kickback of the pair. On column 0 the kickback took the difference down by 18% to 30% within the nanosecond after sae (at ff from 179.7 to 142.7 mV for a 0, on the earlier control), and the offsets show that most of that dip comes after the latch has decided. The probe columns see less than column 0 for a 1, by 17 to 27 mV, because column 0's extracted rbl stays higher once rwl rises, which we take to be the coupling of the drawn wires. For a 0 the two agree within 15 mV. The least margins are the weak 0 at ff, 158.1 mV, and the nominal 1 at fs, 167.2 mV, so every row holds its 100 mV with at least 58 mV to spare, and no change to the latch is needed for these rows.

Two cautions apply to the figures. The search reads come after column 0's reads, and a figure depends a little on the cycles in which it is taken. A variant of weak_read that searched two cycles earlier, with a fixed coarse window, gave 141.0 mV for the weak 0 at ff. The first read of a run also depends on the operating point, which the latches' hold states leave open, so weak0_sae_mv at ff was 138.7 mV in a run without the probe columns' nodesets.

## Curves

Each plot is drawn by the script named under it from the run named there. The runs were made on 2026-12-25.

### Read waveform

![Reads at ss](read_ss.png)

Two reads at ss (1.5 V, -40 C) on the extracted column pair, from the column_read run of the sign-off at commit 36cc9b4, with the control before the present one. Word 3 holds 0 and word 12 holds 1. The clock raises rwl and rwl_replica together, tbl falls at twice a 0 cell's rate and fires sae, ref falls at half a 0 cell's rate, and the latch turns dout to 0 6.10 ns after the clock edge. sae cuts the read wordline, and the clock's falling edge starts the precharge. The read of word 12 leaves rbl high and brings dout back to 1. Drawn by `python3 doc/plots.py build/signoff/sram16x16/spec/column_read/ss_vdd_1.5 doc/read_ss.png` after that sign-off.

### Access time against supply

![Access against supply](access_supply.png)

Clock to dout at tt and ss from 1.5 V to 1.95 V, on transistors with the extracted pair and in the real-number model with parameters from block simulations at the same corner and supply (doc/access_supply.csv). The model is 2.6% to 4.8% fast at every point, and the gap grows with the supply. Drawn by `python3 doc/access_supply.py` on 2026-12-25 at commit 36cc9b4, which runs `signoff sim signoff/sram16x16.toml model_access --corner tt --at vdd=1.5,1.65,1.8,1.95` and the same at ss.

### Write margin and latch offset

![Mismatch histograms](mismatch.png)

The write-0 and write-1 margins and the latch's input offset of the 30 mismatch samples at each corner, from the sign-off at commit 36cc9b4. The sign-off at 860e50b gave the same rows (147.4, 145.9 and 8.00 mV at their worst corners). The rows judge the mean minus 3 sigma of each margin (at least 80 mV and 50 mV) and the sigma of the offset (at most 12 mV). Sample n uses the same seed at every corner, so the corners' histograms share their shape. Drawn by `python3 doc/plots.py histograms build/signoff/sram16x16/spec doc/mismatch.png` after that sign-off.

### Standby current

![Standby against temperature](standby_ff.png)

Standby at ff and 1.95 V from -40 C to 85 C, with the clock held low, every register holding 0, every cell holding 0 and every output latch at 0, the leakier state of both (doc/standby_ff.csv). The standby bench holds the whole macro, with the control on a supply of its own. The standby row judges idd_ua, the core alone, and the project's row macro_standby judges macro_idd_ua, the core and the control together, against the same 4 uA. The curves come from `python3 doc/standby_split.py`, which runs `signoff sim signoff/sram16x16.toml standby --corner ff --at temp=-40,0,27,55,85` (2026-12-25, kit cells and the column pair from their extracted layout). At 85 C the core drew 2.72 uA and the control 0.14 uA, 2.87 uA for the macro.

The split is by device. The script reruns each deck of that run and prints the drain current, junction currents and voltages of every MOSFET at the end of the transient. Each device is charged with the power it dissipates over the supply voltage, so a stack shares its current by the voltage that each device holds, and the charges add up to the two supply currents. The script fails if they miss by more than 1% or 3 nA (ngspice's gmin carries 1 to 2 nA that no device reports). doc/standby_devices.csv lists every device at 85 C, and the largest are:

| Device | Block | Count | Each (nA) | All (uA) |
|---|---|---|---|---|
| xbufp, dout buffer PMOS, 2.0/0.15 regular VT | sense_latch | 16 | 90 | 1.44 |
| xn1, inverter-1 NMOS, 1.5/0.15 LVT | bitcell | 256 | 2.3 | 0.58 |
| xqpb, hold-latch PMOS on qb, 0.84/0.15 | sense_latch | 16 | 35 | 0.56 |
| xsetp and xrstp, isolation inverter PMOS, 0.42/0.15 | sense_latch | 32 | 3.6 | 0.11 |
| xsaep, first sae stage PMOS, 2/0.15 | control | 1 | 90 | 0.09 |
| xn1 of the fifteen wbl_en replica cells | control | 15 | 2.3 | 0.03 |

Every other device takes about 0.03 uA together, and the kit cells of the control about 0.01 uA of it. Each device above is off with the full supply across it: dout, q and the cells' q sit at 0. The StrongARM stage itself leaks almost nothing. s_n, r_n, fp and fn sit at vdd, so the cross-coupled PMOS have no voltage across them, and the tail holds 1.56 V with its gate at 0 V and draws 0.13 nA. An earlier version of this section put 2.14 uA into the latches' cross-coupled PMOS. That was the current of the whole latch supply, and it flows in the output stages.

With the earlier control the macro drew 4.03 uA, because the decoder's predecoders (line drivers of 4/0.15 um PMOS) leaked 1.03 uA. The predecode is now a few kit gates ahead of the control's input latches. Half of what is left sits in the dout buffers. An HVT buffer of 2.8/0.15 um leaks 0.02 nA instead of 90 nA and cut the core's current by 1.35 uA in a hand rerun of the standby deck on the earlier control, with the new buffer in columns 1 to 15. It slows sae to dout by 0.03 ns at ss and needs the drawn pair redrawn, and it was not adopted while the macro stays under 4 uA.

### Shmoo

![Shmoo](shmoo.png)

The real-number model over supply and clock period at tt and ss, with a 50% duty clock (doc/shmoo.csv, `make shmoo`, doc/model.md). A read passes when its latch decides right and dout is valid before the next edge. At 1.5 V the shortest passing period is 7 ns at tt and 8.5 ns at ss (`make shmoo`, 2026-12-26, on the present control), set by the high phase of the clock: sae must fire before the precharge starts at the falling edge. The model does not model the write's timing, so the shmoo judges reads alone. The block runs at ss gave no parameters at 1.3 V and 1.4 V (grey), below the specified range.

### Layout

![Column pair](column_pair.png)

The drawn column pair, column 0 and the replica column, from build/gds/column_pair.gds (`make plots`). The README gives its figures.

The sense latch's input pair is drawn ABBA on two mirrored strips, each drain, gate, tail, gate, drain, with a dummy strip at each end. Every input finger owns one end drain (0.7125 um2, 5.57 um in the extraction) and shares its tail contact, as spice/sense_latch.spice gives them.

The latch's systematic offset is its input offset in the extracted pair less that of the same latch in the schematic pair (spice/column_pair.spice) at the same corner. benches/latch_systematic.py drives rbl and ref through 100 ohm each, about 0.2 V below vdd, fires sae through kit inverters with the other fifteen latches' sae load, and searches ref minus rbl for the level at which dout turns over, to 0.05 mV. The offset is ref minus rbl at sae, averaged over the last setting that read 1 and the first that read 0. rbl is brought out as a port of a bench copy of each netlist, and the schematic pair carries the extraction's line loads lumped to ground, so the two pairs differ only inside the latch. Every judged cycle follows one that read 0, because the drawn latch remembers its last result by several millivolts at ss and sf (doc/failures.md).

The figures come from `make latch_systematic`, which runs `signoff sim -j 2 signoff/dev/latch_systematic.toml latch_systematic --corner tt,ss,ff,sf,fs` (2026-12-25, extracted pair with capacitance only against the schematic pair). The last two rows are the same bench on the extractions of the earlier drawings, against today's schematic.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Extracted pair (mV) | -0.27 | -0.76 | -2.37 | -3.83 | -0.27 |
| Schematic pair (mV) | -0.76 | -0.27 | -1.05 | -0.51 | -1.05 |
| Systematic offset, at most 2 mV (mV) | 0.49 | 0.49 | 1.32 | 3.32 | 0.78 |
| The same, one strip as first drawn (mV) | 37.9 | 23.4 | 45.0 | 23.7 | 50.1 |
| The same, two strips with fp beside sae (mV) | 20.4 | 12.4 | 26.5 | 15.5 | 24.9 |

The offset is met at four corners and missed at sf, where the regeneration nodes s_n and r_n, which are not drawn alike, take over (doc/failures.md). A negative figure means that ref must sit below rbl for the latch to read them as equal. The bench takes 13.6 core-minutes for the five corners, too much for CI, so it is a make target and not a row.


## What was not simulated

- Setup and hold at 40% or 60% duty. The setup and hold bench runs at 50%, and the capture happens at the rising edge, which the duty does not move.
- Setup and hold with mismatch. The full search and the sign-off's check run nominal devices, and the hold margin at ff is about 0.1 ns.
- A write that overruns its cycle at any corner but tt and 1.2 V. `make overrun` shows that the macro recovers there, and an overrun cannot happen in the rated range, where every write ends at least 2 ns before the next edge.
- The write path in the real-number model. A write takes no time there, and the shmoo judges reads only. The model checks setup and hold, and writes or reads X on a violation.
- Noise. ngspice's devices are silent in transient, and no noise estimate was made for the latch, whose decision is limited by its offset (8.0 mV sigma at worst).
- The model's read of a leaky 1 cell. The model starts its current at once, while the circuit needs about a nanosecond to empty the node between the read devices, so the model fails leaky 1 cells under code 01 from 0.075 of I0, far below the circuit (doc/model.md).
- The engine's routed layout in DRC and LVS. The flow writes it, and signoff's checks of the engine are its bench, its reset test, its slack and its route violations.
- The engine's timing with corner parasitics. Both corners take the flow's one extraction, and the 5% derate covers the wires.

