#!/usr/bin/env python3
"""Margin test mode on one column: each setting against a nominal and a weakened cell.

I0 is the read current of a nominal 0 cell at the corner, taken as the DC
current of its read stack with rwl and rbl at vdd. Each setting must reject:

  test_ref 01 (ref at 0.125 of a 0 cell's rate, sae late): a 1 cell whose
      read stack passes 0.4375 I0 must read 0.
  test_ref 10 (0.625): a 0 cell with a read current of 0.5625 I0 must read 1.
  test_ref 11 (0.8125): a 0 cell with 0.71875 I0 must read 1.
  test_wa: a cell with 50 mV of write-1 margin (wordline underdrive, as the
      write_margin bench takes it) must stay 0 when 1 is written over 0, and
      a good cell whose access device is 3 sigma slower than its fifteen
      word-mates must still go to 1.

A code faster than the normal 0.5 catches slow 0 cells and a slower one catches
leaky 1 cells. The slow-0 fractions sit halfway between the code's rate and the
next rate towards 0.5, so a code catches what the looser codes let through, and
the other half step is left for ref's load ratio and the latch offset.

The weakened cells are a bench copy of the bitcell with a gate offset source on
one device. The offsets are sized at the corner: for a read fraction from a DC
table of the read current against the offset, on the rwl device for a slow 0
and on the qb device for a leaky 1. For test_wa the access device gets the
nominal word's write-1 margin less 50 mV, which the write_margin bench
measures at the corner first. The nominal cells must read or write right and
every weakened one wrong. The slow good cell gets 3 sigma of the kit's mismatch
term for the access device. Beside column 0, column 1's latch reads the nominal 0
of code 11 with 4 sigma of latch offset against it, and must still read 0.

With --weak-read the bench reads a 0 from a cell whose read current is 4 sigma
low and a 1 from a nominal cell, with the replica's eight ref stacks 4 sigma
strong for the 0 and 4 sigma weak for the 1. The margins are then searched with
offset sources on the latches of columns 1 to 15 (measure/sense_margin.py).
"""

import argparse
import contextlib
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks  # noqa: E402
from benches import write_margin as margin_bench  # noqa: E402
from measure import pattern, sense_margin, spice, test_mode, write_margin  # noqa: E402
from measure.search import last_passing  # noqa: E402

BITS = pattern.BITS
SIGMAS = 4.0
SLOPE_STEP_V = 0.01
FILL_NS = 6.0
DATA_NS = 1.2

# rows of the test_mode column
NOMINAL0 = 0
NOMINAL1 = 5
LEAKY1 = 10
SLOW0_10 = 15
SLOW0_11 = 3
WEAK_WRITE = 12
SLOW_WRITE = 7

# the column whose latch reads code 11's nominal 0 against 4 sigma of offset
OFFSET_COLUMN = 1

# rows of the weak-read column, as in column_read
WEAK0 = make_decks.ZERO_WORD
ONE = make_decks.ONE_WORD

# latches that probe the weak 0 (their row 3 cell is the weak cell too) and the 1
WEAK_PROBES = sense_margin.Plan(
    read0=tuple(range(1, 9)), read1=tuple(range(9, 16)), nominal=(1, 2), coarse=(3, 4), fine=(5, 6),
)


def device_size(text, name):
    match = re.search(rf"(?m)^{name}\s.*\bw=(\S+)\s+l=(\S+)", text)
    if not match:
        raise test_mode.WeaknessError(f"no {name} in the bitcell")
    return float(match.group(1)), float(match.group(2))


def regate(text, device, gate, shift):
    """Put a gate offset source on one device: the device sees its gate minus the shift."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(hits) != 1 or lines[hits[0]].split()[2] != gate:
        raise test_mode.WeaknessError(f"{device} with gate {gate} is not in the bitcell")
    tokens = lines[hits[0]].split(" ")
    tokens[2] = f"{gate}_{device}"
    lines[hits[0]] = " ".join(tokens)
    lines.insert(hits[0], f"vshift_{device} {gate} {gate}_{device} {{{shift}}}")
    return "\n".join(lines)


def weak_bitcell():
    """bitcell_weak: the product cell with threshold shifts on its read and access devices."""
    text = (ROOT / "spice/bitcell.spice").read_text()
    header = ".subckt bitcell wbl rbl wwl rwl vga vdd vss"
    if header not in text:
        raise test_mode.WeaknessError("the bitcell ports have changed")
    text = text.replace(header, ".subckt bitcell_weak wbl rbl wwl rwl vga vdd vss dvt_rwl=0 dvt_qb=0 dvt_access=0")
    text = regate(text, "xr2", "rwl", "dvt_rwl")
    text = regate(text, "xr1", "qb", "dvt_qb")
    return regate(text, "xa", "wwl", "dvt_access")


def test_column(weak):
    """column_test: the product column with some cells swapped for bitcell_weak."""
    text = (ROOT / "spice/column.spice").read_text()
    if text.count(".subckt column ") != 1 or text.count(".ends column\n") != 1:
        raise test_mode.WeaknessError("the column subcircuit has changed")
    text = text.replace(".subckt column ", ".subckt column_test ").replace(".ends column\n", ".ends column_test\n")
    for row, shifts in weak.items():
        cell = f"xcell{row} wbl rbl wwl{row} rwl{row} vga{row} vdd vss bitcell"
        if text.count(cell + "\n") != 1:
            raise test_mode.WeaknessError(f"cell {row} is not in the column")
        settings = " ".join(f"{name}={value:.6f}" for name, value in shifts.items())
        text = text.replace(cell + "\n", f"{cell}_weak {settings}\n")
    return text


def shifted_replica():
    """replica_shifted: the product replica with its ref stacks gated from their own port."""
    text = (ROOT / "spice/replica_column.spice").read_text()
    header = ".subckt replica_column rwl_replica "
    if header not in text:
        raise test_mode.WeaknessError("the replica ports have changed")
    text = text.replace(header, ".subckt replica_shifted rwl_replica rwl_ref ")
    text = text.replace(".ends replica_column", ".ends replica_shifted")
    lines = text.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        tokens = line.split(" ")
        if tokens[0].startswith("xref_rw") and tokens[2] == "rwl_replica":
            tokens[2] = "rwl_ref"
            lines[index] = " ".join(tokens)
            moved += 1
    if moved < test_mode.STACKS["00"]:
        raise test_mode.WeaknessError(f"only {moved} ref stacks are gated by rwl_replica")
    return "\n".join(lines)


# read-current table

def grid(low, high, step):
    return [round(low + index * step, 4) for index in range(int(round((high - low) / step)) + 1)]


RWL_GRID = grid(-0.3, 0.8, 0.005)
QB_GRID = grid(-1.6, 0.0, 0.01)


def table_deck(supply):
    """DC read current of cells held by their access device, rbl and rwl at vdd."""
    cells = {"nominal": (0, {})}
    for index, shift in enumerate(RWL_GRID):
        cells[f"rwl{index}"] = (0, {"dvt_rwl": shift})
    for index, shift in enumerate(QB_GRID):
        cells[f"qb{index}"] = (1, {"dvt_qb": shift})
    for sign, name in ((1, "up"), (-1, "down")):
        cells[f"slope_rwl_{name}"] = (0, {"dvt_rwl": sign * SLOPE_STEP_V})
        cells[f"slope_qb_{name}"] = (0, {"dvt_qb": sign * SLOPE_STEP_V})

    # A 1 cell gets vga at vdd, because with the assist on the operating point
    # can settle at 0 against the access device (seen at ss).
    lines = [weak_bitcell(), ".option num_threads=1", f"vdd vdd 0 {supply}"]
    for name, (value, shifts) in cells.items():
        wbl, vga = ("vdd", "vdd") if value else ("0", "0")
        settings = " ".join(f"{key}={shift:.6f}" for key, shift in shifts.items())
        lines.append(f"x{name} {wbl} rbl_{name} vdd vdd {vga} vdd 0 bitcell_weak {settings}")
        lines.append(f"vrbl_{name} rbl_{name} 0 {supply}")
    lines += [".control", "op"]
    for name in cells:
        lines.append(f"let read_{name} = -i(vrbl_{name})")
        lines.append(f"print read_{name}")
    lines += [".endc"]
    return "\n".join(lines)


class Table:
    def __init__(self, figures):
        try:
            self.nominal = figures["read_nominal"]
            self.rwl = [figures[f"read_rwl{index}"] for index in range(len(RWL_GRID))]
            self.qb = [figures[f"read_qb{index}"] for index in range(len(QB_GRID))]
            slope_rwl = (figures["read_slope_rwl_down"] - figures["read_slope_rwl_up"]) / (2 * SLOPE_STEP_V)
            slope_qb = (figures["read_slope_qb_down"] - figures["read_slope_qb_up"]) / (2 * SLOPE_STEP_V)
        except KeyError as missing:
            raise spice.SimulationError(f"the current table printed no {missing}") from None
        self.slopes = (slope_qb, slope_rwl)
        if not self.nominal > 0:
            raise spice.SimulationError(f"nominal read current is {self.nominal} A")
        if not self.qb[QB_GRID.index(0.0)] < 0.01 * self.nominal:
            raise spice.SimulationError("the 1 cells of the current table do not hold 1")

    def shift(self, shifts, currents, fraction):
        # Points below 1% of I0 are dropped. They sit near the leakage floor,
        # which need not be monotonic and broke the interpolation at ss.
        kept = [(shift, current) for shift, current in zip(shifts, currents) if current > 0.01 * self.nominal]
        return test_mode.shift_for_current([s for s, _ in kept], [i for _, i in kept], fraction * self.nominal)

    def rwl_shift(self, fraction):
        return self.shift(RWL_GRID, self.rwl, fraction)

    def qb_shift(self, fraction):
        return self.shift(QB_GRID, self.qb, fraction)


def kit_texts():
    """The corner header and the .spice files it includes."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    texts = [header]
    for match in re.finditer(r"(?mi)^\.include\s+(\S+)", header):
        path = pathlib.Path(match.group(1).strip("\"'"))
        if path.suffix == ".spice" and path.exists():
            texts.append(path.read_text())
    return texts


def kit_sigmas():
    """Threshold sigmas of the two read devices from the kit files that the header includes."""
    texts = kit_texts()
    models = [text for text in texts if "sky130_fd_pr__nfet_01v8 " in text and ".subckt" in text]
    if not models:
        raise test_mode.WeaknessError("the header includes no nfet_01v8 model")
    for text in models:
        if "nshort_model" in text:
            test_mode.check_nfet_geometry(text)
    sw_mm_vth0 = test_mode.kit_parameter(texts, "sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    factor = test_mode.kit_parameter(texts, "mismatch_factor")
    cell = (ROOT / "spice/bitcell.spice").read_text()
    return [test_mode.nfet_sigma(sw_mm_vth0, *device_size(cell, name), factor) for name in ("xr1", "xr2")]


def access_sigma():
    """Threshold sigma of the cell's access device (nfet_01v8_lvt) from the kit files."""
    texts = kit_texts()
    models = [text for text in texts if "nlowvt_model" in text and ".subckt" in text]
    if not models:
        raise test_mode.WeaknessError("the header includes no nfet_01v8_lvt model")
    for text in models:
        test_mode.check_lvt_mismatch(text)
    sw_mm_vth0 = test_mode.kit_parameter(texts, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")
    factor = test_mode.kit_parameter(texts, "mismatch_factor")
    cell = (ROOT / "spice/bitcell.spice").read_text()
    if "xa q wwl wbl vss sky130_fd_pr__nfet_01v8_lvt " not in cell:
        raise test_mode.WeaknessError("the access device is no longer an nfet_01v8_lvt")
    return test_mode.lvt_sigma(sw_mm_vth0, *device_size(cell, "xa"), factor)


# column transient

def test_pins(levels):
    lines = []
    for pin in make_decks.STILL:
        lines.append(f"v{pin} {pin}_source 0 pwl({make_decks.pwl(levels[pin])})")
        lines.append(f"x{pin} {pin}_source 0 0 vdrive vdrive {pin} sky130_fd_sc_hd__buf_1")
    return lines


def column_deck(schedule, pins, weak, column_values, values, written, replica, klu=False, probes=(), weak_probes=None):
    """Deck body of one column through the real control, decoder, wa_bias and replica.

    The latches of the columns in probes take rbl through a bench offset source.
    weak_probes, if given, is (row, settings, columns): that row's cell in each
    of those columns becomes a bitcell_weak with the settings.
    """
    lines = [
        f".include {ROOT}/spice/control.spice",
        f".include {ROOT}/spice/decoder.spice",
        weak_bitcell(),
        test_column(weak),
        ".option num_threads=1",
        ".option method=gear",
        *([".option klu"] if klu else []),
        "",
    ]
    if replica is None:
        lines.insert(1, f".include {ROOT}/spice/replica_column.spice")
        replica_lines = [make_decks.REPLICA]
    else:
        lines.insert(1, shifted_replica())
        replica_lines = [
            "xreplica rwl_replica rwl_ref pre_n test_ref_q0 test_ref_q1 ref tbl vdd 0 replica_shifted",
            f"vref_shift rwl_replica rwl_ref pwl({replica})",
        ]
    lines += make_decks.one_column("column_test", replica_lines)
    columns = make_decks.other_columns(values, written, probes)
    if weak_probes is not None:
        row, settings, weakened = weak_probes
        for column in weakened:
            cell = f"xword{row}_{column} 0 rbl{column} wwl{row} rwl{row} vga{row} vdd 0 bitcell"
            if columns.count(cell) != 1:
                raise test_mode.WeaknessError(f"no cell {row} in column {column}")
            columns[columns.index(cell)] = f"{cell}_weak {settings}"
    lines += [""] + columns
    lines += [""] + make_decks.stimulus(schedule)[:-len(make_decks.STILL)] + test_pins(pins)
    lines += [""] + make_decks.cell_contents(column_values, values)
    return lines


def read_measures(cycle):
    # the vectors get a read_ prefix, because rbl1, dout1 and so on are nodes of the deck
    edge = pattern.edge_ns(cycle)
    return [
        f"meas tran read_sae{cycle} when v(sae)=$&half rise=1 td={edge:g}n",
        f"meas tran read_ref{cycle} find v(ref) at=$&read_sae{cycle}",
        f"meas tran read_rbl{cycle} find v(xcolumn.rbl) at=$&read_sae{cycle}",
        f"meas tran read_dout{cycle} find v(dout) at={edge + 15:g}n",
        f"let sense{cycle}_mv = (read_rbl{cycle} - read_ref{cycle}) * 1e3",
        f"let sae{cycle}_ns = read_sae{cycle} * 1e9 - {edge:g}",
        f"print sense{cycle}_mv read_dout{cycle} sae{cycle}_ns",
    ]


def finish(lines, schedule, saves, measures, control=("run",)):
    lines += [
        "",
        ".save " + " ".join(f"v({name})" for name in saves),
        f".tran 0.2n {pattern.stop_ns(schedule):g}n",
        ".control",
        *control,
        "let half = v(vdd)[0] / 2",
    ]
    lines += measures + [".endc"]
    return "\n".join(lines)


READS = [
    # (setting, cell, row, code, value dout must give)
    ("ref01", "nominal", NOMINAL1, "01", 1),
    ("ref01", "weak", LEAKY1, "01", 0),
    ("ref10", "nominal", NOMINAL0, "10", 0),
    ("ref10", "weak", SLOW0_10, "10", 1),
    ("ref11", "nominal", NOMINAL0, "11", 0),
    ("ref11", "weak", SLOW0_11, "11", 1),
]


@contextlib.contextmanager
def nominal_devices(folder):
    """Decks made inside take the corner header with the kit's mismatch off.

    The weak cells are sized on nominal devices, so that a mismatch sample moves
    the circuit under test and not the yardstick. A table with its own draw at
    each point is not even monotonic.
    """
    sampled = os.environ["SIGNOFF_HEADER"]
    nominal = pathlib.Path(folder) / "nominal_header.spice"
    nominal.write_text(test_mode.nominal_header(pathlib.Path(sampled).read_text()))
    os.environ["SIGNOFF_HEADER"] = str(nominal)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = sampled


def read_table(folder, supply):
    with nominal_devices(folder):
        return Table(spice.run(spice.deck("read current table", table_deck(supply)), folder, "table"))


def test_mode_run(folder, supply, screen=False):
    table = read_table(folder, supply)
    shifts = {}
    for code in ("01", "10", "11"):
        kind, fraction = test_mode.screen(code)
        shifts[code] = table.qb_shift(fraction) if kind == "leaky1" else table.rwl_shift(fraction)

    with nominal_devices(folder), write_margin.Session(folder / "write_margin") as session:
        simulator = margin_bench.Simulator(session, supply, margin_bench.Timing(FILL_NS, DATA_NS))
        least, _ = margin_bench.margins(simulator, supply)
    write1_mv = least["wm1"]
    access_shift = (write1_mv - test_mode.WRITE1_LIMIT_MV) / 1e3
    sigma_access = access_sigma()
    slow_shift = test_mode.SLOW_ACCESS_SIGMAS * sigma_access

    weak = {
        LEAKY1: {"dvt_qb": shifts["01"]},
        SLOW0_10: {"dvt_rwl": shifts["10"]},
        SLOW0_11: {"dvt_rwl": shifts["11"]},
        WEAK_WRITE: {"dvt_access": access_shift},
        SLOW_WRITE: {"dvt_access": slow_shift},
    }
    column_values = {NOMINAL0: 0, NOMINAL1: 1, LEAKY1: 1, SLOW0_10: 0, SLOW0_11: 0, WEAK_WRITE: 0, SLOW_WRITE: 0}
    values = dict(column_values)

    # One read a cycle after an idle one, then the two writes. test_wa is held
    # from the start, as a tester would, so wal has settled before the first write.
    schedule = [pattern.Access("idle")]
    pins = {"test_ref0": [0], "test_ref1": [0], "test_wa": [1]}
    for _, _, row, code, _ in READS:
        schedule.append(pattern.Access("read", row))
        pins["test_ref0"].append(int(code[1]))
        pins["test_ref1"].append(int(code[0]))
        pins["test_wa"].append(1)
    writes = {}
    for row in (WEAK_WRITE, SLOW_WRITE):
        schedule.append(pattern.Access("write", row, (1 << BITS) - 1))
        pins["test_ref0"].append(0)
        pins["test_ref1"].append(0)
        pins["test_wa"].append(1)
        writes[row] = len(schedule) - 1
    write_cycle = writes[WEAK_WRITE]

    # Column 1 reads the nominal 0 of code 11 beside column 0, with 4 sigma of
    # latch offset against it in that cycle alone.
    offset_cycle = 1 + [(setting, cell) for setting, cell, *_ in READS].index(("ref11", "nominal"))
    latch_sigma = test_mode.latch_sigma_mv(os.environ.get("SIGNOFF_CORNER", "")) / 1e3
    latch_offset = test_mode.LATCH_SIGMAS * latch_sigma

    # KLU: the judged figure is a count of cases, which KLU left unchanged at
    # every corner, and the column run at tt took 121 s instead of 209 s.
    lines = column_deck(schedule, pins, weak, column_values, values, set(writes), None, klu=True,
                        probes=(OFFSET_COLUMN,))
    source = sense_margin.source_line(OFFSET_COLUMN)
    if lines.count(source) != 1:
        raise test_mode.WeaknessError(f"no offset source on column {OFFSET_COLUMN}")
    lines[lines.index(source)] = sense_margin.source_line(
        OFFSET_COLUMN, sense_margin.held(latch_offset, offset_cycle))
    measures = []
    for cycle in range(1, write_cycle):
        measures += read_measures(cycle)
    offset_at = pattern.edge_ns(offset_cycle) + 15
    measures += [f"meas tran read_offset find v(dout{OFFSET_COLUMN}) at={offset_at:g}n", "print read_offset"]
    saves = ["clk", "vdd", "dout", "sae", "ref", "wal", "xcolumn.rbl", f"dout{OFFSET_COLUMN}"]
    for row, cycle in writes.items():
        check = pattern.edge_ns(cycle + 1) - 0.5
        cells = [f"xcolumn.xcell{row}"] + [f"xword{row}_{column}" for column in range(1, BITS)]
        for column, cell in enumerate(cells):
            measures += [f"meas tran written{row}_{column} find v({cell}.q) at={check:g}n",
                         f"print written{row}_{column}"]
        saves += [f"{cell}.q" for cell in cells]
    measures += [f"meas tran wal_write find v(wal) at={pattern.edge_ns(write_cycle):g}n", "print wal_write"]

    # fill and data steps of the first test_wa write
    edge = pattern.edge_ns(write_cycle)
    measures += [
        f"meas tran test_wwl_rise when v(wwl{WEAK_WRITE})=$&half rise=1 td={edge:g}n",
        f"meas tran test_fill_fall when v(fill)=$&half fall=1 td={edge:g}n",
        f"meas tran test_wwl_fall when v(wwl{WEAK_WRITE})=$&half fall=1 td={edge:g}n",
        "let test_fill_ns = (test_fill_fall - test_wwl_rise) * 1e9",
        "let test_data_ns = (test_wwl_fall - test_fill_fall) * 1e9",
        "print test_fill_ns test_data_ns",
    ]
    saves += ["fill", f"wwl{WEAK_WRITE}"]
    deck = finish(lines, schedule, saves, measures)
    figures = spice.run(spice.deck("test mode on one column", deck), folder, "column")

    # outcomes
    try:
        cases = {}
        for cycle, (setting, cell, _, _, required) in enumerate(READS, start=1):
            name = f"{setting}_{cell}"
            cases[name] = (required, test_mode.logic_level(figures[f"read_dout{cycle}"], supply))
            print(f"{name}_mv = {figures[f'sense{cycle}_mv']:.1f}")
            print(f"{name}_sae_ns = {figures[f'sae{cycle}_ns']:.3f}")
        written = {row: [figures[f"written{row}_{column}"] for column in range(BITS)] for row in writes}
        vwa = figures["wal_write"]
        cases["ref11_nominal_offset"] = (0, test_mode.logic_level(figures["read_offset"], supply))
    except KeyError as missing:
        raise spice.SimulationError(f"the column run printed no {missing}") from None
    others = [test_mode.logic_level(level, supply) for level in written[WEAK_WRITE][1:]]
    cases["wa_nominal"] = (1, None if None in others else min(others))
    cases["wa_weak"] = (0, test_mode.logic_level(written[WEAK_WRITE][0], supply))
    cases["wa_slow"] = (1, test_mode.logic_level(written[SLOW_WRITE][0], supply))
    print(f"wa_nominal_mv = {1e3 * min(written[WEAK_WRITE][1:]):.1f}")
    print(f"wa_weak_mv = {1e3 * written[WEAK_WRITE][0]:.1f}")
    print(f"wa_slow_mv = {1e3 * written[SLOW_WRITE][0]:.1f}")
    print(f"wa_slow_mates_mv = {1e3 * min(written[SLOW_WRITE][1:]):.1f}")
    print(f"vwa_mv = {1e3 * vwa:.1f}")
    print(f"test_fill_ns = {figures['test_fill_ns']:.3f}")
    print(f"test_data_ns = {figures['test_data_ns']:.3f}")
    print(f"latch_sigma_mv = {1e3 * latch_sigma:.2f}")
    print(f"ref11_offset_mv = {1e3 * latch_offset:.1f}")
    print(f"ref11_offset_dout_mv = {1e3 * figures['read_offset']:.1f}")

    for code in ("01", "10", "11"):
        print(f"shift_ref{code}_mv = {1e3 * shifts[code]:.1f}")
    print(f"write1_margin_mv = {write1_mv:.1f}")
    print(f"shift_wa_mv = {1e3 * access_shift:.1f}")
    print(f"sigma_access_mv = {1e3 * sigma_access:.2f}")
    print(f"shift_slow_mv = {1e3 * slow_shift:.1f}")
    print(f"read_current_ua = {1e6 * table.nominal:.3f}")
    missed = test_mode.misses(cases)
    for name in missed:
        print(f"test_mode: {name} did not behave as required", file=sys.stderr)
    print(f"test_mode_misses = {len(missed)}")

    if screen:
        timing = margin_bench.Timing(figures["test_fill_ns"], figures["test_data_ns"])
        print_screen(folder, supply, timing, (slow_shift, access_shift))


# screen limit

# Bisection range of the screened cell's access shift, about 2 mV steps
LIMIT_LOW_V = -0.2
LIMIT_HIGH_V = 0.8
LIMIT_STEPS = 9
LIMIT_START_NS = 0.5
LIMIT_SETTLE_NS = 5.0

# Fill and data steps of the test_wa write at each corner, from the test_mode runs
# of 2026-12-25 (doc/test_mode.md). Only --limit-only uses them, and the judged run
# with --screen takes its own.
TEST_STEPS_NS = {
    "ss": (7.93, 3.55), "tt": (3.00, 1.62), "ff": (2.22, 1.21), "sf": (7.41, 3.43), "fs": (2.61, 1.42),
}

# The write_margin bench's word with test_wa set. Cell 0's access gate sits behind
# vshift, which the search alters, so every probe keeps the sample's draw.
SCREEN_WORD = """
.option num_threads=1
.option klu noinit
vvdd vdd 0 {supply}
vrbl rbl 0 {supply}
vlow low_in 0 0
vhigh high_in 0 {supply}
vbias bias_supply 0 {supply}

* decode selects high, read off, test_wa set, din 1
xisel low_in 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1
xiren high_in 0 0 vdd vdd ren sky130_fd_sc_hd__inv_1
xitwa low_in 0 0 vdd vdd test_wa sky130_fd_sc_hd__inv_1
xbias test_wa wal bias_supply 0 wa_bias

* write control through kit drivers, inverted sources
xiwen wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__inv_1
xifill fill_in 0 0 vdd vdd fill sky130_fd_sc_hd__inv_4
xiwblen wbl_en_in 0 0 vdd vdd wbl_en sky130_fd_sc_hd__inv_4

* word
xrow sel sel ren wen wal vdd rwl wwl vga vdd 0 row_driver
cw_rwl rwl 0 11.6f
cw_wwl wwl 0 11.6f
cw_vga vga 0 11.6f
vshift wwl wwl_screened 0
"""

# wal also reaches the other fifteen rows and the dummy row, as in the decoder, and
# crosses the sixteen columns. Its load sets how far the written row's assist gate
# kicks it at the start of the write.
SCREEN_WAL = """xidle{k} 0 0 ren wen wal vdd rwl_idle{k} wwl_idle{k} vga_idle{k} vdd 0 row_driver
"""

# The other fifteen access devices on each wbl are junction load only.
SCREEN_BIT = """xid{i} low_in 0 0 vdd vdd din{i} sky130_fd_sc_hd__inv_1
xc{i} wbl{i} rbl {wwl} rwl vga vdd 0 bitcell
xw{i} din{i} fill wbl_en wbl{i} vdd 0 write_driver
xj{i} wbl{i} 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_wbl{i} wbl{i} 0 8f
"""


def screen_deck(supply, timing):
    lines = [SCREEN_WORD.format(supply=supply)]
    lines += [SCREEN_BIT.format(i=i, wwl="wwl_screened" if i == 0 else "wwl") for i in range(BITS)]
    lines += [SCREEN_WAL.format(k=k) for k in range(1, BITS)]
    lines += [
        "xdummy vdd vdd ren 0 wal vdd rwl_dummy wwl_dummy 0 vdd 0 row_driver",
        f"cw_wal wal 0 {0.2 * BITS * make_decks.CELL_WIDTH_UM:.1f}f",
    ]
    lines += [
        margin_bench.pwl("vwen", "wen_in", margin_bench.falling_pulse(supply, LIMIT_START_NS, timing.tfill + timing.tdata)),
        margin_bench.pwl("vfill", "fill_in", margin_bench.falling_pulse(supply, LIMIT_START_NS, timing.tfill)),
        margin_bench.pwl("vwblen", "wbl_en_in", margin_bench.falling_pulse(
            supply, LIMIT_START_NS, timing.tfill + timing.tdata + margin_bench.WBL_EN_LAG_NS)),
    ]
    lines += [f".ic v(xc{i}.q)=0 v(xc{i}.qb)={supply}" for i in range(BITS)]
    lines.append(".save v(wal) i(vbias) v(wwl) v(wwl_screened) " + " ".join(f"v(xc{i}.q)" for i in range(BITS)))
    return "\n".join(lines)


def screen_limit(folder, supply, timing):
    """Least access shift that keeps 0 (V), vwa (V), wa_bias's current (A) and the lowest word-mate (V)
    at the last shift that wrote."""
    check = LIMIT_START_NS + timing.tfill + timing.tdata + LIMIT_SETTLE_NS
    during = LIMIT_START_NS + timing.tfill / 2
    probes = []

    with write_margin.Session(folder / "screen") as session:
        session.load(spice.deck("test_wa screen on one word", screen_deck(supply, timing)), "screen")

        def passes(shift):
            tag = f"s{len(probes)}"
            figures = session.command([
                f"alter vshift dc={shift:.6f}",
                f"tran 200p {check + 0.1:.4f}n",
                f"meas tran {tag}_wwl find v(wwl) at={during:.4f}n",
                f"meas tran {tag}_gate find v(wwl_screened) at={during:.4f}n",
                f"meas tran {tag}_wal find v(wal) at={LIMIT_START_NS:.4f}n",
                f"meas tran {tag}_bias find i(vbias) at={LIMIT_START_NS:.4f}n",
                *[f"meas tran {tag}_q{i} find v(xc{i}.q) at={check:.4f}n" for i in range(BITS)],
            ])
            try:
                applied = figures[f"{tag}_wwl"] - figures[f"{tag}_gate"]
                vwa = figures[f"{tag}_wal"]
                bias = -figures[f"{tag}_bias"]
                levels = [figures[f"{tag}_q{i}"] for i in range(BITS)]
            except KeyError as missing:
                raise spice.SimulationError(f"screen probe {tag} printed no {missing}") from None
            if abs(applied - shift) > 1e-3:
                raise spice.SimulationError(f"the access shift is {applied} V in probe {tag}, {shift} V was set")
            written = test_mode.logic_level(levels[0], supply) == 1
            probes.append((shift, written, vwa, bias, min(levels[1:])))
            return written

        last = last_passing(passes, LIMIT_LOW_V, LIMIT_HIGH_V, LIMIT_STEPS)
    step = (LIMIT_HIGH_V - LIMIT_LOW_V) / 2 ** LIMIT_STEPS
    mates = [mates for shift, _, _, _, mates in probes if shift == last][0]
    return last + step, probes[0][2], probes[0][3], mates


def print_screen(folder, supply, timing, shifts=None):
    limit, vwa, bias, mates = screen_limit(folder, supply, timing)
    print(f"screen_limit_mv = {1e3 * limit:.1f}")
    print(f"screen_vwa_mv = {1e3 * vwa:.1f}")
    print(f"screen_bias_ua = {1e6 * bias:.2f}")
    print(f"screen_mates_mv = {1e3 * mates:.1f}")
    if shifts is not None:
        slow_writes, weak_fails = test_mode.screen_verdicts(limit, *shifts)
        print(f"screen_slow_writes = {int(slow_writes)}")
        print(f"screen_weak_fails = {int(weak_fails)}")


def weak_read_run(folder, supply, combine):
    table = read_table(folder, supply)
    sigma_qb, sigma_rwl = kit_sigmas()
    sigma = test_mode.current_sigma(table.slopes, (sigma_qb, sigma_rwl))
    stacks = test_mode.STACKS[test_mode.NORMAL]
    if combine == "current":
        cell_shift = table.rwl_shift(1 - SIGMAS * sigma / table.nominal)

        # the eight ref stacks of the normal read move together, so their sum has sqrt(8) sigma
        replica_step = SIGMAS * sigma / math.sqrt(stacks) / table.nominal
        strong = table.rwl_shift(1 + replica_step)
        weak = table.rwl_shift(1 - replica_step)
    else:
        # both sigmas on the rwl device as they are, which ignores that qb's device hardly sets the current
        cell_shift = SIGMAS * math.hypot(sigma_qb, sigma_rwl)
        weak = cell_shift / math.sqrt(stacks)
        strong = -weak

    # the reads of column 0, then the coarse and the fine search on the probe latches
    schedule = [pattern.Access("idle")] + [pattern.Access("read", WEAK0, 0), pattern.Access("read", ONE, 1)] * 3
    pins = {pin: [0] * len(schedule) for pin in make_decks.STILL}
    plan = WEAK_PROBES
    points = [f"0 {strong:.6f}"]
    for cycle in range(2, len(schedule)):
        swap = pattern.edge_ns(cycle) - pattern.PERIOD_NS / 2
        before, after = (strong, weak) if cycle % 2 == 0 else (weak, strong)
        points.append(f"{swap:g}n {before:.6f} {swap + 0.2:g}n {after:.6f}")
    replica = " ".join(points)
    lines = column_deck(schedule, pins, {WEAK0: {"dvt_rwl": cell_shift}}, {WEAK0: 0, ONE: 1},
                        {WEAK0: 0, ONE: 1}, set(), replica, probes=plan.read0 + plan.read1,
                        weak_probes=(WEAK0, f"dvt_rwl={cell_shift:.6f}", plan.read0))
    # Without these guesses the operating point at sf and fs fell back on source
    # stepping, which took minutes.
    lines += [""] + sense_margin.nodesets(plan.read0 + plan.read1)
    saves = ["clk", "vdd", "dout", "sae", "ref", "xcolumn.rbl"]
    saves += [f"dout{column}" for column in plan.read0 + plan.read1]
    saves += [f"rbl{plan.read0[0]}", f"rbl{plan.read1[0]}"]
    deck = finish(lines, schedule, saves, read_measures(1) + read_measures(2),
                  control=sense_margin.script(plan))
    # a search file left from an earlier run must not stand in for this one
    (folder / sense_margin.RECORDS).unlink(missing_ok=True)
    figures = spice.run(spice.deck("4 sigma weak read on one column", deck), folder, "column")
    try:
        weak0_sae = -figures["sense1_mv"]
        sense1_sae = figures["sense2_mv"]
        levels = [test_mode.logic_level(figures[f"read_dout{cycle}"], supply) for cycle in (1, 2)]
    except KeyError as missing:
        raise spice.SimulationError(f"the column run printed no {missing}") from None
    found = sense_margin.margins(*sense_margin.read_records(folder / sense_margin.RECORDS))

    print(f"sigma_qb_mv = {1e3 * sigma_qb:.2f}")
    print(f"sigma_rwl_mv = {1e3 * sigma_rwl:.2f}")
    print(f"sigma_read_pct = {100 * sigma / table.nominal:.2f}")
    print(f"shift_cell_mv = {1e3 * cell_shift:.1f}")
    print(f"shift_replica_strong_mv = {1e3 * strong:.1f}")
    print(f"shift_replica_weak_mv = {1e3 * weak:.1f}")
    print(f"read_errors = {(levels[0] != 0) + (levels[1] != 1)}")
    print(f"weak0_mv = {1e3 * found[0][0]:.1f}")
    print(f"weak0_wrong_mv = {1e3 * found[0][1]:.1f}")
    print(f"sense1_mv = {1e3 * found[1][0]:.1f}")
    print(f"sense1_wrong_mv = {1e3 * found[1][1]:.1f}")
    print(f"weak0_sae_mv = {weak0_sae:.1f}")
    print(f"sense1_sae_mv = {sense1_sae:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--weak-read", action="store_true", help="4 sigma weak 0 and nominal 1 instead")
    parser.add_argument("--combine", choices=["current", "threshold"], default="current",
                        help="add the two read devices' sigmas in read current or in threshold")
    parser.add_argument("--period-ns", type=float, default=pattern.PERIOD_NS, help="clock period of the run")
    parser.add_argument("--duty", type=float, default=pattern.DUTY, help="high share of the clock period")
    parser.add_argument("--screen", action="store_true",
                        help="after the run, the test_wa screen's limit on one word at the run's own write steps")
    parser.add_argument("--limit-only", action="store_true",
                        help="only the screen's limit, at the corner's write steps of TEST_STEPS_NS")
    options = parser.parse_args()
    if not 0.3 <= options.duty <= 0.7 or options.period_ns < pattern.PERIOD_NS:
        raise ValueError(f"a {options.period_ns} ns clock at {options.duty} duty is outside what the bench drives")
    pattern.PERIOD_NS = options.period_ns
    pattern.DUTY = options.duty
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    if options.weak_read:
        weak_read_run(folder, supply, options.combine)
    elif options.limit_only:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in TEST_STEPS_NS:
            raise ValueError(f"no test_wa write steps for corner {corner!r}")
        print_screen(folder, supply, margin_bench.Timing(*TEST_STEPS_NS[corner]))
    else:
        test_mode_run(folder, supply, options.screen)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, sense_margin.MarginError, ValueError, KeyError, OSError) as error:
        print(f"test_mode: {error}", file=sys.stderr)
        sys.exit(1)
