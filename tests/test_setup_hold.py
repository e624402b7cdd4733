import importlib.util
import math
import pathlib

import pytest

from measure import launch
from measure import setup_hold as aperture

ROOT = pathlib.Path(__file__).resolve().parent.parent
OLD, NEW, DISTURBED = aperture.OLD, aperture.NEW, aperture.DISTURBED
VDD = 1.5


def load_bench():
    spec = importlib.util.spec_from_file_location("setup_hold_bench", ROOT / "benches" / "setup_hold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sampler(new_until, old_from):
    """A register that takes the new value for changes before new_until, the old one after old_from,
    and neither cleanly in between."""
    def capture(offset):
        if offset < new_until:
            return NEW
        if offset > old_from:
            return OLD
        return DISTURBED
    return capture


def search(pins, capture, survey, per_bracket, skew=None, rounds=8):
    """The bench's loop of rounds on a model register instead of a simulation."""
    skew = skew or {}
    samples = [aperture.Sample(pin, offset + skew.get(pin, 0.0), capture(offset + skew.get(pin, 0.0)))
               for trial in survey for pin, offset in trial.items()]
    for _ in range(rounds):
        wanted = aperture.requests(samples, pins, per_bracket)
        if not wanted:
            return aperture.aperture(samples, pins)
        found = aperture.bounds(samples)
        spare = [-aperture.SWEEP_NS, aperture.SWEEP_NS]
        if found.new_before is not None and found.old_after is not None:
            spare = [found.new_before - aperture.COVER_NS, found.old_after + aperture.COVER_NS]
        for trial in aperture.pack(wanted, pins, spare):
            for pin, offset in trial.items():
                moved = offset + skew.get(pin, 0.0)
                samples.append(aperture.Sample(pin, moved, capture(moved)))
    raise AssertionError("the search did not settle")


DATA = [f"d{bit}" for bit in range(16)]


def data_survey():
    return [
        {pin: -1.5 + 0.2 * bit for bit, pin in enumerate(DATA)},
        {pin: -2.5 if bit % 2 == 0 else 2.5 for bit, pin in enumerate(DATA)},
        {pin: 2.5 if bit % 2 == 0 else -2.5 for bit, pin in enumerate(DATA)},
    ]


def test_sixteen_pins_find_a_late_register():
    result = search(DATA, sampler(0.52, 0.58), data_survey(), 8)
    assert result.hold_ns == pytest.approx(0.58, abs=0.05)
    assert result.hold_ns <= 0.58
    assert result.setup_ns == pytest.approx(-0.52, abs=0.05)
    assert result.setup_ns <= -0.52 + 0.05
    assert result.setup_step_ns <= aperture.RESOLUTION_NS
    assert result.hold_step_ns <= aperture.RESOLUTION_NS


def test_one_pin_bisects_both_edges_of_a_wide_window():
    survey = [{"we": offset} for offset in (-2.5, -0.7, 0.0, 0.7, 2.5)]
    result = search(["we"], sampler(0.25, 0.55), survey, 1)
    assert result.setup_ns == pytest.approx(-0.25, abs=0.05)
    assert result.hold_ns == pytest.approx(0.55, abs=0.05)


def test_early_register_gives_positive_setup_and_negative_hold():
    survey = [{"ce": offset} for offset in (-2.5, -0.7, 0.0, 0.7, 2.5)]
    result = search(["ce"], sampler(-0.8, -0.75), survey, 1)
    assert result.setup_ns == pytest.approx(0.8, abs=0.05)
    assert result.hold_ns == pytest.approx(-0.75, abs=0.05)


def test_worst_pin_sets_the_group_in_either_order():
    late = [aperture.Sample("a1", 0.40, DISTURBED), aperture.Sample("a1", 0.44, OLD)]
    early = [aperture.Sample("a2", 0.10, DISTURBED), aperture.Sample("a2", 0.14, OLD)]
    fence = []
    for pin in ("a1", "a2"):
        fence += [aperture.Sample(pin, -0.05, NEW), aperture.Sample(pin, -2.0, NEW), aperture.Sample(pin, 2.0, OLD)]
    fence += [aperture.Sample("a1", -0.01, DISTURBED)]
    for samples in (late + early + fence, fence + early + late):
        result = aperture.aperture(samples, ["a1", "a2"])
        assert result.hold_ns == pytest.approx(0.40)
        assert result.setup_ns == pytest.approx(0.01)


def test_swapped_capture_fails():
    samples = [aperture.Sample("d0", offset / 100, OLD if offset < 30 else NEW) for offset in range(-250, 250, 4)]
    with pytest.raises(aperture.ApertureError):
        aperture.aperture(samples, ["d0"])


def test_coarse_steps_fail():
    samples = [aperture.Sample("we", -2.0, NEW), aperture.Sample("we", -0.04, NEW),
               aperture.Sample("we", 0.0, DISTURBED), aperture.Sample("we", 0.2, OLD),
               aperture.Sample("we", 2.0, OLD)]
    with pytest.raises(aperture.ApertureError, match="hold edge"):
        aperture.aperture(samples, ["we"])
    samples[-2] = aperture.Sample("we", 0.04, OLD)
    assert aperture.aperture(samples, ["we"]).hold_ns == pytest.approx(0.0)


def test_pin_without_both_regions_fails():
    samples = [aperture.Sample("a0", x / 100, NEW if x < 0 else OLD) for x in range(-200, 200, 4)]
    samples += [aperture.Sample("a1", 1.0, OLD)]
    with pytest.raises(aperture.ApertureError, match="a1"):
        aperture.aperture(samples, ["a0", "a1"])


def test_sweep_that_never_reaches_the_old_value_fails():
    samples = [aperture.Sample("ce", x / 10, NEW if x < 25 else DISTURBED) for x in range(-25, 29, 3)]
    with pytest.raises(aperture.ApertureError):
        aperture.aperture(samples, ["ce"])
    with pytest.raises(aperture.ApertureError, match="beyond"):
        aperture.requests(samples, ["ce"], 1)


@pytest.mark.parametrize("bad", [
    lambda: aperture.Sample("d0", 0.1, "maybe"),
    lambda: aperture.Sample("d0", math.nan, OLD),
    lambda: aperture.aperture([], ["d0"]),
    lambda: aperture.aperture([aperture.Sample("d9", 0.0, OLD)], ["d0"]),
    lambda: aperture.word_outcomes([1.5, math.nan], 0b01, 0b10, VDD),
    lambda: aperture.word_outcomes([1.5, 0.0], 0b01, 0b11, VDD),
    lambda: aperture.address_outcomes([5], 5, 7),
    lambda: aperture.pack([("d3", 0.1)], ["d0"], [0.0]),
])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        bad()


def test_word_outcomes_per_bit():
    levels = [1.45, 0.05, 0.75, 0.1]
    assert aperture.word_outcomes(levels, 0b0110, 0b1001, VDD) == [NEW, NEW, DISTURBED, OLD]
    assert aperture.word_outcomes(levels, 0b1001, 0b0110, VDD) == [OLD, OLD, DISTURBED, NEW]


def test_address_from_rows_touched():
    assert aperture.address_outcomes([10], 5, 10) == [NEW] * 4
    assert aperture.address_outcomes([5], 5, 10) == [OLD] * 4
    assert aperture.address_outcomes([7], 5, 10) == [OLD, NEW, OLD, OLD]
    assert aperture.address_outcomes([13], 10, 5) == [NEW, NEW, NEW, OLD]
    assert aperture.address_outcomes([5, 13], 5, 10) == [OLD, OLD, OLD, DISTURBED]
    assert aperture.address_outcomes([], 5, 10) == [DISTURBED] * 4


def test_touched_rows_take_a_quarter_supply():
    peaks = [0.0] * 16
    peaks[3], peaks[9], peaks[12] = 0.36, 0.39, 1.5
    assert aperture.touched(peaks, VDD) == [9, 12]


def test_operation_of_a_cycle():
    quiet = [0.0] * 16
    high = list(quiet)
    high[15] = VDD
    glitch = list(quiet)
    glitch[4] = 0.5
    assert aperture.operation(high, quiet, 15, VDD, True, False, True) == "read"
    assert aperture.operation(high, quiet, 15, VDD, False, False, True) is None
    assert aperture.operation(quiet, high, 15, VDD, False, True, False) == "write"
    assert aperture.operation(quiet, high, 15, VDD, False, False, False) is None
    assert aperture.operation(high, high, 15, VDD, True, True, True) is None
    assert aperture.operation(quiet, quiet, 15, VDD, False, False, True) == "idle"
    assert aperture.operation(quiet, quiet, 15, VDD, False, False, False) is None
    assert aperture.operation(high, glitch, 15, VDD, True, False, True) is None
    runt = list(quiet)
    runt[15] = 0.6
    assert aperture.operation(runt, quiet, 15, VDD, True, False, True) is None


def test_operation_outcome_both_ways():
    assert aperture.operation_outcome("read", "read", "write") == OLD
    assert aperture.operation_outcome("write", "read", "write") == NEW
    assert aperture.operation_outcome("write", "write", "read") == OLD
    assert aperture.operation_outcome("idle", "read", "write") == DISTURBED
    assert aperture.operation_outcome(None, "read", "write") == DISTURBED


def test_pack_gives_every_pin_an_offset():
    wanted = [(None, 0.1), (None, 0.2), ("a2", -1.0), ("a2", 1.0), (None, 0.3)]
    trials = aperture.pack(wanted, ["a0", "a1", "a2", "a3"], [-2.0, 2.0])
    assert all(set(trial) == {"a0", "a1", "a2", "a3"} for trial in trials)
    assert sorted(trial["a2"] for trial in trials) == [-1.0, 1.0]
    offsets = sorted(offset for trial in trials for offset in trial.values())
    for offset in (0.1, 0.2, 0.3):
        assert offset in offsets


def test_clock_duty_and_edges():
    points = launch.clock_points([10.0, 30.0], 20.0, 0.4, ramp_ns=0.2)
    assert points[1:5] == [(9.9, 0), (10.1, 1), (17.9, 1), (18.1, 0)]
    with pytest.raises(ValueError):
        launch.clock_points([10.0], 20.0, 1.2)


def test_level_points_centre_on_the_change():
    points = launch.level_points(0, [(30.4, 1), (50.0, 1), (69.7, 0)], ramp_ns=0.2)
    assert points == [(0.0, 0), (pytest.approx(30.3), 0), (pytest.approx(30.5), 1),
                      (pytest.approx(69.6), 1), (pytest.approx(69.8), 0)]
    with pytest.raises(ValueError):
        launch.level_points(0, [(30.0, 1), (30.1, 0)])


def test_bench_places_each_trial_change_at_its_offset():
    bench = load_bench()
    planned = [("data", {f"d{bit}": 0.05 * bit for bit in range(16)}), ("we_down", {"we": -0.4})]
    trials = bench.make_trials(planned)
    points = bench.pin_points(trials)
    first, second = bench.edge_ns(1), bench.edge_ns(2)
    assert trials[0].old_word == 0x5555 and trials[0].new_word == 0xAAAA
    d3 = points["d3"]
    assert (pytest.approx(first + 0.15 - launch.RAMP_NS / 2), 0) in d3
    assert (pytest.approx(first + 0.15 + launch.RAMP_NS / 2), 1) in d3
    we = points["we"]
    assert (pytest.approx(second - 0.4 + launch.RAMP_NS / 2), 0) in we
    ce = points["ce"]
    assert ce[1] == (pytest.approx(first - bench.QUIET_LEAD_NS - launch.RAMP_NS / 2), 0)


def test_unreadable_trials_count_only_inside_the_unsettled_window():
    settled = [aperture.Sample("a2", -0.2, NEW), aperture.Sample("a1", 0.2, OLD)]
    changes = [("a0", -0.06), ("a1", 0.07), ("a2", -0.79), ("a3", 0.8)]
    found = aperture.attribute(settled, changes)
    assert found == [aperture.Sample("a0", -0.06, DISTURBED), aperture.Sample("a1", 0.07, DISTURBED)]
    assert aperture.attribute(list(reversed(settled)), list(reversed(changes))) == list(reversed(found))
    assert len(aperture.attribute([], changes)) == 4


def test_pwl_keeps_picoseconds_late_in_a_run():
    text = launch.pwl([(0.0, 0), (1030.45, 0), (1030.65, 1)])
    assert "1030.4500n {0*vdd} 1030.6500n {1*vdd}" in text


def start_table(tmp_path, rows):
    path = tmp_path / "start.csv"
    path.write_text("# last searches\ncorner,name,value_ns\n" + "\n".join(rows) + "\n")
    return path


def corner_rows(bench, corner, setup=-0.1, hold=0.1, rising=-0.06, falling=-0.03):
    rows = [f"{corner},{kind}_{group.name},{value:.2f}" for group in bench.GROUPS for kind, value in (("setup", setup), ("hold", hold))]
    return rows + [f"{corner},lag_rising,{rising}", f"{corner},lag_falling,{falling}"]


def test_start_table_gives_each_group_and_lag_of_its_corner(tmp_path):
    bench = load_bench()
    rows = [f"ss,setup_{group.name},{0.1 * index:.1f}" for index, group in enumerate(bench.GROUPS)]
    rows += [f"ss,hold_{group.name},{-0.1 * index:.1f}" for index, group in enumerate(bench.GROUPS)]
    rows += ["ss,lag_rising,-0.065", "ss,lag_falling,-0.027"] + corner_rows(bench, "ff", 0.2, -0.2)
    path = start_table(tmp_path, rows)
    edges, delays = bench.read_start(path, "ss")
    assert edges[bench.GROUPS[3].name] == pytest.approx((-0.3, -0.3))
    assert edges[bench.GROUPS[1].name] == pytest.approx((-0.1, -0.1))
    assert ("d7", 1, -0.065) in delays and ("we", 0, -0.027) in delays
    assert bench.read_start(path, "ff")[0][bench.GROUPS[0].name] == pytest.approx((-0.2, -0.2))
    assert bench.read_start(path, "tt") is None


@pytest.mark.parametrize("row", ["ss,setup_data", "ss,data,0.1", "ss,setup_data,x", "ss,setup_data,4.0"])
def test_garbled_start_table_fails(tmp_path, row):
    bench = load_bench()
    rows = [line for line in corner_rows(bench, "ss") if ",setup_data," not in line] + [row]
    with pytest.raises(aperture.ApertureError):
        bench.read_start(start_table(tmp_path, rows), "ss")


def test_start_table_without_a_group_a_lag_or_a_file_fails(tmp_path):
    bench = load_bench()
    rows = corner_rows(bench, "ss")
    with pytest.raises(aperture.ApertureError, match=bench.GROUPS[0].name):
        bench.read_start(start_table(tmp_path, rows[1:]), "ss")
    with pytest.raises(aperture.ApertureError, match="lag_falling"):
        bench.read_start(start_table(tmp_path, rows[:-1]), "ss")
    with pytest.raises(aperture.ApertureError):
        bench.read_start(tmp_path / "none.csv", "ss")


def test_seeded_survey_straddles_one_edge_or_two():
    bench = load_bench()
    one = bench.seeded_survey(bench.BY_NAME["data"], (0.29, 0.31))
    assert [list(trial.values()) for trial in one] == [pytest.approx([0.275] * 16), pytest.approx([0.325] * 16)]
    two = bench.seeded_survey(bench.BY_NAME["we_up"], (-0.8, -0.4))
    assert [trial["we"] for trial in two] == pytest.approx([-0.825, -0.775, -0.425, -0.375])


def test_seeded_survey_on_the_edges_settles_at_once():
    bench = load_bench()
    capture = sampler(0.29, 0.31)
    survey = bench.seeded_survey(bench.BY_NAME["data"], (0.30, 0.30))
    samples = [aperture.Sample(pin, offset, capture(offset)) for trial in survey for pin, offset in trial.items()]
    assert aperture.requests(samples, DATA, 8) == []
    result = aperture.aperture(samples, DATA)
    assert result.hold_ns == pytest.approx(0.275)
    assert result.setup_ns == pytest.approx(-0.325)
    wide = sampler(-0.8, -0.4)
    survey = bench.seeded_survey(bench.BY_NAME["we_up"], (-0.8, -0.4))
    samples = [aperture.Sample("we", trial["we"], wide(trial["we"])) for trial in survey]
    assert aperture.requests(samples, ["we"], 1) == []
    assert aperture.aperture(samples, ["we"]).setup_ns == pytest.approx(0.775)


def test_seeded_survey_off_the_edges_still_converges():
    bench = load_bench()
    survey = bench.seeded_survey(bench.BY_NAME["we_up"], (-0.4, -0.4))
    result = search(["we"], sampler(0.12, 0.14), list(survey), 1, rounds=12)
    assert result.hold_ns == pytest.approx(0.12, abs=0.05)
    assert result.setup_ns == pytest.approx(-0.14, abs=0.05)


def test_seeded_sources_take_off_each_directions_lag():
    bench = load_bench()
    targets = [("data", offsets) for offsets in bench.seeded_survey(bench.BY_NAME["data"], (0.30, 0.30))]
    delays = [(f"d{bit}", 1, -0.06) for bit in range(16)] + [(f"d{bit}", 0, -0.02) for bit in range(16)]
    planned = bench.sources(targets, delays)
    trials = bench.make_trials(planned)
    for trial in trials:
        for pin, offset in trial.offsets.items():
            rising = trial.new[pin] > trial.old[pin]
            # source offset plus the lag of its direction lands on the target
            landed = offset + (-0.06 if rising else -0.02)
            assert landed in (pytest.approx(0.275), pytest.approx(0.325))


def test_checks_put_every_group_on_both_sides():
    bench = load_bench()
    sides = {(group, check.side) for check in bench.CHECKS for group in check.groups.values()}
    assert sides == {(group.name, side) for group in bench.GROUPS for side in ("late", "early")}
    for check in bench.CHECKS:
        assert bench.expected(check) == (check.old if check.side == "late" else check.new)


def test_check_trials_put_each_changing_pin_at_its_limit():
    bench = load_bench()
    pins = ["ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)]
    delays = [(pin, rising, lag) for pin in pins for rising, lag in ((1, -0.06), (0, -0.02))]
    trials = bench.check_trials(delays)
    assert [trial.group for trial in trials] == [check.name for check in bench.CHECKS]
    for trial, check in zip(trials, bench.CHECKS):
        assert trial.new, check.name
        target = 0.1 if check.side == "late" else -3.0
        for pin, offset in trial.offsets.items():
            assert bench.kind(pin) in check.groups
            rising = trial.new[pin] > trial.old[pin]
            assert offset + (-0.06 if rising else -0.02) == pytest.approx(target, abs=1e-4)
    # hold_write moves data, address and we, and leaves ce alone
    first = trials[0]
    assert {"we", "a0", "d0"} <= set(first.new) and "ce" not in first.new


def test_check_bounds_are_the_limits():
    bench = load_bench()
    figures = bench.check_bounds()
    assert figures["setup_ns"] == pytest.approx(3.0) and figures["hold_ns"] == pytest.approx(0.1)
    assert figures[f"hold_{bench.GROUPS[0].name}_ns"] == pytest.approx(0.1)


def check_table(bench, extra_read=None):
    """Waveforms of the six checks, each cycle doing exactly its expected access."""
    trials = len(bench.CHECKS)
    stop = bench.edge_ns(trials + 1) + 1.0
    time = [index * 0.05 for index in range(int(stop / 0.05) + 1)]
    edges = [bench.edge_ns(cycle) for cycle in range(trials + 2)]

    def wave(points, start=0.0):
        """A level that steps at each (time, level), as ramps of 0.1 ns."""
        values, level, queue = [], start, sorted(points)
        for moment in time:
            while queue and moment >= queue[0][0]:
                level = queue.pop(0)[1]
            values.append(level)
        return values

    table = {"time": [moment * 1e-9 for moment in time], "v(vdd)": [VDD] * len(time)}
    table["v(clk)"] = wave([(edge, VDD) for edge in edges] + [(edge + 10, 0.0) for edge in edges])
    rows = {row: bench.START[row] for row in bench.LOADED_ROWS}
    pulses = {f"{line}{word}": [] for line in ("rwl", "wwl") for word in range(16)}
    cells = {(row, bit): [] for row in bench.LOADED_ROWS for bit in range(16)}
    dout = {bit: [] for bit in bench.LATCH_COLUMNS}
    for number, check in enumerate(bench.CHECKS, start=1):
        access, row, data = bench.expected(check)
        edge = edges[number]
        if access == "write":
            pulses[f"wwl{row}"] += [(edge + 2, VDD), (edge + 12, 0.0)]
            for bit in range(16):
                cells[(row, bit)].append((edge + 8, VDD * ((data >> bit) & 1)))
            rows[row] = data
        elif access == "read":
            pulses[f"rwl{row}"] += [(edge + 1, VDD), (edge + 5, 0.0)]
            for bit in bench.LATCH_COLUMNS:
                dout[bit].append((edge + 6, VDD * ((rows[row] >> bit) & 1)))
        if number == extra_read:
            pulses["rwl0"] += [(edge + 1, VDD), (edge + 5, 0.0)]
    for name, points in pulses.items():
        table[f"v({name})"] = wave(points)
    for (row, bit), points in cells.items():
        table[f"v(xcell{row}_{bit}.q)"] = wave(points, VDD * ((bench.START[row] >> bit) & 1))
    for bit, points in dout.items():
        table[f"v(dout{bit})"] = wave(points, VDD)
    import numpy
    return {name: numpy.array(values) for name, values in table.items()}


def test_judge_passes_checks_that_do_their_access_and_names_one_that_does_more():
    bench = load_bench()
    trials = bench.check_trials([])
    failed, dout_times = bench.judge(trials, check_table(bench))
    assert failed == []
    assert dout_times
    # the hold_write check also reads row 0: a cycle that both wrote and read
    failed, _ = bench.judge(trials, check_table(bench, extra_read=1))
    assert failed == ["hold_write"]
    # an idle check that reads fails too, in the other order of the list
    failed, _ = bench.judge(trials, check_table(bench, extra_read=len(bench.CHECKS)))
    assert failed == [bench.CHECKS[-1].name]
