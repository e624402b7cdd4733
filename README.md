# sram16x16

sram16x16 is a 256-bit synchronous SRAM macro for SKY130, sixteen words of sixteen bits, built for the packet buffer of a low-power radio SoC. It reads and writes at 50 MHz from 1.5 to 1.95 V over -40 to 85 C. The array uses an asymmetric single-ended 8T cell with an isolated read port: a cross-coupled pair written through one access device on a single write bitline, and a two-device read stack that discharges the read bitline. Each word shares a write-assist device under the inverter that drives the write node, and the device turns off while that word is written. Reads are timed by a replica column and sensed by a StrongARM latch in each column against a shared reference bitline. Every input is taken at one instant at the rising edge of clk, and a write is timed from that edge, so an SoC can drive the macro from registers on the same clock with a duty anywhere from 40 to 60%. A margin test mode, driven from two pins, steps the replica's strength and holds the write assist partly on, so that marginal cells fail on a production tester. A March C- self-test engine (rtl/march_bist.sv) and a real-number SystemVerilog model (model/sram16x16.sv) come with the macro.

doc/datasheet.md describes the macro for an SoC integrator: pins, timing, operating range, the test mode and the self-test engine, every result with its source, and the main curves.

Every block is a hand-written SPICE netlist on the kit's devices, except the registers and glue of the control block, which are the kit's sky130_fd_sc_hd cells simulated from the extraction of their layout. The critical column pair (column 0 with its sixteen cells, precharge, write driver and sense latch, and the replica column beside it) is drawn by layout/column_pair.py, and every bench that holds it simulates its extraction.

## Block diagram

```
     functional port      start, rst_n           done, pass, fail    dout[15:0]
     ce we a d                 |                       ^             from below
  +------v---------------------v-----------------------+----------------v----+
  |  march_bist: March C- engine, port multiplexer, gated clock              |
  +------+-------------------------------------------------------------------+
         | ce we a d          test_ref test_wa (tester)
  - - - -|- - - - - - - - - - - - - |- - - - - - - - - - - - - - - - - - - - - sram16x16
         v                          v
          +-------------+   sel_low, sel_high, dq, test_ref_q, test_wa_q
   clk -->|   control   |----------------------+
          +--+--+--+--+-+                      |
     pre_n   |  |  |  | ren, wen        +------v-------+
             |  |  |  +---------------->|   decoder    |  16 x (rwl, wwl, vga)
             |  |  | sae                | 16 rows and  |------------------+
             |  |  +--------------+     | a dummy row  |                  |
             |  | tbl             |     +------+-------+                  |
             |  |          rwl_replica         |    wal  +---------------v-----------+
             |  +-----------------+------------+  <------| column x 16                |
             +->|  replica_column |                      |  16 bitcells, precharge,   |
                |  ref, tbl       |------- ref --------->|  write_driver, sense_latch |
                +-----------------+                      +---------------+-----------+
                   wa_bias --> wal                                       | dout[15:0]
```

The engine is logic for the SoC's standard-cell area. It takes over the macro's input pins while it runs and reads dout[15:0] back. model/sram16x16.sv models the macro below the dashed line, with the same pins.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 860e50b with an empty HOME, on 2026-12-26, which ran `signoff run -j 7` on both configurations. Both ended in SIGNOFF PASS. The kit's standard cells are simulated from the extraction of their layout in both configurations, and column 0 and the replica column from the extraction of theirs (capacitance only) in every bench that holds them, except test_mode and weak_read, which put a bench copy of a weakened cell into a schematic column 0 and replica column with estimated line loads. Every other block is a schematic with estimated wire loads. Every bench launches its inputs a clock-to-Q after the rising edge, as an SoC's registers do, and the column read runs at 40% duty. The worst corner is the one named, and the rows with samples take 30 fixed-seed mismatch samples at each corner. doc/datasheet.md has the same table with the figures at each corner.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| read_access, clock to dout at 1.5 V | at most 8 ns | 6.18 ns | ss | extracted column pair and kit cells, schematic periphery |
| pattern_typical, checkerboard and inverse over words 0, 5, 10, 15 at 50 MHz | 0 errors | 0 | tt | whole macro, extracted column pair and kit cells |
| pattern, the same at every corner | 0 errors | 0 at all five | | whole macro, extracted column pair and kit cells |
| hold_snm, mean minus 3 sigma at 1.5 V | at least 120 mV | 390 mV | sf | schematic, 30 samples |
| write_margin_0, wordline underdrive writing 0, mean minus 3 sigma at 1.5 V | at least 80 mV | 147 mV | ss | schematic, 30 samples |
| write_margin_1, the same writing 1 | at least 50 mV | 146 mV | ss | schematic, 30 samples |
| latch_offset, sigma before trim | at most 12 mV | 8.00 mV | fs | schematic, 30 samples |
| standby, array at 1.95 V, 85 C | at most 4 uA | 2.72 uA | ff | whole core, extracted column pair |
| power, alternating reads and writes at 50 MHz, 1.8 V, self-test idle | at most 500 uW | 386 uW, and 388 uW with the engine's 1.3 uW idle | tt | whole macro, extracted column pair and kit cells; engine from the flow's power report |
| vmin (stretch), lowest supply with a passing pattern at tt | none | 1.3 V (fails at 1.2 V) | tt | whole macro, extracted column pair and kit cells |
| model_agreement, model access against the transistor read at 1.5 V | at most 15% | 3.83% | sf | model against the extracted column pair |
| bist_bench, wrong verdicts of the March C- bench over the model | 0 | 0 of 32 | | Icarus |
| bist_reset, output bits unknown after reset | 0 | 0 | | Icarus |
| bist_setup_slack and bist_hold_slack, slow and fast Liberty, 5% derate | at least 0 ns | 4.10 ns and 0.274 ns | slow and fast | routed engine, OpenSTA |
| bist_route, violations after detailed routing | 0 | 0 | | OpenROAD |

read_access at each corner on the extracted pair, split into its stages at each stage's 50% point, and the model's access time from block simulations at the same corner (signoff/column_pair.toml simulates the same extraction without the sense-margin search and gives the same access_ns at every corner):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| read_access at 1.5 V (ns) | 5.01 | 6.18 | 4.23 | 5.22 | 5.17 |
| clk to rwl (ns) | 1.11 | 1.47 | 0.93 | 1.30 | 1.11 |
| rwl to tbl at half supply (ns) | 2.12 | 2.05 | 2.10 | 1.60 | 2.65 |
| tbl to sae (ns) | 0.83 | 1.40 | 0.44 | 1.21 | 0.46 |
| sae to dout (ns) | 0.95 | 1.27 | 0.75 | 1.12 | 0.96 |
| the model at 1.5 V (ns) | 4.86 | 6.04 | 4.10 | 5.02 | 5.00 |

The project adds rows of its own, which guard the fixes of the design reviews:

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| sense_margin_0 and sense_margin_1, the largest offset against the read at a latch's rbl input that still reads right by the read limit, nominal cells, 1.5 V | at least 100 mV | 193.7 mV and 166.6 mV | ff and fs |
| weak_read_0 and weak_read_1, the same for a cell 4 sigma weak and a replica 4 sigma off | at least 100 mV | 155.2 mV and 193.5 mV | ff and fs |
| fill_step, data_step, worst of writes at 40, 50 and 60% duty | at least 6 ns and 1.2 ns | 6.22 ns and 1.36 ns | ff |
| write_end, the write over before the next rising edge at 50 MHz, the same | at least 2 ns | 2.20 ns | ss |
| wbl_hold, wbl_en falling after wwl, the same | at least 0.2 ns | 0.50 ns | ff |
| select_lead, the next access's selects settled before its edge after a write, the same | at least 0.3 ns | 1.39 ns | ss |
| single_access, wordline pulses beyond one in an access's cycle | 0 | 0 at all five | |
| written_data, cells of a written word that do not hold the written bit | 0 | 0 at all five | |
| hold and setup, worst over every input pin at the clk pin | at most 0.1 ns and 3 ns | confirmed at all five | |
| idle_power, ce low and every address and data pin turning over at 50 MHz, 1.8 V | at most 10 uW | 1.40 uW | tt |
| macro_standby, the whole macro with the control at 1.95 V, 85 C | at most 4 uA | 2.87 uA | ff |
| address_walk, every address reaches its own row alone | 0 | 0 | tt |
| test_mode, the ten cases of doc/test_mode.md that did not behave as required | 0 | 0 at all five | |

The hold and setup rows confirm the limits themselves: at every corner, six trials move every input pin 3 ns before the edge and 0.1 ns after it, and each cycle must do its access exactly. The measured figures come from a full search outside CI (`make setup_hold_full`, doc/setup_hold.md): the worst hold is -0.019 ns (the data pins at ff) and the worst setup 1.63 ns (ce at ss). The search does not tell a pin's rising change from its falling one, so its figures may be up to about 0.1 ns short at ss, and signoff/pending lists that. Clock to dout at each corner's own supply is 2.9 to 6.9 ns (the datasheet's table).

The pattern runs also print the highest unselected wordline, 23 mV at most (fs), and the least time from wwl falling to wbl falling, 0.67 ns at least (ff).

vmin searches from 1.2 V in 0.1 V steps. In this run it simulated two supplies at tt: the pattern gave 40 bit errors at 1.2 V and passed at 1.3 V. At 1.2 V every write of the pattern runs past the next edge, and the accesses behind it are held back until reads fall past their own cycle. The macro no longer locks up there: `make overrun` runs five writes at 50 MHz and 1.2 V, each ending up to 7.6 ns past the next edge, then slows the clock to 25 MHz, and every access after the slow-down is right (0 wrong bits in four reads, tt, 2026-12-26).

The four planted faults were caught: the high predecode gates wired to a1:a0 by address_walk (48 wrong rows), the sae driver typed as inv_1 by the column pair's read_access (9.58 ns at ss), the March element run upward by bist_bench (2 wrong verdicts), and the MIM plate left off ref by the column pair's LVS.

signoff/column_pair.toml lists the drawn pair alone, and its column read holds the control, the decoder and the other columns' latches as the deck's own surroundings, so the row is judged on the extracted pair and the extracted kit cells. Its DRC (KLayout and Magic), LVS and extraction pass. The whole run took 37 minutes on eight cores and 190 CPU-minutes, over the 170 core-minutes that CI may take, and about 96 minutes estimated on two cores, inside the 120-minute limit (doc/ci-times.md). CI prints signoff/pending, which lists six items: the drawn latch's systematic offset at sf (3.32 mV against the 2 mV aimed for, measured outside CI after three drawings), the whole core's read, which waits for the core to be drawn, the test_wa screen over mismatch (measured outside CI, still missing in samples after three recorded attempts), the full setup and hold search's blindness to the direction of a change, the CI time, and the fill step at the fast, cold, high-supply crossing (5.06 ns against 6 ns, measured outside CI, doc/crossings.md).

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | The rising edge takes every input at one instant and starts an access. Reads use the high phase, and the read bitlines are precharged in the low phase. Writes are timed from the edge, so the duty may be 40 to 60%. |
| ce | input | Access enable. With ce low the cycle does nothing, and no latch or register of the input stage moves. |
| we | input | 1 writes din to addr, 0 reads addr. |
| a3..a0 | input | Word address. |
| d15..d0 | input | Write data. |
| dout15..dout0 | output | Read data, held until the next read. |
| test_ref1, test_ref0 | input | Replica strength step. 00 is the normal read. |
| test_wa | input | Holds the write assist partly on during writes. 0 in normal use. |
| vdd, vss | supply | 1.5 to 1.95 V. |

## Read timing

![Two reads at ss](doc/read_ss.png)

A read at the slow corner on the extracted column pair, from the column_read run of the sign-off at commit 36cc9b4 (1.5 V, -40 C), with the control before the present one, whose read at ss takes 6.18 ns. The control raises rwl for word 3, which holds 0, and rwl_replica with it. tbl falls and fires sae, ref falls at half of rbl's rate, and the latch turns dout to 0 6.1 ns after the clock edge. The next read of word 12, which holds 1, leaves rbl high and brings dout back. Note that tbl is lifted above the supply for a moment when rwl_replica rises, by the channel charge of the long read devices (doc/failures.md gives the extremes and why they do no harm).

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies. wa_bias is a source follower into a long NMOS that is powered only while test_wa is high, and the sense latch is a clocked regenerative comparator.

## Layout

![The drawn column pair](doc/column_pair.png)

`make layout` draws the pair into build/gds/column_pair.gds (`make plots` redraws the picture above from it). The sixteen cells of column 0 are one cell stepped and mirrored at a 5.64 um pitch, with the precharge, write driver and sense latch below them. The latch's input pair is drawn ABBA on two strips, each drain, gate, tail, gate, drain, with a dummy at each end, so that both inputs own the same drain junctions. The replica column stands beside it, its ref and tbl read stacks in the orientation and at the pitch of the cells they copy, with the stack enables and precharge below and the ref MIM capacitor (9.6 by 15 um) over the stacks. signoff/column_pair.toml checks the pair on its own (KLayout's and Magic's DRC, LVS with netgen, capacitance extraction) and judges read_access on its extraction.

| Figure | Value |
|---|---|
| Area of the pair (column_pair.area_um2) | 2,069 um2 |
| Wiring capacitance of the pair (column_pair.wiring_fF) | 307 fF |
| Bitcell, drawn under the logic rules | 6.10 x 5.64 um, 34.4 um2 |
| The kit's 6T cell (sky130_fd_bd_sram__sram_sp_cell), drawn under SRAM rules | 1.20 x 1.58 um, 1.90 um2 |

Our 8T cell is about eighteen times the kit's 6T cell. It has two more devices, a 5 um long read device, and it keeps the ordinary logic spacing, where the kit's cell is drawn under the foundry's tighter SRAM rules.

## Getting started

The machine needs ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD-flow-scripts under FLOW_HOME, the sky130A kit under PDK_ROOT and `signoff`, the project's sign-off command. Only `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in signoff/pending.

Two commands do all the set-up on a fresh machine. The first draws the column pair and runs the main job, the whole macro writing and reading its pattern at the typical corner (about 7 minutes). The second installs the Python packages and passes the unit tests.

```
make macro_pattern CORNER=tt
make test
```

Any bench runs alone at one corner in the same way, for example `make column_read CORNER=ss`, or with mismatch samples, `make latch_offset CORNER=ff SAMPLES=30`. The logic benches need no corner: `make bist_bench`, `make bist_reset` and `make bist_flow` (the engine through the OpenROAD flow, about 2 minutes). `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs on every landing.

Records too long for CI are make targets whose results are committed: `make shmoo` (doc/shmoo.png, the model over supply and clock period at tt and ss) and `make test_mode_sweep` (doc/test_mode_sweep.csv, the model's screen of weak cells). `make latch_systematic` gives the drawn latch's systematic offset at the five corners, which doc/datasheet.md records. doc/standby_split.py and doc/access_supply.py draw the datasheet's standby and access curves from their own runs.

The interface has its own records. `make setup_hold_full` searches the setup and hold of every input pin at the five corners (doc/setup_hold.md), and `python3 benches/setup_hold_start.py` types its edges out into benches/setup_hold_start.csv, which the sign-off's setup_hold bench confirms at each corner. `make overrun` runs writes that overrun their 50 MHz cycle at 1.2 V and then slows the clock, `make data_step_worst` writes the slowest 0 against the data step's replica, `make test_mode_mismatch` runs the test-mode screen over mismatch samples, and `make model_timing` checks the model's power-up and its setup and hold in Icarus.

## Files

| Folder | Contents |
|---|---|
| spice/ | One block a file. column, column_pair, core, sram16x16 and decoder are typed out by spice/generate.py and spice/make_decoder.py. |
| layout/ | layout/column_pair.py draws the column pair, and layout/plot.py draws doc/column_pair.png from it. |
| benches/ | ngspice decks and command benches, one for each figure. benches/make_decks.py types out the macro decks. |
| measure/ | Our own measurements (SNM, bisection, waveform checks) with their tests in tests/. |
| sizing/ | gm/ID and delay tables from ngspice sweeps of the kit. |
| signoff/ | The two sign-off configurations (the whole macro, and the drawn column pair), their locked limits and the pending list. signoff/dev/ holds development configurations that CI does not run: the crossings of the operating range, the full setup and hold search, the overrun, the data step's worst write and the test-mode screen over mismatch. |
| model/ | The real-number model of the macro, its testbenches, and model/sweeps.py for the shmoo and the test-mode sweep. |
| rtl/ | The March C- self-test engine and its clock gate. |
| flow/ | flow/bist.sh takes the engine through the kit's OpenROAD flow on sky130hd and reports slack, route violations and idle power. |
| doc/ | The datasheet, the model, design review, design failures, test mode, crossings, CI times, and the plots with the scripts that draw them. |
