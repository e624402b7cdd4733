"""Bits that a write left wrong in its cells."""

import numpy

HIGH_SHARE = 0.7
LOW_SHARE = 0.3


def level(time, values, moment):
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} ns lies outside the run ({time[0]:g} to {time[-1]:g} ns)")
    return float(numpy.interp(moment, time, numpy.asarray(values, dtype=float)))


def wrong_bits(time, supply, checks):
    """Count of cells whose q, at the moment of their check, does not hold the written bit.

    checks holds (moment in ns, written word, [q of bit 0, bit 1, ...]). A 1 must sit
    above HIGH_SHARE of the supply and a 0 below LOW_SHARE; a level between counts as wrong.
    """
    if not checks:
        raise ValueError("no written word to check")
    wrong = 0
    for moment, data, cells in checks:
        if not cells:
            raise ValueError(f"no cells for the word checked at {moment:g} ns")
        if data >> len(cells):
            raise ValueError(f"word {data:#x} is wider than its {len(cells)} cells")
        vdd = level(time, supply, moment)
        if not vdd > 0:
            raise ValueError(f"supply {vdd} at {moment:g} ns is not positive")
        for bit, q in enumerate(cells):
            value = level(time, q, moment)
            if (data >> bit) & 1:
                wrong += value < HIGH_SHARE * vdd
            else:
                wrong += value > LOW_SHARE * vdd
    return wrong
