#!/usr/bin/env python3
"""Sense margins of the column read from the decisions of its probe latches."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import sense_margin  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply, rows = sense_margin.read_records(folder / sense_margin.RECORDS)
    found = sense_margin.margins(supply, rows)
    for read in (0, 1):
        last_right, first_wrong = found[read]
        print(f"sense{read}_mv = {1e3 * last_right:.1f}")
        print(f"sense{read}_wrong_mv = {1e3 * first_wrong:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sense_margin.MarginError, KeyError) as error:
        print(f"sense_search: {error}", file=sys.stderr)
        sys.exit(1)
