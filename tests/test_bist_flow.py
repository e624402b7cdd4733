import shutil
from pathlib import Path

import pytest

from flow import bist_report
from flow.bist_report import ReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"bist_flow_{name}").read_text()


def run_folder(tmp_path, slow="slow.rpt", fast="fast.rpt"):
    shutil.copy(CASES / f"bist_flow_{slow}", tmp_path / "slow.rpt")
    shutil.copy(CASES / f"bist_flow_{fast}", tmp_path / "fast.rpt")
    shutil.copy(CASES / "bist_flow_idle.rpt", tmp_path / "idle.rpt")
    shutil.copy(CASES / "bist_flow_route_drc.rpt", tmp_path / "route_drc.rpt")
    shutil.copy(CASES / "bist_flow_route.log", tmp_path / "route.log")
    return tmp_path


# slack

def test_negative_slack_stays_negative():
    assert bist_report.worst_slack(case("slow.rpt"), "setup") == pytest.approx(-0.2150)
    assert bist_report.worst_slack(case("fast.rpt"), "hold") == pytest.approx(-0.0420)


def test_setup_and_hold_are_not_swapped():
    assert bist_report.worst_slack(case("slow.rpt"), "hold") == pytest.approx(1.4411)
    assert bist_report.worst_slack(case("fast.rpt"), "setup") == pytest.approx(10.8217)


def test_worse_corner_in_both_orders():
    slow = bist_report.corner_slacks(case("slow.rpt"))
    fast = bist_report.corner_slacks(case("fast.rpt"))
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert bist_report.worst_corner(slacks, "setup") == ("slow", pytest.approx(-0.2150))
        assert bist_report.worst_corner(slacks, "hold") == ("fast", pytest.approx(-0.0420))


def test_worse_corner_with_the_reports_swapped(tmp_path):
    result = bist_report.figures(run_folder(tmp_path, slow="fast.rpt", fast="slow.rpt"))
    assert (result["setup_corner"], result["setup_slack_ns"]) == ("fast", pytest.approx(-0.2150))
    assert (result["hold_corner"], result["hold_slack_ns"]) == ("slow", pytest.approx(-0.0420))


def test_missing_hold_section_fails():
    text = case("slow.rpt").replace("== hold\n", "")
    with pytest.raises(ReportError, match="hold"):
        bist_report.worst_slack(text, "hold")


def test_garbled_slack_fails():
    for bad in ("worst slack max -0.21.50", "worst slack max INF", "worst slack max", "worst slack min -0.2150"):
        text = case("slow.rpt").replace("worst slack max -0.2150", bad)
        with pytest.raises(ReportError):
            bist_report.worst_slack(text, "setup")


def test_unconstrained_endpoints_fail():
    text = case("fast.rpt").replace(
        "== constraints\n", "== constraints\nWarning: There are 4 unconstrained endpoints.\n")
    with pytest.raises(ReportError, match="unconstrained"):
        bist_report.corner_slacks(text)


# power

def test_idle_power_in_microwatts():
    assert bist_report.idle_power_uw(case("idle.rpt")) == pytest.approx(148.2372, abs=1e-3)


def test_idle_power_behind_the_clock_gate():
    text = case("idle_gated.rpt")
    assert bist_report.idle_power_uw(text) == pytest.approx(1.32695, abs=1e-4)
    with pytest.raises(ReportError, match="power"):
        bist_report.idle_power_uw(text[: text.index("== power")])


def test_missing_or_garbled_total_fails():
    text = case("idle.rpt")
    for bad in (text.replace("Total  ", "Sum    "), text.replace("1.482372e-04", "1.48x372e-04"),
                text.replace("1.482372e-04", "2.964744e-04"), text.replace("== power\n", "")):
        with pytest.raises(ReportError):
            bist_report.idle_power_uw(bad)


# routing

def test_router_violations_counted():
    assert bist_report.drc_violations(case("route_drc.rpt"), case("route.log")) == 3


def test_clean_route_is_zero():
    log = case("route.log").replace("= 3.", "= 0.")
    assert bist_report.drc_violations("", log) == 0


def test_router_count_disagreeing_with_its_log_fails():
    with pytest.raises(ReportError, match="log counts 0"):
        bist_report.drc_violations(case("route_drc.rpt"), case("route.log").replace("= 3.", "= 0."))
    with pytest.raises(ReportError):
        bist_report.drc_violations("", case("route.log"))


def test_router_log_without_count_or_garbled_fails():
    with pytest.raises(ReportError, match="Number of violations"):
        bist_report.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError):
        bist_report.drc_violations("", case("route.log").replace("= 3.", "= three."))
    with pytest.raises(ReportError, match="can't read"):
        bist_report.drc_violations(case("route_drc.rpt") + "report cut short\n", case("route.log"))


# whole folder

def test_figures_printed(tmp_path, capsys):
    assert bist_report.main(["bist_report.py", str(run_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.2150" in lines
    assert "hold_slack_ns = -0.0420" in lines
    assert "drc_violations = 3" in lines
    assert "idle_power_uw = 148.237" in lines


def test_missing_report_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "route_drc.rpt").unlink()
    assert bist_report.main(["bist_report.py", str(folder)]) == 1
    assert "route_drc.rpt is missing" in capsys.readouterr().err
