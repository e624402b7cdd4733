#!/usr/bin/env python3
"""Standby current against temperature at ff, whole core and its split, for the datasheet."""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice  # noqa: E402

TEMPS = [-40, 0, 27, 55, 85]
WORDS = 16
BITS = 16

# One word of the array with each group on its own supply: sixteen cells
# holding 0 (the standby deck's contents), their read ports through the
# precharge devices that hold rbl, the word's row driver and sixteen write
# drivers, and the sixteen sense latches with their output latches at dout = 0
# (ref sits on the read ports' supply, where its precharge holds it). Every
# control input sits at its idle level, as in the standby deck,
# which also starts from .ic levels and settles for 20 us.
WORD = """
.option num_threads=1
vcells cells 0 {{vdd}}
vports ports 0 {{vdd}}
vrow row 0 {{vdd}}
vwrite write 0 {{vdd}}
vlatch latch 0 {{vdd}}
xrow 0 0 0 0 0 row rwl wwl vga row 0 row_driver
{bits}
.control
tran 20n 20u uic
meas tran cells avg i(vcells) from=18u to=20u
meas tran ports avg i(vports) from=18u to=20u
meas tran row avg i(vrow) from=18u to=20u
meas tran write avg i(vwrite) from=18u to=20u
meas tran latch avg i(vlatch) from=18u to=20u
meas tran q_high max v(xcell0.q) from=18u to=20u
let cells_ua = -cells * 1e6
let ports_ua = -ports * 1e6
let row_ua = -row * 1e6
let write_ua = -write * 1e6
let latch_ua = -latch * 1e6
print cells_ua ports_ua row_ua write_ua latch_ua q_high
.endc
"""

BIT = """xcell{i} wbl{i} rbl{i} wwl rwl vga cells 0 bitcell
xprecharge{i} 0 rbl{i} ports precharge
xwrite{i} 0 0 0 wbl{i} write 0 write_driver
.ic v(xcell{i}.q)=0 v(xcell{i}.qb)={{vdd}}
xsense{i} rbl{i} ports 0 dout{i} latch 0 sense_latch
.ic v(xsense{i}.s_n)={{vdd}} v(xsense{i}.r_n)={{vdd}} v(xsense{i}.q)=0 v(xsense{i}.qb)={{vdd}} v(dout{i})=0"""


class SplitError(RuntimeError):
    pass


def figure(text, name):
    """The last value printed as 'name = number' in text."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not values:
        raise SplitError(f"no {name} in the output")
    try:
        return float(values[-1])
    except ValueError:
        raise SplitError(f"{name} = {values[-1]} is not a number") from None


def header(deck_text):
    """The corner lines that signoff put at the top of a deck, through its supply parameter."""
    lines = []
    for line in deck_text.splitlines():
        lines.append(line)
        if line.startswith(".param vdd="):
            return "\n".join(lines)
    raise SplitError("the deck has no .param vdd line")


def split(core_ua, word):
    """Whole-array figures from one word's currents; what the four groups leave is 'other'."""
    groups = {
        "cells": WORDS * word["cells_ua"],
        "read_ports": WORDS * word["ports_ua"],
        "row_drivers": WORDS * word["row_ua"],
        "write_drivers": word["write_ua"],
        "sense_latches": word["latch_ua"],
    }
    # A group may return a trace of current through a node that it shares with
    # another (rbl and ref), but never more than 1 nA or 1% of the core.
    for name, value in groups.items():
        if value < -max(0.001, 0.01 * core_ua):
            raise SplitError(f"{name} draws {value:.4g} uA, below zero")
    groups["other"] = core_ua - sum(groups.values())
    return groups


def core_runs(out, temps):
    folder = out / "core"
    command = ["signoff", "sim", "-j", "3", "--out", str(folder), "signoff/sram16x16.toml", "standby",
               "--corner", "ff", "--at", "temp=" + ",".join(str(temp) for temp in temps)]
    print(" ".join(command))
    subprocess.run(command, cwd=ROOT, check=True)
    runs = {}
    for temp in temps:
        matches = [path for path in (folder / "spec" / "standby").glob("ff*")
                   if re.search(rf"temp_{re.escape(str(float(temp)))}(_|$)", path.name)]
        if len(matches) != 1:
            raise SplitError(f"{len(matches)} standby run folders for {temp} C")
        runs[temp] = matches[0]
    return runs


def word_run(run, out, temp):
    deck = header((run / "run.sp").read_text())
    deck += f"\n.include {run / 'cells.spice'}\n"
    deck += WORD.format(bits="\n".join(BIT.format(i=i) for i in range(BITS)))
    folder = out / f"word_{temp}"
    text = f"* standby split, one word, ff, {temp} C\n{deck}\n.end\n"
    names = ("cells_ua", "ports_ua", "row_ua", "write_ua", "latch_ua", "q_high")
    figures = spice.run(text, folder, "word")
    missing = [name for name in names if name not in figures]
    if missing:
        raise SplitError(f"the word run at {temp} C printed no {', '.join(missing)}")
    if figures["q_high"] > 0.1:
        raise SplitError(f"cell 0 does not hold 0 at {temp} C (q = {figures['q_high']:.3f} V)")
    return figures


def plot(rows, output):
    temps = [row["temp"] for row in rows]
    names = ["cells", "read_ports", "row_drivers", "write_drivers", "sense_latches", "other"]
    labels = ["cells", "read ports", "row drivers", "write drivers", "sense latches", "decoder, replica, wa_bias"]
    figure_, (linear, logarithmic) = plt.subplots(1, 2, figsize=(9, 3.4))
    linear.stackplot(temps, [[max(row[name], 0.0) for row in rows] for name in names], labels=labels, alpha=0.85)
    for axis in (linear, logarithmic):
        axis.plot(temps, [row["core_ua"] for row in rows], "k.-", label="whole core (standby bench)")
        axis.axhline(4.0, color="r", linestyle="--", linewidth=1, label="limit, 4 uA")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("standby current (uA)")
        axis.grid(alpha=0.3, which="both")
    logarithmic.set_yscale("log")
    linear.legend(fontsize=7, loc="upper left")
    linear.set_title("ff, 1.95 V: split by block", fontsize=9)
    logarithmic.set_title("ff, 1.95 V: whole core", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "standby_split"))
    parser.add_argument("--plot-only", action="store_true", help="redraw the PNG from the CSV")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "standby_ff.csv"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "standby_ff.png"))
    options = parser.parse_args()
    out = pathlib.Path(options.out)
    if options.plot_only:
        with open(options.csv) as handle:
            lines = [line for line in handle if not line.startswith("#")]
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]
        plot(rows, options.png)
        return 0

    runs = core_runs(out, TEMPS)
    rows = []
    for temp in TEMPS:
        core_ua = figure((runs[temp] / "run.log").read_text(), "idd_ua")
        word = word_run(runs[temp], out, temp)
        rows.append({"temp": temp, "core_ua": core_ua, **split(core_ua, word)})

    with open(options.csv, "w", newline="") as handle:
        handle.write("# generated by doc/standby_split.py; standby bench and one-word split at ff, 1.95 V\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    plot(rows, options.png)
    for row in rows:
        print(", ".join(f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in row.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SplitError, spice.SimulationError, subprocess.CalledProcessError, OSError) as error:
        print(f"standby_split: {error}", file=sys.stderr)
        sys.exit(1)
