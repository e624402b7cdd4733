import pathlib

import pytest

from benches import bist

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def transcript(name):
    return (CASES / name).read_text()


# self-checking bench report

def test_passing_bench_counts_nothing():
    assert bist.parse_bench(transcript("bist_bench_pass.log")) == 0


def test_two_wrong_verdicts_are_counted():
    assert bist.parse_bench(transcript("bist_bench_direction.log")) == 2


def test_failures_line_must_match_the_verdicts():
    text = transcript("bist_bench_direction.log").replace("failures = 2", "failures = 0")
    with pytest.raises(bist.BenchError):
        bist.parse_bench(text)
    text = transcript("bist_bench_pass.log").replace("failures = 0", "failures = 1")
    with pytest.raises(bist.BenchError):
        bist.parse_bench(text)


def test_truncated_bench_report_fails():
    text = transcript("bist_bench_pass.log")
    with pytest.raises(bist.BenchError):
        bist.parse_bench(text[: text.index("cases =")])
    with pytest.raises(bist.BenchError):
        bist.parse_bench(text.replace("verdict ok good:", "verdict ok good lost", 1))


def test_garbled_bench_report_fails():
    text = transcript("bist_bench_pass.log")
    for garbled in [
        text.replace("failures = 0", "failures = none"),
        text.replace("failures = 0", "failures = -1"),
        text + "failures = 0\n",
        text.replace("verdict ok good:", "verdict maybe good:"),
        "",
    ]:
        with pytest.raises(bist.BenchError):
            bist.parse_bench(garbled)


# reset test report

def test_clean_reset_counts_nothing():
    assert bist.parse_reset(transcript("bist_reset_clean.log")) == 0


def test_unknown_bits_are_counted():
    assert bist.parse_reset(transcript("bist_reset_done_unknown.log")) == 2


def test_reset_count_must_match_the_listed_bits():
    text = transcript("bist_reset_done_unknown.log").replace("unknown pass\n", "")
    with pytest.raises(bist.BenchError):
        bist.parse_reset(text)


def test_garbled_or_empty_reset_report_fails():
    text = transcript("bist_reset_clean.log")
    for garbled in [
        text.replace("unknown_outputs = 0", "unknown_outputs = x"),
        text.replace("unknown_outputs = 0\n", ""),
        text.replace("checks = 187", "checks = 0"),
        text.replace("checks = 187\n", ""),
        "",
    ]:
        with pytest.raises(bist.BenchError):
            bist.parse_reset(garbled)


# simulator failures

def test_compile_error_fails(tmp_path):
    with pytest.raises(bist.BenchError, match="iverilog"):
        bist.simulate([CASES / "bist_broken.sv"], "bist_broken", tmp_path)


def test_fatal_in_simulation_fails(tmp_path):
    with pytest.raises(bist.BenchError, match="vvp"):
        bist.simulate([CASES / "bist_fatal.sv"], "bist_fatal", tmp_path)


def test_compile_error_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(bist.BENCHES, "reset", {
        "sources": ["tests/cases/bist_broken.sv"], "top": "bist_broken", "figure": "unknown_outputs",
    })
    assert bist.main(["reset"]) != 0
    assert "unknown_outputs" not in capsys.readouterr().out
