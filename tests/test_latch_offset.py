import importlib.util
import math
import pathlib

import pytest

from measure import spice
from measure.latch_offset import DecisionError, decision, find_edge, tree_points
from measure.search import SearchError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("latch_offset_bench", ROOT / "benches" / "latch_offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# decision

def test_decision_reads_one_and_zero():
    assert decision(1.49, 0.01, 1.5, 1.5) is True
    assert decision(0.01, 1.5, 0.02, 1.5) is False


def test_decision_rejects_level_between_rails():
    with pytest.raises(DecisionError):
        decision(0.9, 0.01, 1.5, 1.8)
    with pytest.raises(DecisionError):
        decision(1.8, 0.7, 1.8, 1.8)


def test_decision_rejects_nodes_that_did_not_split():
    with pytest.raises(DecisionError):
        decision(1.8, 0.0, 0.0, 1.8)
    with pytest.raises(DecisionError):
        decision(0.0, 1.8, 1.8, 1.8)


def test_decision_rejects_stale_dout():
    with pytest.raises(DecisionError):
        decision(0.0, 0.0, 1.8, 1.8)
    with pytest.raises(DecisionError):
        decision(1.8, 1.8, 0.0, 1.8)


def test_decision_rejects_missing_sample():
    with pytest.raises(DecisionError):
        decision(None, 0.0, 1.8, 1.8)
    with pytest.raises(DecisionError):
        decision(1.8, math.nan, 1.8, 1.8)


# search

def test_tree_points():
    assert tree_points(0.0, 1.0, 1) == [0.5]
    assert tree_points(0.0, 1.0, 2) == [0.25, 0.5, 0.75]
    assert tree_points(1.0, 0.0, 2) == [0.25, 0.5, 0.75]
    assert len(tree_points(-0.1, 0.1, 4)) == 15
    assert tree_points(0.0, 1.0, 0) == []


class Threshold:
    """A latch that reads 1 above its offset, counting the runs it is asked for."""

    def __init__(self, offset):
        self.offset = offset
        self.calls = []

    def __call__(self, settings):
        self.calls.append(list(settings))
        return [setting >= self.offset for setting in settings]


@pytest.mark.parametrize("offset", [0.0033, -0.0171, 0.0])
def test_find_edge_returns_offset(offset):
    latch = Threshold(offset)
    edge = find_edge(latch, 0.1, -0.1, rounds=3, depth=4)
    assert edge >= offset
    assert edge - offset < 0.2 / 2**12 + 1e-15
    assert len(latch.calls) == 3
    assert latch.calls[0][:2] == [0.1, -0.1]
    assert len(latch.calls[0]) == 17
    assert all(len(call) == 15 for call in latch.calls[1:])


def test_find_edge_falling_orientation():
    edge = find_edge(lambda settings: [s <= 0.0123 for s in settings], -0.1, 0.1, rounds=3, depth=4)
    assert edge == pytest.approx(0.0123, abs=0.2 / 2**12)
    assert edge <= 0.0123


def test_find_edge_rejects_span_without_edge():
    with pytest.raises(SearchError):
        find_edge(Threshold(0.5), 0.1, -0.1, rounds=2, depth=3)
    with pytest.raises(SearchError):
        find_edge(Threshold(-0.5), 0.1, -0.1, rounds=2, depth=3)


def test_find_edge_rejects_short_answer():
    with pytest.raises(SearchError):
        find_edge(lambda settings: [True], 0.1, -0.1, rounds=1, depth=3)


# bench

def test_deck_puts_difference_on_inp():
    bench = load_bench()
    text = bench.build_deck([0.02, -0.02], 1.8)
    rbl = next(line for line in text.splitlines() if line.startswith("vrbl"))
    ref = next(line for line in text.splitlines() if line.startswith("vref"))
    assert "pwl(0n 1.61 " in rbl
    assert "pwl(0n 1.59 " in ref
    assert rbl.rstrip(")").endswith("1.59")
    assert text.count("meas tran dout_") == 2
    assert "rise_delay" not in text
    assert "rise_delay" in bench.build_deck([0.0, 0.1, -0.1], 1.8, delays=True)


def test_deck_samples_inside_each_evaluation():
    bench = load_bench()
    text = bench.build_deck([0.0, 0.0, 0.0], 1.5)
    for index in range(3):
        rise = index * bench.PERIOD + bench.SETTLE
        line = next(line for line in text.splitlines() if line.startswith(f"meas tran dout_{index} "))
        at = float(line.split("at=")[1].rstrip("n"))
        assert rise + 1.0 < at < rise + bench.EVALUATE


def fake_figures(decisions, supply=1.8, delays=True):
    figures = {"supply": supply}
    for index, one in enumerate(decisions):
        figures[f"dout_{index}"] = supply if one else 0.0
        figures[f"set_{index}"] = 0.0 if one else supply
        figures[f"reset_{index}"] = supply if one else 0.0
    if delays:
        figures["rise_delay"] = 0.4e-9
        figures["fall_delay"] = 0.5e-9
    return figures


def test_bench_drops_settling_cycle(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.setattr(spice, "deck", lambda title, body: body)
    monkeypatch.setattr(spice, "run", lambda text, folder, name: fake_figures([False, True, False, True]))
    runner = bench.Bench(tmp_path, 1.8)
    assert runner.evaluate([0.1, -0.1, 0.05]) == [True, False, True]
    assert runner.delays == [0.4e-9, 0.5e-9]


def test_bench_fails_on_simulation_error(monkeypatch, tmp_path, capsys):
    bench = load_bench()

    def broken(text, folder, name):
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(spice, "deck", lambda title, body: body)
    monkeypatch.setattr(spice, "run", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main() != 0
    assert "offset_mv" not in capsys.readouterr().out


def test_bench_fails_on_missing_sample(monkeypatch, tmp_path, capsys):
    bench = load_bench()
    figures = fake_figures([False, True, False])
    del figures["dout_2"]
    monkeypatch.setattr(spice, "deck", lambda title, body: body)
    monkeypatch.setattr(spice, "run", lambda text, folder, name: figures)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main() != 0
    assert "offset_mv" not in capsys.readouterr().out
