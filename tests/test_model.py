import importlib.util
import math
import pathlib

import numpy
import pytest

from measure import model, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# round figures, so that the access time can be worked out by hand
PARAMETERS = {
    "VDD_V": 1.5,
    "T_RWL_NS": 2.0, "T_RWL_REPLICA_NS": 2.0, "T_PRECHARGE_NS": 0.5,
    "I_CELL_UA": 10.0, "I_LEAK_UA": 0.01, "C_RBL_FF": 25.0,
    "V_KICK_RBL_V": 0.1, "T_START_RBL_NS": 0.5, "V_KICK_RBL1_V": 0.1,
    "I_REF00_UA": 100.0, "I_REF01_UA": 25.0, "I_REF10_UA": 125.0, "I_REF11_UA": 162.5,
    "C_REF_FF": 500.0, "V_KICK_REF_V": 0.05, "T_START_REF_NS": 0.25,
    "I_TBL_UA": 20.0, "I_TBL01_UA": 10.0, "C_TBL_FF": 40.0, "V_KICK_TBL_V": 0.25, "T_START_TBL_NS": 0.5,
    "T_SAE_NS": 0.5,
    "T_LATCH_RISE_NS": 0.6, "TAU_LATCH_RISE_NS": 0.1,
    "T_LATCH_FALL_NS": 0.7, "TAU_LATCH_FALL_NS": 0.05, "DV_LATCH_V": 0.1,
}


def hand_access():
    """Both reads of the column_read schedule, worked out from PARAMETERS."""
    # tbl: 0.25 V of kick plus 0.75 V at 0.5 V/ns is 2 ns after its start, so
    # sae comes at 2 + 0.5 + 2 + 0.5 = 5 ns
    sae = 2.0 + 0.5 + (0.25 + 0.75) / (20.0 / 40.0) + 0.5
    ref = 1.5 + 0.05 - 100.0 / 500.0 * (sae - 2.0 - 0.25)
    zero = 1.5 + 0.1 - 10.0 / 25.0 * (sae - 2.0 - 0.5)
    one = 1.5 + 0.1 - 0.01 / 25.0 * (sae - 2.0 - 0.5)
    access0 = sae + 0.7 + 0.05 * math.log(0.1 / abs(zero - ref))
    access1 = sae + 0.6 + 0.1 * math.log(0.1 / abs(one - ref))
    return access0, access1


def test_log_law_known_answer():
    differences = [0.03, 0.1, 0.3]
    delays = [0.5 + 0.04 * math.log(0.1 / dv) for dv in differences]
    t_ref, tau = model.fit_log_law(differences, delays, 0.1)
    assert t_ref == pytest.approx(0.5, abs=1e-9)
    assert tau == pytest.approx(0.04, abs=1e-9)


def test_log_law_takes_size_of_difference():
    differences = [-0.03, -0.1, -0.3]
    delays = [0.5 + 0.04 * math.log(0.1 / abs(dv)) for dv in differences]
    assert model.fit_log_law(differences, delays, 0.1)[1] == pytest.approx(0.04)


@pytest.mark.parametrize("differences, delays", [
    ([0.1], [0.5]),
    ([0.1, 0.1], [0.5, 0.6]),
    ([0.0, 0.1], [0.5, 0.6]),
    ([0.03, 0.3], [0.4, 0.6]),
    ([0.03, 0.3], [0.6, float("nan")]),
])
def test_log_law_refuses_bad_points(differences, delays):
    with pytest.raises(model.ModelError):
        model.fit_log_law(differences, delays, 0.1)


def test_worse_read_in_both_orders():
    assert model.worse(5.2, 5.9) == 5.9
    assert model.worse(5.9, 5.2) == 5.9


@pytest.mark.parametrize("first, second", [(None, 5.0), (5.0, float("nan")), (-1.0, 5.0), (5.0, 0.0)])
def test_worse_read_refuses_missing(first, second):
    with pytest.raises(model.ModelError):
        model.worse(first, second)


def test_transistor_access_needs_both_reads():
    assert model.transistor_access({"access0_ns": 5.77, "access1_ns": 5.51}) == 5.77
    assert model.transistor_access({"access0_ns": 5.51, "access1_ns": 5.77}) == 5.77
    with pytest.raises(spice.SimulationError):
        model.transistor_access({"access0_ns": 5.77})


def test_error_pct():
    assert model.error_pct(5.5, 5.0) == pytest.approx(10.0)
    assert model.error_pct(4.5, 5.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.error_pct(5.0, 0.0)


def test_effective_current_of_a_resistor():
    # I = V / R from 1 V to 0.5 V takes R C ln 2, so I_eff = 0.5 / (R ln 2)
    volts = numpy.linspace(0.2, 1.6, 57)
    current = model.effective_current(volts, volts / 1e5, 0.5, 1.0)
    assert current == pytest.approx(0.5 / (1e5 * math.log(2)), rel=1e-4)


def test_effective_current_needs_the_range():
    volts = numpy.linspace(0.5, 1.2, 8)
    with pytest.raises(model.ModelError):
        model.effective_current(volts, volts, 0.4, 1.0)
    with pytest.raises(model.ModelError):
        model.effective_current(volts, volts - 0.8, 0.5, 1.0)


def test_peak_inside_window():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([1.5, 1.8, 1.6, 1.9])
    assert model.peak(time, values, 0.5, 2.5) == 1.8
    with pytest.raises(model.ModelError):
        model.peak(time, values, 3.5, 4.0)


def test_line_slope_and_start():
    slope, start = model.line(3.0, 1.2, 5.0, 0.8, 1.0)
    assert slope == pytest.approx(0.2)
    assert start == pytest.approx(1.6)


def test_crossing_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 1.0, 0.0, 1.0])
    assert model.crossing(time, values, 0.5, True) == pytest.approx(0.5)
    assert model.crossing(time, values, 0.5, False) == pytest.approx(1.5)
    assert model.crossing(time, values, 0.5, True, 1.0) == pytest.approx(2.5)
    with pytest.raises(model.ModelError):
        model.crossing(time, values, 2.0, True)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("v-sweep cell0 ref00\n0.5 1e-6 4e-6\n1.0 2e-6 8e-6\n1.5 3e-6 9e-6\n")
    table = model.read_table(path)
    assert list(model.scale(table)) == [0.5, 1.0, 1.5]
    assert model.column(table, "ref00")[1] == 8e-6


@pytest.mark.parametrize("text", [
    "v-sweep cell0\n0.5 1e-6\n1.0\n1.5 3e-6\n",
    "v-sweep cell0\n0.5 1e-6\n1.0 two\n1.5 3e-6\n",
    "v-sweep cell0\n0.5 1e-6\n0.4 2e-6\n1.5 3e-6\n",
    "v-sweep cell0\n0.5 1e-6\n1.0 nan\n1.5 3e-6\n",
    "v-sweep cell0\n",
])
def test_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_table(path)


def test_table_refuses_missing(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "blocks.txt")


def test_output_parse():
    figures = model.parse_output("access0_ns = 5.1\nnoise\naccess1_ns = 4.9\n", ["access0_ns", "access1_ns"])
    assert figures == {"access0_ns": 5.1, "access1_ns": 4.9}


@pytest.mark.parametrize("text", [
    "access0_ns = 5.1\n",
    "access0_ns = 5.1\naccess1_ns = x\n",
    "access0_ns = 5.1\naccess1_ns = 4.9\naccess1_ns = 4.8\n",
    "access0_ns = 5.1\naccess1_ns = inf\n",
    "",
])
def test_output_parse_refuses_garbled(text):
    with pytest.raises(model.ModelError):
        model.parse_output(text, ["access0_ns", "access1_ns"])


def test_parameter_include():
    text = model.parameter_include({"VDD_V": 1.5, "T_RWL_NS": 2.0})
    assert ".VDD_V(1.5),\n" in text and text.rstrip().endswith(".T_RWL_NS(2)")
    for bad in ({"vdd": 1.5}, {"VDD_V": float("nan")}, {}):
        with pytest.raises(model.ModelError):
            model.parameter_include(bad)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError):
        model.simulate(ROOT / "model" / "read_bench.sv", tmp_path, PARAMETERS, ["access0_ns"])


def test_model_access_by_hand(tmp_path):
    figures = model.simulate(ROOT / "model" / "read_bench.sv", tmp_path, PARAMETERS, ["access0_ns", "access1_ns"])
    access0, access1 = hand_access()
    assert figures["access0_ns"] == pytest.approx(access0, abs=0.002)
    assert figures["access1_ns"] == pytest.approx(access1, abs=0.002)


def test_model_weak_cells(tmp_path):
    figures = model.simulate(CASES / "model_cells.sv", tmp_path, PARAMETERS, ["normal", "ref10", "assisted", "plain"])
    # the slow cell reads 0 in a normal read and 1 under test_ref 10
    assert figures["normal"] == 0
    assert figures["ref10"] == 1 << 5
    # the cell with 30 mV of margin keeps its 0 under test_wa and takes the 1 without it
    assert figures["assisted"] == 0xFFFF & ~(1 << 2)
    assert figures["plain"] == 0xFFFF


# the bench's waveform readers

def load_bench():
    spec = importlib.util.spec_from_file_location("model_access", ROOT / "benches" / "model_access.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RAMP_NS = 0.2


def edges(time_ns, start_high, crossings, high=1.5):
    """Ramps of RAMP_NS whose midpoints fall at the given times, alternating direction."""
    points_t, points_v = [0.0], [high if start_high else 0.0]
    level = start_high
    for moment in crossings:
        points_t += [moment - RAMP_NS / 2, moment + RAMP_NS / 2]
        points_v += [high if level else 0.0, 0.0 if level else high]
        level = not level
    points_t.append(time_ns[-1])
    points_v.append(points_v[-1])
    return numpy.interp(time_ns, points_t, points_v)


def control_table(precharge_edges):
    time_ns = numpy.arange(0, 25, 0.01)
    return {
        "time": time_ns * 1e-9,
        "clk": edges(time_ns, False, [10.0, 20.0]),
        "rwl3": edges(time_ns, False, [11.76]),
        "rwl_replica": edges(time_ns, False, [11.81]),
        "tbl": edges(time_ns, True, [13.5]),
        "sae": edges(time_ns, False, [14.3]),
        "pre_n": edges(time_ns, False, precharge_edges),
    }


def test_control_figures():
    bench = load_bench()
    figures = bench.control_figures(control_table([11.0, 21.2]), 1.5)
    assert figures["T_RWL_NS"] == pytest.approx(1.76, abs=1e-6)
    assert figures["T_RWL_REPLICA_NS"] == pytest.approx(1.81, abs=1e-6)
    assert figures["T_SAE_NS"] == pytest.approx(0.8, abs=1e-6)
    assert figures["T_PRECHARGE_NS"] == pytest.approx(1.2, abs=1e-6)


def test_control_figures_refuse_missing_edge():
    bench = load_bench()
    table = control_table([11.0])
    with pytest.raises(model.ModelError):
        bench.control_figures(table, 1.5)


def latch_table(bench, rise, tau_rise, fall, tau_fall, flip=False):
    """sae, dout, the hold node and the inputs of the latch block, dout following the log law."""
    time_ns = numpy.arange(0, len(bench.LATCH_DIFFERENCES) * bench.LATCH_PERIOD_NS, 0.005)
    fires, changes, holds = [], [], []
    difference = numpy.zeros_like(time_ns)
    for index, applied in enumerate(bench.LATCH_DIFFERENCES):
        start = index * bench.LATCH_PERIOD_NS
        fire = start + bench.LATCH_SETTLE_NS
        fires += [fire, fire + bench.LATCH_EVALUATE_NS]
        difference[time_ns >= start] = -applied if flip else applied
        if index == 0:
            continue
        size = abs(applied)
        delay = (rise + tau_rise * math.log(0.1 / size)) if applied > 0 else (fall + tau_fall * math.log(0.1 / size))
        changes.append(fire + delay)
        holds.append(fire + delay - 0.1)
    # dout starts high and the first cycle (a negative difference) takes it low
    changes.insert(0, bench.LATCH_SETTLE_NS + 0.8)
    holds.insert(0, bench.LATCH_SETTLE_NS + 0.7)
    return {
        "time": time_ns * 1e-9,
        "xlatchblock_sae": edges(time_ns, False, fires),
        "xlatchblock_inp": 1.25 + difference,
        "xlatchblock_inn": numpy.full_like(time_ns, 1.25),
        "xlatchblock_dout": edges(time_ns, True, changes),
        "xlatchblock_xdut_qb": edges(time_ns, False, holds),
    }


def test_latch_figures_fit_both_edges():
    bench = load_bench()
    figures, output = bench.latch_figures(latch_table(bench, 0.7, 0.05, 0.86, 0.035), 1.5)
    assert figures["T_LATCH_RISE_NS"] == pytest.approx(0.7, abs=1e-3)
    assert figures["TAU_LATCH_RISE_NS"] == pytest.approx(0.05, abs=1e-3)
    assert figures["T_LATCH_FALL_NS"] == pytest.approx(0.86, abs=1e-3)
    assert figures["TAU_LATCH_FALL_NS"] == pytest.approx(0.035, abs=1e-3)
    assert output == pytest.approx(0.1, abs=1e-3)


def test_latch_figures_refuse_wrong_sign():
    bench = load_bench()
    with pytest.raises(model.ModelError):
        bench.latch_figures(latch_table(bench, 0.7, 0.05, 0.86, 0.035, flip=True), 1.5)


def kicked_fall(time_ns, origin, kick, level, slope, supply=1.5):
    """vdd until origin, a straight rise to vdd + kick, then a straight fall that stands at vdd + level at origin."""
    line = supply + level - slope * (time_ns - origin)
    peak = origin + (level - kick) / slope
    rise = supply + kick * (time_ns - origin) / (peak - origin)
    values = numpy.where(time_ns < origin, supply, numpy.where(time_ns < peak, rise, line))
    return numpy.clip(values, 0.0, None)


def test_pair_figures():
    bench = load_bench()
    time_ns = numpy.arange(0, 22, 0.005)
    first, second = (time_ns < 11.0), (time_ns >= 11.0)
    tbl = numpy.where(first, kicked_fall(time_ns, 2.7, 0.35, 0.6, 0.63), kicked_fall(time_ns, 12.7, 0.35, 0.6, 0.63))
    ref = kicked_fall(time_ns, 2.7, 0.1, 0.17, 0.12)
    rbl = numpy.where(first, kicked_fall(time_ns, 2.65, 0.15, 0.32, 0.26), 1.55)
    table = {
        "time": time_ns * 1e-9,
        "xpairblock_rwl3": edges(time_ns, False, [2.65, 9.6]),
        "xpairblock_rwl12": edges(time_ns, False, [12.65, 19.6]),
        "xpairblock_rwl_replica": edges(time_ns, False, [2.7, 9.6, 12.7, 19.6]),
        "xpairblock_tbl": tbl,
        "xpairblock_ref": ref,
        "xpairblock_xpair_rbl": rbl,
    }
    volts = numpy.linspace(0.45, 1.7, 26)
    currents = {"v-sweep": volts, "cell0": numpy.full_like(volts, 6.5e-6), "cell1": numpy.full_like(volts, 1e-12),
                "ref00": numpy.full_like(volts, 52e-6), "tbl00": numpy.full_like(volts, 13e-6)}
    figures = bench.pair_figures(table, currents, 1.5, 0.78)
    assert figures["C_TBL_FF"] == pytest.approx(13 / 0.63, rel=1e-3)
    assert figures["V_KICK_TBL_V"] == pytest.approx(0.35, abs=2e-3)
    assert figures["T_START_TBL_NS"] == pytest.approx(0.25 / 0.63, abs=5e-3)
    assert figures["C_REF_FF"] == pytest.approx(52 / 0.12, rel=1e-3)
    assert figures["V_KICK_REF_V"] == pytest.approx(0.1, abs=2e-3)
    assert figures["T_START_REF_NS"] == pytest.approx(0.07 / 0.12, abs=2e-2)
    assert figures["C_RBL_FF"] == pytest.approx(6.5 / 0.26, rel=1e-3)
    assert figures["V_KICK_RBL_V"] == pytest.approx(0.15, abs=2e-3)
    assert figures["T_START_RBL_NS"] == pytest.approx(0.17 / 0.26, abs=1e-2)
    assert figures["V_KICK_RBL1_V"] == pytest.approx(0.05, abs=1e-3)


# setup and hold

def test_setup_hold_table_names_each_group():
    parameters = model.setup_hold("tt", CASES / "setup_hold.csv")
    assert parameters == {
        "T_SETUP_ADDRESS_NS": 2.5, "T_HOLD_ADDRESS_NS": 0.05,
        "T_SETUP_DATA_NS": 1.25, "T_HOLD_DATA_NS": 0.02,
        "T_SETUP_CONTROL_NS": 2.0, "T_HOLD_CONTROL_NS": -0.1,
        "T_SETUP_TEST_NS": 0.75, "T_HOLD_TEST_NS": 0.3,
    }


def test_setup_hold_table_of_the_model_covers_five_corners():
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        assert len(model.setup_hold(corner)) == 8


@pytest.mark.parametrize("text", [
    "corner,group,setup_ns,hold_ns\ntt,address,2.5,0.05\ntt,data,1,0.1\ntt,control,1,0.1\n",
    "corner,group,setup_ns,hold_ns\ntt,address,2.5,0.05\ntt,data,1,0.1\ntt,control,1,0.1\ntt,test,x,0.1\n",
    "corner,group,setup_ns,hold_ns\ntt,address,2.5\ntt,data,1,0.1\ntt,control,1,0.1\ntt,test,1,0.1\n",
    "corner,group,setup_ns,hold_ns\ntt,address,2.5,nan\ntt,data,1,0.1\ntt,control,1,0.1\ntt,test,1,0.1\n",
    "corner,group,setup_ns,hold_ns\ntt,address,1,0.1\ntt,address,1,0.1\ntt,data,1,0.1\ntt,control,1,0.1\ntt,test,1,0.1\n",
    "corner,group,setup_ns,hold_ns\ntt,clock,1,0.1\ntt,address,1,0.1\ntt,data,1,0.1\ntt,control,1,0.1\ntt,test,1,0.1\n",
    "corner,setup_ns,hold_ns\ntt,1,0.1\n",
    "",
])
def test_setup_hold_table_refuses_missing_or_garbled(tmp_path, text):
    path = tmp_path / "setup_hold.csv"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.setup_hold("tt", path)


def test_setup_hold_table_refuses_a_missing_file_or_corner(tmp_path):
    with pytest.raises(model.ModelError):
        model.setup_hold("tt", tmp_path / "none.csv")
    with pytest.raises(model.ModelError):
        model.setup_hold("ss", CASES / "setup_hold.csv")


def test_timing_bench_passes_and_names_the_pins(tmp_path):
    figures = model.simulate(ROOT / "model" / "timing_bench.sv", tmp_path, model.setup_hold("tt"), ["checks", "wrong"])
    assert figures["checks"] > 30
    assert figures["wrong"] == 0
    log = (tmp_path / "timing_bench.log").read_text()
    assert "hold violation on d[3]" in log
    assert "setup violation on a[0]" in log
    assert "setup violation on ce" in log


def test_timing_bench_moves_no_pin_into_a_hold_window_of_zero_width(tmp_path):
    parameters = model.setup_hold("tt")
    parameters["T_HOLD_DATA_NS"] = 0.1
    full = model.simulate(ROOT / "model" / "timing_bench.sv", tmp_path / "full", parameters, ["checks", "wrong"])
    parameters["T_HOLD_DATA_NS"] = 0.0
    none = model.simulate(ROOT / "model" / "timing_bench.sv", tmp_path / "none", parameters, ["checks", "wrong"])
    # the data hold case judges its warnings and the word read back, two checks
    assert full["checks"] - none["checks"] == 2
    assert full["wrong"] == 0 and none["wrong"] == 0


def test_unwritten_word_reads_unknown_and_a_written_one_does_not(tmp_path):
    figures = model.simulate(CASES / "model_power_up.sv", tmp_path, PARAMETERS, ["unknown", "written"])
    assert figures["unknown"] == 16
    assert figures["written"] == 0
