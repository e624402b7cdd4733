#!/usr/bin/env python3
"""Runs the macro pattern at tt at several supplies and prints the lowest that passes."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import pattern, spice  # noqa: E402

SUPPLIES = (1.4, 1.3, 1.2, 1.1)


def supply_deck(template, supply):
    body = re.sub(r"\$ROOT\b", str(ROOT), template.split("\n", 1)[1])
    body = body.replace(".end\n", "").rstrip()
    return spice.deck(f"macro pattern at {supply} V", f".param vdd={supply}\n{body}")


def lowest_passing(errors):
    """The lowest supply reached from the top through passing supplies only.

    errors maps each supply to its bit errors; None means no supply passes.
    """
    lowest = None
    for supply in sorted(errors, reverse=True):
        if errors[supply] != 0:
            break
        lowest = supply
    return lowest


def bit_errors(folder, supply):
    """Wrong dout bits of one run; the other pattern figures need not exist at a failing supply."""
    table = pattern.read_table(pathlib.Path(folder) / "waves.txt")
    return pattern.bit_errors(table, pattern.pattern_schedule(), supply)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    template = (ROOT / "benches" / "macro_pattern.sp").read_text()
    # One supply at a time, from the top: a macro run holds about 3 GB, and the
    # other macro benches of a sign-off run beside this one.
    errors = {}
    for supply in SUPPLIES:
        run_folder = folder / f"vdd_{supply:.2f}"
        try:
            spice.run(supply_deck(template, supply), run_folder)
        except spice.SimulationError as error:
            print(f"at {supply} V: {error}", file=sys.stderr)
            return 1
        errors[supply] = bit_errors(run_folder, supply)
        print(f"bit_errors_{int(round(supply * 100))} = {errors[supply]}")

        # a lower supply cannot extend a run of passing supplies that has ended
        if errors[supply]:
            break

    lowest = lowest_passing(errors)
    if lowest is None:
        print(f"the pattern fails at every supply from {max(SUPPLIES)} V down", file=sys.stderr)
        return 1
    print(f"vdd_min_v = {lowest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
