import pytest

from measure import spice


def test_parse_reads_figures_only():
    text = "Circuit: x\nsnm_mv = 1.5e+02\nwm0_mv = 2.1e2\nnote = nan\nfoo bar = 3\n"
    assert spice.parse(text) == {"snm_mv": 150.0, "wm0_mv": 210.0, "note": pytest.approx(float("nan"), nan_ok=True)}


def test_run_divider(tmp_path):
    body = """
r1 a b 1k
r2 b 0 3k
v1 a 0 4
.control
op
let vb = v(b)
print vb
.endc
"""
    figures = spice.run("* divider\n" + body + ".end\n", tmp_path)
    assert figures["vb"] == pytest.approx(3.0, rel=1e-6)


def test_run_raises_on_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a 0\n.control\nop\n.endc\n.end\n", tmp_path)


def test_run_raises_on_unknown_subcircuit(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nx1 a 0 nosuch\nv1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path)


def test_redefinition_warning_is_no_error(tmp_path):
    text = """* twice
.subckt half a b
r1 a b 1k
.ends
.subckt half a b
r1 a b 2k
.ends
x1 a 0 half
v1 a 0 1
.control
op
let current = -i(v1)
print current
.endc
.end
"""
    assert "current" in spice.run(text, tmp_path)


def test_invalid_line_is_an_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a 0\nv1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path)


STOPPED_DECK = """* stopped on purpose
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 20n
.control
stop when time > 5n
run
alter v1 dc = 0
delete all
resume
meas tran late find v(b) at=18n
.endc
"""


def test_run_accepts_the_decks_own_stops(tmp_path):
    figures = spice.run(STOPPED_DECK + ".end\n", tmp_path)
    assert figures["late"] == pytest.approx(0.0, abs=1e-3)


def test_an_interruption_without_a_stop_is_unplanned():
    planned = "1 : condition met: stop  when time > 5e-09\nrun simulation interrupted\n"
    assert not spice.unplanned_stop(planned)
    assert spice.unplanned_stop(planned + "simulation interrupted\n")
    assert spice.unplanned_stop("run simulation interrupted\n")


def test_an_operating_point_found_by_stepping_is_no_error():
    found = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert not spice.errors(found)
    lost = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n" \
           "Warning: source stepping failed\n"
    assert spice.errors(lost)
    assert spice.errors(found + " meas tran x find v(a) at=1n failed!\n")
