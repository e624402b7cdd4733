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
    for moment in sorted(crossings):
        points_t += [moment - RAMP_NS / 2, moment + RAMP_NS / 2]
        points_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    points_t.append(time_ns[-1])
    points_v.append(points_v[-1])
    return numpy.interp(time_ns, points_t, points_v)


# Step times of each write, from its clock edge, with a different worst in each figure:
# wwl rise, fill fall, wwl fall, wbl_en fall, the selects settled.
WRITE_STEPS = {
    0: (1.5, 10.5, 14.0, 14.4, 17.2),
    2: (1.5, 10.7, 14.0, 14.7, 16.9),
    4: (1.4, 10.2, 13.9, 14.2, 17.4),
}
# ren, rwl, tbl and sae of each read, from its edge
READ_STEPS = {1: (0.9, 1.2, 2.6, 3.0), 3: (0.9, 1.3, 2.5, 3.1), 5: (0.8, 1.2, 2.7, 3.0)}


def synthetic_table(bench, words=None):
    edges = [bench.access.edge_ns(cycle) for cycle in range(len(bench.SCHEDULE) + 1)]
    time_ns = numpy.arange(0, bench.STOP_NS, 0.01)
    crossings = {name: [] for name in ["clk", "wwl5", "wwl10", "rwl5", "rwl10", "fill", "wbl_en", "ren", "tbl", "sae"]}
    crossings.update({name: [] for name in bench.access.SELECTS})
    for cycle, edge in enumerate(edges):
        crossings["clk"] += [edge, edge + bench.DUTY[min(cycle, len(bench.DUTY) - 1)] * 20]
    selected = {name: False for name in bench.access.SELECTS}
    selected["sel_low1"] = selected["sel_high1"] = True
    for cycle, (rise, fill, fall, release, settle) in WRITE_STEPS.items():
        edge = edges[cycle]
        word = bench.SCHEDULE[cycle].word
        crossings[f"wwl{word}"] += [edge + rise, edge + fall]
        crossings["fill"] += [edge + rise + 0.1, edge + fill]
        crossings["wbl_en"] += [edge + rise + 0.05, edge + release]
        following = bench.SCHEDULE[cycle + 1].word
        for name in bench.selects(word):
            crossings[name].append(edge + settle - 0.3)
        for name in bench.selects(following):
            crossings[name].append(edge + settle)
    for cycle, (ren, rwl, tbl, sae) in READ_STEPS.items():
        edge = edges[cycle]
        word = bench.SCHEDULE[cycle].word
        crossings["ren"] += [edge + ren, edge + sae + 0.3]
        crossings[f"rwl{word}"] += [edge + rwl, edge + sae + 0.6]
        crossings["tbl"] += [edge + tbl, edge + bench.DUTY[cycle] * 20 + 1]
        crossings["sae"] += [edge + sae, edge + bench.DUTY[cycle] * 20 + 2]
    starts_high = {"tbl": True, "sel_low1": True, "sel_high1": True}
    table = {"time": time_ns * 1e-9, "v(vdd)": numpy.full_like(time_ns, VDD)}
    for name, moments in crossings.items():
        table[f"v({name})"] = signal(time_ns, starts_high.get(name, False), moments)

    # cells of both rows hold what was last written there, or a given word
    words = words or {}
    for word in bench.LOADED_ROWS:
        for bit in range(16):
            moments = []
            level = False
            for cycle, item in enumerate(bench.SCHEDULE):
                if item.kind == "write" and item.word == word:
                    value = bool((words.get(cycle, item.data) >> bit) & 1)
                    if value != level:
                        moments.append(edges[cycle] + 5)
                        level = value
            table[f"v(xcell{word}_{bit}.q)"] = signal(time_ns, False, moments)
    return table


def test_figures_from_known_edges():
    bench = load_bench()
    figures = bench.figures(synthetic_table(bench))
    expected = {
        "fill_40_ns": 9.0, "fill_50_ns": 9.2, "fill_60_ns": 8.8,
        "data_40_ns": 3.5, "data_50_ns": 3.3, "data_60_ns": 3.7,
        "wbl_hold_40_ns": 0.4, "wbl_hold_50_ns": 0.7, "wbl_hold_60_ns": 0.3,
        "write_end_40_ns": 5.6, "write_end_50_ns": 5.3, "write_end_60_ns": 5.8,
        "select_lead_40_ns": 2.8, "select_lead_50_ns": 3.1, "select_lead_60_ns": 2.6,
        "t_rwl_40_ns": 1.2, "t_rwl_50_ns": 1.3, "t_rwl_60_ns": 1.2,
        "t_sae_after_tbl_40_ns": 0.4, "t_sae_after_tbl_50_ns": 0.6, "t_sae_after_tbl_60_ns": 0.3,
        "sae_lead_40_ns": 5.0, "sae_lead_50_ns": 6.9, "sae_lead_60_ns": 9.0,
        "ren_40_ns": 0.9, "ren_50_ns": 0.9, "ren_60_ns": 0.8,
        "fill_ns": 8.8, "data_ns": 3.3, "wbl_hold_ns": 0.3, "write_end_ns": 5.3,
        "select_lead_ns": 2.6, "sae_lead_ns": 5.0, "t_rwl_ns": 1.3, "t_sae_after_tbl_ns": 0.6,
        "wrong_bits": 0, "extra_pulses": 0,
    }
    assert figures == pytest.approx(expected, abs=2e-3)


def test_wbl_en_falling_first_gives_a_negative_hold():
    bench = load_bench()
    table = synthetic_table(bench)
    time_ns = table["time"] * 1e9
    edge = bench.access.edge_ns(2)
    table["v(wbl_en)"] = signal(
        time_ns, False,
        [bench.access.edge_ns(0) + 1.55, bench.access.edge_ns(0) + 14.4, edge + 1.55, edge + 13.7,
         bench.access.edge_ns(4) + 1.45, bench.access.edge_ns(4) + 14.2],
    )
    assert bench.figures(table)["wbl_hold_ns"] == pytest.approx(-0.3, abs=2e-3)


def test_a_word_written_wrong_is_counted():
    bench = load_bench()
    # the 60% write leaves two bits of 0xA5A5 flipped
    figures = bench.figures(synthetic_table(bench, {4: 0xA5A5 ^ 0x0101}))
    assert figures["wrong_bits"] == 2


def test_a_second_wordline_pulse_is_counted():
    bench = load_bench()
    table = synthetic_table(bench)
    time_ns = table["time"] * 1e9
    edge = bench.access.edge_ns(2)
    # the 50% write raises wwl10 again after its first pulse, within its own cycle
    table["v(wwl10)"] = signal(time_ns, False, [edge + 1.5, edge + 14.0, edge + 15.0, edge + 18.0])
    assert bench.extra_pulses(table) == 1


def test_an_access_without_a_wordline_raises():
    bench = load_bench()
    table = synthetic_table(bench)
    table["v(rwl5)"] = numpy.zeros_like(table["time"])
    with pytest.raises(waves.WaveError):
        bench.extra_pulses(table)


def test_count_crossings_keeps_direction_and_window():
    time = numpy.linspace(0, 4, 401)
    values = numpy.sin(numpy.pi * time) ** 2
    # rising through 0.5 at 0.25, 1.25, 2.25 and 3.25, falling at 0.75, 1.75, 2.75 and 3.75
    assert waves.count_crossings(time, values, 0.5, True, 0.0, 4.0) == 4
    assert waves.count_crossings(time, values, 0.5, False, 0.0, 2.0) == 2
    assert waves.count_crossings(time, values, 0.5, True, 1.5, 2.1) == 0


def test_missing_sae_edge_raises():
    bench = load_bench()
    table = synthetic_table(bench)
    table["v(sae)"] = numpy.zeros_like(table["time"])
    with pytest.raises(waves.WaveError):
        bench.figures(table)


def test_missing_column_raises():
    bench = load_bench()
    table = synthetic_table(bench)
    del table["v(fill)"]
    with pytest.raises(waves.WaveError):
        bench.figures(table)
    table = synthetic_table(bench)
    del table["v(xcell10_3.q)"]
    with pytest.raises(waves.WaveError):
        bench.figures(table)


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
