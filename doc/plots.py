#!/usr/bin/env python3
"""Draws the datasheet's read waveform and mismatch histograms from sign-off run folders."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import pattern  # noqa: E402

SIGNALS = [("clk", "clk"), ("rwl3", "rwl (word 3)"), ("rwl12", "rwl (word 12)"), ("tbl", "tbl"),
           ("sae", "sae"), ("ref", "ref"), ("rbl", "rbl"), ("dout", "dout")]


def read_plot(folder, output, title):
    table = pattern.read_table(folder / "read.txt")
    time = table["time"] * 1e9
    window = (time > 58) & (time < 90)
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for name, label in SIGNALS[:3]:
        axes[0].plot(time[window], table[name][window], label=label)
    for name, label in SIGNALS[3:7]:
        axes[1].plot(time[window], table[name][window], label=label)
    axes[2].plot(time[window], table["dout"][window], label="dout")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def sample_figures(bench_folder, name):
    """{corner: [value of each sample]} from the command.log of every sample run of a bench."""
    values = {}
    for run in sorted(bench_folder.iterdir()):
        match = re.match(r"([a-z]+)_.*sample_(\d+)$", run.name)
        if not match:
            continue
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", (run / "command.log").read_text(), re.M)
        if len(found) != 1:
            raise ValueError(f"{run}: {len(found)} values of {name}")
        values.setdefault(match.group(1), []).append(float(found[0]))
    if not values:
        raise ValueError(f"no sample runs in {bench_folder}")
    return values


def histograms(spec_folder, output, title):
    panels = [
        ("write_margin", "wm0_mv", "write 0 margin (mV)", 80),
        ("write_margin", "wm1_mv", "write 1 margin (mV)", 50),
        ("latch_offset", "offset_mv", "latch input offset (mV)", None),
    ]
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for axis, (bench, name, label, limit) in zip(axes, panels):
        values = sample_figures(spec_folder / bench, name)
        for corner in CORNERS:
            if corner in values:
                axis.hist(values[corner], bins=12, histtype="step", linewidth=1.4, label=f"{corner} ({len(values[corner])})")
        if limit is not None:
            axis.axvline(limit, color="r", linestyle="--", linewidth=1, label="limit on mean - 3 sigma")
        axis.set_xlabel(label)
        axis.set_ylabel("samples")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].set_title(title, fontsize=8, loc="left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    if sys.argv[1] == "histograms":
        histograms(pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3]), sys.argv[4] if len(sys.argv) > 4 else "")
        return
    folder = pathlib.Path(sys.argv[1])
    read_plot(folder, pathlib.Path(sys.argv[2]), sys.argv[3] if len(sys.argv) > 3 else "")


if __name__ == "__main__":
    main()
