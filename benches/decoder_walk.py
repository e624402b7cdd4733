#!/usr/bin/env python3
"""Every address written and then read, back to back, watching all thirty-two row lines."""

import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import access, spice, walk, waves  # noqa: E402

# Each word is followed by its complement (0 then 15, 5 then 10), and the steps
# between those pairs change one or two address bits.
ORDER = [0, 15, 5, 10, 3, 12, 6, 9, 1, 14, 2, 13, 4, 11, 7, 8]
CONTROLS = ["ren", "wen", "fill", "wbl_en", "sae", "pre_n"]


def schedule():
    accesses = [access.Access("idle")]
    for index, word in enumerate(ORDER):
        data = 0x5555 if index % 2 == 0 else 0xAAAA
        accesses.append(access.Access("write", word, data))
        accesses.append(access.Access("read", word))
    # The address moves while ce is low, and no line may follow it.
    accesses.append(access.Access("idle", 6))
    return accesses


def row_lines():
    # One real cell per row and the gates of the other fifteen as kit devices,
    # because sixteen real cells on every row took twenty minutes at tt.
    lines = ["* one cell, fifteen cells' gates and the wire on every row"]
    for word in range(access.WORDS):
        lines += [
            f"cw_rwl{word} rwl{word} 0 22.8f",
            f"cw_wwl{word} wwl{word} 0 22.8f",
            f"xcell{word} wbl0 rbl0 wwl{word} rwl{word} vga{word} vdd 0 bitcell",
            access.mos(f"xrwl_load{word}", "0", f"rwl{word}", "0", "n", 0.42, 5, count=access.BITS - 1),
            access.mos(f"xwwl_load{word}", "0", f"wwl{word}", "0", "n", 1.0, count=access.BITS - 1),
        ]
    return lines


# KLU: the walk's figures are counts of rows and a wordline peak, and it is the
# longest run of the control benches (and is run again under the decoder fault).
def netlist(accesses):
    saved = ["clk", "vdd"] + CONTROLS + walk.line_names()
    return access.bench_netlist(ROOT, accesses, row_lines(), saved, 500, access.edge_ns(len(accesses)), klu=True)


def windows(time_ns, clock, vdd, count):
    """From each rising clock edge at the pin to the next, the last one closed by the run's end."""
    edges = []
    after = 0.0
    for _ in range(count):
        edges.append(waves.crossing(time_ns, clock, vdd / 2, True, after))
        after = edges[-1] + access.PERIOD_NS / 2
    ends = edges[1:] + [float(time_ns[-1])]
    return list(zip(edges, ends))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    accesses = schedule()
    spice.run(spice.deck("decoder walk: every word written and read", netlist(accesses)), folder, "decoder_walk")
    table = waves.read_table(folder / "waves.txt")
    time_ns = waves.column(table, "time") * 1e9
    vdd = float(numpy.max(waves.column(table, "vdd")))
    lines = {name: waves.column(table, name) for name in walk.line_names()}
    spans = windows(time_ns, waves.column(table, "clk"), vdd, len(accesses))
    found = walk.faults(time_ns, lines, accesses, spans, vdd)
    for index, name, kind, top in found:
        item = accesses[index]
        print(f"# access {index} ({item.kind} {item.word}): {name} {kind}, peak {top:.3f} V", file=sys.stderr)
    highest = max(
        waves.peak(time_ns, lines[name], start, stop)
        for (start, stop), item in zip(spans, accesses)
        for name in walk.line_names()
        if name != walk.addressed_line(item)
    )
    controls = {name: waves.column(table, name) for name in CONTROLS}
    moved = walk.idle_moves(time_ns, controls, accesses, spans)
    for index, name, top in moved:
        print(f"# idle access {index}: {name} moved, peak {top:.3f} V", file=sys.stderr)

    print(f"wrong_rows = {len(found)}")
    print(f"idle_moves = {len(moved)}")
    print(f"unselected_peak_mv = {highest * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError, ValueError) as error:
        print(f"decoder_walk: {error}", file=sys.stderr)
        sys.exit(1)
