"""Read-path parameters of the real-number model, from block simulations, and the model's own runs."""

import math
import pathlib
import re
import subprocess

import numpy

from measure import spice

MODEL = pathlib.Path(__file__).resolve().parent.parent / "model" / "sram16x16.sv"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ModelError(ValueError):
    pass


# ngspice tables

def read_table(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by lower-case name; the scale comes first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path} holds no table")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the scale does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    for candidate in (key, f"v({key})", f"i({key})"):
        if candidate in table:
            return table[candidate]
    raise ModelError(f"no column {name}")


def scale(table):
    return next(iter(table.values()))


def crossing(time, values, level, rising, after=-math.inf, before=math.inf):
    """First time in (after, before) at which values cross level in the given direction, interpolated."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    above = values > level
    edges = numpy.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    for index in edges:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after < moment < before:
            return float(moment)
    direction = "rising" if rising else "falling"
    raise ModelError(f"no {direction} crossing of {level:g} between {after:g} and {before:g}")


def sample(time, values, moment):
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise ModelError(f"{moment:g} lies outside the run")
    return float(numpy.interp(moment, time, values))


def peak(time, values, after, before):
    """Highest value in [after, before]."""
    time = numpy.asarray(time, dtype=float)
    inside = (time >= after) & (time <= before)
    if not numpy.any(inside):
        raise ModelError(f"no samples between {after:g} and {before:g}")
    return float(numpy.asarray(values, dtype=float)[inside].max())


# read-path quantities

def effective_current(volts, currents, low, high):
    """The current that moves a capacitor from high to low in the same time as currents(volts) does.

    That is (high - low) / integral(dV / I) over [low, high], with I interpolated
    linearly between the points of a DC sweep.
    """
    volts = numpy.asarray(volts, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if not low < high:
        raise ModelError(f"empty range {low:g} to {high:g}")
    if volts[0] > low or volts[-1] < high:
        raise ModelError(f"the sweep {volts[0]:g} to {volts[-1]:g} does not cover {low:g} to {high:g}")
    grid = numpy.linspace(low, high, 201)
    current = numpy.interp(grid, volts, currents)
    if numpy.any(current <= 0):
        raise ModelError("a read current in the range is not positive")
    return (high - low) / numpy.trapezoid(1.0 / current, grid)


def line(t1, v1, t2, v2, origin):
    """Falling slope (V per unit of t) and the level at origin of the line through two points."""
    if t2 == t1:
        raise ModelError("two points at the same time")
    slope = (v1 - v2) / (t2 - t1)
    return slope, v1 + slope * (t1 - origin)


def fit_log_law(differences, delays, reference):
    """(t_ref, tau) of delay = t_ref + tau * ln(reference / |difference|), by least squares."""
    differences = numpy.abs(numpy.asarray(differences, dtype=float))
    delays = numpy.asarray(delays, dtype=float)
    if differences.size != delays.size or differences.size < 2:
        raise ModelError("the log law needs two points or more")
    if not numpy.all(numpy.isfinite(delays)) or numpy.any(differences <= 0):
        raise ModelError("a latch point is not finite or has no input difference")
    if numpy.unique(differences).size < 2:
        raise ModelError("the log law needs two different input differences")
    x = numpy.log(reference / differences)
    tau, t_ref = numpy.polyfit(x, delays, 1)
    if tau <= 0:
        raise ModelError(f"the latch gets faster with less input (tau {tau:g})")
    return float(t_ref), float(tau)


def worse(first, second):
    """The longer of two access times; either missing or not finite fails."""
    for value in (first, second):
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"access time {value} is not a positive number")
    return max(first, second)


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise ModelError(f"transistor access {transistor_ns} is not positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


# model runs

def parameter_include(parameters):
    """Body of the parameter list that a model testbench splices into #( ... )."""
    if not parameters:
        raise ModelError("no model parameters")
    entries = []
    for name, value in parameters.items():
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
            raise ModelError(f"{name} is not a model parameter name")
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value}")
        entries.append(f"    .{name}({value:.6g})")
    return "// generated by benches/model_access.py from block simulations\n" + ",\n".join(entries) + "\n"


def parse_output(text, names):
    """The named figures a model testbench prints; any missing, repeated or garbled one fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"garbled figure line: {line.strip()}") from None
        if name in figures:
            raise ModelError(f"{name} printed twice")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise ModelError(f"{name} = {figures[name]}")
    return figures


def simulate(bench, folder, parameters, names, defines=()):
    """Compile a testbench with the model in Icarus, with the parameters spliced in, and run it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sram16x16_params.svh").write_text(parameter_include(parameters))
    program = folder / f"{pathlib.Path(bench).stem}.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(program)]
    command += [f"-D{define}" for define in defines] + [str(bench), str(MODEL)]
    try:
        built = subprocess.run(command, capture_output=True, text=True)
        if built.returncode != 0:
            raise ModelError(f"iverilog failed: {built.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"Icarus is missing: {error}") from None
    (folder / f"{pathlib.Path(bench).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^(error|fatal)", result.stdout + result.stderr):
        raise ModelError(f"vvp failed on {bench}")
    return parse_output(result.stdout, names)


def transistor_access(figures):
    """access_ns of the column_read deck, taken as that deck does: the worse of its two reads."""
    try:
        return worse(figures["access0_ns"], figures["access1_ns"])
    except KeyError as missing:
        raise spice.SimulationError(f"the column read printed no {missing}") from None
