#!/usr/bin/env python3
"""Wall time of every bench run of a sign-off, from the start and end stamps of its run folder."""

import pathlib
import statistics
import sys

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("post.log", "run.log", "command.log")


def run_seconds(folder):
    start = [folder / name for name in STARTS if (folder / name).exists()]
    end = [folder / name for name in ENDS if (folder / name).exists()]
    if not start or not end:
        raise FileNotFoundError(f"{folder} has no start or end stamp")
    return max(path.stat().st_mtime for path in end) - min(path.stat().st_mtime for path in start)


def bench_times(spec):
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise FileNotFoundError(f"{bench} holds no runs")
        times[bench.name] = runs
    return times


def table(times):
    lines = [
        "| Bench | Runs | Longest run, min | Median run, min | Sum, core-min |",
        "|---|---|---|---|---|",
    ]
    total = 0.0
    for bench, runs in times.items():
        total += sum(runs) / 60
        lines.append(
            f"| {bench} | {len(runs)} | {max(runs) / 60:.1f} | {statistics.median(runs) / 60:.1f} | {sum(runs) / 60:.1f} |"
        )
    lines.append(f"| all | {sum(len(runs) for runs in times.values())} | | | {total:.0f} |")
    return "\n".join(lines)


def main():
    spec = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sram16x16/spec")
    print(table(bench_times(spec)))


if __name__ == "__main__":
    main()
