import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "doc" / "standby_split.py"
spec = importlib.util.spec_from_file_location("standby_split", PATH)
standby_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby_split)

WORD = {"cells_ua": 0.1, "ports_ua": 0.05, "row_ua": 0.02, "write_ua": 0.3, "latch_ua": 0.7}


def test_split_scales_one_word_to_the_array():
    groups = standby_split.split(3.0, WORD)
    assert groups["cells"] == pytest.approx(1.6)
    assert groups["read_ports"] == pytest.approx(0.8)
    assert groups["row_drivers"] == pytest.approx(0.32)
    assert groups["write_drivers"] == pytest.approx(0.3)
    assert groups["sense_latches"] == pytest.approx(0.7)
    assert groups["other"] == pytest.approx(3.0 - 1.6 - 0.8 - 0.32 - 0.3 - 0.7)


def test_split_fails_on_a_current_of_the_wrong_sign():
    with pytest.raises(standby_split.SplitError):
        standby_split.split(3.0, dict(WORD, ports_ua=-0.05))
    # a trace below 1% of the core passes, and below 1 nA at a small core
    assert standby_split.split(3.0, dict(WORD, ports_ua=-0.001))["read_ports"] == pytest.approx(-0.016)
    assert standby_split.split(0.008, dict(WORD, cells_ua=0.0001, ports_ua=-0.00001, row_ua=0, write_ua=0,
                                           latch_ua=0.001))["read_ports"] == pytest.approx(-0.00016)
    with pytest.raises(standby_split.SplitError):
        standby_split.split(0.008, dict(WORD, ports_ua=-0.0001))


def test_figure_takes_the_printed_value_and_fails_without_it():
    text = "cells_ua = 1.5e-01\nports_ua   =  2.0e-02\n"
    assert standby_split.figure(text, "cells_ua") == pytest.approx(0.15)
    assert standby_split.figure(text, "ports_ua") == pytest.approx(0.02)
    with pytest.raises(standby_split.SplitError):
        standby_split.figure(text, "row_ua")
    with pytest.raises(standby_split.SplitError):
        standby_split.figure("idd_ua = nan?\n", "idd_ua")


def test_header_stops_at_the_supply_and_fails_without_it():
    deck = "* run at ff\n.temp 85\n.param vdd=1.95\n.include cells.spice\nvdd vdd 0 {vdd}\n"
    assert standby_split.header(deck).splitlines()[-1] == ".param vdd=1.95"
    with pytest.raises(standby_split.SplitError):
        standby_split.header("* run at ff\n.temp 85\n")
