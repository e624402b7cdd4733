#!/usr/bin/env python3
"""The whole macro at 1.2 V: writes at 50 MHz that run past the next edge, then the clock slowed to 25 MHz."""

import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks  # noqa: E402
from measure import access, pattern, spice, waves  # noqa: E402

SUPPLY = 1.2
FIRST_EDGE_NS = 20.0
FAST_NS = 20.0
SLOW_NS = 40.0
# Reads are judged this long before the edge that ends their cycle.
SAMPLE_BEFORE_NS = 1.0

# The fast cycles write all four words back to back, so every write but the
# last overruns into a write. The first slow access is taken at the edge that a
# write is still running past.
FAST = [pattern.Access("write", word, data) for word, data in ((0, 0x5555), (5, 0xAAAA), (10, 0x5555), (15, 0xAAAA))]
FAST += [pattern.Access("write", 3, 0x00FF)]
SLOW = [
    pattern.Access("write", 0, 0x0F0F),
    pattern.Access("write", 5, 0xF0F0),
    pattern.Access("write", 10, 0x3C3C),
    pattern.Access("write", 15, 0xC3C3),
    pattern.Access("read", 0, 0x0F0F),
    pattern.Access("read", 5, 0xF0F0),
    pattern.Access("read", 10, 0x3C3C),
    pattern.Access("read", 15, 0xC3C3),
]
SCHEDULE = [pattern.Access("idle")] + FAST + SLOW
SLOWED = 1 + len(FAST)


def edges():
    """Rising edges at the clk source: each cycle's own period, and one more edge to end the last."""
    moments = [FIRST_EDGE_NS]
    for cycle in range(len(SCHEDULE)):
        moments.append(moments[-1] + (FAST_NS if cycle < SLOWED else SLOW_NS))
    return moments


def stimulus():
    """Clock at 50% duty and every input launched a clock-to-Q after the edge before its cycle."""
    rises = edges()
    ramp = make_decks.EDGE_NS
    points = ["0 0"]
    for start, stop in zip(rises, rises[1:] + [rises[-1] + SLOW_NS]):
        fall = (start + stop) / 2
        points.append(f"{start - ramp / 2:g}n 0 {start + ramp / 2:g}n {{vdd}}")
        points.append(f"{fall - ramp / 2:g}n {{vdd}} {fall + ramp / 2:g}n 0")
    lines = [
        "* bench drivers on their own supply",
        "vdrive vdrive 0 {vdd}",
        f"vclk clk_source 0 pwl({' '.join(points)})",
        "xclk clk_source 0 0 vdrive vdrive clk sky130_fd_sc_hd__clkbuf_4",
    ]
    for pin, levels in make_decks.pin_levels(SCHEDULE).items():
        steps = [(0.0, levels[0])]
        for cycle in range(1, len(levels)):
            if levels[cycle] != levels[cycle - 1]:
                change = rises[cycle - 1] + access.LAUNCH_NS
                steps += [(change, levels[cycle - 1]), (change + ramp, levels[cycle])]
        text = " ".join(f"{moment:g}n {{{level}*vdd}}" for moment, level in steps)
        lines.append(f"v{pin} {pin}_source 0 pwl({text})")
        lines.append(f"x{pin} {pin}_source 0 0 vdrive vdrive {pin} sky130_fd_sc_hd__buf_1")
    for pin in make_decks.STILL:
        lines.append(f"x{pin} 0 0 0 vdrive vdrive {pin} sky130_fd_sc_hd__buf_1")
    return lines


def deck():
    saved = ["clk", "vdd"] + [f"dout{bit}" for bit in range(pattern.BITS)]
    saved += [f"xsram.xcore.wwl{word}" for word in sorted({item.word for item in SCHEDULE if item.kind == "write"})]
    lines = [f".include {ROOT}/spice/{block}.spice" for block in ("control", "decoder", "column", "core", "sram16x16")]
    lines += make_decks.OPTIONS + [f".param vdd={SUPPLY}", ""]
    lines += make_decks.macro(SCHEDULE) + [""] + stimulus() + [""] + make_decks.outputs_loaded() + [""]
    lines += ["* start without an operating point"]
    lines += make_decks.initial_state(0) + make_decks.read_path_state() + make_decks.idle_state() + [""]
    lines.append(".save " + " ".join(f"v({name})" for name in saved))
    lines.append(f".tran {make_decks.PATTERN_STEP_NS:g}n {edges()[-1]:g}n uic")
    lines += [".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames"]
    lines.append("wrdata waves.txt " + " ".join(f"v({name})" for name in saved))
    lines.append(".endc")
    return "\n".join(lines)


def figures(table):
    """Wrong dout bits of the reads after the slow-down, and how far the fast writes ran past their next edge."""
    time = waves.column(table, "time") * 1e9
    supply = float(numpy.max(waves.column(table, "vdd")))
    half = supply / 2
    clock = waves.column(table, "clk")
    rises = edges()
    found = [waves.crossing(time, clock, half, True, moment - 1, moment + 1) for moment in rises[:-1]]

    wrong = 0
    for cycle, item in enumerate(SCHEDULE):
        if item.kind != "read":
            continue
        moment = rises[cycle + 1] - SAMPLE_BEFORE_NS
        for bit in range(pattern.BITS):
            level = float(numpy.interp(moment, time, waves.column(table, f"dout{bit}")))
            expected = (item.data >> bit) & 1
            if 0.2 * supply < level < 0.8 * supply or (level > half) != bool(expected):
                wrong += 1

    # At each edge of the fast cycles and the first slow one, how long a
    # wordline stayed up past it.
    wordlines = [waves.column(table, f"xsram.xcore.wwl{word}") for word in sorted({item.word for item in FAST + SLOW})]
    highest = numpy.max(numpy.vstack(wordlines), axis=0)
    overrun = []
    for cycle in range(2, SLOWED + 1):
        edge = found[cycle]
        if numpy.interp(edge, time, highest) > half:
            overrun.append(waves.crossing(time, highest, half, False, edge) - edge)
    return {
        "wrong_after_slowdown": wrong,
        "reads_after_slowdown": sum(item.kind == "read" for item in SLOW),
        "overrun_edges": len(overrun),
        "overrun_max_ns": max(overrun, default=0.0),
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    spice.run(spice.deck("overrun: 50 MHz writes at 1.2 V, then 25 MHz", deck()), folder, "overrun")
    pattern.check_initial_conditions((folder / "overrun.log").read_text())
    table = waves.read_table(folder / "waves.txt")
    for name, value in figures(table).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError, ValueError) as error:
        print(f"overrun: {error}", file=sys.stderr)
        sys.exit(1)
