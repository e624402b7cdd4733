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

RESULTS_TABLE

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
| doc/ | Design review, design failures, CI times. |
