#!/usr/bin/env python3
"""Draws the datasheet's read waveform from a column_read run folder."""

import pathlib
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


def main():
    folder = pathlib.Path(sys.argv[1])
    read_plot(folder, pathlib.Path(sys.argv[2]), sys.argv[3] if len(sys.argv) > 3 else "")


if __name__ == "__main__":
    main()
