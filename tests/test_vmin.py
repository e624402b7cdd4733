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


# search

def test_search_walks_down_from_a_passing_start():
    from benches.vmin import next_supply

    assert next_supply({}) == 1.2
    assert next_supply({1.2: 0}) == 1.1
    assert next_supply({1.2: 0, 1.1: 0}) == 1.0
    assert next_supply({1.2: 0, 1.1: 5}) is None


def test_search_walks_up_from_a_failing_start():
    from benches.vmin import next_supply

    assert next_supply({1.2: 3}) == 1.3
    assert next_supply({1.2: 3, 1.3: 1}) == 1.4
    assert next_supply({1.2: 3, 1.3: 0}) is None


def test_search_stops_at_its_ends():
    from benches.vmin import next_supply

    assert next_supply({1.2: 0, 1.1: 0, 1.0: 0}) is None
    assert next_supply({1.2: 1, 1.3: 1, 1.4: 1, 1.5: 1}) is None


def test_first_failing_lies_below_the_lowest_pass():
    from benches.vmin import first_failing

    assert first_failing({1.2: 0, 1.1: 4}) == 1.1
    assert first_failing({1.3: 0, 1.2: 2}) == 1.2
    assert first_failing({1.2: 2, 1.3: 0}) == 1.2
    assert first_failing({1.2: 0, 1.1: 0}) is None
    assert first_failing({1.4: 1, 1.5: 2}) == 1.5


def figures(lines):
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in lines))


def test_report_of_an_edge_in_either_direction():
    from benches.vmin import report

    lines, finding, known = report({1.2: 0, 1.1: 16})
    assert known
    assert figures(lines) == {"bit_errors_120": 0, "bit_errors_110": 16, "vdd_min_v": 1.2, "vdd_pass_v": 1.2, "vdd_fail_v": 1.1}
    assert "passes at 1.20 V and fails at 1.10 V" in finding

    lines, _, known = report({1.2: 3, 1.3: 0})
    assert known
    assert figures(lines)["vdd_min_v"] == 1.3 and figures(lines)["vdd_fail_v"] == 1.2


def test_report_says_when_nothing_fails_or_nothing_passes():
    from benches.vmin import report

    lines, finding, known = report({1.2: 0, 1.1: 0, 1.0: 0})
    assert known
    assert figures(lines)["vdd_min_v"] == 1.0
    assert "vdd_fail_v" not in figures(lines)
    assert "or lower" in finding

    lines, finding, known = report({1.2: 1, 1.3: 1, 1.4: 1, 1.5: 2})
    assert not known
    assert figures(lines)["vdd_fail_v"] == 1.5
    assert "vdd_min_v" not in figures(lines)
    assert "fails at every supply" in finding


# the deck

DECK = """macro pattern: title
* generated
.include $ROOT/spice/core.spice
vdd vdd 0 {vdd}
.tran 0.2n 360n uic
.control
run
rusage all
set wr_vecnames
let clk = v(clk)
wrdata waves.txt clk dout0
.endc
.end
"""


def test_deck_splits_into_netlist_and_wave_commands():
    from benches.vmin import ROOT, split_deck, supply_commands

    netlist, waves = split_deck(DECK)
    assert netlist.startswith("* generated")
    assert f".include {ROOT}/spice/core.spice" in netlist
    assert ".tran 0.2n 360n uic" in netlist and ".control" not in netlist
    assert waves == ["set wr_vecnames", "let clk = v(clk)", "wrdata waves.txt clk dout0"]

    first = supply_commands(1.2, waves, first=True)
    assert first[0] == "run" and "wrdata vdd_1.20/waves.txt clk dout0" in first
    later = supply_commands(1.1, waves, first=False)
    assert later[:3] == ["alterparam vdd=1.1", "reset", "run"]
    assert "wrdata vdd_1.10/waves.txt clk dout0" in later


def test_deck_without_control_or_waves_fails():
    import pytest

    from benches.vmin import split_deck
    from measure import spice

    with pytest.raises(spice.SimulationError):
        split_deck(DECK.replace(".control\n", ""))
    with pytest.raises(spice.SimulationError):
        split_deck(DECK.replace("wrdata waves.txt", "wrdata other.txt"))
    with pytest.raises(spice.SimulationError):
        split_deck(DECK.replace("run\n", "op\n"))


def test_generated_deck_splits():
    from benches.vmin import ROOT, split_deck

    netlist, waves = split_deck((ROOT / "benches" / "macro_pattern.sp").read_text())
    assert " uic" in netlist
    assert any(line.startswith("wrdata waves.txt") for line in waves)
