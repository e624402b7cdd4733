import numpy
import pytest

from measure import walk
from measure.access import Access

VDD = 1.8
STEP_NS = 0.05
PERIOD_NS = 20.0


def quiet_lines(cycles):
    time = numpy.arange(0, cycles * PERIOD_NS + STEP_NS / 2, STEP_NS)
    return time, {name: numpy.zeros_like(time) for name in walk.line_names()}


def pulse(time, line, start, stop, height):
    inside = (time >= start) & (time < stop)
    line[inside] = numpy.maximum(line[inside], height)


def spans(cycles):
    return [(cycle * PERIOD_NS, (cycle + 1) * PERIOD_NS) for cycle in range(cycles)]


def clean_walk(accesses):
    time, lines = quiet_lines(len(accesses))
    for cycle, item in enumerate(accesses):
        name = walk.addressed_line(item)
        if name:
            pulse(time, lines[name], cycle * PERIOD_NS + 2, cycle * PERIOD_NS + 8, VDD)
    return time, lines


ACCESSES = [Access("idle"), Access("write", 3), Access("read", 3), Access("write", 12), Access("read", 12), Access("idle", 9)]


def test_clean_walk_counts_nothing():
    time, lines = clean_walk(ACCESSES)
    assert walk.wrong_rows(time, lines, ACCESSES, spans(len(ACCESSES)), VDD) == 0


def test_weak_addressed_line_counts_once():
    time, lines = clean_walk(ACCESSES)
    lines["rwl12"][:] = numpy.minimum(lines["rwl12"], 0.85 * VDD)
    found = walk.faults(time, lines, ACCESSES, spans(len(ACCESSES)), VDD)
    assert [(index, name, kind) for index, name, kind, _ in found] == [(4, "rwl12", "low")]


def test_line_just_above_ninety_percent_passes():
    time, lines = clean_walk(ACCESSES)
    lines["wwl3"][:] = numpy.minimum(lines["wwl3"], 0.92 * VDD)
    assert walk.wrong_rows(time, lines, ACCESSES, spans(len(ACCESSES)), VDD) == 0


def test_glitch_on_an_unselected_line():
    time, lines = clean_walk(ACCESSES)
    pulse(time, lines["rwl3"], 3 * PERIOD_NS + 1, 3 * PERIOD_NS + 1.2, 0.35)
    pulse(time, lines["wwl7"], 4 * PERIOD_NS + 1, 4 * PERIOD_NS + 1.2, 0.25)
    found = walk.faults(time, lines, ACCESSES, spans(len(ACCESSES)), VDD)
    assert [(index, name, kind) for index, name, kind, _ in found] == [(3, "rwl3", "glitch")]


def test_wrong_line_of_the_addressed_row_counts():
    time, lines = clean_walk(ACCESSES)
    pulse(time, lines["wwl3"], 2 * PERIOD_NS + 2, 2 * PERIOD_NS + 8, VDD)
    found = walk.faults(time, lines, ACCESSES, spans(len(ACCESSES)), VDD)
    assert [(index, name, kind) for index, name, kind, _ in found] == [(2, "wwl3", "glitch")]


def test_line_moving_while_idle_counts():
    time, lines = clean_walk(ACCESSES)
    pulse(time, lines["rwl9"], 5 * PERIOD_NS + 2, 5 * PERIOD_NS + 3, VDD)
    assert walk.wrong_rows(time, lines, ACCESSES, spans(len(ACCESSES)), VDD) == 1


def test_decoder_aliasing_rows_counts_both_ways():
    # Rows 3 and 12 swapped: each access misses its line and raises another.
    accesses = ACCESSES[1:5]
    swapped = [Access(item.kind, 15 - item.word) for item in accesses]
    time, lines = clean_walk(swapped)
    assert walk.wrong_rows(time, lines, accesses, spans(len(accesses)), VDD) == 8


def test_missing_line_raises():
    time, lines = clean_walk(ACCESSES)
    del lines["wwl15"]
    with pytest.raises(ValueError, match="wwl15"):
        walk.wrong_rows(time, lines, ACCESSES, spans(len(ACCESSES)), VDD)


def test_window_count_must_match():
    time, lines = clean_walk(ACCESSES)
    with pytest.raises(ValueError):
        walk.wrong_rows(time, lines, ACCESSES, spans(len(ACCESSES) - 1), VDD)


def test_window_beyond_the_run_raises():
    time, lines = clean_walk(ACCESSES)
    windows = spans(len(ACCESSES))
    windows[-1] = (200.0, 220.0)
    with pytest.raises(ValueError):
        walk.wrong_rows(time, lines, ACCESSES, windows, VDD)


def test_idle_moves_counts_only_idle_cycles():
    time, _ = quiet_lines(len(ACCESSES))
    fill = numpy.zeros_like(time)
    pulse(time, fill, 1 * PERIOD_NS + 2, 1 * PERIOD_NS + 9, VDD)
    sae = numpy.zeros_like(time)
    pulse(time, sae, 5 * PERIOD_NS + 4, 5 * PERIOD_NS + 5, 0.4)
    found = walk.idle_moves(time, {"fill": fill, "sae": sae}, ACCESSES, spans(len(ACCESSES)))
    assert [(index, name) for index, name, _ in found] == [(5, "sae")]


def test_idle_moves_needs_signals():
    time, _ = quiet_lines(len(ACCESSES))
    with pytest.raises(ValueError):
        walk.idle_moves(time, {}, ACCESSES, spans(len(ACCESSES)))


def test_levels_of_a_write():
    from measure import access

    values = access.levels(Access("write", 0b1010, 0x8001))
    assert (values["ce"], values["we"]) == (1, 1)
    assert [values[f"a{bit}"] for bit in range(4)] == [0, 1, 0, 1]
    assert values["d0"] == 1 and values["d15"] == 1 and values["d1"] == 0
    idle = access.levels(Access("idle", 3))
    assert (idle["ce"], idle["we"]) == (0, 0)


def test_pwl_launches_after_the_edge_before_and_inverts():
    from measure import access

    text = access.pwl([0, 1, 1, 0], invert=True)
    first = access.edge_ns(0) + access.LAUNCH_NS
    third = access.edge_ns(2) + access.LAUNCH_NS
    assert text == (
        f"pwl(0 {{vdd}} {first:g}n {{vdd}} {first + access.RAMP_NS:g}n 0 "
        f"{third:g}n 0 {third + access.RAMP_NS:g}n {{vdd}})"
    )


def test_clock_follows_each_cycles_duty():
    from measure import access

    text = access.clock_pwl([0.5, 0.4], 2)
    points = [float(word.rstrip("n")) for word in text[4:-1].split()[0::2]]
    # source falls at each edge and rises duty * period later, and a third edge ends the last cycle
    edges = [access.edge_ns(cycle) for cycle in range(3)]
    assert points[1:3] == pytest.approx([edges[0] - 0.1, edges[0] + 0.1])
    assert points[3:5] == pytest.approx([edges[0] + 9.9, edges[0] + 10.1])
    assert points[7:9] == pytest.approx([edges[1] + 7.9, edges[1] + 8.1])
    assert points[11:13] == pytest.approx([edges[2] + 7.9, edges[2] + 8.1])
    with pytest.raises(ValueError):
        access.clock_pwl([0.5], 2)
    with pytest.raises(ValueError):
        access.clock_pwl(0.9, 2)


def test_unknown_access_kind_raises():
    with pytest.raises(ValueError):
        Access("refresh", 2)
    with pytest.raises(ValueError):
        Access("read", 16)
