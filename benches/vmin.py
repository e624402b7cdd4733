#!/usr/bin/env python3
"""Lowest supply at which the macro pattern passes at tt, searched in one ngspice session."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import pattern, spice  # noqa: E402
from measure.write_margin import Session  # noqa: E402

# The pattern rows cover 1.5 V and up. The search starts at the last vmin
# found and walks in steps of STEP, down while the pattern passes and up while
# it fails, so that two supplies usually settle it.
START = 1.2
STEP = 0.1
FLOOR = 1.0
TOP = 1.5


def grid(supply):
    return round(supply * 100) / 100


def next_supply(errors, start=START, step=STEP, floor=FLOOR, top=TOP):
    """The next supply to simulate, or None once the edge is found or the search is out of range.

    errors maps each supply run so far to its bit errors.
    """
    if not errors:
        return grid(start)
    if errors[grid(start)] == 0:
        lowest = min(errors)
        if errors[lowest] != 0:
            return None
        following = grid(lowest - step)
        return following if following >= floor - 1e-9 else None
    highest = max(errors)
    if errors[highest] == 0:
        return None
    following = grid(highest + step)
    return following if following <= top + 1e-9 else None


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


def first_failing(errors):
    """The highest failing supply below the lowest passing one (or below none), or None."""
    passing = lowest_passing(errors)
    failing = [supply for supply, count in errors.items() if count and (passing is None or supply < passing)]
    return max(failing) if failing else None


def report(errors):
    """Figure lines and a plain sentence on what the search found; the flag says whether vmin is known."""
    passing, failing = lowest_passing(errors), first_failing(errors)
    lines = [f"bit_errors_{int(round(supply * 100))} = {errors[supply]}" for supply in sorted(errors, reverse=True)]
    if passing is None:
        lines.append(f"vdd_fail_v = {failing:.2f}")
        return lines, f"the pattern fails at every supply run, up to {max(errors):.2f} V", False
    lines += [f"vdd_min_v = {passing:.2f}", f"vdd_pass_v = {passing:.2f}"]
    if failing is None:
        return lines, f"every supply run passed, down to {passing:.2f} V where the search stops, so vmin is {passing:.2f} V or lower", True
    lines.append(f"vdd_fail_v = {failing:.2f}")
    return lines, f"the pattern passes at {passing:.2f} V and fails at {failing:.2f} V", True


def bit_errors(folder, supply):
    """Wrong dout bits of one run; the other pattern figures need not exist at a failing supply."""
    table = pattern.read_table(pathlib.Path(folder) / "waves.txt")
    return pattern.bit_errors(table, pattern.pattern_schedule(), supply)


def split_deck(text):
    """(netlist, wave commands) of the macro pattern deck: the netlist without title or .control,
    and the commands of its .control block that follow the run."""
    body = re.sub(r"\$ROOT\b", str(ROOT), text.split("\n", 1)[1])
    if ".control\n" not in body or "\n.endc" not in body:
        raise spice.SimulationError("the macro pattern deck has no .control block")
    netlist, control = body.split(".control\n", 1)
    commands = control.split("\n.endc", 1)[0].splitlines()
    if "run" not in commands:
        raise spice.SimulationError("the macro pattern deck does not run")
    waves = [line for line in commands[commands.index("run") + 1:] if line.strip() and not line.startswith("rusage")]
    if not any(line.startswith("wrdata waves.txt") for line in waves):
        raise spice.SimulationError("the macro pattern deck writes no waves.txt")
    return netlist.strip(), waves


def supply_commands(supply, waves, first):
    folder = f"vdd_{supply:.2f}"
    lines = [] if first else [f"alterparam vdd={supply}", "reset"]
    lines += ["run", "rusage all"]
    lines += [line.replace("wrdata waves.txt", f"wrdata {folder}/waves.txt") for line in waves]
    lines.append("destroy all")
    return lines


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist, waves = split_deck((ROOT / "benches" / "macro_pattern.sp").read_text())

    errors = {}
    supply = next_supply(errors)
    with Session(folder, "vmin") as session:
        # The netlist is expanded once, and each later supply is set by
        # alterparam and reset. One session holds one macro, about 3 GB.
        session.load(spice.deck(f"macro pattern from {supply} V", f".param vdd={supply}\n{netlist}"), "pattern")
        while supply is not None:
            (folder / f"vdd_{supply:.2f}").mkdir(exist_ok=True)
            session.command(supply_commands(supply, waves, first=not errors))
            errors[supply] = bit_errors(folder / f"vdd_{supply:.2f}", supply)
            print(f"at {supply:.2f} V: {errors[supply]} bit errors", file=sys.stderr)
            supply = next_supply(errors)

    pattern.check_initial_conditions((folder / "vmin.log").read_text())

    lines, finding, known = report(errors)
    print("\n".join(lines))
    print(f"vmin: {finding}")
    return 0 if known else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, pattern.WaveformError, KeyError, OSError) as error:
        print(f"vmin: {error}", file=sys.stderr)
        sys.exit(1)
