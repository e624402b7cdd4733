import importlib.util
import pathlib

import numpy
import pytest

from measure import waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.5
RAMP_NS = 0.2


def load_bench():
    spec = importlib.util.spec_from_file_location("control_timing", ROOT / "benches" / "control_timing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def signal(time_ns, start_high, crossings):
    """Ramps of RAMP_NS whose midpoints fall at the given times, alternating direction."""
    points_t = [0.0]
    points_v = [VDD if start_high else 0.0]
    level = start_high
    for moment in crossings:
        points_t += [moment - RAMP_NS / 2, moment + RAMP_NS / 2]
        points_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    points_t.append(time_ns[-1])
    points_v.append(points_v[-1])
    return numpy.interp(time_ns, points_t, points_v)


def synthetic_table():
    time_ns = numpy.arange(0, 56, 0.01)
    columns = {
        "v(clk)": signal(time_ns, False, [10, 20, 30, 40, 50]),
        "v(wwl5)": signal(time_ns, False, [31.5, 44.0]),
        "v(fill)": signal(time_ns, False, [31.4, 40.5]),
        "v(wbl_en)": signal(time_ns, False, [31.45, 44.4]),
        "v(rwl10)": signal(time_ns, False, [52.2, 53.8]),
        "v(ren)": signal(time_ns, False, [51.9, 53.4]),
        "v(sel_low1)": signal(time_ns, False, [26.0, 47.0]),
        "v(sel_high1)": signal(time_ns, False, [26.0, 47.1]),
        "v(sel_low2)": signal(time_ns, False, [47.2]),
        "v(sel_high2)": signal(time_ns, False, [47.05]),
        "v(tbl)": signal(time_ns, True, [52.6]),
        "v(sae)": signal(time_ns, False, [53.0]),
    }
    table = {"time": time_ns * 1e-9, "v(vdd)": numpy.full_like(time_ns, VDD)}
    table.update(columns)
    return table


def test_figures_from_known_edges():
    figures = load_bench().figures(synthetic_table())
    expected = {
        "select_lead_ns": 2.8,
        "t_rwl_ns": 2.2,
        "decode_margin_ns": 4.7,
        "t_sae_after_tbl_ns": 0.4,
        "fill_ns": 9.0,
        "data_ns": 3.5,
        "wbl_hold_ns": 0.4,
        "write_end_ns": 5.6,
    }
    assert figures == pytest.approx(expected, abs=2e-3)


def test_wbl_en_falling_first_gives_a_negative_hold():
    table = synthetic_table()
    time_ns = table["time"] * 1e9
    table["v(wbl_en)"] = signal(time_ns, False, [31.45, 43.7])
    assert load_bench().figures(table)["wbl_hold_ns"] == pytest.approx(-0.3, abs=2e-3)


def test_late_select_sets_the_decode_margin():
    table = synthetic_table()
    time_ns = table["time"] * 1e9
    table["v(sel_high1)"] = signal(time_ns, False, [26.0, 52.1])
    assert load_bench().figures(table)["decode_margin_ns"] == pytest.approx(-0.2, abs=2e-3)


def test_missing_sae_edge_raises():
    table = synthetic_table()
    table["v(sae)"] = numpy.zeros_like(table["time"])
    with pytest.raises(waves.WaveError):
        load_bench().figures(table)


def test_missing_column_raises():
    table = synthetic_table()
    del table["v(fill)"]
    with pytest.raises(waves.WaveError):
        load_bench().figures(table)


def test_crossing_interpolates_and_keeps_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 1.0, 1.0, 0.0])
    assert waves.crossing(time, values, 0.25, True) == pytest.approx(0.25)
    assert waves.crossing(time, values, 0.25, False) == pytest.approx(2.75)
    with pytest.raises(waves.WaveError):
        waves.crossing(time, values, 0.25, True, after=0.5)


def test_crossing_respects_the_window():
    time = numpy.linspace(0, 4, 401)
    values = numpy.sin(numpy.pi * time) ** 2
    assert waves.crossing(time, values, 0.5, True, after=1.0) == pytest.approx(1.25, abs=1e-3)
    with pytest.raises(waves.WaveError):
        waves.crossing(time, values, 0.5, True, after=1.3, before=2.2)


def test_read_table(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.5\n 1e-9 0.5 1.0\n 2e-9 1.0 0.5\n")
    table = waves.read_table(path)
    assert waves.column(table, "a") == pytest.approx([0.0, 0.5, 1.0])
    assert waves.column(table, "time")[-1] == pytest.approx(2e-9)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(a)\n 0 0\n 1e-9 0.5 7\n",
        " time v(a)\n 0 0\n 1e-9 nan\n",
        " time v(a)\n 0 0\n 1e-9 x\n",
        " time v(a)\n 1e-9 0\n 0 0.5\n",
        " v(a) v(b)\n 0 0\n 1 0.5\n",
    ],
)
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "none.txt")
