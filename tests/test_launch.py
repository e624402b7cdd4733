import importlib.util
import pathlib
import re

import pytest

from measure import pattern

ROOT = pathlib.Path(__file__).resolve().parent.parent
POINT = re.compile(r"([\d.e+-]+)n \{(\d)\*vdd\}")


def load_decks():
    spec = importlib.util.spec_from_file_location("make_decks", ROOT / "benches" / "make_decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sources(lines):
    """PWL points of every pin source in the stimulus lines."""
    found = {}
    for line in lines:
        match = re.match(r"v(\w+) \w+_source 0 pwl\((.*)\)$", line)
        if match and match.group(1) != "clk":
            found[match.group(1)] = [(float(time), int(level)) for time, level in POINT.findall(match.group(2))]
    return found


def level_at(points, time):
    """Level of a PWL source at time, which must not fall inside a ramp."""
    level = points[0][1]
    for (start, before), (stop, after) in zip(points, points[1:]):
        if stop <= time:
            level = after
        elif start < time < stop and before != after:
            raise AssertionError(f"{time} ns falls inside a ramp")
    return level


@pytest.mark.parametrize("name", ["pattern", "power"])
def test_every_edge_samples_its_own_cycle(name):
    decks = load_decks()
    schedule = pattern.pattern_schedule() if name == "pattern" else pattern.power_schedule()
    wanted = decks.pin_levels(schedule)
    found = sources(decks.stimulus(schedule))
    assert set(wanted) <= set(found)
    for pin, levels in wanted.items():
        for cycle, level in enumerate(levels):
            edge = pattern.edge_ns(cycle)
            assert level_at(found[pin], edge - 0.5) == level, (pin, cycle)
            assert level_at(found[pin], edge + 0.1) == level, (pin, cycle)


def test_inputs_change_a_launch_after_the_edge_before():
    decks = load_decks()
    schedule = pattern.pattern_schedule()
    launches = {round(pattern.edge_ns(cycle) + pattern.LAUNCH_NS, 6) for cycle in range(len(schedule))}
    changes = 0
    for points in sources(decks.stimulus(schedule)).values():
        for (start, before), (stop, after) in zip(points, points[1:]):
            if before != after:
                assert round(start, 6) in launches
                assert stop - start == pytest.approx(decks.EDGE_NS)
                changes += 1
    assert changes > 50


def test_clock_duty_is_a_parameter():
    decks = load_decks()
    schedule = pattern.pattern_schedule()[:2]
    text = decks.clock(schedule, duty=0.4)
    first = pattern.edge_ns(0)
    assert f"{first + 8 - decks.EDGE_NS / 2:g}n {{vdd}} {first + 8 + decks.EDGE_NS / 2:g}n 0" in text
    assert decks.clock(schedule) == decks.clock(schedule, duty=0.5)


def test_idle_deck_turns_every_address_and_data_pin_over():
    decks = load_decks()
    levels = decks.idle_levels(decks.IDLE_CYCLES)
    assert set(levels["ce"]) == {0} and set(levels["we"]) == {0}
    for pin in [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(pattern.BITS)]:
        assert all(first != second for first, second in zip(levels[pin], levels[pin][1:])), pin
    text = decks.idle_deck()
    assert "print idle_uw" in text
    assert f"from={pattern.edge_ns(1):g}n to={pattern.edge_ns(decks.IDLE_CYCLES):g}n" in text
