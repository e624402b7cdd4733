# Sizing tables

The tables in `tables/` come from ngspice sweeps of the PDK's own models (sky130A, tt, 27 C, 1.8 V). We size the sense latch and the read path drivers from them. Regenerate them with `python3 sizing/generate.py` from the project root, which takes about two minutes and overwrites the CSV files.

## Transistor tables

There is one file per device (`nfet_01v8.csv`, `pfet_01v8.csv`, `pfet_01v8_hvt.csv`, `nfet_01v8_lvt.csv`, `pfet_01v8_lvt.csv`). Each sweeps a 1 um wide device over VGS from 0 to 1.8 V in 10 mV steps at |VDS| = 0.9 V, at L = 0.15, 0.3 and 0.5 um (0.35 and 0.5 um for pfet_01v8_lvt, which has no shorter bin). PMOS rows use magnitudes, so `vgs_v` is VSG there.

| Column | Meaning |
|---|---|
| id_a, id_per_w_a_per_um | drain current, and the same per um of width |
| gm_s, gm_over_id_per_v | dID/dVGS by central differences, and gm/ID |
| gds_s, gm_over_gds | dID/dVDS from sweeps at VDS plus and minus 50 mV, and the intrinsic gain |
| cgg_f, ft_hz | the model's total gate capacitance, and gm / (2 pi Cgg) |

## Inverter delay table

`inverter_delay.csv` holds the kit inverters (inv_1 to inv_8) driving 1 to 16 copies of themselves, each stage fed by a copy of itself, so the edges are real. Delays are at 50 % of the supply and transitions between 20 % and 80 %.

## How the latch used them

The latch input pair sits at VGS between 1.3 and 1.75 V when sae fires, where gm/ID is only 1.3 to 2.5 per volt (`nfet_01v8.csv`, L = 0.3 um). In strong inversion the offset comes from the threshold mismatch of the pair and from what the regeneration pair adds through the ratio of their transconductances. We therefore chose the input area for about 6 mV and gave the regeneration NMOS a longer channel (3.0/0.5), which lowers its gm and its mismatch together. The LVT tables were used to pick the regeneration PMOS, which must conduct with its source at 1.5 V and its gate near 0.6 V at ss cold.

Note that the kit's models, as signoff includes them, draw mismatch on the threshold alone (sw_mm_vth0 divided by the square root of W L, with extra geometry factors for the regular-VT devices at small W and L).
