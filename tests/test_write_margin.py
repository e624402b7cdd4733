import pytest

from benches import write_margin as bench
from measure import search, spice, write_margin

SUPPLY = 1.5


def levels(word, high=SUPPLY, low=0.0):
    return [high if bit else low for bit in write_margin.bits(word)]


def test_bits_are_lsb_first():
    assert write_margin.bits(0x0001) == [1] + [0] * 15
    assert write_margin.bits(0x8000) == [0] * 15 + [1]
    assert write_margin.bits(0x5555)[:4] == [1, 0, 1, 0]


def test_bits_refuse_wide_words():
    with pytest.raises(write_margin.MarginError):
        write_margin.bits(0x10000)
    with pytest.raises(write_margin.MarginError):
        write_margin.bits(-1)


def test_word_written():
    assert write_margin.word_written(levels(0x5555), 0x5555, SUPPLY)
    assert write_margin.word_written(levels(0x5555, high=1.3, low=0.2), 0x5555, SUPPLY)


def test_one_wrong_bit_fails_in_either_direction():
    wrong_one = levels(0xFFFE)
    wrong_one[0] = SUPPLY
    assert not write_margin.word_written(wrong_one, 0xFFFE, SUPPLY)
    wrong_zero = levels(0x0001)
    wrong_zero[0] = 0.0
    assert not write_margin.word_written(wrong_zero, 0x0001, SUPPLY)


def test_swapped_word_fails():
    assert not write_margin.word_written(levels(0xAAAA), 0x5555, SUPPLY)


def test_unsettled_cell_fails():
    # a cell left between the rails has not been written
    middle = levels(0x0001)
    middle[0] = 0.7
    assert not write_margin.word_written(middle, 0x0001, SUPPLY)
    middle = levels(0xFFFE)
    middle[0] = 0.7
    assert not write_margin.word_written(middle, 0xFFFE, SUPPLY)


def test_levels_short_of_the_shares_fail():
    # 0.4 V is 27 % of the supply, 1.1 V is 73 %
    low = levels(0x0001)
    low[1] = 0.4
    assert not write_margin.word_written(low, 0x0001, SUPPLY)
    high = levels(0x0001)
    high[0] = 1.1
    assert not write_margin.word_written(high, 0x0001, SUPPLY)


def test_missing_or_garbled_levels_fail():
    with pytest.raises(write_margin.MarginError):
        write_margin.word_written(levels(0x5555)[:15], 0x5555, SUPPLY)
    garbled = levels(0x5555)
    garbled[3] = float("nan")
    with pytest.raises(write_margin.MarginError):
        write_margin.word_written(garbled, 0x5555, SUPPLY)
    garbled[3] = 1e9
    with pytest.raises(write_margin.MarginError):
        write_margin.word_written(garbled, 0x5555, SUPPLY)


def test_worst_in_both_orders():
    assert write_margin.worst({"a": 210.0, "b": 150.0}) == ("b", 150.0)
    assert write_margin.worst({"a": 150.0, "b": 210.0}) == ("a", 150.0)
    assert write_margin.worst({"a": -20.0, "b": 5.0}) == ("a", -20.0)


def test_worst_refuses_empty_or_nan():
    with pytest.raises(write_margin.MarginError):
        write_margin.worst({})
    with pytest.raises(write_margin.MarginError):
        write_margin.worst({"a": float("nan"), "b": 1.0})


# search

def counting(edge, good, bad):
    """passes() that holds on the good side of edge, and the list of settings it saw."""
    seen = []

    def passes(setting):
        seen.append(setting)
        return setting >= edge if good > bad else setting <= edge
    return passes, seen


@pytest.mark.parametrize("good, bad", [(1.5, 0.3), (0.3, 1.5)])
def test_near_gives_exactly_what_bisection_gives(good, bad):
    steps = 5
    grid = [good + (bad - good) * index / 2 ** steps for index in range(2 ** steps)]
    for edge in grid:
        passes, _ = counting(edge, good, bad)
        expected = search.last_passing(passes, good, bad, steps)
        for guess in (0, 3, 16, 31, 32, 99):
            for stride in (1, 2, 8):
                passes, _ = counting(edge, good, bad)
                found, index = write_margin.last_passing_near(passes, good, bad, steps, guess, stride)
                assert found == expected
                assert grid[index] == pytest.approx(found)


def test_near_needs_two_probes_at_a_right_guess():
    # 7 steps on 1.5 V to 0.3 V, edge at 1.2 V (index 32)
    passes, seen = counting(1.2, 1.5, 0.3)
    assert write_margin.last_passing_near(passes, 1.5, 0.3, 7, 32, 1) == (1.2, 32)
    assert seen == pytest.approx([1.2, 1.5 - 1.2 * 33 / 128])


def test_near_walks_far_in_few_probes():
    # edge at index 100 of 128, guess 0: 8 probes bracket it in 63 to 127, then 6 halvings
    passes, seen = counting(1.5 - 1.2 * 100 / 128, 1.5, 0.3)
    assert write_margin.last_passing_near(passes, 1.5, 0.3, 7, 0, 1)[1] == 100
    assert len(seen) == 14


def test_near_probes_an_end_only_next_to_the_edge():
    passes, seen = counting(1.2, 1.5, 0.3)
    write_margin.last_passing_near(passes, 1.5, 0.3, 7, 40, 8)
    assert 1.5 not in seen and 0.3 not in seen

    passes, seen = counting(1.5, 1.5, 0.3)
    assert write_margin.last_passing_near(passes, 1.5, 0.3, 7, 40, 8) == (1.5, 0)
    assert 1.5 in seen


def test_near_raises_without_an_edge():
    with pytest.raises(search.SearchError):
        write_margin.last_passing_near(lambda setting: False, 1.5, 0.3, 7, 40, 8)
    with pytest.raises(search.SearchError):
        write_margin.last_passing_near(lambda setting: True, 1.5, 0.3, 7, 40, 8)


def test_near_refuses_bad_arguments():
    with pytest.raises(search.SearchError):
        write_margin.last_passing_near(lambda setting: setting > 1.0, 1.5, 0.3, 0, 0, 1)
    with pytest.raises(search.SearchError):
        write_margin.last_passing_near(lambda setting: setting > 1.0, 1.5, 0.3, 7, 40, 0)


# ngspice session

DIVIDER = """* divider
r1 a b 1k
r2 b 0 3k
v1 a 0 4
.end
"""


def test_session_keeps_the_circuit_between_commands(tmp_path):
    with write_margin.Session(tmp_path) as session:
        session.load(DIVIDER, "divider")
        assert session.command(["op", "let vb = v(b)", "print vb"])["vb"] == pytest.approx(3.0, rel=1e-6)
        assert session.command(["alter v1 dc=2", "op", "let vb = v(b)", "print vb"])["vb"] == pytest.approx(1.5, rel=1e-6)
    assert (tmp_path / "session.log").read_text()


def test_session_raises_on_a_failed_measure(tmp_path):
    with write_margin.Session(tmp_path) as session:
        session.load(DIVIDER, "divider")
        with pytest.raises(spice.SimulationError):
            session.command(["op", "meas tran nothing find v(b) at=1n"])


def test_session_raises_on_a_broken_deck(tmp_path):
    with write_margin.Session(tmp_path) as session:
        with pytest.raises(spice.SimulationError):
            session.load("* broken\nx1 a 0 nosuch\nv1 a 0 1\n.end\n", "broken")


def test_session_raises_when_ngspice_exits(tmp_path):
    with write_margin.Session(tmp_path) as session:
        session.load(DIVIDER, "divider")
        with pytest.raises(spice.SimulationError):
            session.command(["quit"])


# probe decisions of the bench

class FakeSession:
    def __init__(self, figures):
        self.figures = figures
        self.sent = []

    def command(self, lines):
        self.sent.append(lines)
        return dict(self.figures)

    def load(self, text, name):
        self.sent.append(["source " + name])


def probe_figures(tag, vwl, data, start, end):
    figures = {f"{tag}_vwl": vwl}
    for i, (din, before, after) in enumerate(zip(levels(data ^ 0xFFFF), levels(start), levels(end))):
        figures[f"{tag}_din_{i}"] = din
        figures[f"{tag}_before_{i}"] = before
        figures[f"{tag}_q_{i}"] = after
    return figures


@pytest.fixture(autouse=True)
def signoff_paths(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def simulator(figures):
    session = FakeSession(figures)
    return bench.Simulator(session, SUPPLY, bench.Timing(6.0, 1.2)), session


def test_probe_passes_only_when_the_word_is_written():
    sim, session = simulator(probe_figures("p0", 1.2, 0x0001, 0x0000, 0x0001))
    assert sim.passes(0x0000, 0x0001, 1.2)
    assert any("alter vvwl dc=1.200000" in lines for lines in session.sent)

    sim, _ = simulator(probe_figures("p0", 1.2, 0x0001, 0x0000, 0x0000))
    assert not sim.passes(0x0000, 0x0001, 1.2)


def test_probe_raises_on_a_wrong_start_or_source():
    sim, _ = simulator(probe_figures("p0", 1.2, 0x0001, 0xFFFF, 0x0001))
    with pytest.raises(spice.SimulationError):
        sim.passes(0x0000, 0x0001, 1.2)

    sim, _ = simulator(probe_figures("p0", 1.3, 0x0001, 0x0000, 0x0001))
    with pytest.raises(spice.SimulationError):
        sim.passes(0x0000, 0x0001, 1.2)

    sim, _ = simulator(probe_figures("p0", 1.2, 0x5555, 0x0000, 0x0001))
    with pytest.raises(spice.SimulationError):
        sim.passes(0x0000, 0x0001, 1.2)


def test_probe_raises_on_a_missing_level():
    figures = probe_figures("p0", 1.2, 0x0001, 0x0000, 0x0001)
    del figures["p0_q_7"]
    sim, _ = simulator(figures)
    with pytest.raises(spice.SimulationError):
        sim.passes(0x0000, 0x0001, 1.2)


def test_every_case_is_searched_once():
    searched = sorted(name for group in bench.GROUPS for name in group)
    cases = sorted({name for group in bench.CASES.values() for name, _, _ in group})
    assert searched == cases
