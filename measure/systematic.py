"""Systematic offset of the drawn sense latch: line loads of the extraction and the decision edge."""

import re

from measure.search import SearchError

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    value, unit = float(match.group(1)), match.group(2).lower()
    if unit and unit[0] not in SUFFIX:
        raise NetlistError(f"capacitance {text!r} has an unknown unit")
    if value < 0:
        raise NetlistError(f"capacitance {text!r} is negative")
    return value * (SUFFIX[unit[0]] if unit else 1.0)


def line_loads(netlist, subckt, supplies=("vdd", "vss"), inner="xsense_"):
    """Total wire capacitance on each net of subckt, from the capacitors of its extraction.

    Nets inside the sense latch (named with the inner prefix) and the supplies
    get none. A capacitor between two other nets counts on both.
    """
    loads = {}
    inside = False
    found = False
    for number, line in enumerate(netlist.splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise NetlistError(f"line {number} is not a capacitor: {line.strip()!r}")
        first, second, value = match.groups()
        value = farads(value)
        for net in (first, second):
            if net not in supplies and not net.startswith(inner):
                loads[net] = loads.get(net, 0.0) + value
    if not found:
        raise NetlistError(f"no subcircuit {subckt}")
    if not loads:
        raise NetlistError(f"{subckt} has no wire capacitance")
    return loads


def edge_difference(records, good):
    """ref minus rbl at the decision edge, from the runs of a search that ended at good.

    records maps each ref setting to (reads_one, measured ref minus rbl). The
    edge lies between good, the last setting that read 1, and the nearest
    setting beyond it that read 0, and the figure is the mean of their two
    measured differences.
    """
    if good not in records or not records[good][0]:
        raise SearchError(f"the last passing setting {good!r} did not read 1")
    failing = [setting for setting, (reads_one, _) in records.items() if not reads_one]
    if not failing:
        raise SearchError("no setting read 0")
    above = [setting for setting in failing if setting > good]
    below = [setting for setting in failing if setting < good]
    if above and below:
        raise SearchError("settings read 0 on both sides of the edge")
    nearest = min(above or below, key=lambda setting: abs(setting - good))
    return (records[good][1] + records[nearest][1]) / 2


def with_port(netlist, subckt, net, name):
    """netlist with subckt copied as name, net added as its last port.

    The copy lets a bench drive an inner net (rbl of the pair) through its own
    source impedance. The original subckt stays as it was.
    """
    lines = netlist.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subckt:
            if start is not None:
                raise NetlistError(f"{subckt} is defined twice")
            start = index
    if start is None:
        raise NetlistError(f"no subcircuit {subckt}")
    following = range(start + 1, len(lines))
    end = next((index for index in following if lines[index].lower().startswith((".ends", ".subckt"))), None)
    if end is None or not lines[end].lower().startswith(".ends"):
        raise NetlistError(f"{subckt} has no .ends")
    header = lines[start].split()
    body = lines[start + 1:end]
    if net in header[2:]:
        raise NetlistError(f"{net} is already a port of {subckt}")
    if not any(net in line.split()[1:] for line in body if line and not line.startswith("*")):
        raise NetlistError(f"{subckt} has no net {net}")
    copy = [" ".join([".subckt", name] + header[2:] + [net])] + body + [f".ends {name}"]
    return "\n".join(lines + copy) + "\n"
