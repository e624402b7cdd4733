#!/usr/bin/env python3
"""Write margin of a word as wordline underdrive, both write steps, several data cases."""

import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import spice, write_margin  # noqa: E402
from measure.write_margin import WIDTH  # noqa: E402

# (name, word before, word written); each margin takes the worst of its cases
CASES = {
    "wm0": [
        ("0001_over_0000", 0x0000, 0x0001),
        ("5555_over_0000", 0x0000, 0x5555),
        ("fffe_over_ffff", 0xFFFF, 0xFFFE),
        ("aaaa_over_ffff", 0xFFFF, 0xAAAA),
        ("fffe_over_0000", 0x0000, 0xFFFE),
    ],
    "wm1": [
        ("0001_over_0000", 0x0000, 0x0001),
        ("5555_over_0000", 0x0000, 0x5555),
        ("fffe_over_ffff", 0xFFFF, 0xFFFE),
        ("aaaa_over_ffff", 0xFFFF, 0xAAAA),
        ("ffff_over_fffe", 0xFFFE, 0xFFFF),
    ],
}

EDGE_NS = 0.1
RESOLUTION_MV = 2.5
LOWEST_VWL = 0.3

# One transient a probe, all in one ngspice session, so the netlist is
# expanded once for each word before. That word is set by .ic. vga and the
# bitlines come out of the operating point as in the macro between writes
# (assist on, wbl low), and vwl and din are steady from the start.
START_NS = 0.5
CHECK_NS = 0.4
WBL_EN_LAG_NS = 0.6
SETTLE_NS = 1.5

# Only the least edge of each margin is wanted. The cases go in ORDER, and a
# case is searched only when one probe just past the worst edge so far fails
# (measure.write_margin.least_edges). ORDER starts with the case that set wm1
# in 20 and wm0 in 12 of 30 samples at ss, and keeps the cases over one word
# together, so that each circuit is loaded once.
ORDER = [
    "5555_over_0000", "fffe_over_0000", "0001_over_0000",
    "ffff_over_fffe",
    "aaaa_over_ffff", "fffe_over_ffff",
]

# First probe and stride of a search, in grid steps below vdd. The first case
# starts cold, at 187 mV, where its edge lay within 30 mV in 30 samples at ss.
# A later case is searched only below the worst edge so far, so it starts
# there with a short stride.
COLD_GUESS = 80
COLD_STRIDE = 8
WARM_STRIDE = 2

# Known corners start from their own usual edge instead, with the case that
# most often set both margins there searched first. At ff the margins lie near
# 600 mV, three times those at ss, and 0001_over_0000 set wm0 and wm1 in all
# 30 samples of the sign-off at commit 33774cb. The median edges below are from
# that run. They only move where the search starts, so the figures are those
# of a full search at any start.
CORNER_START = {
    "tt": ("5555_over_0000", 438),
    "ss": ("5555_over_0000", 182),
    "ff": ("0001_over_0000", 588),
    "sf": ("5555_over_0000", 342),
    "fs": ("5555_over_0000", 372),
}
CORNER_STRIDE = 4

# KLU takes about a third off the time of a probe, with the same levels.
# noinit keeps the node table of every operating point out of the log.
SHARED = """
.option num_threads=1
.option klu noinit
vvdd vdd 0 {supply}
vrbl rbl 0 {supply}
vone one_in 0 0
vzero zero_in 0 {supply}

* decode selects high, read off, test_wa off
xisel one_in 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1
xiren zero_in 0 0 vdd vdd ren sky130_fd_sc_hd__inv_1
xitwa zero_in 0 0 vdd vdd test_wa sky130_fd_sc_hd__inv_1
xbias test_wa wal vdd 0 wa_bias

* control, each through a kit driver, so the sources are inverted
xiwen wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__inv_1
xifill fill_in 0 0 vdd vdd fill sky130_fd_sc_hd__inv_4
xiwblen wbl_en_in 0 0 vdd vdd wbl_en sky130_fd_sc_hd__inv_4

* word
xrow sel sel ren wen wal vwl rwl wwl vga vdd 0 row_driver
cw_rwl rwl 0 11.6f
cw_wwl wwl 0 11.6f
cw_vga vga 0 11.6f
"""

# The other fifteen access devices of a column are only junction load, so one
# device with m=15 stands for them. Their shared mismatch draw does not matter.
# Keep the instances and their order: the mismatch draws follow them.
BIT = """xid{i} din_in{i} 0 0 vdd vdd din{i} sky130_fd_sc_hd__inv_1
xc{i} wbl{i} rbl wwl rwl vga vdd 0 bitcell
xw{i} din{i} fill wbl_en wbl{i} vdd 0 write_driver
xj{i} wbl{i} 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_wbl{i} wbl{i} 0 8f
"""


def pwl(name, node, points):
    values = " ".join(f"{time:.4f}n {level:.4f}" for time, level in points)
    return f"{name} {node} 0 pwl({values})"


def falling_pulse(supply, start, width):
    return [(0.0, supply), (start, supply), (start + EDGE_NS, 0.0),
            (start + width, 0.0), (start + width + EDGE_NS, supply)]


class Timing:
    def __init__(self, tfill, tdata):
        if not (tfill > 0 and tdata > 0):
            raise ValueError(f"step lengths {tfill} and {tdata} ns must be positive")
        self.tfill = tfill
        self.tdata = tdata
        self.read = START_NS + tfill + tdata + WBL_EN_LAG_NS + EDGE_NS + SETTLE_NS
        self.stop = self.read + 0.1


def deck(before, supply, timing):
    """Deck body (no .control) of the word, with the word before in place."""
    lines = [SHARED.format(supply=supply)]
    lines += [BIT.format(i=i) for i in range(WIDTH)]

    # inverted control, one write
    lines += [
        pwl("vwen", "wen_in", falling_pulse(supply, START_NS, timing.tfill + timing.tdata)),
        pwl("vfill", "fill_in", falling_pulse(supply, START_NS, timing.tfill)),
        pwl("vwblen", "wbl_en_in", falling_pulse(supply, START_NS, timing.tfill + timing.tdata + WBL_EN_LAG_NS)),
    ]

    # levels set per probe with alter
    lines.append(f"vvwl vwl 0 {supply}")
    lines += [f"vdin{i} din_in{i} 0 {supply}" for i in range(WIDTH)]

    for i, bit in enumerate(write_margin.bits(before)):
        lines.append(f".ic v(xc{i}.q)={supply if bit else 0} v(xc{i}.qb)={0 if bit else supply}")
    lines.append(".save v(vwl) " + " ".join(f"v(xc{i}.q) v(din_in{i})" for i in range(WIDTH)))
    return "\n".join(lines)


def probe_commands(tag, data, vwl, supply, timing):
    lines = [f"alter vvwl dc={vwl:.6f}"]
    lines += [f"alter vdin{i} dc={0.0 if bit else supply}" for i, bit in enumerate(write_margin.bits(data))]
    lines.append(f"tran 200p {timing.stop:.4f}n")
    lines.append(f"meas tran {tag}_vwl find v(vwl) at={timing.read:.4f}n")
    for i in range(WIDTH):
        lines += [
            f"meas tran {tag}_din_{i} find v(din_in{i}) at={CHECK_NS:.4f}n",
            f"meas tran {tag}_before_{i} find v(xc{i}.q) at={CHECK_NS:.4f}n",
            f"meas tran {tag}_q_{i} find v(xc{i}.q) at={timing.read:.4f}n",
        ]
    return lines


class Simulator:
    """passes(before, data, vwl) on one ngspice session, with a circuit for the word before."""

    def __init__(self, session, supply, timing):
        self.session = session
        self.supply = supply
        self.timing = timing
        self.before = None
        self.probes = 0

    def load(self, before):
        # Only one circuit is kept. ngspice numbers circuits newest first, so
        # setcirc would pick the wrong one after another load.
        if self.before is not None:
            self.session.command(["remcirc"])
        text = spice.deck(f"write margin over {before:#06x}", deck(before, self.supply, self.timing))
        self.session.load(text, f"over_{before:04x}")
        self.before = before

    def passes(self, before, data, vwl):
        if before != self.before:
            self.load(before)

        tag = f"p{self.probes}"
        self.probes += 1
        figures = self.session.command(probe_commands(tag, data, vwl, self.supply, self.timing))
        try:
            applied = figures[f"{tag}_vwl"]
            inputs = [figures[f"{tag}_din_{i}"] for i in range(WIDTH)]
            start = [figures[f"{tag}_before_{i}"] for i in range(WIDTH)]
            levels = [figures[f"{tag}_q_{i}"] for i in range(WIDTH)]
        except KeyError as missing:
            raise spice.SimulationError(f"probe {tag} printed no {missing}") from None

        # the sources must carry the probe and the word must start as set
        if abs(applied - vwl) > 1e-3:
            raise spice.SimulationError(f"vwl is {applied} V in probe {tag}, {vwl} V was set")
        if not write_margin.word_written(inputs, data ^ ((1 << WIDTH) - 1), self.supply):
            raise spice.SimulationError(f"din does not carry {data:#06x} in probe {tag}")
        if not write_margin.word_written(start, before, self.supply):
            raise spice.SimulationError(f"the word does not start as {before:#06x} in probe {tag}")
        return write_margin.word_written(levels, data, self.supply)


def nearest_index(supply, steps, millivolts):
    """Grid index whose setting lies nearest millivolts below supply."""
    return min(range(2 ** steps + 1), key=lambda index: abs(
        1000 * (supply - write_margin.grid_setting(supply, LOWEST_VWL, steps, index)) - millivolts))


def margins(simulator, supply, corner=None):
    """Margin in mV of each figure of CASES, and of every case that was searched."""
    steps = math.ceil(math.log2(1000 * (supply - LOWEST_VWL) / RESOLUTION_MV))
    cases = {name: (before, data) for group in CASES.values() for name, before, data in group}
    if sorted(cases) != sorted(ORDER):
        raise write_margin.MarginError("ORDER does not hold every case exactly once")
    groups = {figure: [name for name, _, _ in group] for figure, group in CASES.items()}

    # one probe per case and setting, shared by the first probe and the search
    known = {name: {} for name in cases}

    def passes(name, vwl):
        if vwl not in known[name]:
            before, data = cases[name]
            known[name][vwl] = simulator.passes(before, data, vwl)
        return known[name][vwl]

    def probe(name, index):
        return passes(name, write_margin.grid_setting(supply, LOWEST_VWL, steps, index))

    order, cold_guess, cold_stride = ORDER, COLD_GUESS, COLD_STRIDE
    if corner in CORNER_START:
        first, usual_mv = CORNER_START[corner]
        order = [first] + [name for name in ORDER if name != first]
        cold_guess = nearest_index(supply, steps, usual_mv)
        cold_stride = CORNER_STRIDE

    def search(name, guess):
        start, stride = (cold_guess, cold_stride) if guess is None else (guess, WARM_STRIDE)
        return write_margin.last_passing_near(
            lambda vwl: passes(name, vwl), supply, LOWEST_VWL, steps, start, stride)[1]

    def millivolts(index):
        return 1000 * (supply - write_margin.grid_setting(supply, LOWEST_VWL, steps, index))

    least, found = write_margin.least_edges(order, groups, search, probe)
    return ({figure: millivolts(index) for figure, index in least.items()},
            {name: millivolts(index) for name, index in found.items()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tfill", type=float, default=6.0, help="fill step, ns")
    parser.add_argument("--tdata", type=float, default=1.2, help="data step, ns")
    options = parser.parse_args()

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    with write_margin.Session(folder) as session:
        simulator = Simulator(session, supply, Timing(options.tfill, options.tdata))
        figures, searched = margins(simulator, supply, os.environ.get("SIGNOFF_CORNER"))

    for name, value in searched.items():
        print(f"write_margin: {name} searched, {value:.1f} mV", file=sys.stderr)
    print(f"write_margin: {simulator.probes} probes", file=sys.stderr)
    for figure in CASES:
        print(f"{figure}_mv = {figures[figure]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"write_margin: {error}", file=sys.stderr)
        sys.exit(1)
