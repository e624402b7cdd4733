"""Run ngspice in batch mode on a deck and read the figures it prints."""

import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(
    r"(?im)^\s*(error|fatal)\b|timestep too small|failed!?$"
    r"|is not a valid .* line, ignored|unknown subckt"
)
# A transient that a deck stops on purpose (stop when ...) reports each stop as an
# interruption, so only interruptions beyond the deck's own stops count as errors.
INTERRUPTED = re.compile(r"(?im)simulation interrupted")
STOPPED = re.compile(r"(?im)condition met: stop")
# An operating point that one stepping method misses and a later one finds is sound.
STEPPING_MISSED = re.compile(r"(?im)^warning: (dynamic gmin|true gmin|source) stepping failed\s*$")
STEPPING_DONE = re.compile(r"(?im)^note: (true gmin|source) stepping completed\s*$")


class SimulationError(RuntimeError):
    pass


def deck(title, body):
    """A deck on the corner header and the cell netlist that signoff hands a command bench."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"* {title}\n.include {header}\n.include {netlist}\n{body.strip()}\n.end\n"


def errors(output):
    """True when the output shows an error, with operating points that a stepping method found let through."""
    if STEPPING_DONE.search(output):
        output = STEPPING_MISSED.sub("", output)
    return bool(ERROR.search(output)) or unplanned_stop(output)


def unplanned_stop(output):
    return len(INTERRUPTED.findall(output)) > len(STOPPED.findall(output))


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run(text, folder, name="run"):
    """Write the deck into folder, run it, and return its printed figures.

    Any ngspice error, a failed measure or a non-zero exit raises SimulationError.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or errors(output):
        raise SimulationError(f"ngspice failed on {path}; see {name}.log")
    return parse(result.stdout)
