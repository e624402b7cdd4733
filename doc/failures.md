# Design failures

Each entry gives what failed, why, and what was changed. Figures are from the schematic unless stated, run with `signoff sim signoff/sram16x16.toml BENCH --corner C` (or a development copy of the configuration) on 2026-12-25.

## Bitcell and write

**No write 1 at ss.** With an nfet_01v8 access device, a 0-to-1 write failed at ss even with the wordline at full supply. q stopped near vwl minus the threshold, about 0.65 V, level with inverter 1's trip point. The access device became an LVT device, 1.0 um wide, and inverter 1's NMOS an LVT device, 1.5 um wide, which moved the trip point down. The write-1 margin at ss is now about 150 mV (3 samples).

**Row driver leakage.** With regular-VT PMOS the row driver leaked 276 nA at ff, 85 C. HVT PMOS brought it to 0.29 nA, and the drivers were widened to 6 um to keep the wordline edges near 0.15 ns.

**Write-margin bench levels.** The first write-margin deck fed the kit inverters inverted levels, so the selects were low and test_wa was high. This was found from wwl staying at 0 V and wal at 0.7 V.

**Write-margin search bracket.** With the failing end of the search at 0.9 V, every ff sample stopped with an error because 0.9 V still wrote. The failing end is now 0.3 V.

**HVT PMOS bins.** pfet_01v8_hvt at w = 0.42 um with l = 0.45 or 0.5 um stops ngspice with a BSIM4 fatal error at ss (Pclm and Dsub negative). We stay at l = 0.35 um or shorter.

## Read path

**tbl overshoot.** When rwl_replica rises, the channel charge of the 5 um rwl devices lifts tbl about 0.35 V above the supply for a moment, and rbl and ref by less (column_read at ss, doc/read_ss.png). It delays the sae trigger a little and is inside the access time. It is not changed yet.

**Bitlines discharged before sae could act.** With both read-stack devices at 0.42/0.15 um, a cell holding 0 drew about 100 uA at tt, 1.5 V, and rbl fell at about 6 V/ns. By the time tbl had crossed the sae inverter's threshold and sae had risen, rbl was at 0.02 V and ref at 0.31 V. Both inputs of the NMOS pair were below threshold, so the latch did not resolve until the clock fell and precharge lifted its inputs. The pattern at tt still passed, because dout is sampled at the end of the cycle, but the access time for a 0 was 12.2 ns (column_read, tt, 1.5 V). The rwl device of the read stack became 5 um long, which brings the read current to 6.8 uA at ss and 12.4 uA at ff, and the row pitch estimate grew from 3.0 to 6.5 um to hold it. The access time is now 6.7 ns at ss, with 301 mV between ref and rbl at sae for a 0. We tried four tbl stacks instead of two as well: the access time at ss fell to 6.0 ns, but the margin at ff fell to 67 mV for a 0, so two stacks were kept.

**Offset bench with the full ref on one latch.** In the first latch_offset bench one latch carried the whole 270 fF of ref, so its kickback landed on inp alone and every input within 100 mV read as 0. In the macro sixteen latches kick ref together, so per latch ref moves as rbl does. The bench now loads inn with one latch's share of ref.

**NAND hold latch on the regeneration nodes.** Driving the NAND latch straight from s_n and r_n made its input load depend on the last result. That gave 27 mV of hysteresis and 25 mV of nominal offset. Isolation inverters now feed a NOR latch, and the hysteresis is under 5 mV.

**Latch stall at 1.5 V, -40 C.** With a regular-VT PMOS cross pair, Vtn plus |Vtp| is about equal to the supply at ss and sf, so on sub-millivolt inputs the regeneration nodes sat near 0.6 V for more than 4 ns. An LVT PMOS cross pair (1.5/0.35 um) resolves in under 0.7 ns.

**Offset from the cross-coupled NMOS and the reset devices.** An LVT NMOS cross pair, and a regular-VT 2.0/0.3 um pair, each added about 6 mV of offset at ff. A 3.0/0.5 um pair adds 3.9 mV. Minimum-size reset PMOS added 2.8 mV, and 0.6/0.3 um brings every device outside the pairs to 0.77 mV together.

**Latch bench sampling.** Sampling dout 1.8 ns after sae caught it mid-swing, and a 200 ps step limit lost decisions. The bench now waits 3.5 ns, raises an error on any undecided level, and limits the step to 50 ps.

## Test mode

**test_ref 01 passes a leaky 1 cell.** Code 01 should make a 1 cell whose read stack passes 0.44 of a 0 cell's current read 0. It does not, at any corner: rbl stays 42 to 155 mV above ref at sae. When rwl rises, the long rwl device charges the node between the two read devices to about 0.86 V (tt), and the nearly-off qb device needs about 1 ns of the 1.8 ns window to empty it, so the leaky cell moves rbl only 0.15 as far as a nominal 0. Not fixed yet. Either code 01 turns on about two stacks instead of six, or the weakness is restated as discharge within the read window. Neither has been run.

**test_wa passes a weak cell at sf.** wal sits at 0.61 V at sf, about the threshold of the cold, slow assist NMOS, so vga still rises to 0.46 V and a cell with 50 mV of write-1 margin flips in about 2.5 ns of the fill step. Not fixed yet. Raising vwa by about 100 mV in wa_bias is the change to try, and it must be checked against the nominal write 1 at ss.

**wal settles slowly.** wal needs about 9 ns to reach vwa after test_wa_q rises (tt, 1.8 V), so a write in the same cycle is not screened. doc/test_mode.md tells the tester to set test_wa at least one cycle before the first write.

**Test-mode bench.** Cells holding 1 settled at 0 in the DC table at ss until vga was put at vdd. Currents near the leakage floor were not monotonic at ss, so points below 1% of the nominal current are dropped. Measure names clashed with the nodes rbl1 and dout1 and now carry a read_ prefix.

## Control

**sae too slow at ss.** inv_1 and buf_8 gave 0.60 ns from tbl to sae, and inv_2, inv_6 and inv_16 gave 0.54 ns, against 0.5 ns. The kit inverters trip low (0.63 V) and rise slowly at ss, -40 C. The first stage is now our own inverter (PMOS 2 um, NMOS 0.5 um), which trips at 0.71 V and gives 0.43 ns.

**Data step too long at sf.** Two dlygate4sd3 cells gave only 1.65 ns at ss. Four of them and a dlygate4sd1 gave 2.95 ns at ss but 4.78 ns at sf, because the long devices in dlygate4sd3 are 2.3 times slower at sf. Two dlygate4sd3 and two clkdlybuf4s50 give 3.14 ns at ss, 3.98 ns at sf and 1.36 ns at ff.

**wbl_en hold thin at ff.** An or2 and buf_4 held wbl_en only 0.26 ns past the fall of wwl at ff. A dlygate4sd1 on the replica wordline branch delays only the falling edge and gives 0.36 ns.

**Decode-done recovery.** No failure was seen, but the decode-done register's reset was released at the same moment as its clock edge. The reset now comes from the first clock buffer, so it is released earlier.

## Sign-off runs

**Out of memory.** A whole-macro ngspice run holds about 3 GB. In the first full sign-off, five macro_pattern runs, power, standby and vmin's five supplies side by side ran at once on a 24 GB machine, and the kernel killed the sf pattern run and the standby run. vmin now runs its supplies one after another, and CI runs signoff with seven jobs at most.

**A warning taken for an error.** measure/spice.py treated any line ending in "ignored" as an ngspice error, so the subcircuit redefinition warnings that a command bench's netlist produces failed vmin. Only invalid lines that ngspice ignores count now.

**Write margin without visible mismatch at ff.** With a 9.4 mV search grid every ff sample gave the same 581.2 mV, so the spread was not measured. The grid is now 2.3 mV.

## Benches and tools

**Kit cells missing in command benches.** A command bench's netlist holds only the cells named in its `cell` list, so kit cells used inside control failed with "unknown subckt". Every kit cell that a command bench needs is listed.

**Decks run by hand.** Plain `ngspice` stopped with a BSIM4 model check on the HVT PMOS inside dlygate4sd3. signoff runs ngspice with its own start-up file (model checks off, `ngbehavior=hsa`), which a hand run must use too (SPICE_USERINIT_DIR).

**Slow transients.** A `.tran` print step also limits the largest time step, so a 10 ps step made a 75 ns run take 3.6 minutes. The benches set a step of 50 to 200 ps.

**Netlist expansion grows with the square of the device count.** ngspice took 0.4, 2.1 and 40.5 s to expand 100, 400 and 1600 kit nfets, and about 6 minutes for the whole macro before its transient starts. Benches are kept small where they can be, and the cost is counted in doc/ci-times.md.
