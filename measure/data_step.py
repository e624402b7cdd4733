"""Write-0 margin of a cell against its wordline, and the kit's threshold sigma of the cell's PMOS."""

import math

import numpy

from measure import waves

# The mismatch term of sky130_fd_pr__pfet_01v8_hvt sits outside its geometry factors
HVT_PFET_MISMATCH = "+sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"


class DataStepError(ValueError):
    pass


def check_hvt_pfet_mismatch(head):
    """The HVT PMOS subcircuit's mismatch term must be the plain one that pfet_hvt_sigma assumes."""
    if HVT_PFET_MISMATCH not in head:
        raise DataStepError("the pfet_01v8_hvt mismatch term differs from the one typed in")


def pfet_hvt_sigma(sw_mm_vth0, w, l, mismatch_factor=1.0):
    """Threshold sigma in V of one sky130_fd_pr__pfet_01v8_hvt, w and l in um."""
    if not (sw_mm_vth0 > 0 and w > 0 and l > 0 and mismatch_factor > 0):
        raise DataStepError(f"bad device or kit term: w={w} l={l} sw_mm_vth0={sw_mm_vth0}")
    return sw_mm_vth0 * mismatch_factor / math.sqrt(w * l)


def write_zero(time, q, wwl, supply, start, next_edge):
    """(margin, holds) of a cell written 0 in a data step that starts at start (fill falling).

    margin is the time from q falling through vdd/2 to wwl falling through vdd/2,
    both after start, positive when the cell flipped before the wordline closed,
    and None when q did not fall before next_edge. holds is True when q is below
    30% of vdd half a nanosecond before next_edge. q is searched from start only,
    because a cell holding 1 dips when wwl rises ahead of the fill.
    """
    if not (supply > 0 and start < next_edge):
        raise DataStepError(f"no data step from {start} to {next_edge} on a {supply} V supply")
    half = supply / 2
    wwl_fall = waves.crossing(time, wwl, half, False, start, next_edge)
    try:
        q_fall = waves.crossing(time, q, half, False, start, next_edge)
    except waves.WaveError:
        q_fall = None
    settled = float(numpy.interp(next_edge - 0.5, time, q))
    holds = settled < 0.3 * supply
    margin = None if q_fall is None else wwl_fall - q_fall
    return margin, holds


def worst(margins):
    """(name, margin) of the least margin; a cell that never flipped (None) is the worst of all."""
    if not margins:
        raise DataStepError("no margins")
    unflipped = [name for name, margin in margins.items() if margin is None]
    if unflipped:
        return sorted(unflipped)[0], None
    for name, margin in margins.items():
        if not math.isfinite(margin):
            raise DataStepError(f"margin of {name} is {margin}")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]
