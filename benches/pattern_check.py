#!/usr/bin/env python3
"""Prints the macro pattern's figures from the waveforms of one run."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import pattern  # noqa: E402


def figures(path):
    table = pattern.read_table(path)
    vdd = float(table["supply"].max())
    schedule = pattern.pattern_schedule()
    return {
        "bit_errors": pattern.bit_errors(table, schedule, vdd),
        "wl_glitch_mv": pattern.wordline_glitch(table, schedule) * 1e3,
        "wbl_hold_ns": pattern.wbl_hold(table, schedule, vdd) * 1e9,
    }


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    pattern.check_initial_conditions((folder / "run.log").read_text())
    for name, value in figures(folder / "waves.txt").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (pattern.WaveformError, OSError) as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        sys.exit(1)
