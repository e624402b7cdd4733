"""Access schedules for the macro benches and the checks on their waveforms."""

import dataclasses
import re

import numpy

from measure import waves

PERIOD_NS = 20.0
DUTY = 0.5
# Inputs leave the SoC's registers a clock-to-Q after the bench clock's rising
# edge: each source ramps over EDGE_NS from LAUNCH_NS after it.
LAUNCH_NS = 0.3
FIRST_EDGE_NS = 20.0
WORDS = 16
BITS = 16
CHECKERBOARD = 0x5555
PATTERN_WORDS = (0, 5, 10, 15)


@dataclasses.dataclass(frozen=True)
class Access:
    kind: str  # "idle", "read" or "write"
    word: int = 0
    data: int = 0


def checkerboard(word, inverse=False):
    value = CHECKERBOARD if word % 2 == 0 else CHECKERBOARD ^ 0xFFFF
    return value ^ 0xFFFF if inverse else value


def pattern_schedule():
    """Checkerboard and its inverse over the pattern words, back to back, after one idle cycle."""
    accesses = [Access("idle")]
    for inverse in (False, True):
        for word in PATTERN_WORDS:
            accesses.append(Access("write", word, checkerboard(word, inverse)))
        for word in PATTERN_WORDS:
            accesses.append(Access("read", word, checkerboard(word, inverse)))
    return accesses


def power_schedule(pairs=5):
    """Alternating writes and reads, ten accesses in all, after one idle cycle."""
    accesses = [Access("idle")]
    for index in range(pairs):
        word = PATTERN_WORDS[index % len(PATTERN_WORDS)]
        data = checkerboard(word, inverse=index % 2 == 1)
        accesses.append(Access("write", word, data))
        accesses.append(Access("read", word, data))
    return accesses


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def stop_ns(schedule):
    return edge_ns(len(schedule))


UNSET = re.compile(r"IC on non-existent node - (\S+), ignored")


def unset_initial_conditions(log):
    """Nodes of .ic lines that ngspice ignored because the netlist has no such node."""
    return UNSET.findall(log)


def check_initial_conditions(log):
    """A run that starts from .ic alone must stop when ngspice ignored one on a missing node."""
    missing = unset_initial_conditions(log)
    if missing:
        raise WaveformError(f"the start state names nodes that do not exist: {', '.join(missing[:4])}")


# the waveform reader and its error are shared with the other benches
WaveformError = waves.WaveError
read_table = waves.read_table


def _signal(table, name):
    if name not in table:
        raise WaveformError(f"signal {name} is missing")
    return table[name]


def value_at(table, name, time_s):
    times = table["time"]
    if time_s < times[0] or time_s > times[-1]:
        raise WaveformError(f"{time_s} s lies outside the waveform")
    return float(numpy.interp(time_s, times, _signal(table, name)))


def bit_errors(table, schedule, vdd, sample_after_ns=19.0):
    """Wrong or undecided dout bits at the end of every read cycle.

    A level between 20% and 80% of vdd counts as an error too.
    """
    errors = 0
    for cycle, access in enumerate(schedule):
        if access.kind != "read":
            continue
        when = (edge_ns(cycle) + sample_after_ns) * 1e-9
        for bit in range(BITS):
            level = value_at(table, f"dout{bit}", when)
            expected = (access.data >> bit) & 1
            if 0.2 * vdd < level < 0.8 * vdd or (level > vdd / 2) != bool(expected):
                errors += 1
    return errors


def _window(table, cycle):
    times = table["time"]
    start, stop = edge_ns(cycle) * 1e-9, edge_ns(cycle + 1) * 1e-9
    return (times >= start) & (times < stop)


def wordline_glitch(table, schedule):
    """Highest level, in volts, of any wordline that the access does not select."""
    highest = 0.0
    for cycle, access in enumerate(schedule):
        window = _window(table, cycle)
        if not window.any():
            raise WaveformError(f"no samples in cycle {cycle}")
        for kind in ("rwl", "wwl"):
            for word in range(WORDS):
                selected = access.kind == {"rwl": "read", "wwl": "write"}[kind] and access.word == word
                if selected:
                    continue
                highest = max(highest, float(_signal(table, f"{kind}{word}")[window].max()))
    return highest


def _falling_crossing(times, values, level, start, stop):
    inside = (times >= start) & (times < stop)
    indices = numpy.nonzero(inside[1:] & (values[:-1] >= level) & (values[1:] < level))[0]
    if len(indices) == 0:
        return None
    index = indices[-1]
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


def wbl_hold(table, schedule, vdd):
    """Least time, in seconds, from the selected wwl falling to a wbl written 1 falling.

    Both are taken at vdd/2, and every write cycle and every column written 1 counts.
    """
    times = table["time"]
    least = None
    for cycle, access in enumerate(schedule):
        if access.kind != "write":
            continue
        start, stop = edge_ns(cycle) * 1e-9, edge_ns(cycle + 1) * 1e-9
        wordline = _falling_crossing(times, _signal(table, f"wwl{access.word}"), vdd / 2, start, stop)
        if wordline is None:
            raise WaveformError(f"wwl{access.word} never falls in cycle {cycle}")
        for bit in range(BITS):
            if not (access.data >> bit) & 1:
                continue
            bitline = _falling_crossing(times, _signal(table, f"wbl{bit}"), vdd / 2, start, stop)
            if bitline is None:
                raise WaveformError(f"wbl{bit} never falls in cycle {cycle}")
            hold = bitline - wordline
            least = hold if least is None else min(least, hold)
    if least is None:
        raise WaveformError("the schedule writes no 1")
    return least
