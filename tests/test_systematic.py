import importlib.util
import pathlib
import re

import pytest

from measure.search import SearchError
from measure.systematic import NetlistError, edge_difference, farads, line_loads, with_port

ROOT = pathlib.Path(__file__).resolve().parent.parent

PAIR = """* two subcircuits
.subckt column_pair ref vdd vss
X0 xsense_fp rbl xsense_tail vss sky130_fd_pr__nfet_01v8 ad=0.7125 pd=5.57 as=0.35 ps=2.78 w=2.5 l=0.35
Cw0 rbl vss 1.5e-14
Cw1 rbl ref 2f
Cw2 ref vdd 3.0e-14
Cw3 rbl xsense_fp 1.7e-16
Cw4 xsense_fp xsense_fn 4e-16
.ends column_pair
.subckt other rbl vss
Cw9 rbl vss 1p
.ends other
"""


def load_bench():
    spec = importlib.util.spec_from_file_location("latch_systematic_bench", ROOT / "benches" / "latch_systematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# capacitances

def test_farads():
    assert farads("1.5f") == pytest.approx(1.5e-15)
    assert farads("2e-16") == pytest.approx(2e-16)
    assert farads("3p") == pytest.approx(3e-12)


@pytest.mark.parametrize("text", ["abc", "1.5q", "-2f", ""])
def test_farads_rejects_garbage(text):
    with pytest.raises(NetlistError):
        farads(text)


def test_line_loads_sums_each_net_of_the_pair():
    loads = line_loads(PAIR, "column_pair")
    assert loads["rbl"] == pytest.approx(15e-15 + 2e-15 + 0.17e-15)
    assert loads["ref"] == pytest.approx(2e-15 + 30e-15)
    assert set(loads) == {"rbl", "ref"}


def test_line_loads_fails_without_the_subckt_or_its_capacitors():
    with pytest.raises(NetlistError):
        line_loads(PAIR, "column")
    with pytest.raises(NetlistError):
        line_loads(".subckt column_pair a vss\nX0 a a vss vss nfet\n.ends\n", "column_pair")


def test_line_loads_fails_on_a_garbled_capacitor():
    with pytest.raises(NetlistError):
        line_loads(PAIR.replace("Cw1 rbl ref 2f", "Cw1 rbl ref"), "column_pair")
    with pytest.raises(NetlistError):
        line_loads(PAIR.replace("Cw1 rbl ref 2f", "Cw1 rbl ref two"), "column_pair")


# probe port

def test_with_port_adds_rbl_to_a_copy():
    text = with_port(PAIR, "column_pair", "rbl", "column_pair_probe")
    assert ".subckt column_pair ref vdd vss\n" in text
    copy = text[text.index(".subckt column_pair_probe"):]
    assert copy.splitlines()[0] == ".subckt column_pair_probe ref vdd vss rbl"
    assert "Cw3 rbl xsense_fp 1.7e-16" in copy
    assert copy.rstrip().endswith(".ends column_pair_probe")
    assert "Cw9" not in copy


def test_with_port_fails_on_missing_pieces():
    with pytest.raises(NetlistError):
        with_port(PAIR, "column", "rbl", "probe")
    with pytest.raises(NetlistError):
        with_port(PAIR, "column_pair", "wbl", "probe")
    with pytest.raises(NetlistError):
        with_port(PAIR.replace(".ends column_pair\n", ""), "column_pair", "rbl", "probe")
    with pytest.raises(NetlistError):
        with_port(PAIR + PAIR, "column_pair", "rbl", "probe")


# edge

def test_edge_difference_known_answer():
    records = {-0.1: (True, -0.099), -0.01: (True, -0.011), 0.0: (False, -0.001), 0.1: (False, 0.1)}
    assert edge_difference(records, -0.01) == pytest.approx(-0.006)


def test_edge_difference_with_the_failing_side_below():
    records = {0.1: (True, 0.1), 0.02: (True, 0.021), 0.01: (False, 0.009), -0.1: (False, -0.1)}
    assert edge_difference(records, 0.02) == pytest.approx(0.015)


def test_edge_difference_fails_on_bad_records():
    with pytest.raises(SearchError):
        edge_difference({0.0: (False, 0.0), 0.1: (False, 0.1)}, 0.0)
    with pytest.raises(SearchError):
        edge_difference({0.0: (True, 0.0)}, 0.0)
    with pytest.raises(SearchError):
        edge_difference({-0.1: (False, -0.1), 0.0: (True, 0.0), 0.1: (False, 0.1)}, 0.0)
    with pytest.raises(SearchError):
        edge_difference({0.0: (True, 0.0)}, 0.05)


# bench

def test_deck_drives_ref_above_rbl_for_a_positive_setting():
    bench = load_bench()
    deck = bench.build_deck([0.0, 0.04], 1.8, "column_pair_probe")
    rbl = re.search(r"vrbl rbl_drive 0 pwl\(([^)]*)\)", deck).group(1).split()
    ref = re.search(r"vref ref_drive 0 pwl\(([^)]*)\)", deck).group(1).split()
    assert float(rbl[-1]) == pytest.approx(1.58)
    assert float(ref[-1]) == pytest.approx(1.62)
    assert float(rbl[1]) == pytest.approx(1.6)
    assert "xpair " in deck and " rbl column_pair_probe" in deck


class Latch:
    """Reads 1 while ref minus rbl is below its offset, as ngspice would print it."""

    def __init__(self, offset, supply):
        self.offset = offset
        self.supply = supply

    def __call__(self, text, folder, name):
        rbl = [float(value) for value in re.search(r"vrbl rbl_drive 0 pwl\(([^)]*)\)", text).group(1).split()[1::2]]
        ref = [float(value) for value in re.search(r"vref ref_drive 0 pwl\(([^)]*)\)", text).group(1).split()[1::2]]
        count = text.count("meas tran dout_")
        figures = {}
        for index in range(count):
            level_rbl, level_ref = rbl[min(2 * index, len(rbl) - 1)], ref[min(2 * index, len(ref) - 1)]
            reads_one = level_ref - level_rbl < self.offset
            figures[f"ref_{index}"] = level_ref
            figures[f"rbl_{index}"] = level_rbl
            figures[f"dout_{index}"] = self.supply if reads_one else 0.0
            figures[f"set_{index}"] = 0.0 if reads_one else self.supply
            figures[f"reset_{index}"] = self.supply if reads_one else 0.0
        return figures


@pytest.mark.parametrize("offset", [0.0123, -0.0071])
def test_bench_finds_a_known_offset(offset, tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(bench.spice, "run", Latch(offset, 1.8))
    found = bench.Bench(tmp_path, 1.8, "extracted", PAIR, "column_pair").offset()
    assert found == pytest.approx(offset, abs=1e-4)


def test_bench_fails_on_an_undecided_latch(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))

    def undecided(text, folder, name):
        figures = Latch(0.0, 1.8)(text, folder, name)
        figures["dout_3"] = 0.9
        return figures

    monkeypatch.setattr(bench.spice, "run", undecided)
    with pytest.raises(ValueError):
        bench.Bench(tmp_path, 1.8, "extracted", PAIR, "column_pair").offset()


def test_schematic_copy_carries_the_line_loads():
    bench = load_bench()
    text = bench.schematic_copy(PAIR)
    assert ".subckt column_pair_schematic " in text
    assert re.search(r"(?m)^cline_\d+ rbl vss 1\.717e-14$", text)
    assert re.search(r"(?m)^cline_\d+ ref vss 3\.2e-14$", text)


def test_bench_fails_when_the_failing_end_reads_one(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(bench.spice, "run", Latch(0.15, 1.8))
    with pytest.raises(SearchError):
        bench.Bench(tmp_path, 1.8, "extracted", PAIR, "column_pair").offset()
