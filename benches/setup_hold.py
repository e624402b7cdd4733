#!/usr/bin/env python3
"""Setup and hold of every input pin at the clk pin, and clock to dout, from capture trials in rounds."""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import access, launch, pattern, spice, waves  # noqa: E402
from measure import setup_hold as aperture  # noqa: E402

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
BITS = access.BITS
WORDS = access.WORDS
DATA_PINS = [f"d{bit}" for bit in range(BITS)]
ADDRESS_PINS = [f"a{bit}" for bit in range(4)]
STILL_PINS = ["test_ref0", "test_ref1", "test_wa"]

DATA_ROW = 0
ADDRESS_WORDS = (5, 10)
CONTROL_ROW = 15
LOADED_ROWS = (0, 5, 10, 15)
START = {0: 0x0000, 5: 0x5555, 10: 0xAAAA, 15: 0x0000}
LATCH_COLUMNS = (0, 1)

# Quiet pins change 7 ns before the edge, after the falling edge at 60% duty and
# well clear of every aperture.
QUIET_LEAD_NS = 7.0
# levels read 0.3 ns before an edge, once the last write has ended
SETTLED_NS = 0.3
STEP_PS = 50
MAX_STEP_PS = 250
MAX_ROUNDS = 7


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    pins: tuple
    per_bracket: int
    survey: tuple
    old: str = ""
    new: str = ""


def data_survey():
    """Two trials: a ladder of 0.2 ns over half the pins, the other half at either end of the sweep."""
    first, second = {}, {}
    for bit, pin in enumerate(DATA_PINS):
        place = -1.5 + 0.2 * bit
        if bit % 2 == 0:
            first[pin], second[pin] = -2.5, place
        else:
            first[pin], second[pin] = place, 2.5
    return (first, second)


def address_survey():
    low, high = [-1.4, -1.0, -0.6, -0.2], [0.2, 0.6, 1.0, 1.4]
    trials = []
    for turn in range(4):
        places = [-2.5, low[turn], high[turn], 2.5]
        trials.append({pin: places[(bit + turn) % 4] for bit, pin in enumerate(ADDRESS_PINS)})
    return tuple(trials)


def single_survey(pin):
    return tuple({pin: offset} for offset in (-2.5, -0.7, 0.0, 0.7, 2.5))


# The address trials go from word 5 to word 10 or back, so all four bits change.
# The ce and we trials each change one pin around an access of row 15.
GROUPS = [
    Group("address_read", tuple(ADDRESS_PINS), 2, address_survey()),
    Group("address_write", tuple(ADDRESS_PINS), 2, address_survey()),
    Group("data", tuple(DATA_PINS), 8, data_survey()),
    Group("we_up", ("we",), 1, single_survey("we"), "read", "write"),
    Group("we_down", ("we",), 1, single_survey("we"), "write", "read"),
    Group("ce_up", ("ce",), 1, single_survey("ce"), "idle", "write"),
    Group("ce_down", ("ce",), 1, single_survey("ce"), "read", "idle"),
]
BY_NAME = {group.name: group for group in GROUPS}


def code(number):
    """Write data that differs from the start contents and from every other code of the round."""
    while True:
        value = (((number + 1) * 0x9E37) & 0xFFFF) ^ 0x1D2B
        if value not in (0x0000, 0xFFFF, 0x5555, 0xAAAA):
            return value
        number += 1000


def word_levels(word, prefix, width):
    return {f"{prefix}{bit}": (word >> bit) & 1 for bit in range(width)}


@dataclasses.dataclass
class Trial:
    group: str
    offsets: dict  # pin: offset from the edge in ns, planned at the source
    old: dict  # levels presented at the edge
    new: dict  # levels the trial pins change to
    row: int = 0
    old_word: int = 0
    new_word: int = 0
    data: int = 0


def make_trials(planned):
    """Levels of every trial, from (group, offsets) in the order run."""
    trials = []
    turns = {}
    codes = 0
    for name, offsets in planned:
        turn = turns.get(name, 0)
        turns[name] = turn + 1
        group = BY_NAME[name]
        if name == "data":
            old_word = 0x5555 if turn % 2 == 0 else 0xAAAA
            new_word = old_word ^ 0xFFFF
            old = {"ce": 1, "we": 1, **word_levels(DATA_ROW, "a", 4), **word_levels(old_word, "d", BITS)}
            new = word_levels(new_word, "d", BITS)
            trials.append(Trial(name, offsets, old, new, DATA_ROW, old_word, new_word))
            continue
        data = code(codes)
        codes += 1
        if name.startswith("address"):
            old_word = ADDRESS_WORDS[turn % 2]
            new_word = ADDRESS_WORDS[1 - turn % 2]
            we = int(name == "address_write")
            old = {"ce": 1, "we": we, **word_levels(old_word, "a", 4)}
            if we:
                old.update(word_levels(data, "d", BITS))
            new = word_levels(new_word, "a", 4)
            trials.append(Trial(name, offsets, old, new, new_word, old_word, new_word, data))
            continue
        levels = {"read": (1, 0), "write": (1, 1), "idle": (0, 1) if "write" in (group.old, group.new) else (0, 0)}
        ce_old, we_old = levels[group.old]
        ce_new, we_new = levels[group.new]
        old = {"ce": ce_old, "we": we_old, **word_levels(CONTROL_ROW, "a", 4), **word_levels(data, "d", BITS)}
        new = {pin: value for pin, value in (("ce", ce_new), ("we", we_new)) if value != old[pin]}
        trials.append(Trial(name, offsets, old, new, CONTROL_ROW, data=data))
    return trials


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def pin_points(trials):
    """PWL points of every input pin: a lead idle cycle, the trials, and an idle cycle after them."""
    idle = {"ce": 0, "we": 0, **word_levels(0, "a", 4), **word_levels(0, "d", BITS)}
    points = {}
    for pin in idle:
        level = idle[pin]
        changes = []
        for number, trial in enumerate(trials, start=1):
            edge = edge_ns(number)
            want = trial.old.get(pin, level)
            if want != level:
                changes.append((edge - QUIET_LEAD_NS, want))
                level = want
            if pin in trial.new:
                if pin not in trial.offsets:
                    raise ValueError(f"{trial.group} changes {pin} without an offset")
                changes.append((edge + trial.offsets[pin], trial.new[pin]))
                level = trial.new[pin]
        last = edge_ns(len(trials) + 1)
        if pin == "ce" and level != 0:
            changes.append((last - QUIET_LEAD_NS, 0))
        points[pin] = launch.level_points(idle[pin], changes)
    return points


def cell(row, bit):
    return f"xcell{row}_{bit}"


def netlist(trials, duty):
    stop = edge_ns(len(trials) + 1) + 1.0
    clock = launch.clock_points([edge_ns(cycle) for cycle in range(len(trials) + 2)], PERIOD_NS, duty)
    lines = [".option num_threads=1", ".option method=gear", ".option klu", ""]
    lines += access.control_and_decoder(ROOT)
    lines += ["", "vsupply vdd 0 {vdd}", "", "* clock and pins"]
    lines += launch.drivers(clock, pin_points(trials))
    lines += [f"x{pin} 0 0 0 vdrive vdrive {pin} {launch.PIN_BUFFER}" for pin in STILL_PINS]
    lines += ["", "* wire on every row line, real cells on four rows"]
    for word in range(WORDS):
        for line in ("rwl", "wwl"):
            lines.append(f"cw_{line}{word} {line}{word} 0 22.8f")
    for row in LOADED_ROWS:
        for bit in range(BITS):
            lines.append(f"{cell(row, bit)} wbl{bit} rbl{bit} wwl{row} rwl{row} vga{row} vdd 0 bitcell")
    lines += [""] + access.column_loads()
    lines += [""] + access.replica_loads()
    lines += ["", "* sense latches and dout loads"]
    for bit in LATCH_COLUMNS:
        lines += [
            f"xsense{bit} rbl{bit} ref sae dout{bit} vdd 0 sense_latch",
            f"xload{bit} dout{bit} 0 0 vdrive vdrive load{bit} {launch.PIN_BUFFER}",
            f"cload{bit} dout{bit} 0 18f",
        ]
    lines += ["", "* start contents"]
    for row in LOADED_ROWS:
        for bit in range(BITS):
            high, low = ("q", "qb") if (START[row] >> bit) & 1 else ("qb", "q")
            lines.append(f".ic v({cell(row, bit)}.{high})={{vdd}} v({cell(row, bit)}.{low})=0")
    names = " ".join(f"v({name})" for name in saved())
    lines += [
        "",
        f".save {names}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {STEP_PS}p {stop:g}n 0 {MAX_STEP_PS}p",
        "rusage all",
        f"wrdata waves.txt {names}",
        ".endc",
    ]
    return "\n".join(lines)


def saved():
    names = ["clk", "vdd", "ce", "we"] + ADDRESS_PINS + DATA_PINS
    names += [f"rwl{word}" for word in range(WORDS)] + [f"wwl{word}" for word in range(WORDS)]
    names += [f"{cell(row, bit)}.q" for row in LOADED_ROWS for bit in range(BITS)]
    names += [f"dout{bit}" for bit in LATCH_COLUMNS]
    return names


class Waves:
    def __init__(self, table):
        self.table = table
        self.time = waves.column(table, "time") * 1e9
        self.vdd = float(waves.column(table, "vdd").max())

    def at(self, name, time_ns):
        if not self.time[0] <= time_ns <= self.time[-1]:
            raise waves.WaveError(f"{time_ns:g} ns lies outside the waveform")
        return float(numpy.interp(time_ns, self.time, waves.column(self.table, name)))

    def cross(self, name, rising, after, before):
        return waves.crossing(self.time, waves.column(self.table, name), self.vdd / 2, rising, after, before)

    def peak(self, name, after, before):
        return waves.peak(self.time, waves.column(self.table, name), after, before)

    def word(self, row, time_ns):
        """Contents of a loaded row, or None when a cell is undecided."""
        value = 0
        for bit in range(BITS):
            level = aperture.logic(self.at(f"{cell(row, bit)}.q", time_ns), self.vdd)
            if level is None:
                return None
            value |= level << bit
        return value

    def dout(self, time_ns):
        return [aperture.logic(self.at(f"dout{bit}", time_ns), self.vdd) for bit in LATCH_COLUMNS]


def expected_dout(contents):
    """dout of the latch columns for a read of contents (None for an undecided row)."""
    if contents is None:
        return None
    return [(contents >> bit) & 1 for bit in LATCH_COLUMNS]


def observe(trials, table):
    """Samples of every trial, the changes of trials that gave no value per pin, the clock-to-dout
    times of clean reads, and the measured minus planned offsets."""
    wave = Waves(table)
    clocks = [
        wave.cross("clk", True, edge_ns(cycle) - 1.0, edge_ns(cycle) + 1.0) for cycle in range(len(trials) + 2)
    ]
    samples = {group.name: [] for group in GROUPS}
    unknown = {group.name: [] for group in GROUPS}
    delays = []
    dout_times = []
    for number, trial in enumerate(trials, start=1):
        start, end = clocks[number], clocks[number + 1]
        before, after = start - SETTLED_NS, end - SETTLED_NS
        edge = edge_ns(number)

        offsets = {}
        for pin, planned in trial.offsets.items():
            if pin not in trial.new:
                continue
            rising = trial.new[pin] > trial.old.get(pin, 1 - trial.new[pin])
            moment = wave.cross(pin, rising, edge + planned - 1.0, edge + planned + 1.0)
            offsets[pin] = moment - start
            delays.append((pin, int(rising), offsets[pin] - planned))

        read_peaks = [wave.peak(f"rwl{word}", start, end) for word in range(WORDS)]
        write_peaks = [wave.peak(f"wwl{word}", start, end) for word in range(WORDS)]
        reads = aperture.touched(read_peaks, wave.vdd)
        writes = aperture.touched(write_peaks, wave.vdd)
        contents_before = {row: wave.word(row, before) for row in LOADED_ROWS}
        contents_after = {row: wave.word(row, after) for row in LOADED_ROWS}
        dout = wave.dout(after)
        full = aperture.ACCESS_FRACTION * wave.vdd

        def unloaded_or(row, contents):
            return contents.get(row, 0xFFFF) if row in LOADED_ROWS else 0xFFFF

        clean_read = False
        if trial.group == "data":
            wrote = aperture.operation(read_peaks, write_peaks, DATA_ROW, wave.vdd, True, True, True) == "write"
            levels = [wave.at(f"{cell(DATA_ROW, bit)}.q", after) for bit in range(BITS)]
            outcomes = aperture.word_outcomes(levels, trial.old_word, trial.new_word, wave.vdd)
            if not wrote:
                outcomes = [None] * BITS
            results = dict(zip(DATA_PINS, outcomes))
        elif trial.group.startswith("address"):
            write = trial.group == "address_write"
            rows, other = (writes, reads) if write else (reads, writes)
            peaks = write_peaks if write else read_peaks
            outcomes = aperture.address_outcomes(rows, trial.old_word, trial.new_word)
            # Rows that disagree already mark the bits they differ in. No row at all, or
            # one row without a full access or with the wrong data, gives no bit a value.
            right = not other and bool(rows)
            if right and len(rows) == 1:
                row = rows[0]
                right = peaks[row] > full
                if right and write and row in LOADED_ROWS:
                    right = contents_after[row] == trial.data
                if right and not write:
                    right = dout == expected_dout(unloaded_or(row, contents_before))
                    right = right and all(contents_after[loaded] == contents_before[loaded] for loaded in LOADED_ROWS)
                    clean_read = right
            if not right:
                outcomes = [None] * 4
            results = dict(zip(ADDRESS_PINS, outcomes))
        else:
            group = BY_NAME[trial.group]
            row = CONTROL_ROW
            read_right = dout == expected_dout(contents_before[row])
            done = aperture.operation(
                read_peaks, write_peaks, row, wave.vdd, read_right,
                contents_after[row] == trial.data, contents_after[row] == contents_before[row],
            )
            clean_read = done == "read"
            pin = group.pins[0]
            results = {pin: aperture.operation_outcome(done, group.old, group.new)}

        for pin, outcome in results.items():
            if outcome is None:
                unknown[trial.group].append((pin, offsets[pin]))
            else:
                samples[trial.group].append(aperture.Sample(pin, offsets[pin], outcome))

        if clean_read:
            was = wave.dout(before)
            for index, bit in enumerate(LATCH_COLUMNS):
                if was[index] is not None and dout[index] is not None and was[index] != dout[index]:
                    moment = wave.cross(f"dout{bit}", bool(dout[index]), start, end)
                    dout_times.append(moment - start)
    return samples, unknown, dout_times, delays


def planned_offset(target, pin, rising, delays):
    """Source offset that should put the pin's crossing at target, from the delays seen so far."""
    own = [delay for name, direction, delay in delays if name == pin and direction == rising]
    if not own:
        own = [delay for name, _, delay in delays if name == pin]
    return target - (sum(own) / len(own) if own else 0.0)


def plan(samples, delays):
    """Trials of the next round, as (group, source offsets), or an empty list when all are resolved."""
    planned = []
    for group in GROUPS:
        wanted = aperture.requests(samples[group.name], group.pins, group.per_bracket)
        if not wanted:
            continue
        found = aperture.bounds(samples[group.name])
        spare = [
            max(-aperture.SWEEP_NS, found.new_before - aperture.COVER_NS),
            min(aperture.SWEEP_NS, found.old_after + aperture.COVER_NS),
        ] if found.new_before is not None and found.old_after is not None else [-aperture.SWEEP_NS, aperture.SWEEP_NS]
        for targets in aperture.pack(wanted, group.pins, spare):
            planned.append((group.name, targets))
    if not planned:
        return []

    return sources(planned, delays)


def sources(planned, delays):
    """Source offsets of planned trials whose offsets are targets at the pins."""
    # direction of each change follows from the levels, so lay the trials out first
    trials = make_trials(planned)
    result = []
    for trial in trials:
        offsets = {}
        for pin, target in trial.offsets.items():
            rising = int(trial.new[pin] > trial.old.get(pin, 1 - trial.new[pin]))
            offsets[pin] = round(planned_offset(target, pin, rising, delays), 4)
        result.append((trial.group, offsets))
    return result


def write_samples(path, samples):
    lines = ["group,pin,offset_ns,outcome"]
    for name, values in samples.items():
        for sample in sorted(values, key=lambda sample: sample.offset_ns):
            lines.append(f"{name},{sample.pin},{sample.offset_ns:.4f},{sample.outcome}")
    path.write_text("\n".join(lines) + "\n")


def settled(samples, unknown):
    return {name: values + aperture.attribute(values, unknown[name]) for name, values in samples.items()}


def simulate(trials, place, duty):
    title = "setup and hold at the pins"
    spice.run(spice.deck(title, netlist(trials, duty)), place, "setup_hold")
    return observe(trials, waves.read_table(place / "waves.txt"))


LAGS = {"lag_rising": 1, "lag_falling": 0}
EDGES = ("setup", "hold")


def read_start(path, corner):
    """The edges of each group's capture at a corner as the last full search found them, at the
    pins, and how far a pin's crossing lay from its source's step in each direction; None where
    the corner has no rows.

    Returns (edges by group, each as minus the setup and the hold, and delays as the bench records them).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise aperture.ApertureError(f"no start table {path}")
    rows = [line.split(",") for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != ["corner", "name", "value_ns"]:
        raise aperture.ApertureError(f"{path} does not start with corner,name,value_ns")
    names = [f"{kind}_{group.name}" for group in GROUPS for kind in EDGES] + list(LAGS)
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3 or row[1] not in names:
            raise aperture.ApertureError(f"{path}:{number}: unreadable row {','.join(row)}")
        try:
            value = float(row[2])
        except ValueError:
            raise aperture.ApertureError(f"{path}:{number}: {row[2]} is not a number") from None
        if abs(value) > aperture.SWEEP_NS:
            raise aperture.ApertureError(f"{path}:{number}: {value} lies beyond the sweep")
        if row[0] == corner:
            found[row[1]] = value
    if not found:
        return None
    missing = [name for name in names if name not in found]
    if missing:
        raise aperture.ApertureError(f"{path} lacks {', '.join(missing)} at {corner}")
    pins = [pin for group in GROUPS for pin in group.pins]
    delays = [(pin, rising, found[name]) for name, rising in LAGS.items() for pin in dict.fromkeys(pins)]
    edges = {group.name: (-found[f"setup_{group.name}"], found[f"hold_{group.name}"]) for group in GROUPS}
    return edges, delays


def seeded_survey(group, edges):
    """Trials with every pin of the group half a resolution step either side of each edge, at the pins.

    edges holds where the new value was last lost and where the old one was last
    disturbed (minus the setup and the hold). One that lies within a step of the
    other is taken as one edge. Where the capture still turns over there, these
    trials resolve the group alone, and where it has moved the rounds go on from them.
    """
    half = aperture.RESOLUTION_NS / 2
    setup_edge, hold_edge = edges
    centres = [(setup_edge + hold_edge) / 2]
    if hold_edge - setup_edge > aperture.RESOLUTION_NS:
        centres = [setup_edge, hold_edge]
    return tuple({pin: round(centre + side * half, 4) for pin in group.pins} for centre in centres for side in (-1, 1))


def run(folder, duty, jobs, start=None):
    samples = {group.name: [] for group in GROUPS}
    unknown = {group.name: [] for group in GROUPS}
    delays = []
    dout_times = []
    if start is None:
        planned = [(group.name, offsets) for group in GROUPS for offsets in group.survey]
    else:
        edges, lags = start
        targets = [(group.name, offsets) for group in GROUPS for offsets in seeded_survey(group, edges[group.name])]
        planned = sources(targets, lags)
    rounds = 0
    trial_count = 0
    while planned:
        rounds += 1
        if rounds > MAX_ROUNDS:
            raise aperture.ApertureError(f"not resolved after {MAX_ROUNDS} rounds")
        trials = make_trials(planned)
        trial_count += len(trials)

        # each part is a deck of its own, with its own idle cycles before and after
        parts = [trials[index::jobs] for index in range(jobs) if trials[index::jobs]]
        places = [folder / f"round{rounds}" / f"part{index}" for index in range(len(parts))]
        with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
            results = list(pool.map(simulate, parts, places, [duty] * len(parts)))

        for found, unsure, times, seen in results:
            for name in samples:
                samples[name] += found[name]
                unknown[name] += unsure[name]
            delays += seen
            dout_times += times
        planned = plan(settled(samples, unknown), delays)

    samples = settled(samples, unknown)
    write_samples(folder / "samples.csv", samples)

    figures = {}
    for group in GROUPS:
        result = aperture.aperture(samples[group.name], group.pins)
        figures[f"setup_{group.name}_ns"] = result.setup_ns
        figures[f"hold_{group.name}_ns"] = result.hold_ns
    if not dout_times:
        raise aperture.ApertureError("no clean read turned dout over")
    figures["setup_ns"] = max(value for name, value in figures.items() if name.startswith("setup_"))
    figures["hold_ns"] = max(value for name, value in figures.items() if name.startswith("hold_"))
    figures["clk_to_dout_ns"] = max(dout_times)
    figures["rounds"] = rounds
    figures["trials"] = trial_count
    for name, rising in LAGS.items():
        own = [delay for _, direction, delay in delays if direction == rising]
        figures[f"{name}_ns"] = sum(own) / len(own)
    return figures


# Check mode: the limits of the setup and hold rows, confirmed
#
# Each check is one trial in which every pin that changes does so 0.1 ns after
# the edge ("late"), so the old access must be done exactly, or 3 ns before it
# ("early"), so the new one must be. Six checks put every group's pins on both
# sides, several groups to a trial, which the limits' distance from every
# searched edge allows. The full search (make setup_hold_full) is too long for
# CI. Checks one or two search steps past the searched edges failed at tt, ss
# and sf, because the search does not tell a pin's rising change from its
# falling one, and the two can lie 0.1 ns apart.
SETUP_LIMIT_NS = 3.0
HOLD_LIMIT_NS = 0.1


@dataclasses.dataclass(frozen=True)
class Check:
    name: str
    old: tuple  # (access, row, data) before the edge
    new: tuple  # the same after it
    side: str  # "late" or "early"
    groups: dict  # pin kind (d, a, we, ce) to the group whose side it checks


CHECKS = (
    Check("hold_write", ("write", 5, 0x3C3C), ("read", 10, 0xC3C3), "late",
          {"d": "data", "a": "address_write", "we": "we_down"}),
    Check("setup_read", ("write", 5, 0x0FF0), ("read", 10, 0xF00F), "early",
          {"d": "data", "a": "address_read", "we": "we_down"}),
    Check("hold_read", ("read", 5, 0x6666), ("idle", 10, 0x9999), "late",
          {"d": "data", "a": "address_read", "we": "we_up", "ce": "ce_down"}),
    Check("setup_write", ("idle", 10, 0x1248), ("write", 5, 0x8421), "early",
          {"d": "data", "a": "address_write", "we": "we_up", "ce": "ce_up"}),
    Check("hold_enable", ("idle", 15, 0x7E7E), ("write", 15, 0x8181), "late", {"ce": "ce_up"}),
    Check("setup_enable", ("read", 15, 0x5A5A), ("idle", 15, 0x5A5A), "early", {"ce": "ce_down"}),
)
ACCESS_LEVELS = {"read": (1, 0), "write": (1, 1), "idle": (0, 1)}
# hold_read reads row 5 after setup_read has read row 10, which holds other bits
# in the latch columns, so dout turns over for the clock-to-dout figure.


def check_levels(access):
    kind, row, data = access
    ce, we = ACCESS_LEVELS[kind]
    return {"ce": ce, "we": we, **word_levels(row, "a", 4), **word_levels(data, "d", BITS)}


def kind(pin):
    return pin if pin in ("ce", "we") else pin[0]


def check_trials(delays):
    """Trials of the checks, each changing pin at its limit, placed at the source with the lags in delays."""
    trials = []
    for check in CHECKS:
        old, new = check_levels(check.old), check_levels(check.new)
        changed = {pin: level for pin, level in new.items() if level != old[pin] and kind(pin) in check.groups}
        # pins outside the check's groups take the new access's level with the quiet changes
        settled = {pin: old[pin] if pin in changed else new[pin] for pin in old}
        target = HOLD_LIMIT_NS if check.side == "late" else -SETUP_LIMIT_NS
        offsets = {pin: round(planned_offset(target, pin, int(level > old[pin]), delays), 4) for pin, level in changed.items()}
        trials.append(Trial(check.name, offsets, settled, changed, check.new[1]))
    return trials


def expected(check):
    return check.old if check.side == "late" else check.new


def judge(trials, table):
    """Names of the checks whose cycle did not do exactly the expected access, and the clock-to-dout of clean reads."""
    wave = Waves(table)
    clocks = [wave.cross("clk", True, edge_ns(cycle) - 1.0, edge_ns(cycle) + 1.0) for cycle in range(len(trials) + 2)]
    failed = []
    dout_times = []
    for number, (trial, check) in enumerate(zip(trials, CHECKS), start=1):
        start, end = clocks[number], clocks[number + 1]
        before, after = start - SETTLED_NS, end - SETTLED_NS
        read_peaks = [wave.peak(f"rwl{word}", start, end) for word in range(WORDS)]
        write_peaks = [wave.peak(f"wwl{word}", start, end) for word in range(WORDS)]
        reads, writes = aperture.touched(read_peaks, wave.vdd), aperture.touched(write_peaks, wave.vdd)
        contents_before = {row: wave.word(row, before) for row in LOADED_ROWS}
        contents_after = {row: wave.word(row, after) for row in LOADED_ROWS}
        full = aperture.ACCESS_FRACTION * wave.vdd
        access, row, data = expected(check)
        if access == "write":
            right = writes == [row] and not reads and write_peaks[row] > full and contents_after[row] == data
            right = right and all(contents_after[other] == contents_before[other] for other in LOADED_ROWS if other != row)
        elif access == "read":
            dout = wave.dout(after)
            right = reads == [row] and not writes and read_peaks[row] > full
            right = right and None not in contents_before.values() and dout == expected_dout(contents_before[row])
            right = right and contents_after == contents_before
            was = wave.dout(before)
            for index, bit in enumerate(LATCH_COLUMNS):
                if right and was[index] is not None and was[index] != dout[index]:
                    dout_times.append(wave.cross(f"dout{bit}", bool(dout[index]), start, end) - start)
        else:
            right = not reads and not writes and contents_after == contents_before
        if not right:
            failed.append(check.name)
    return failed, dout_times


def check_bounds():
    """Setup and hold of each group and of every pin, as far as the checks bound them: the limits."""
    figures = {}
    for group in GROUPS:
        figures[f"setup_{group.name}_ns"] = SETUP_LIMIT_NS
        figures[f"hold_{group.name}_ns"] = HOLD_LIMIT_NS
    figures["setup_ns"] = SETUP_LIMIT_NS
    figures["hold_ns"] = HOLD_LIMIT_NS
    return figures


def confirm(folder, duty, start):
    """Setup and hold bounded by the limits where every check does its access right; fails where one does not."""
    _, delays = start
    trials = check_trials(delays)
    spice.run(spice.deck("setup and hold checked at the limits", netlist(trials, duty)), folder, "setup_hold")
    failed, dout_times = judge(trials, waves.read_table(folder / "waves.txt"))
    if failed:
        raise aperture.ApertureError(f"an access went wrong with its pins at the limits: {', '.join(failed)}")
    if not dout_times:
        raise aperture.ApertureError("no checked read turned dout over")
    figures = check_bounds()
    figures["clk_to_dout_ns"] = max(dout_times)
    figures["checks"] = len(trials)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--duty", type=float, default=pattern.DUTY)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1, help="ngspice runs at once")
    parser.add_argument("--start", help="table of the edges that the last full search found, to start from")
    parser.add_argument("--check", help="the same table, for its lags, to confirm the limits at the corner instead of searching")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if arguments.check:
        start = read_start(ROOT / arguments.check, corner)
        if start is None:
            raise aperture.ApertureError(f"{arguments.check} has no edges at corner {corner!r}")
        figures = confirm(folder, arguments.duty, start)
    else:
        start = read_start(ROOT / arguments.start, corner) if arguments.start else None
        figures = run(folder, arguments.duty, arguments.jobs, start)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError, aperture.ApertureError, ValueError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        sys.exit(1)
