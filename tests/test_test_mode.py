import math
import pathlib

import pytest

from measure import test_mode

CASES = pathlib.Path(__file__).parent / "cases"


def test_rates_follow_the_stack_counts():
    assert test_mode.rate("00") == 0.5
    assert test_mode.rate("01") == 0.125
    assert test_mode.rate("10") == 0.625
    assert test_mode.rate("11") == 0.8125


def test_screens_sit_between_neighbouring_codes():
    assert test_mode.screen("01") == ("leaky1", pytest.approx(0.4375))
    assert test_mode.screen("10") == ("slow0", pytest.approx(0.5625))
    assert test_mode.screen("11") == ("slow0", pytest.approx(0.71875))


def test_screen_does_not_follow_the_stack_count_of_01():
    # 01 runs 2 stacks with a late sae, but the cell it must reject is still 0.4375 I0
    assert test_mode.screen("01")[1] != pytest.approx((test_mode.rate("01") + test_mode.rate("00")) / 2)
    assert test_mode.screen("01")[1] == pytest.approx((0.375 + 0.5) / 2)


def test_screen_refuses_normal_and_unknown_codes():
    with pytest.raises(test_mode.WeaknessError):
        test_mode.screen("00")
    with pytest.raises(test_mode.WeaknessError):
        test_mode.screen("12")


def test_nfet_sigma_of_the_read_devices():
    # 3.356 mV um over sqrt(0.063 um2) is 13.37 mV, times 1.4187 * 1.5483 * 1.8889
    assert test_mode.nfet_sigma(3.356e-3, 0.42, 0.15) == pytest.approx(55.45e-3, rel=1e-3)
    assert test_mode.nfet_sigma(3.356e-3, 0.42, 5) == pytest.approx(3.695e-3, rel=1e-3)


def test_nfet_sigma_is_not_symmetric_in_w_and_l():
    assert test_mode.nfet_sigma(3.356e-3, 0.42, 5) != pytest.approx(test_mode.nfet_sigma(3.356e-3, 5, 0.42))


def test_nfet_sigma_refuses_bad_sizes():
    with pytest.raises(test_mode.WeaknessError):
        test_mode.nfet_sigma(3.356e-3, 0, 0.15)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.nfet_sigma(-1e-3, 0.42, 0.15)


def test_kit_parameter_reads_both_styles():
    text = (CASES / "kit_parameters.spice").read_text()
    assert test_mode.kit_parameter([text], "sw_mm_vth0_sky130_fd_pr__nfet_01v8") == 3.356e-3
    assert test_mode.kit_parameter([text], "mismatch_factor") == 1.0


def test_kit_parameter_missing_or_conflicting():
    text = (CASES / "kit_parameters.spice").read_text()
    with pytest.raises(test_mode.WeaknessError):
        test_mode.kit_parameter([text], "sw_mm_vth0_sky130_fd_pr__pfet_01v8")
    with pytest.raises(test_mode.WeaknessError):
        test_mode.kit_parameter([text, "+ mismatch_factor = 2\n"], "mismatch_factor")


def test_geometry_check_catches_a_changed_factor():
    text = (CASES / "kit_parameters.spice").read_text()
    test_mode.check_nfet_geometry(text)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.check_nfet_geometry(text.replace("0.035*7/w", "0.035*8/w"))


LVT_MODELS = """
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt+sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc}
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
+ delvto = {swx_vth*(0.020*8/l+0.980)*(0.017*7/w+0.983)*(0.0007*56/(w*l)+0.9993)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

.model nlowvt_model.1 nmos
.ends
"""


def test_lvt_sigma_of_the_access_device():
    # 5.456 mV um over sqrt(0.15 um2), with no geometry factor
    assert test_mode.lvt_sigma(5.456e-3, 1.0, 0.15) == pytest.approx(14.09e-3, rel=1e-3)
    assert test_mode.lvt_sigma(5.456e-3, 1.0, 0.15, 2.0) == pytest.approx(28.17e-3, rel=1e-3)
    assert test_mode.lvt_sigma(5.456e-3, 4.0, 0.15) == pytest.approx(7.04e-3, rel=1e-3)


def test_lvt_sigma_refuses_bad_sizes():
    with pytest.raises(test_mode.WeaknessError):
        test_mode.lvt_sigma(5.456e-3, 1.0, 0)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.lvt_sigma(math.nan, 1.0, 0.15)


def test_lvt_check_catches_a_changed_mismatch_term():
    test_mode.check_lvt_mismatch(LVT_MODELS)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.check_lvt_mismatch(LVT_MODELS.replace("/sqrt(l*w*mult)}", "*(0.02/l+1)/sqrt(l*w*mult)}"))
    with pytest.raises(test_mode.WeaknessError):
        test_mode.check_lvt_mismatch((CASES / "kit_parameters.spice").read_text())


def test_lvt_check_does_not_take_the_nfet_for_the_lvt():
    text = (CASES / "kit_parameters.spice").read_text() + LVT_MODELS
    test_mode.check_lvt_mismatch(text)
    test_mode.check_nfet_geometry(text)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.check_nfet_geometry(LVT_MODELS)


def test_current_sigma_adds_in_quadrature():
    assert test_mode.current_sigma([3.0, 4.0], [1.0, 1.0]) == pytest.approx(5.0)
    assert test_mode.current_sigma([2e-7, 1.5e-5], [0.05, 0.0]) == pytest.approx(1e-8)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.current_sigma([1.0], [1.0, 2.0])
    with pytest.raises(test_mode.WeaknessError):
        test_mode.current_sigma([math.nan, 1.0], [1.0, 2.0])


def test_shift_for_current_interpolates_both_directions():
    shifts = [0.0, 0.1, 0.2]
    falling = [10e-6, 8e-6, 4e-6]
    assert test_mode.shift_for_current(shifts, falling, 6e-6) == pytest.approx(0.15)
    assert test_mode.shift_for_current(shifts[::-1], falling[::-1], 9e-6) == pytest.approx(0.05)
    rising = [1e-9, 1e-7, 1e-5]
    assert test_mode.shift_for_current(shifts, rising, 1e-7) == pytest.approx(0.1)


def test_shift_for_current_refuses_bad_tables():
    with pytest.raises(test_mode.WeaknessError):
        test_mode.shift_for_current([0.0, 0.1], [10e-6, 8e-6], 12e-6)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.shift_for_current([0.0, 0.1, 0.2], [10e-6, 8e-6, 9e-6], 8.5e-6)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.shift_for_current([0.0, 0.1], [10e-6, math.nan], 9e-6)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.shift_for_current([0.0], [10e-6], 10e-6)


def test_logic_level():
    assert test_mode.logic_level(1.4, 1.5) == 1
    assert test_mode.logic_level(0.1, 1.5) == 0
    assert test_mode.logic_level(0.75, 1.5) is None
    with pytest.raises(test_mode.WeaknessError):
        test_mode.logic_level(math.nan, 1.5)


def test_misses_counts_each_wrong_case_in_any_order():
    cases = {
        "ref10_nominal": (0, 0),
        "ref10_weak": (1, 0),
        "wa_nominal": (1, None),
        "wa_weak": (0, 0),
    }
    assert test_mode.misses(cases) == ["ref10_weak", "wa_nominal"]
    backwards = dict(reversed(list(cases.items())))
    assert sorted(test_mode.misses(backwards)) == ["ref10_weak", "wa_nominal"]
    assert test_mode.misses({"ref11_weak": (1, 1)}) == []
    assert test_mode.misses({"wa_weak": (0, 0), "wa_slow": (1, 0)}) == ["wa_slow"]
    assert test_mode.misses({"wa_slow": (1, 0), "wa_weak": (0, 0)}) == ["wa_slow"]


def test_misses_refuses_garbled_cases():
    with pytest.raises(test_mode.WeaknessError):
        test_mode.misses({})
    with pytest.raises(test_mode.WeaknessError):
        test_mode.misses({"ref01_weak": (None, 0)})
    with pytest.raises(test_mode.WeaknessError):
        test_mode.misses({"ref01_weak": (0, 0.4)})


def replica_stacks(code):
    """ref and tbl stacks that conduct under a test_ref code, counted in spice/replica_column.spice."""
    ref1, ref0 = int(code[0]), int(code[1])
    levels = {"vdd": 1, "vss": 0, "en_b": ref1 or not ref0, "en_c": ref1, "en_d": ref1 and ref0}
    lines = (pathlib.Path(__file__).parent.parent / "spice/replica_column.spice").read_text().splitlines()
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    counts = {"ref": 0, "tbl": 0}
    for name, tokens in devices.items():
        for line_name in counts:
            if name.startswith(f"x{line_name}_rw"):
                enable = devices[name.replace("_rw", "_en")]
                if tokens[2] == "rwl_replica" and levels[enable[2]]:
                    counts[line_name] += 1
    return counts


def test_stack_counts_match_the_replica_netlist():
    for code, stacks in test_mode.STACKS.items():
        assert replica_stacks(code)["ref"] == stacks


def test_tbl_runs_at_half_rate_under_01_alone():
    assert replica_stacks("01")["tbl"] == 1
    for code in ("00", "10", "11"):
        assert replica_stacks(code)["tbl"] == 2


def test_latch_sigma_per_corner_and_the_largest_elsewhere():
    assert test_mode.latch_sigma_mv("ff") == pytest.approx(8.00)
    assert test_mode.latch_sigma_mv("ss") == pytest.approx(6.46)
    assert test_mode.latch_sigma_mv("ff_hot_low") == max(test_mode.LATCH_SIGMA_MV.values())
    assert set(test_mode.LATCH_SIGMA_MV) == {"tt", "ss", "ff", "sf", "fs"}


def test_nominal_header_switches_the_mismatch_off():
    sampled = (CASES / "corner_header_mm.spice").read_text()
    nominal = test_mode.nominal_header(sampled)
    assert ".param MC_MM_SWITCH=0\n" in nominal
    assert "MC_MM_SWITCH=1" not in nominal
    assert nominal.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") == sampled


def test_nominal_header_keeps_a_nominal_header():
    plain = (CASES / "corner_header_mm.spice").read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    assert test_mode.nominal_header(plain) == plain


def test_nominal_header_refuses_a_missing_doubled_or_garbled_switch():
    sampled = (CASES / "corner_header_mm.spice").read_text()
    with pytest.raises(test_mode.WeaknessError):
        test_mode.nominal_header(sampled.replace(".param MC_MM_SWITCH=1\n", ""))
    with pytest.raises(test_mode.WeaknessError):
        test_mode.nominal_header(sampled + ".param mc_mm_switch = 1\n")
    with pytest.raises(test_mode.WeaknessError):
        test_mode.nominal_header(sampled.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=on"))
    with pytest.raises(test_mode.WeaknessError):
        test_mode.nominal_header("")


def test_screen_verdicts_inside_and_outside_the_window():
    # a 42.3 mV slow good cell and a 144.5 mV weak cell against limits inside, below and above
    assert test_mode.screen_verdicts(0.090, 0.0423, 0.1445) == (True, True)
    assert test_mode.screen_verdicts(0.020, 0.0423, 0.1445) == (False, True)
    assert test_mode.screen_verdicts(0.160, 0.0423, 0.1445) == (True, False)


def test_screen_verdicts_at_the_edges():
    # the limit is the least shift that keeps 0, so a cell shifted by exactly that much fails to write
    assert test_mode.screen_verdicts(0.0423, 0.0423, 0.1445) == (False, True)
    assert test_mode.screen_verdicts(0.1445, 0.0423, 0.1445) == (True, True)


def test_screen_verdicts_refuse_swapped_or_garbled_shifts():
    with pytest.raises(test_mode.WeaknessError):
        test_mode.screen_verdicts(0.090, 0.1445, 0.0423)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.screen_verdicts(float("nan"), 0.0423, 0.1445)
    with pytest.raises(test_mode.WeaknessError):
        test_mode.screen_verdicts(0.090, 0.0423, float("inf"))
