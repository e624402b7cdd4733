#!/usr/bin/env python3
"""Data step against the slowest write of 0: word 5 written through the control and decoder
over a full array, with two cells 3 sigma weak for a write of 0, at one corner."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import test_mode as mode_bench  # noqa: E402
from measure import access, data_step, spice, test_mode, waves  # noqa: E402

WORD = 5
SIGMAS = 3.0
# bit 1: access device 3 sigma weak and inverter 2's PMOS 3 sigma strong; bit 3: access device alone
WORST_BIT = 1
ACCESS_BIT = 3
NOMINAL_BIT = 0
WEAK_CELLS = {WORST_BIT: "worst", ACCESS_BIT: "access"}

# each pattern is written over 0xffff
PATTERNS = {"0000": 0x0000, "fffd": 0xFFFD, "fff7": 0xFFF7, "5555": 0x5555}
SCHEDULE = [access.Access("idle")]
for value in PATTERNS.values():
    SCHEDULE += [access.Access("write", WORD, value), access.Access("write", WORD, 0xFFFF)]
SCHEDULE[-1] = access.Access("idle")
STOP_NS = access.edge_ns(len(SCHEDULE))

SAVED = ["clk", "vdd", f"wwl{WORD}", "fill", "wbl_en"] + [
    f"xcell{WORD}_{bit}.q" for bit in (NOMINAL_BIT, WORST_BIT, ACCESS_BIT)
]


def worst_bitcell():
    """bitcell_worst: the product cell with gate offsets on its access device and inverter 2's PMOS."""
    text = (ROOT / "spice/bitcell.spice").read_text()
    header = ".subckt bitcell wbl rbl wwl rwl vga vdd vss"
    if header not in text:
        raise data_step.DataStepError("the bitcell ports have changed")
    text = text.replace(header, ".subckt bitcell_worst wbl rbl wwl rwl vga vdd vss dvt_access=0 dvt_pull=0")
    # The access device sees wwl less its shift (weaker), and the PMOS sees qb less its shift (stronger).
    text = mode_bench.regate(text, "xa", "wwl", "dvt_access")
    return mode_bench.regate(text, "xp2", "qb", "dvt_pull")


def shifts():
    """Gate shifts in V: 3 sigma of the access device and of inverter 2's PMOS, from the kit."""
    cell = (ROOT / "spice/bitcell.spice").read_text()
    if "xp2 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt " not in cell:
        raise data_step.DataStepError("inverter 2's PMOS is no longer xp2, an HVT PMOS from q to vdd")
    texts = mode_bench.kit_texts()
    models = [text for text in texts if "phighvt_model" in text and ".subckt" in text]
    if not models:
        raise data_step.DataStepError("the header includes no pfet_01v8_hvt model")
    for text in models:
        data_step.check_hvt_pfet_mismatch(test_mode.subcircuit_head(text, "sky130_fd_pr__pfet_01v8_hvt"))
    sw_mm_vth0 = test_mode.kit_parameter(texts, "sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt")
    factor = test_mode.kit_parameter(texts, "mismatch_factor")
    pull = data_step.pfet_hvt_sigma(sw_mm_vth0, *mode_bench.device_size(cell, "xp2"), factor)
    return SIGMAS * mode_bench.access_sigma(), SIGMAS * pull


def cells(access_shift, pull_shift):
    """Every cell of the array on its own wbl, so each wbl carries a full column's access devices."""
    lines = ["* rows: wire on every row line, and the whole array"]
    for word in range(access.WORDS):
        for line in ("rwl", "wwl"):
            lines.append(f"cw_{line}{word} {line}{word} 0 22.8f")
    for word in range(access.WORDS):
        for bit in range(access.BITS):
            name = f"xcell{word}_{bit} wbl{bit} rbl{bit} wwl{word} rwl{word} vga{word} vdd 0"
            if word == WORD and bit == WORST_BIT:
                lines.append(f"{name} bitcell_worst dvt_access={access_shift:.6f} dvt_pull={pull_shift:.6f}")
            elif word == WORD and bit == ACCESS_BIT:
                lines.append(f"{name} bitcell_worst dvt_access={access_shift:.6f} dvt_pull=0")
            else:
                lines.append(f"{name} bitcell")
    lines += ["", "* word 5 holds 0xffff and every other word 0"]
    for word in range(access.WORDS):
        low, high = ("qb", "q") if word == WORD else ("q", "qb")
        for bit in range(access.BITS):
            lines.append(f".ic v(xcell{word}_{bit}.{low})=0 v(xcell{word}_{bit}.{high})={{vdd}}")
    return lines


def netlist(access_shift, pull_shift):
    rows = worst_bitcell().splitlines() + [""] + cells(access_shift, pull_shift)
    return access.bench_netlist(ROOT, SCHEDULE, rows, SAVED, 20, STOP_NS)


def figures(table):
    time = waves.column(table, "time") * 1e9
    supply = float(waves.column(table, "vdd").max())
    clock = waves.column(table, "clk")
    wwl = waves.column(table, f"wwl{WORD}")
    result = {}
    margins = {"worst": {}, "access": {}}
    for cycle, step in enumerate(SCHEDULE):
        if step.kind != "write" or step.data == 0xFFFF:
            continue
        name = f"{step.data:04x}"
        edge = waves.crossing(time, clock, supply / 2, True, access.edge_ns(cycle) - 1)
        next_edge = waves.crossing(time, clock, supply / 2, True, access.edge_ns(cycle + 1) - 1)
        fill_fall = waves.crossing(time, waves.column(table, "fill"), supply / 2, False, edge, next_edge)
        wwl_fall = waves.crossing(time, wwl, supply / 2, False, fill_fall, next_edge)
        result[f"data_{name}_ns"] = wwl_fall - fill_fall
        for bit, label in [(NOMINAL_BIT, "nominal"), *WEAK_CELLS.items()]:
            if (step.data >> bit) & 1:
                continue
            q = waves.column(table, f"xcell{WORD}_{bit}.q")
            margin, holds = data_step.write_zero(time, q, wwl, supply, fill_fall, next_edge)
            result[f"holds0_{label}_{name}"] = int(holds)
            if margin is not None:
                result[f"margin_{label}_{name}_ns"] = margin
            if label in margins:
                margins[label][name] = margin
    for label, found in margins.items():
        _, margin = data_step.worst(found)
        result[f"flipped_{label}"] = int(margin is not None)
        if margin is not None:
            result[f"margin_{label}_ns"] = margin
    return result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    access_shift, pull_shift = shifts()
    deck = netlist(access_shift, pull_shift)
    spice.run(spice.deck("data step against the slowest write of 0", deck), folder, "data_step_worst")
    print(f"access_shift_mv = {1e3 * access_shift:.2f}")
    print(f"pull_shift_mv = {1e3 * pull_shift:.2f}")
    for name, value in figures(waves.read_table(folder / "waves.txt")).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError, data_step.DataStepError, test_mode.WeaknessError) as error:
        print(f"data_step_worst: {error}", file=sys.stderr)
        sys.exit(1)
