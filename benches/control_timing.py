#!/usr/bin/env python3
"""Control and decoder step times at one corner: a write to word 5, then a read of word 10."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import access, spice, waves  # noqa: E402

SCHEDULE = [
    access.Access("idle"),
    access.Access("write", 5, 0x5555),
    access.Access("read", 10),
]
WRITE_CYCLE = 1
READ_CYCLE = 2
LOADED_ROWS = (5, 10)
# sae comes about 6.5 ns after the read edge at ss with the drawn column's line loads
STOP_NS = access.edge_ns(READ_CYCLE) + 9

SAVED = [
    "clk", "vdd", "ren", "wen", "pre_n", "sae", "fill", "wbl_en", "tbl", "rwl_replica",
    "rwl5", "wwl5", "rwl10", "wwl10",
    "sel_low1", "sel_high1", "sel_low2", "sel_high2",
]


def row_lines():
    lines = ["* two rows of real cells, wire on every row line"]
    for word in range(access.WORDS):
        for line in ("rwl", "wwl"):
            lines.append(f"cw_{line}{word} {line}{word} 0 22.8f")
    for word in LOADED_ROWS:
        for bit in range(access.BITS):
            lines.append(f"xcell{word}_{bit} wbl{bit} rbl{bit} wwl{word} rwl{word} vga{word} vdd 0 bitcell")
    return lines


def netlist():
    return access.bench_netlist(ROOT, SCHEDULE, row_lines(), SAVED, 50, STOP_NS)


def figures(table):
    time = waves.column(table, "time") * 1e9
    vdd = float(waves.column(table, "vdd").max())
    half = vdd / 2

    def edge(name, rising, after, before=float("inf")):
        return waves.crossing(time, waves.column(table, name), half, rising, after, before)

    write_edge = edge("clk", True, access.edge_ns(WRITE_CYCLE) - 1)
    read_edge = edge("clk", True, access.edge_ns(READ_CYCLE) - 1)

    wwl_rise = edge("wwl5", True, write_edge, read_edge)
    fill_fall = edge("fill", False, wwl_rise, read_edge)
    wwl_fall = edge("wwl5", False, fill_fall, read_edge)
    wbl_en_fall = edge("wbl_en", False, wwl_fall - 1, read_edge)

    rwl_rise = edge("rwl10", True, read_edge)
    tbl_fall = edge("tbl", False, read_edge)
    sae_rise = edge("sae", True, read_edge)

    # Word 5 selects line 1 of each predecoder and word 10 line 2. The latches
    # open once the write is over, and the selects settle before the read edge.
    ren_rise = edge("ren", True, read_edge)
    selects_settled = max(
        edge("sel_low1", False, wwl_fall),
        edge("sel_high1", False, wwl_fall),
        edge("sel_low2", True, wwl_fall),
        edge("sel_high2", True, wwl_fall),
    )

    return {
        "select_lead_ns": read_edge - selects_settled,
        "t_rwl_ns": rwl_rise - read_edge,
        "decode_margin_ns": ren_rise - selects_settled,
        "t_sae_after_tbl_ns": sae_rise - tbl_fall,
        "fill_ns": fill_fall - wwl_rise,
        "data_ns": wwl_fall - fill_fall,
        "wbl_hold_ns": wbl_en_fall - wwl_fall,
        "write_end_ns": read_edge - wbl_en_fall,
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    spice.run(spice.deck("control timing: write word 5, read word 10", netlist()), folder, "control_timing")
    table = waves.read_table(folder / "waves.txt")
    for name, value in figures(table).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError) as error:
        print(f"control_timing: {error}", file=sys.stderr)
        sys.exit(1)
