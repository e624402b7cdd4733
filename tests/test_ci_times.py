import os

import pytest

from doc import ci_times


def test_longest_first_on_two_cores():
    assert ci_times.schedule([10, 1, 1, 1], 2) == 10
    assert ci_times.schedule([3, 3, 2, 2, 2], 2) == 7
    assert ci_times.schedule([5, 4, 3], 1) == 12
    assert ci_times.schedule([], 2) == 0


def test_schedule_refuses_no_cores_or_negative_time():
    with pytest.raises(ValueError):
        ci_times.schedule([1], 0)
    with pytest.raises(ValueError):
        ci_times.schedule([1, -1], 2)


def stamp(path, when):
    path.write_text("")
    os.utime(path, (when, when))


def test_runs_of_one_bench_pool_across_spec_folders(tmp_path):
    for spec, (start, end) in (("a", (100, 160)), ("b", (200, 320))):
        run = tmp_path / spec / "spec" / "macro_pattern" / "tt"
        run.mkdir(parents=True)
        stamp(run / "run.sp", start)
        stamp(run / "run.log", end)
    times = ci_times.bench_times(tmp_path / "a" / "spec", tmp_path / "b" / "spec")
    assert times == {"macro_pattern": [60, 120]}
    assert "| macro_pattern | 2 | 2.0 | 1.5 | 3.0 |" in ci_times.table(times)


def test_run_without_stamps_or_spec_fails(tmp_path):
    run = tmp_path / "spec" / "power" / "tt"
    run.mkdir(parents=True)
    stamp(run / "run.sp", 100)
    with pytest.raises(FileNotFoundError):
        ci_times.bench_times(tmp_path / "spec")
    with pytest.raises(FileNotFoundError):
        ci_times.bench_times(tmp_path / "missing")


def test_table_gives_the_two_core_estimate():
    times = {"power": [600.0], "vmin": [1800.0, 1200.0], "write_margin": [60.0] * 10}
    text = ci_times.table(times, 2)
    assert "| vmin | 2 | 30.0 | 25.0 | 50.0 |" in text
    assert "| all | 13 | | | 70 |" in text
    # 30 and 20 + 10 first, then the ten short runs split evenly
    assert text.splitlines()[-1] == "| 2 | 35 |"
    assert ci_times.table(times, 1).splitlines()[-1] == "| 1 | 70 |"
