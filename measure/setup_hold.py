"""Setup and hold of the macro's pins from capture trials, and where to try next.

Offsets run from the clk pin's rising edge to the pin's change, both at vdd/2.
Hold is the latest change that still disturbed the capture, and setup is minus
the earliest change that did not give the new value (doc/setup_hold.md).
"""

import dataclasses
import math

OLD = "old"
NEW = "new"
DISTURBED = "disturbed"
OUTCOMES = (OLD, NEW, DISTURBED)

RESOLUTION_NS = 0.05
SWEEP_NS = 3.0
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8
TOUCH_FRACTION = 0.25
ACCESS_FRACTION = 0.5

# fill points a little closer than the resolution, because the measured offsets
# differ from the planned ones by the buffers' rise and fall delays
FILL_STEP = 0.8 * RESOLUTION_NS
COVER_NS = 0.6
REACH_NS = 0.5


class ApertureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Sample:
    pin: str
    offset_ns: float
    outcome: str

    def __post_init__(self):
        if self.outcome not in OUTCOMES:
            raise ValueError(f"unknown outcome {self.outcome!r}")
        if not math.isfinite(self.offset_ns):
            raise ValueError(f"offset of {self.pin} is not finite")


def logic(level, vdd):
    """1 or 0 for a level outside 20% to 80% of vdd, None between."""
    if not math.isfinite(level):
        raise ValueError("level is not finite")
    if level >= HIGH_FRACTION * vdd:
        return 1
    if level <= LOW_FRACTION * vdd:
        return 0
    return None


def word_outcomes(levels, old, new, vdd):
    """Outcome of each bit of a captured word, from the levels it left in the cells."""
    outcomes = []
    for bit, level in enumerate(levels):
        old_bit, new_bit = (old >> bit) & 1, (new >> bit) & 1
        if old_bit == new_bit:
            raise ValueError(f"bit {bit} is the same in the old and the new word")
        value = logic(level, vdd)
        if value is None:
            outcomes.append(DISTURBED)
        else:
            outcomes.append(OLD if value == old_bit else NEW)
    return outcomes


def touched(peaks, vdd):
    """Rows whose wordline rose above a quarter of vdd."""
    return [row for row, peak in enumerate(peaks) if peak > TOUCH_FRACTION * vdd]


def address_outcomes(rows, old_word, new_word, bits=4):
    """Outcome of each address bit from the rows that an access touched.

    A bit on which the touched rows disagree, or an access that touched no row,
    took neither value cleanly.
    """
    outcomes = []
    for bit in range(bits):
        old_bit, new_bit = (old_word >> bit) & 1, (new_word >> bit) & 1
        if old_bit == new_bit:
            raise ValueError(f"address bit {bit} is the same in the old and the new word")
        values = {(row >> bit) & 1 for row in rows}
        if len(values) != 1:
            outcomes.append(DISTURBED)
        else:
            outcomes.append(OLD if values.pop() == old_bit else NEW)
    return outcomes


def operation(read_peaks, write_peaks, row, vdd, read_right, written, unchanged):
    """What one cycle did to row: "read", "write", "idle", or None for anything else.

    A read or a write raises the row's own wordline past vdd/2 and touches no
    other. A read must give the row's data on dout and leave the cells alone, a
    write must leave the written data in the row, and idle touches nothing.
    """
    reads, writes = touched(read_peaks, vdd), touched(write_peaks, vdd)
    full = ACCESS_FRACTION * vdd
    if not reads and not writes:
        return "idle" if unchanged else None
    if reads == [row] and not writes and read_peaks[row] > full and read_right and unchanged:
        return "read"
    if writes == [row] and not reads and write_peaks[row] > full and written:
        return "write"
    return None


def operation_outcome(done, old, new):
    """Outcome of a trial on ce or we from the operation the cycle did."""
    if done is None or old == new:
        return DISTURBED
    if done == old:
        return OLD
    if done == new:
        return NEW
    return DISTURBED


def attribute(samples, changes):
    """Samples for the pins of trials that gave no value per pin, such as an access that touched no row.

    A change no later than a clean new-value capture of the group would have
    been taken as new, and one no earlier than a clean old-value capture as old,
    so only the changes between count, as disturbed. changes holds (pin, offset).
    """
    latest_new = max((s.offset_ns for s in samples if s.outcome == NEW), default=-math.inf)
    earliest_old = min((s.offset_ns for s in samples if s.outcome == OLD), default=math.inf)
    return [
        Sample(pin, offset, DISTURBED) for pin, offset in changes if latest_new < offset < earliest_old
    ]


@dataclasses.dataclass(frozen=True)
class Bounds:
    """Where one group's capture changes, from its samples so far (None where not seen)."""

    earliest_not_new: float = None
    new_before: float = None
    latest_not_old: float = None
    old_after: float = None


def bounds(samples):
    not_new = [s.offset_ns for s in samples if s.outcome != NEW]
    not_old = [s.offset_ns for s in samples if s.outcome != OLD]
    earliest_not_new = min(not_new) if not_new else None
    latest_not_old = max(not_old) if not_old else None
    new_before = old_after = None
    if earliest_not_new is not None:
        earlier = [s.offset_ns for s in samples if s.outcome == NEW and s.offset_ns < earliest_not_new]
        new_before = max(earlier) if earlier else None
    if latest_not_old is not None:
        later = [s.offset_ns for s in samples if s.outcome == OLD and s.offset_ns > latest_not_old]
        old_after = min(later) if later else None
    return Bounds(earliest_not_new, new_before, latest_not_old, old_after)


def uncovered(samples, pins, found):
    """Pins without a new-value sample before the setup edge and pins without an old-value sample after the hold edge."""
    early, late = [], []
    for pin in pins:
        own = [s for s in samples if s.pin == pin]
        if found.earliest_not_new is None or not any(
            s.outcome == NEW and s.offset_ns < found.earliest_not_new for s in own
        ):
            early.append(pin)
        if found.latest_not_old is None or not any(
            s.outcome == OLD and s.offset_ns > found.latest_not_old for s in own
        ):
            late.append(pin)
    return early, late


@dataclasses.dataclass(frozen=True)
class Aperture:
    setup_ns: float
    hold_ns: float
    setup_step_ns: float
    hold_step_ns: float


def aperture(samples, pins):
    """Setup and hold of one group. Raises ApertureError unless both regions are seen
    for every pin and both edges are resolved to RESOLUTION_NS."""
    if not samples:
        raise ApertureError("no samples")
    unknown = sorted({s.pin for s in samples} - set(pins))
    if unknown:
        raise ApertureError(f"samples of pins outside the group: {', '.join(unknown)}")
    found = bounds(samples)
    if found.earliest_not_new is None:
        raise ApertureError("the old value was never taken: the sweep does not reach the hold side")
    if found.latest_not_old is None:
        raise ApertureError("the new value was never taken: the sweep does not reach the setup side")
    if found.new_before is None:
        raise ApertureError(f"no new value taken before {found.earliest_not_new:.3f} ns")
    if found.old_after is None:
        raise ApertureError(f"no old value taken after {found.latest_not_old:.3f} ns")
    early, late = uncovered(samples, pins, found)
    if early:
        raise ApertureError(f"no new value seen before the aperture on {', '.join(early)}")
    if late:
        raise ApertureError(f"no old value seen after the aperture on {', '.join(late)}")
    setup_step = found.earliest_not_new - found.new_before
    hold_step = found.old_after - found.latest_not_old
    for name, step in (("setup", setup_step), ("hold", hold_step)):
        if step > RESOLUTION_NS + 1e-9:
            raise ApertureError(f"the {name} edge is resolved to {step * 1e3:.0f} ps only")
    return Aperture(-found.earliest_not_new, found.latest_not_old, setup_step, hold_step)


def _fill(low, high, most):
    width = high - low
    if width <= RESOLUTION_NS or most < 1:
        return []
    count = min(most, math.ceil(width / FILL_STEP) - 1)
    return [low + width * (index + 1) / (count + 1) for index in range(count)]


def requests(samples, pins, per_bracket):
    """Offsets to try next for one group, as (pin or None, offset in ns).

    None lets any pin of the group take the offset. An empty list means the group
    is resolved. Raises ApertureError when a region lies beyond the sweep.
    """
    if not samples:
        raise ApertureError("no samples to plan from")
    found = bounds(samples)
    offsets = [s.offset_ns for s in samples]
    wanted = []

    def reach(offset):
        if abs(offset) > SWEEP_NS + 1e-9:
            raise ApertureError(f"a region lies beyond {SWEEP_NS:g} ns of the edge")
        wanted.append((None, offset))

    if found.earliest_not_new is None:
        reach(max(offsets) + REACH_NS)
    elif found.new_before is None:
        reach(found.earliest_not_new - REACH_NS)
    if found.latest_not_old is None:
        reach(min(offsets) - REACH_NS)
    elif found.old_after is None:
        reach(found.latest_not_old + REACH_NS)
    if wanted:
        return wanted

    setup = (found.new_before, found.earliest_not_new)
    hold = (found.latest_not_old, found.old_after)
    for low, high in [setup] if setup == hold else [setup, hold]:
        wanted += [(None, offset) for offset in _fill(low, high, per_bracket)]

    early, late = uncovered(samples, pins, found)
    if early or late:
        wanted += [(pin, max(-SWEEP_NS, found.new_before - COVER_NS)) for pin in early]
        wanted += [(pin, min(SWEEP_NS, found.old_after + COVER_NS)) for pin in late]
    return wanted


def pack(wanted, pins, spare):
    """Lay requested offsets out as trials, each giving one offset to every pin of the group.

    Pins left over in a trial take the offsets in spare in turn, which add
    samples on either side of the aperture.
    """
    pinned = {pin: [offset for name, offset in wanted if name == pin] for pin in pins}
    loose = [offset for name, offset in wanted if name is None]
    unknown = [name for name, _ in wanted if name is not None and name not in pins]
    if unknown:
        raise ValueError(f"requests for pins outside the group: {', '.join(unknown)}")
    count = max([len(values) for values in pinned.values()] + [math.ceil(len(wanted) / len(pins))])
    trials = []
    turn = 0
    for _ in range(count):
        trial = {pin: pinned[pin].pop(0) for pin in pins if pinned[pin]}
        for pin in pins:
            if pin in trial:
                continue
            if loose:
                trial[pin] = loose.pop(0)
            else:
                trial[pin] = spare[turn % len(spare)]
                turn += 1
        trials.append(trial)
    while loose:
        trial = {}
        for pin in pins:
            if loose:
                trial[pin] = loose.pop(0)
            else:
                trial[pin] = spare[turn % len(spare)]
                turn += 1
        trials.append(trial)
    return trials
