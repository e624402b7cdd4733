"""Row-line checks for a walk through the addresses: the addressed line rises, no other line does."""

import numpy

from measure import waves

WORDS = 16
HIGH_SHARE = 0.9
LOW_LIMIT_V = 0.3


def line_names(words=WORDS):
    return [f"rwl{word}" for word in range(words)] + [f"wwl{word}" for word in range(words)]


def addressed_line(access):
    if access.kind == "read":
        return f"rwl{access.word}"
    if access.kind == "write":
        return f"wwl{access.word}"
    return None


def faults(time_ns, lines, accesses, windows, vdd, words=WORDS):
    """Every miss in the walk, as (access index, line, kind of miss, peak volts).

    lines maps each rwl and wwl name to its waveform on time_ns. windows holds one
    (start, stop) pair in ns for each access. An addressed line that stays below
    HIGH_SHARE of vdd is a "low" miss, and any other line above LOW_LIMIT_V in the
    window is a "glitch" miss. An idle access addresses no line.
    """
    if len(windows) != len(accesses):
        raise ValueError(f"{len(windows)} windows for {len(accesses)} accesses")
    if not accesses:
        raise ValueError("no accesses to check")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} is not positive")
    names = line_names(words)
    missing = [name for name in names if name not in lines]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    time_ns = numpy.asarray(time_ns, dtype=float)

    found = []
    for index, (access, (start, stop)) in enumerate(zip(accesses, windows)):
        if not start < stop:
            raise ValueError(f"window {index} ({start}, {stop}) is empty")
        selected = addressed_line(access)
        for name in names:
            top = waves.peak(time_ns, lines[name], start, stop)
            if name == selected:
                if top < HIGH_SHARE * vdd:
                    found.append((index, name, "low", top))
            elif top > LOW_LIMIT_V:
                found.append((index, name, "glitch", top))
    return found


def wrong_rows(time_ns, lines, accesses, windows, vdd, words=WORDS):
    return len(faults(time_ns, lines, accesses, windows, vdd, words))


def idle_moves(time_ns, signals, accesses, windows):
    """Pairs of (idle access, control signal) in which the signal rose above LOW_LIMIT_V."""
    if len(windows) != len(accesses):
        raise ValueError(f"{len(windows)} windows for {len(accesses)} accesses")
    if not signals:
        raise ValueError("no signals to check")
    found = []
    for index, (access, (start, stop)) in enumerate(zip(accesses, windows)):
        if access.kind != "idle":
            continue
        for name, values in signals.items():
            top = waves.peak(time_ns, values, start, stop)
            if top > LOW_LIMIT_V:
                found.append((index, name, top))
    return found
