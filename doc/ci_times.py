#!/usr/bin/env python3
"""Wall time of every bench run of a sign-off, from the start and end stamps of its run folders.

Each argument is a spec folder (build/signoff/NAME/spec, or the spec folder of one
`signoff sim --out` run); runs of the same bench in several folders are pooled.
"""

import argparse
import heapq
import pathlib
import statistics

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("post.log", "run.log", "command.log")


def run_seconds(folder):
    start = [folder / name for name in STARTS if (folder / name).exists()]
    end = [folder / name for name in ENDS if (folder / name).exists()]
    if not start or not end:
        raise FileNotFoundError(f"{folder} has no start or end stamp")
    return max(path.stat().st_mtime for path in end) - min(path.stat().st_mtime for path in start)


def bench_times(*specs):
    times = {}
    for spec in specs:
        spec = pathlib.Path(spec)
        if not spec.is_dir():
            raise FileNotFoundError(f"no spec folder {spec}")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
            if not runs:
                raise FileNotFoundError(f"{bench} holds no runs")
            times.setdefault(bench.name, []).extend(runs)
    return dict(sorted(times.items()))


def table(times, cores=2):
    """The bench table and the wall time of longest-first scheduling on cores, in Markdown."""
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
    durations = [run for runs in times.values() for run in runs]
    lines += [
        "",
        "| Cores | Wall time, longest first, min |",
        "|---|---|",
        f"| {cores} | {schedule(durations, cores) / 60:.0f} |",
    ]
    return "\n".join(lines)


def schedule(durations, cores):
    """Makespan, in the unit of durations, of longest-first list scheduling on cores."""
    if cores < 1:
        raise ValueError("at least one core is needed")
    finish = [0.0] * cores
    for duration in sorted(durations, reverse=True):
        if duration < 0:
            raise ValueError(f"negative duration {duration}")
        heapq.heapreplace(finish, finish[0] + duration)
    return max(finish)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("specs", nargs="*", default=["build/signoff/sram16x16/spec"])
    parser.add_argument("--cores", type=int, default=2, help="cores of the wall-time estimate (-j)")
    options = parser.parse_args()
    print(table(bench_times(*options.specs), options.cores))


if __name__ == "__main__":
    main()
