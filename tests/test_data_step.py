import math

import numpy
import pytest

from measure import data_step, waves
from measure.data_step import DataStepError

KIT_HEAD = (
    ".subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1\n"
    "+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_hvt)*(0.023*8/l+0.977)"
    "+sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
)


def cycle(q_fall, q_end=0.0, dip=True):
    """One write from the edge at 10 ns to the next at 30 ns, data step from 20.5 ns, wwl falling at 22 ns."""
    time = numpy.arange(0.0, 40.0, 0.01)
    wwl = numpy.where((time > 11.0) & (time < 22.0), 1.8, 0.0)
    q = numpy.full_like(time, 1.8)
    if dip:
        # the dip as wwl rises ahead of the fill
        q = numpy.where((time > 11.0) & (time < 11.5), 0.3, q)
    if q_fall is not None:
        q = numpy.where(time >= q_fall, q_end, q)
    return time, q, wwl


def test_margin_is_wwl_fall_less_q_fall():
    time, q, wwl = cycle(20.8)
    margin, holds = data_step.write_zero(time, q, wwl, 1.8, 20.5, 30.0)
    assert margin == pytest.approx(22.0 - 20.8, abs=0.02)
    assert holds


def test_a_cell_that_flips_after_the_wordline_has_a_negative_margin():
    time, q, wwl = cycle(23.0)
    margin, holds = data_step.write_zero(time, q, wwl, 1.8, 20.5, 30.0)
    assert margin == pytest.approx(-1.0, abs=0.02)
    assert holds


def test_the_dip_before_the_data_step_is_not_the_write():
    time, q, wwl = cycle(None)
    margin, holds = data_step.write_zero(time, q, wwl, 1.8, 20.5, 30.0)
    assert margin is None
    assert not holds


def test_a_cell_that_falls_back_to_one_does_not_hold():
    time, q, wwl = cycle(20.8)
    q = numpy.where(time > 25.0, 1.8, q)
    margin, holds = data_step.write_zero(time, q, wwl, 1.8, 20.5, 30.0)
    assert margin == pytest.approx(1.2, abs=0.02)
    assert not holds


def test_write_zero_refuses_a_missing_wordline_or_an_empty_step():
    time, q, wwl = cycle(20.8)
    with pytest.raises(waves.WaveError):
        data_step.write_zero(time, q, numpy.zeros_like(time), 1.8, 20.5, 30.0)
    with pytest.raises(DataStepError):
        data_step.write_zero(time, q, wwl, 1.8, 30.0, 20.5)
    with pytest.raises(DataStepError):
        data_step.write_zero(time, q, wwl, 0.0, 20.5, 30.0)


def test_worst_takes_the_least_margin_in_either_order():
    assert data_step.worst({"0000": 1.5, "fffd": 1.2}) == ("fffd", 1.2)
    assert data_step.worst({"fffd": 1.2, "0000": 1.5}) == ("fffd", 1.2)
    assert data_step.worst({"0000": -0.1, "5555": 0.3}) == ("0000", -0.1)


def test_worst_puts_a_cell_that_never_flipped_last():
    assert data_step.worst({"0000": 1.5, "5555": None}) == ("5555", None)
    with pytest.raises(DataStepError):
        data_step.worst({})
    with pytest.raises(DataStepError):
        data_step.worst({"0000": float("nan")})


def test_pfet_sigma_known_answer():
    # 5.5 mV um over the root of 0.42 um x 0.15 um
    assert data_step.pfet_hvt_sigma(5.5e-3, 0.42, 0.15) == pytest.approx(5.5e-3 / math.sqrt(0.063))
    assert data_step.pfet_hvt_sigma(5.5e-3, 0.42, 0.15, 2.0) == pytest.approx(2 * 5.5e-3 / math.sqrt(0.063))
    assert 1e3 * data_step.pfet_hvt_sigma(5.5e-3, 0.42, 0.15) == pytest.approx(21.91, abs=0.01)
    with pytest.raises(DataStepError):
        data_step.pfet_hvt_sigma(5.5e-3, 0.0, 0.15)


def test_mismatch_term_must_be_the_typed_one():
    data_step.check_hvt_pfet_mismatch(KIT_HEAD)
    with pytest.raises(DataStepError):
        data_step.check_hvt_pfet_mismatch(KIT_HEAD.replace("/sqrt(l*w*mult)", "/sqrt(l*w)"))
