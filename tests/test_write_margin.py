import math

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


def test_every_case_is_in_the_order_once():
    cases = sorted({name for group in bench.CASES.values() for name, _, _ in group})
    assert sorted(bench.ORDER) == cases


class Edges:
    """A fake bench on known edges: each case passes up to its edge index."""

    def __init__(self, edges):
        self.edges = edges
        self.searched = []
        self.probed = []

    def search(self, case, guess):
        self.searched.append((case, guess))
        return self.edges[case]

    def probe(self, case, index):
        self.probed.append((case, index))
        return index <= self.edges[case]


GROUPS = {"wm0": ["a", "b", "c"], "wm1": ["a", "b", "d"]}


def test_least_edges_searches_only_cases_that_can_set_a_figure():
    fake = Edges({"a": 40, "b": 30, "c": 90, "d": 35})
    least, found = write_margin.least_edges(["a", "b", "c", "d"], GROUPS, fake.search, fake.probe)
    assert least == {"wm0": 30, "wm1": 30}
    assert found == {"a": 40, "b": 30}
    assert fake.searched == [("a", None), ("b", 41)]
    assert fake.probed == [("b", 41), ("c", 31), ("d", 31)]


def test_least_edges_in_either_order():
    edges = {"a": 40, "b": 30, "c": 20, "d": 35}
    for order in (["a", "b", "c", "d"], ["d", "c", "b", "a"]):
        fake = Edges(edges)
        least, _ = write_margin.least_edges(order, GROUPS, fake.search, fake.probe)
        assert least == {"wm0": 20, "wm1": 30}


def test_least_edges_probes_past_the_larger_figure():
    # b is not the least of wm0 but is of wm1, so its probe must go past 60, not 10
    fake = Edges({"a": 60, "c": 10, "b": 50, "d": 70})
    least, found = write_margin.least_edges(["a", "c", "b", "d"], GROUPS, fake.search, fake.probe)
    assert least == {"wm0": 10, "wm1": 50}
    assert ("b", 61) in fake.probed and found["b"] == 50


def test_least_edges_fails_on_a_stray_or_missing_case():
    fake = Edges({"a": 40, "b": 30, "c": 90, "d": 35, "e": 5})
    with pytest.raises(write_margin.MarginError):
        write_margin.least_edges(["a", "e"], GROUPS, fake.search, fake.probe)
    with pytest.raises(write_margin.MarginError):
        write_margin.least_edges(["c"], GROUPS, fake.search, fake.probe)


def test_grid_setting_is_the_bisection_grid():
    assert write_margin.grid_setting(1.5, 0.3, 2, 0) == 1.5
    assert write_margin.grid_setting(1.5, 0.3, 2, 2) == pytest.approx(0.9)
    assert write_margin.grid_setting(1.5, 0.3, 2, 1) == pytest.approx(1.2)
    assert write_margin.grid_setting(1.5, 0.3, 2, 4) == 0.3
    with pytest.raises(search.SearchError):
        write_margin.grid_setting(1.5, 0.3, 2, 5)
    with pytest.raises(search.SearchError):
        write_margin.grid_setting(1.5, 0.3, 2, -1)


def test_margins_match_a_full_search_of_every_case():
    # a fake bench where each case's write holds down to a known wordline level
    edges_mv = {"0001_over_0000": 400, "5555_over_0000": 380, "fffe_over_0000": 500,
                "ffff_over_fffe": 300, "fffe_over_ffff": 350, "aaaa_over_ffff": 420}
    cases = {name: (before, data) for group in bench.CASES.values() for name, before, data in group}

    class Fake:
        probes = 0

        def passes(self, before, data, vwl):
            self.probes += 1
            name = next(name for name, case in cases.items() if case == (before, data))
            return 1000 * (SUPPLY - vwl) <= edges_mv[name]

    figures, searched = bench.margins(Fake(), SUPPLY)
    steps = math.ceil(math.log2(1000 * (SUPPLY - bench.LOWEST_VWL) / bench.RESOLUTION_MV))
    for figure, group in bench.CASES.items():
        full = min(
            1000 * (SUPPLY - search.last_passing(
                lambda vwl, name=name: 1000 * (SUPPLY - vwl) <= edges_mv[name], SUPPLY, bench.LOWEST_VWL, steps))
            for name, _, _ in group)
        assert figures[figure] == full
    assert figures["wm0"] == pytest.approx(350, abs=2.5) and figures["wm1"] == pytest.approx(300, abs=2.5)
    assert "fffe_over_0000" not in searched


def test_corner_start_gives_the_same_margins_in_fewer_probes():
    # edges near those of ff, where 0001_over_0000 sets both margins
    edges_mv = {"0001_over_0000": 590, "5555_over_0000": 625, "fffe_over_0000": 610,
                "ffff_over_fffe": 700, "fffe_over_ffff": 680, "aaaa_over_ffff": 720}
    cases = {name: (before, data) for group in bench.CASES.values() for name, before, data in group}

    class Fake:
        def __init__(self):
            self.probes = 0

        def passes(self, before, data, vwl):
            self.probes += 1
            name = next(name for name, case in cases.items() if case == (before, data))
            return 1000 * (SUPPLY - vwl) <= edges_mv[name]

    cold, started = Fake(), Fake()
    assert bench.margins(cold, SUPPLY)[0] == bench.margins(started, SUPPLY, "ff")[0]
    assert started.probes < cold.probes
    # an unknown corner takes the cold start
    other = Fake()
    assert bench.margins(other, SUPPLY, "nocorner")[0] == bench.margins(Fake(), SUPPLY)[0]
    assert other.probes == cold.probes


def test_nearest_index_lands_on_the_grid_point_nearest_the_margin():
    steps = math.ceil(math.log2(1000 * (SUPPLY - bench.LOWEST_VWL) / bench.RESOLUTION_MV))
    for target in (182, 588):
        index = bench.nearest_index(SUPPLY, steps, target)
        setting = write_margin.grid_setting(SUPPLY, bench.LOWEST_VWL, steps, index)
        assert abs(1000 * (SUPPLY - setting) - target) <= 1.2
