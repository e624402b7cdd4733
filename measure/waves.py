"""Waveform tables written by ngspice's wrdata, and edge times picked from them."""

import math
import pathlib

import numpy


class WaveError(ValueError):
    pass


def read_table(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The scale (time, or the swept source of a DC run) is the first column and must increase.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if scale is not None and scale not in table:
        raise WaveError(f"{path} has no {scale} column")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: the scale does not increase")
    return table


def column(table, name):
    key = name.lower()
    for candidate in (key, f"v({key})", f"i({key})"):
        if candidate in table:
            return table[candidate]
    raise WaveError(f"no waveform {name}")


def _edges(time, values, level, rising):
    """The arrays, and the index of the sample before each crossing of level in the given direction."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise WaveError("time and values must be equal arrays of two samples or more")
    above = values > level
    if rising:
        return time, values, numpy.nonzero(~above[:-1] & above[1:])[0]
    return time, values, numpy.nonzero(above[:-1] & ~above[1:])[0]


def crossing(time, values, level, rising, after=0.0, before=math.inf):
    """First time in (after, before) at which values cross level in the given direction.

    The time is interpolated linearly between samples. No crossing raises WaveError.
    """
    time, values, edges = _edges(time, values, level, rising)
    for index in edges:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after < moment < before:
            return float(moment)
    direction = "rising" if rising else "falling"
    raise WaveError(f"no {direction} crossing of {level:g} between {after:g} and {before:g}")


def count_crossings(time, values, level, rising, after, before):
    """How many times values cross level in the given direction within (after, before)."""
    time, values, edges = _edges(time, values, level, rising)
    return int(sum(1 for index in edges if after < time[index + 1] and time[index] < before))


def peak(time, values, after, before):
    """Highest value in [after, before)."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    inside = (time >= after) & (time < before)
    if not numpy.any(inside):
        raise WaveError(f"no samples between {after:g} and {before:g}")
    return float(values[inside].max())
