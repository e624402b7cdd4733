import numpy
import pytest

from measure import pattern

VDD = 1.8


def synthetic(schedule, hold_ns=0.5, glitch=None):
    """Ideal waveforms of a macro that does exactly what the schedule asks."""
    times = numpy.arange(0.0, pattern.stop_ns(schedule) + 0.05, 0.05) * 1e-9
    table = {"time": times, "supply": numpy.full_like(times, VDD)}
    for kind in ("rwl", "wwl"):
        for word in range(pattern.WORDS):
            table[f"{kind}{word}"] = numpy.zeros_like(times)
    for bit in range(pattern.BITS):
        table[f"dout{bit}"] = numpy.zeros_like(times)
        table[f"wbl{bit}"] = numpy.zeros_like(times)
    for cycle, access in enumerate(schedule):
        edge = pattern.edge_ns(cycle) * 1e-9
        if access.kind == "read":
            on = (times >= edge + 3e-9) & (times < edge + 6e-9)
            table[f"rwl{access.word}"][on] = VDD
            later = times >= edge + 7e-9
            for bit in range(pattern.BITS):
                table[f"dout{bit}"][later] = VDD * ((access.data >> bit) & 1)
        elif access.kind == "write":
            on = (times >= edge + 3e-9) & (times < edge + 13e-9)
            table[f"wwl{access.word}"][on] = VDD
            driven = (times >= edge + 3e-9) & (times < edge + (13 + hold_ns) * 1e-9)
            for bit in range(pattern.BITS):
                if (access.data >> bit) & 1:
                    table[f"wbl{bit}"][driven] = VDD
    if glitch:
        name, cycle, level = glitch
        edge = pattern.edge_ns(cycle) * 1e-9
        table[name][(times >= edge + 4e-9) & (times < edge + 5e-9)] = level
    return table


def test_schedule_is_checkerboard_over_four_words():
    schedule = pattern.pattern_schedule()
    assert schedule[0].kind == "idle"
    assert [access.word for access in schedule[1:9]] == [0, 5, 10, 15] * 2
    assert schedule[1] == pattern.Access("write", 0, 0x5555)
    assert schedule[2] == pattern.Access("write", 5, 0xAAAA)
    assert schedule[9] == pattern.Access("write", 0, 0xAAAA)
    assert schedule[16] == pattern.Access("read", 15, 0x5555)


def test_clean_run_has_no_errors():
    schedule = pattern.pattern_schedule()
    assert pattern.bit_errors(synthetic(schedule), schedule, VDD) == 0


def test_counts_a_flipped_bit_and_an_undecided_bit():
    schedule = pattern.pattern_schedule()
    table = synthetic(schedule)
    table["dout3"] = VDD - table["dout3"]
    assert pattern.bit_errors(table, schedule, VDD) == 8
    table = synthetic(schedule)
    table["dout7"] = numpy.full_like(table["dout7"], VDD / 2)
    assert pattern.bit_errors(table, schedule, VDD) == 8


def test_missing_output_fails():
    schedule = pattern.pattern_schedule()
    table = synthetic(schedule)
    del table["dout15"]
    with pytest.raises(pattern.WaveformError):
        pattern.bit_errors(table, schedule, VDD)


def test_glitch_on_unselected_lines_in_either_kind():
    schedule = pattern.pattern_schedule()
    assert pattern.wordline_glitch(synthetic(schedule), schedule) == 0.0
    low = synthetic(schedule, glitch=("rwl3", 2, 0.25))
    assert pattern.wordline_glitch(low, schedule) == pytest.approx(0.25)
    high = synthetic(schedule, glitch=("wwl15", 5, 0.4))
    assert pattern.wordline_glitch(high, schedule) == pytest.approx(0.4)


def test_selected_line_of_the_other_kind_counts():
    schedule = pattern.pattern_schedule()
    table = synthetic(schedule, glitch=("rwl0", 1, 0.3))
    assert pattern.wordline_glitch(table, schedule) == pytest.approx(0.3)


def test_wbl_hold_sign_and_size():
    schedule = pattern.pattern_schedule()
    assert pattern.wbl_hold(synthetic(schedule, hold_ns=0.5), schedule, VDD) == pytest.approx(0.5e-9, abs=0.06e-9)
    assert pattern.wbl_hold(synthetic(schedule, hold_ns=-0.3), schedule, VDD) == pytest.approx(-0.3e-9, abs=0.06e-9)


def test_wbl_hold_missing_fall_fails():
    schedule = pattern.pattern_schedule()
    table = synthetic(schedule)
    table["wbl0"] = numpy.full_like(table["wbl0"], VDD)
    with pytest.raises(pattern.WaveformError):
        pattern.wbl_hold(table, schedule, VDD)


def test_read_table_rejects_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time dout0\n0 0\n1e-9 1.8\n")
    assert pattern.read_table(good)["dout0"][1] == pytest.approx(1.8)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time dout0\n0 0\n1e-9 x\n")
    with pytest.raises(pattern.WaveformError):
        pattern.read_table(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0\n1e-9 1.8\n")
    with pytest.raises(pattern.WaveformError):
        pattern.read_table(headless)
    with pytest.raises(pattern.WaveformError):
        pattern.read_table(tmp_path / "missing.txt")


def test_unset_initial_conditions_are_found():
    log = (
        "Warning : IC on non-existent node - xsram.xcore.xpair.xcell3_q, ignored\n"
        "   Please check line .ic v(xsram.xcore.xpair.xcell3_q)=0\n"
        "Doing analysis at TEMP = 27.000000\n"
    )
    assert pattern.unset_initial_conditions(log) == ["xsram.xcore.xpair.xcell3_q"]
    assert pattern.unset_initial_conditions("Doing analysis at TEMP = 27.000000\n") == []


def test_missing_initial_condition_stops_the_run():
    log = "Warning: IC on non-existent node - xsram.xcore.xpair.xcell3_q, ignored\n"
    with pytest.raises(pattern.WaveformError, match="xcell3_q"):
        pattern.check_initial_conditions(log)
    pattern.check_initial_conditions("Doing analysis at TEMP = 27.000000\n")
