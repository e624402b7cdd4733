#!/usr/bin/env python3
"""Draws doc/shmoo.png from doc/shmoo.csv, which model/sweeps.py writes."""

import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def load(path):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(rows))


def main():
    rows = load(HERE / "shmoo.csv")
    corners = sorted({row["corner"] for row in rows}, key=["tt", "ss", "ff", "sf", "fs"].index)
    figure, axes = plt.subplots(1, len(corners), figsize=(4 * len(corners), 3), sharey=True, squeeze=False)
    colours = {"1": "tab:green", "0": "tab:red", "": "lightgrey"}
    for axis, corner in zip(axes[0], corners):
        for row in rows:
            if row["corner"] != corner:
                continue
            axis.scatter(float(row["period_ns"]), float(row["vdd_v"]), marker="s", s=28,
                         color=colours[row["pass"]], linewidths=0)
        axis.set_title(f"{corner}, real-number model")
        axis.set_xlabel("clock period (ns)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("vdd (V)")
    figure.tight_layout()
    figure.savefig(HERE / "shmoo.png", dpi=110)


if __name__ == "__main__":
    main()
