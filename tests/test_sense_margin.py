import shutil
import subprocess

import pytest

from measure import sense_margin
from measure.sense_margin import MarginError, Plan

PLAN = Plan(read0=(1, 2, 3, 4), read1=(5, 6, 7), nominal=(1, 2), coarse=(3, 4), fine=(5, 6))


def test_margin_is_the_last_right_offset_below_the_first_wrong():
    points = [(0.02, True), (0.10, True), (0.13, True), (0.14, False), (0.30, False)]
    assert sense_margin.margin(points) == (0.13, 0.14)


def test_margin_does_not_depend_on_the_order_of_the_points():
    points = [(0.30, False), (0.13, True), (0.02, True), (0.14, False), (0.10, True)]
    assert sense_margin.margin(points) == (0.13, 0.14)
    assert sense_margin.margin(list(reversed(points))) == (0.13, 0.14)


def test_margin_refuses_a_right_read_above_a_wrong_one():
    with pytest.raises(MarginError):
        sense_margin.margin([(0.10, True), (0.12, False), (0.14, True)])


def test_margin_refuses_a_window_without_a_flip():
    with pytest.raises(MarginError):
        sense_margin.margin([(0.1, True), (0.2, True)])
    with pytest.raises(MarginError):
        sense_margin.margin([(0.1, False), (0.2, False)])
    with pytest.raises(MarginError):
        sense_margin.margin([(float("nan"), True), (0.2, False)])


def test_right_judges_each_read_against_its_own_value():
    assert sense_margin.right(0, 0.05, 1.5)
    assert not sense_margin.right(0, 1.45, 1.5)
    assert sense_margin.right(1, 1.45, 1.5)
    assert not sense_margin.right(1, 0.05, 1.5)
    # undecided is wrong for both
    assert not sense_margin.right(0, 0.75, 1.5)
    assert not sense_margin.right(1, 0.75, 1.5)
    with pytest.raises(MarginError):
        sense_margin.right(2, 0.05, 1.5)


def test_margins_keep_the_two_reads_apart(tmp_path):
    records = tmp_path / "search.txt"
    records.write_text(
        "supply 1.5\n"
        "0 coarse 0.100 0.01\n0 coarse 0.150 1.49\n0 fine 0.120 0.02\n0 fine 0.130 1.48\n"
        "1 coarse 0.050 1.49\n1 coarse 0.200 0.01\n1 fine 0.170 1.47\n1 fine 0.180 0.03\n"
    )
    supply, rows = sense_margin.read_records(records)
    assert supply == 1.5
    found = sense_margin.margins(supply, rows)
    assert found[0] == (0.12, 0.13)
    assert found[1] == (0.17, 0.18)


def test_records_missing_or_garbled(tmp_path):
    with pytest.raises(MarginError):
        sense_margin.read_records(tmp_path / "search.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("supply 1.5\n0 coarse 0.1\n")
    with pytest.raises(MarginError):
        sense_margin.read_records(garbled)
    unsupplied = tmp_path / "unsupplied.txt"
    unsupplied.write_text("0 coarse 0.1 0.01\n")
    with pytest.raises(MarginError):
        sense_margin.read_records(unsupplied)
    one_read = tmp_path / "one_read.txt"
    one_read.write_text("supply 1.5\n0 coarse 0.1 0.01\n0 coarse 0.2 1.4\n")
    with pytest.raises(MarginError):
        sense_margin.margins(*sense_margin.read_records(one_read))


def test_plan_refuses_shared_latches_and_stages_out_of_order():
    with pytest.raises(MarginError):
        Plan(read0=(1, 2), read1=(2, 3), nominal=(1, 2), coarse=(3, 4), fine=(5, 6))
    with pytest.raises(MarginError):
        Plan(read0=(1, 2), read1=(3, 4), nominal=(3, 4), coarse=(1, 2), fine=(5, 6))


def test_settle_time_sits_in_the_low_phase_before_the_edge():
    assert sense_margin.settle_ns(4) == pytest.approx(95.0)


def toy_clock():
    """Rising edges of 0.1 ns at 20 ns + 20 ns * cycle, so each crosses 0.75 V on the edge."""
    points = ["0 0"]
    for cycle in range(1, 7):
        edge = 20.0 + 20.0 * cycle
        points.append(f"{edge - 0.05:g}n 0 {edge + 0.05:g}n 1.5 {edge + 10:g}n 1.5 {edge + 10.1:g}n 0")
    return f"vclk clk 0 pwl({' '.join(points)})"


def toy_lines(plan, sae_ns):
    """Supplies, sae high from the edge plus sae_ns to the edge plus 10 ns, and rbl at 55 mV under ref
    in the odd cycles (read 0) and 90 mV over it in the even ones (read 1)."""
    sae = ["0 0"]
    rbl = ["0 0.99"]
    level = 0.99
    for cycle in range(1, 7):
        edge = 20.0 + 20.0 * cycle
        sae.append(f"{edge + sae_ns}n 0 {edge + sae_ns + 0.1}n 1.5 {edge + 10}n 1.5 {edge + 10.1}n 0")
        rbl.append(f"{edge - 5}n {level}")
        level = 0.845 if cycle % 2 else 0.99
        rbl.append(f"{edge - 4.9}n {level}")
    return [
        ".option num_threads=1",
        "vref ref 0 0.9",
        toy_clock(),
        f"vsae sae 0 pwl({' '.join(sae)})",
        f"vrbl rbl 0 pwl({' '.join(rbl)})",
    ]


def toy_end(plan):
    return [".tran 0.1n 160n", ".control", *sense_margin.script(plan, "1.5"), ".endc", ".end", ""]


# A toy read: a comparator on the probe node against ref stands in for the latch,
# charging dout towards its decision while sae is high and holding it while sae
# is low. It decides about 2 ns after sae, well inside the read limit, so the
# search must bracket 55 and 90 mV.
def toy_deck(plan):
    lines = ["toy read", *toy_lines(plan, 3)]
    for column in plan.read0 + plan.read1:
        lines += [
            f"rline{column} rbl rbl{column} 1",
            sense_margin.source_line(column),
            f"bdecide{column} 0 dout{column} i = v(sae) > 0.75 ? "
            f"((v(probe{column}) > v(ref) ? 1.5 : 0) - v(dout{column})) * 1e-3 : 0",
            f"cdout{column} dout{column} 0 1p",
        ]
    return "\n".join(lines + toy_end(plan))


# A slow toy latch: while sae is high, dout moves at 8.4 V/ns per volt between the
# probe node and ref, between the rails, and holds while sae is low. From sae at the
# edge plus 3 ns to the judgement at the edge plus 8 ns, dout must move 1.05 V (to 30%
# or 70% of 1.5 V), which takes a 25 mV difference. So read 0 (55 mV) reads right up
# to an offset of 30 mV and read 1 (90 mV) up to 65 mV. Judged at the edge plus
# 15 ns, with sae high until the edge plus 10 ns, it would take 17.9 mV, and the
# margins would be 37.1 and 72.1 mV.
SLOW_GAIN = 8.4e-3


def slow_deck(plan):
    lines = ["slow toy read", *toy_lines(plan, 3)]
    for column in plan.read0 + plan.read1:
        difference = f"(v(probe{column}) - v(ref))"
        room = f"({difference} > 0 ? v(dout{column}) < 1.5 : v(dout{column}) > 0)"
        lines += [
            f"rline{column} rbl rbl{column} 1",
            sense_margin.source_line(column),
            f"bdecide{column} 0 dout{column} i = v(sae) > 0.75 ? {SLOW_GAIN:g} * {difference} * {room} : 0",
            f"cdout{column} dout{column} 0 1p",
            f"rdout{column} dout{column} 0 1e12",
        ]
    return "\n".join(lines + toy_end(plan))


def run_toy(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.skip("no ngspice")
    (tmp_path / "toy.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "error" not in (result.stdout + result.stderr).lower()
    supply, rows = sense_margin.read_records(tmp_path / "search.txt")
    assert supply == 1.5
    assert len(rows) == 2 * 7
    return sense_margin.margins(supply, rows)


def test_script_finds_a_known_margin_in_ngspice(tmp_path):
    found = run_toy(tmp_path, toy_deck(PLAN))
    assert found[0][0] < 0.055 < found[0][1]
    assert found[1][0] < 0.090 < found[1][1]
    assert found[0][1] - found[0][0] < 0.005
    assert found[1][1] - found[1][0] < 0.0105


def test_a_decision_after_the_read_limit_counts_as_wrong(tmp_path):
    found = run_toy(tmp_path, slow_deck(PLAN))
    # the fine grids step 3.3 mV (read 0) and 10.1 mV (read 1), so each bracket
    # holds the margin at the limit and excludes the one 15 ns after the edge
    assert found[0][0] < 0.030 < found[0][1] < 0.0371
    assert found[1][0] < 0.065 < found[1][1] < 0.0721


def test_judgement_is_the_clock_edge_plus_the_read_limit():
    lines = sense_margin.script(PLAN, "1.5")
    # the coarse read 0 runs in cycle 3, whose edge is at 80 ns
    assert "meas tran probe_edge_coarse0 when v(clk)=$&probe_half rise=1 td=79n" in lines
    assert "let probe_judge_coarse0 = probe_edge_coarse0 + 8e-9" in lines
    assert "meas tran probe_coarse0_1 find v(dout1) at=$&probe_judge_coarse0" in lines
    assert "meas tran probe_fine1_7 find v(dout7) at=$&probe_judge_fine1" in lines


def test_held_offset_covers_one_cycle_only():
    # cycle 5 has its edge at 120 ns; the offset rises 5 ns before it and falls 5 ns before the next
    assert sense_margin.held(0.032, 5) == "pwl(0 0 115n 0 115.2n 0.032000 135n 0.032000 135.2n 0)"
    assert sense_margin.source_line(1, "dc 0") == "vprobe1 probe1 rbl1 dc 0"


def test_nodesets_name_every_probe_column():
    lines = sense_margin.nodesets((2, 9))
    assert len(lines) == 2
    assert lines[0].startswith(".nodeset v(rbl2)={vdd} v(probe2)={vdd} v(xsense2.s_n)={vdd}")
    assert "v(xsense9.fn)={vdd}" in lines[1]
