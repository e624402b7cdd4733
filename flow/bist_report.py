"""Figures of the engine's flow run from the reports that flow/bist.sh leaves in its folder."""

import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def sections(text):
    """Split a report at its '== name' markers."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.match(r"^== (\w+)\s*$", line)
        if marker:
            name = marker.group(1)
            if name in found:
                raise ReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(text, name):
    parts = sections(text)
    if name not in parts:
        raise ReportError(f"no '== {name}' section")
    return parts[name]


def worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack in the setup or hold section."""
    side = {"setup": "max", "hold": "min"}[kind]
    lines = [line for line in section(text, kind).splitlines()
             if line.startswith("worst slack")]
    if len(lines) != 1:
        raise ReportError(f"{kind}: expected one 'worst slack' line, found {len(lines)}")
    match = re.fullmatch(rf"worst slack {side} ({NUMBER})\s*", lines[0])
    if not match:
        raise ReportError(f"{kind}: can't read '{lines[0].strip()}'")
    return float(match.group(1))


def check_constraints(text):
    """check_setup and the slew, load and fanout violators print nothing on a clean design."""
    left = [line for line in section(text, "constraints").splitlines() if line.strip()]
    if left:
        raise ReportError("constraints: " + "; ".join(line.strip() for line in left))


def corner_slacks(text):
    check_constraints(text)
    return {kind: worst_slack(text, kind) for kind in ("setup", "hold")}


def worst_corner(slacks, kind):
    """The corner with the least slack of this kind, and that slack."""
    corner = min(slacks, key=lambda name: slacks[name][kind])
    return corner, slacks[corner][kind]


def idle_power_uw(text):
    """Total power in uW from the Total row of report_power."""
    rows = [line for line in section(text, "power").splitlines()
            if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise ReportError(f"power: expected one Total row, found {len(rows)}")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*",
                         rows[0])
    if not match:
        raise ReportError(f"power: can't read '{rows[0].strip()}'")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12):
        raise ReportError("power: the Total row does not add up")
    return total * 1e6


def drc_violations(report, log):
    """Violations in the detailed router's report, checked against its last count in the log."""
    listed = 0
    for line in report.splitlines():
        if re.match(r"^\s*violation type:", line):
            listed += 1
        elif line.strip() and not re.match(r"^\s*(srcs|bbox|congestion|comment)\b", line):
            raise ReportError(f"route report: can't read '{line.strip()}'")
    counts = re.findall(r"Number of violations = (\S+?)\.?$", log, re.MULTILINE)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"route log: can't read the count '{counts[-1]}'")
    if int(counts[-1]) != listed:
        raise ReportError(f"route: the log counts {counts[-1]} violations, the report lists {listed}")
    return listed


def read(folder, name):
    path = folder / name
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(folder):
    folder = Path(folder)
    slacks = {corner: corner_slacks(read(folder, f"{corner}.rpt")) for corner in CORNERS}
    setup_corner, setup = worst_corner(slacks, "setup")
    hold_corner, hold = worst_corner(slacks, "hold")
    return {
        "slacks": slacks,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": drc_violations(read(folder, "route_drc.rpt"), read(folder, "route.log")),
        "idle_power_uw": idle_power_uw(read(folder, "idle.rpt")),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: bist_report.py FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"bist_report: {error}", file=sys.stderr)
        return 1
    for corner, slack in result["slacks"].items():
        print(f"{corner} corner: setup slack {slack['setup']:.4f} ns, hold slack {slack['hold']:.4f} ns")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"drc_violations = {result['drc_violations']}")
    print(f"idle_power_uw = {result['idle_power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
