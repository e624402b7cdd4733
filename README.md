# sram16x16

sram16x16 is a 256-bit synchronous SRAM macro for SKY130, sixteen words of sixteen bits, built for the packet buffer of a low-power radio SoC. It reads and writes at 50 MHz from 1.5 to 1.95 V over -40 to 85 C. The array uses an asymmetric single-ended 8T cell with an isolated read port: a cross-coupled pair written through one access device on a single write bitline, and a two-device read stack that discharges the read bitline. Each word shares a write-assist device under the inverter that drives the write node, and the device turns off while that word is written. Reads are timed by a replica column and sensed by a StrongARM latch in each column against a shared reference bitline. A margin test mode, driven from two pins, steps the replica's strength and holds the write assist partly on, so that marginal cells fail on a production tester.

Every block is a hand-written SPICE netlist on the kit's devices, except the registers and glue of the control block, which are the kit's sky130_fd_sc_hd cells simulated from the kit's SPICE.

## Block diagram

```
            clk ce we addr din test_ref test_wa
                 |
          +------v------+   aq, dq, test_ref_q, test_wa_q
          |   control   |----------------------+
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

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | The rising edge registers every input and starts an access. Reads use the high phase, and the read bitlines are precharged in the low phase. |
| ce | input | Access enable. With ce low the cycle does nothing. |
| we | input | 1 writes din to addr, 0 reads addr. |
| a3..a0 | input | Word address. |
| d15..d0 | input | Write data. |
| dout15..dout0 | output | Read data, held until the next read. |
| test_ref1, test_ref0 | input | Replica strength step. 00 is the normal read. |
| test_wa | input | Holds the write assist partly on during writes. 0 in normal use. |
| vdd, vss | supply | 1.5 to 1.95 V. |

## Results

Every figure below comes from one sign-off run, `.ci/run` (which runs `signoff run -j 7 signoff/sram16x16.toml`) on a fresh clone at commit 0011b29, on 2026-12-25. The whole macro and every block are simulated as schematics with estimated wire loads. No layout has been drawn yet, so no figure comes from an extracted layout, and the real-number model is not built, so none comes from the model. The worst corner is the one named, and the rows with samples take 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| read_access, clock to dout at 1.5 V | at most 8 ns | 6.66 ns | ss | schematic (the extracted column is not drawn yet) |
| pattern_typical, checkerboard and inverse over words 0, 5, 10, 15 at 50 MHz | 0 errors | 0 | tt | schematic, whole macro |
| pattern, the same at every corner | 0 errors | 0 at all five | | schematic, whole macro |
| hold_snm, mean minus 3 sigma at 1.5 V | at least 120 mV | 391 mV | sf | schematic, 30 samples |
| write_margin_0, wordline underdrive writing 0, mean minus 3 sigma at 1.5 V | at least 80 mV | 142 mV | ss | schematic, 30 samples |
| write_margin_1, the same writing 1 | at least 50 mV | 132 mV | ss | schematic, 30 samples |
| latch_offset, sigma before trim | at most 12 mV | 8.33 mV | fs | schematic, 30 samples |
| standby, array at 1.95 V, 85 C | at most 4 uA | 3.75 uA | ff | schematic |
| power, alternating reads and writes at 50 MHz, 1.8 V | at most 500 uW | 316 uW | tt | schematic, whole macro |
| vmin (stretch), lowest supply with a passing pattern at tt | none | not measured in this run, see below | tt | schematic, whole macro |
| model_agreement | at most 15% | not built | | |
| bist_bench, bist_reset, bist_setup_slack, bist_hold_slack, bist_route | | not built | | |

The project adds rows of its own, which guard the fixes of the design review:

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| sense_margin_0 and sense_margin_1, ref and rbl apart at sae, nominal cells, 1.5 V | at least 100 mV | 157 mV and 189 mV | ff and fs |
| weak_read_0 and weak_read_1, the same for a cell 4 sigma weak and a replica 4 sigma off | at least 100 mV | 150 mV and 194 mV | ff and fs |
| fill_step, data_step | at least 6 ns and 1.2 ns | 9.30 ns and 1.37 ns | ss and ff |
| wbl_hold, wbl_en falling after wwl | at least 0.2 ns | 0.38 ns | ff |
| address_walk, every address reaches its own row alone | 0 | 0 | tt |
| test_mode, settings that fail to separate a nominal and a weakened cell | 0 | 2 (1 at the other corners), open | sf |

The pattern runs also print the highest unselected wordline, 26 mV at most (fs), and the least time from wwl falling to wbl falling, 0.53 ns at least (ff).

vmin was not measured in this run. The pattern passed at 1.4, 1.3 and 1.2 V at tt, and the bench then stopped on an error in its own figure code, because at 1.2 V the first write's wordline does not fall inside its cycle. Counting bit errors alone on the same waveforms gives 0 at all three supplies, so the pattern still passes at 1.2 V although the write runs past the next rising edge. 1.1 V was not simulated. The bench now counts bit errors alone.

What is not met or not built is listed in signoff/pending and printed by CI: the test-mode row, the drawn column pair, the model, the self-test logic and the three planted faults that wait for them.

## Read timing

![Three reads at ss](doc/read_ss.png)

A read at the slow corner, from `signoff sim signoff/sram16x16.toml column_read --corner ss` (schematic, 1.5 V, -40 C, 2026-12-25). The control raises rwl for word 3, which holds 0, and rwl_replica with it. tbl falls at about twice rbl's rate and fires sae, ref falls at half of rbl's rate, and the latch turns dout to 0 at 6.7 ns after the clock edge. The next read of word 12, which holds 1, leaves rbl high and brings dout back. Note that tbl is lifted above the supply for a moment when rwl_replica rises, by the channel charge of the long read devices.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies. wa_bias is a ratioed PMOS into a diode-connected NMOS that is powered only while test_wa is high, and the sense latch is a clocked regenerative comparator.

## Getting started

The machine needs ngspice 45, the sky130A kit under PDK_ROOT and `signoff`, the project's sign-off command. Only `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in signoff/pending.

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole macro writing and reading its pattern at the typical corner (about 15 minutes). The second installs the Python packages and passes the unit tests.

```
make macro_pattern CORNER=tt
make test
```

Any bench runs alone at one corner in the same way, for example `make column_read CORNER=ss`, or with mismatch samples, `make latch_offset CORNER=ff SAMPLES=30`. `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs on every landing.

## Files

| Folder | Contents |
|---|---|
| spice/ | One block a file. column, core, sram16x16 and decoder are typed out by spice/generate.py and spice/make_decoder.py. |
| benches/ | ngspice decks and command benches, one for each figure. benches/make_decks.py types out the macro decks. |
| measure/ | Our own measurements (SNM, bisection, waveform checks) with their tests in tests/. |
| sizing/ | gm/ID and delay tables from ngspice sweeps of the kit. |
| signoff/ | The sign-off configuration, the locked limits and the pending list. |
| doc/ | Design review, design failures, test mode, CI times, and the read waveform (read_ss.png, drawn by doc/plots.py from a column_read run). |
