from benches.vmin import lowest_passing


def test_lowest_of_a_passing_run_from_the_top():
    assert lowest_passing({1.5: 0, 1.4: 0, 1.3: 2, 1.2: 0}) == 1.4
    assert lowest_passing({1.2: 0, 1.3: 2, 1.4: 0, 1.5: 0}) == 1.4


def test_all_pass_and_none_pass():
    assert lowest_passing({1.5: 0, 1.1: 0, 1.3: 0}) == 1.1
    assert lowest_passing({1.5: 1, 1.4: 0}) is None


def test_bit_errors_from_a_run_folder(tmp_path):
    from benches.vmin import bit_errors
    from measure import pattern
    from tests.test_pattern import VDD, synthetic

    table = synthetic(pattern.pattern_schedule())
    table["dout5"] = VDD - table["dout5"]
    names = ["time"] + [name for name in table if name != "time"]
    rows = zip(*(table[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"
    (tmp_path / "waves.txt").write_text(text)
    assert bit_errors(tmp_path, VDD) == 8


def test_bit_errors_without_waves_fails(tmp_path):
    import pytest

    from benches.vmin import bit_errors
    from measure import pattern

    with pytest.raises(pattern.WaveformError):
        bit_errors(tmp_path, 1.8)
