#!/usr/bin/env python3
"""March C- engine in Icarus: the self-checking bench over the model, or the reset test."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent

BENCHES = {
    "bench": {
        "sources": ["rtl/clock_gate.sv", "rtl/march_bist.sv", "model/sram16x16.sv", "benches/bist_bench.sv"],
        "top": "bist_bench",
        "figure": "failures",
    },
    "reset": {
        "sources": ["rtl/clock_gate.sv", "rtl/march_bist.sv", "benches/bist_reset.sv"],
        "top": "bist_reset",
        "figure": "unknown_outputs",
    },
}


class BenchError(Exception):
    pass


def figure_line(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not found[0].isdigit():
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def parse_bench(text):
    """Wrong verdicts of the self-checking bench, checked against its own case lines."""
    verdicts = re.findall(r"^verdict (\S+) \S+:", text, re.MULTILINE)
    if not verdicts:
        raise BenchError("no verdict lines")
    unknown = sorted(set(verdicts) - {"ok", "WRONG"})
    if unknown:
        raise BenchError(f"verdict lines with an unknown outcome: {', '.join(unknown)}")
    if figure_line(text, "cases") != len(verdicts):
        raise BenchError(f"{len(verdicts)} verdict lines against the bench's own count of cases")
    failures = figure_line(text, "failures")
    if failures != verdicts.count("WRONG"):
        raise BenchError(f"failures = {failures} against {verdicts.count('WRONG')} WRONG verdict lines")
    return failures


def parse_reset(text):
    """Output bits seen unknown after reset, checked against the listed bits."""
    listed = re.findall(r"^unknown \S+$", text, re.MULTILINE)
    if figure_line(text, "checks") == 0:
        raise BenchError("the reset test sampled no outputs")
    count = figure_line(text, "unknown_outputs")
    if count != len(listed):
        raise BenchError(f"unknown_outputs = {count} against {len(listed)} listed bits")
    return count


PARSERS = {"bench": parse_bench, "reset": parse_reset}


def simulate(sources, top, folder):
    """Compile and run one bench, returning what vvp printed."""
    binary = folder / f"{top}.vvp"
    steps = [
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(binary)] + [str(s) for s in sources],
        ["vvp", "-n", str(binary)],
    ]
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"{command[0]} could not run: {error}") from error
        (folder / f"{top}.{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    bench = BENCHES[args.bench]

    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix=f"bist_{args.bench}_"))

    try:
        text = simulate([ROOT / name for name in bench["sources"]], bench["top"], folder)
        value = PARSERS[args.bench](text)
    except BenchError as error:
        print(f"bist {args.bench}: {error}", file=sys.stderr)
        return 1

    # The bench's own counts stay in its log, so the figure below is the only one printed.
    for line in text.splitlines():
        if not re.match(r"\w+ = ", line):
            print(line, file=sys.stderr)
    print(f"{bench['figure']} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
