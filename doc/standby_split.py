#!/usr/bin/env python3
"""Standby current at ff against temperature, and where it is dissipated, device by device."""

import argparse
import collections
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPS = [-40, 0, 27, 55, 85]
PARAMS = ("id", "vds", "vbs", "ibd", "ibs")
FIGURES = ("idd_ua", "control_idd_ua", "macro_idd_ua")
PRINTS_PER_LINE = 5

# groups of the plot and of the CSV, first match wins
GROUPS = [
    ("latch dout buffers", lambda label: label.startswith("column xsense.xbuf")),
    ("latch hold stages", lambda label: re.match(r"column xsense\.x(q|set|rst)", label) is not None),
    ("latch comparators", lambda label: label.startswith("column xsense.")),
    ("cells", lambda label: label.startswith("column xcell.")),
    ("column periphery", lambda label: label.startswith("column ")),
    ("row drivers", lambda label: re.match(r"decoder x(row|dummy)\.", label) is not None),
    ("replica column and wa_bias", lambda label: label.split()[0] in ("replica_column", "wa_bias")),
    ("control", lambda label: label.startswith("control ")),
]


class SplitError(RuntimeError):
    pass


def figure(text, name):
    """The last value printed as 'name = number' in text."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not values:
        raise SplitError(f"no {name} in the output")
    try:
        return float(values[-1])
    except ValueError:
        raise SplitError(f"{name} = {values[-1]} is not a number") from None


def statements(text):
    """Netlist statements with continuations joined and comments dropped, lower case as ngspice reads them."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SplitError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined]


def parse(texts):
    """Subcircuits by name (ports, instance lines) and the top-level instance lines of a deck."""
    subckts, top, current = {}, [], None
    for text in texts:
        in_control = False
        for tokens in statements(text):
            word = tokens[0]
            if word == ".control":
                in_control = True
            elif word == ".endc":
                in_control = False
            elif in_control:
                continue
            elif word == ".subckt":
                current = tokens[1]
                subckts[current] = ([token for token in tokens[2:] if "=" not in token], [])
            elif word == ".ends":
                current = None
            elif word.startswith("x"):
                (subckts[current][1] if current else top).append(tokens)
    return subckts, top


def instance(tokens):
    """Name, nets, subcircuit and parameters of an x line."""
    plain = [token for token in tokens if "=" not in token]
    values = dict(token.split("=", 1) for token in tokens if "=" in token)
    return plain[0], plain[1:-1], plain[-1], values


def is_mosfet(name):
    return name.startswith("sky130_fd_pr__") and ("fet_" in name)


def flatten(subckts, top, roots):
    """Every kit MOSFET under the named top-level instances, as (path, model, nets, values, cell).

    cell is the path and name of the kit standard cell that holds the device, or None.
    """
    devices = []

    def walk(tokens, path, mapping, cell):
        name, nets, model, values = instance(tokens)
        nets = [mapping.get(net, ".".join(path + [net])) for net in nets]
        here = path + [name]
        if is_mosfet(model):
            devices.append((here, model, nets, values, cell))
            return
        if model.startswith("sky130_fd_pr__cap_"):
            return
        if model not in subckts:
            raise SplitError(f"{'.'.join(here)}: no subcircuit {model}")
        ports, body = subckts[model]
        if len(ports) != len(nets):
            raise SplitError(f"{'.'.join(here)}: {model} has {len(ports)} ports, not {len(nets)}")
        inner = dict(zip(ports, nets))
        if cell is None and model.startswith("sky130_fd_sc_"):
            cell = (".".join(here), model)
        for line in body:
            walk(line, here, inner, cell)

    found = set()
    for tokens in top:
        if tokens[0] in roots:
            found.add(tokens[0])
            walk(tokens, [], {}, None)
    missing = set(roots) - found
    if missing:
        raise SplitError(f"no instance {', '.join(sorted(missing))} in the deck")
    return devices


def vector(path, model):
    return f"@m.{'.'.join(path)}.m{model}"


def pair_names(schematic_text, subckts):
    """Schematic names of the extracted pair's devices.

    A device is matched on model, size, gate and channel nets. The extraction splits
    wide devices into fingers and names the inner nets of stacks on its own, so a
    device left over takes the first schematic device of its model and gate whose
    channel nets hold its named ones. Drawn dummies stay unnamed.
    """
    if "column_pair" not in subckts:
        return {}
    schematic = parse([schematic_text])[0]["column_pair"][1]
    pool, every = collections.defaultdict(list), []
    for tokens in schematic:
        name, nets, model, values = instance(tokens)
        if not is_mosfet(model):
            continue
        pool[key(nets, model, values)].append(name)
        every.append((name, model, nets[1], {nets[0], nets[2]}))
    names, left = {}, []
    for tokens in subckts["column_pair"][1]:
        name, nets, model, values = instance(tokens)
        if not is_mosfet(model):
            continue
        matches = pool.get(key(nets, model, values))
        if matches:
            names[name] = matches.pop(0)
        else:
            left.append((name, model, nets))
    for name, model, nets in left:
        named = {net for net in (nets[0], nets[2]) if not net.startswith("net_")}
        if set(nets[:3]) <= {"vss", "0"}:
            continue
        for candidate, other_model, gate, channel in every:
            if other_model == model and gate == nets[1] and named <= channel:
                names[name] = candidate
                break
    return names


def key(nets, model, values):
    drain, gate, source = nets[:3]
    return model, gate, frozenset((drain, source)), float(values["w"]), float(values["l"])


def label(path, model, cell, names):
    """The device's block and its name in the block, with array indices dropped from instance names.

    A kit standard cell counts as one device.
    """
    if cell is not None:
        cell_path, cell_name = cell
        tokens = cell_path.split(".")
        inside = [re.sub(r"\d+", "", token) for token in tokens[1:]]
        name = " ".join(filter(None, [".".join(inside), f"({cell_name.replace('sky130_fd_sc_hd__', '')})"]))
        return block_of(tokens), name
    if len(path) > 2 and path[1] == "xpair":
        schematic = names.get(path[2])
        if schematic is None:
            return "column", f"drawn device {path[2]} ({model.replace('sky130_fd_pr__', '')})"
        parts = re.split(r"_(?=x)", schematic)
        block = "replica_column" if parts[0] == "xreplica" else "column"
        if block == "replica_column":
            parts = parts[1:]
        return block, ".".join([re.sub(r"\d+", "", part) for part in parts[:-1]] + [parts[-1]])
    inside = [re.sub(r"\d+", "", token) for token in path[2:-1]] + [path[-1]]
    if path[0] == "xcontrol":
        inside = [re.sub(r"\d+", "", token) for token in path[1:-1]] + [path[-1]]
    return block_of(path), ".".join(inside)


def owner(path, cell, names):
    """What counts as one device: a kit cell, a schematic device (all its drawn fingers) or an instance."""
    if cell is not None:
        return cell[0]
    if len(path) > 2 and path[1] == "xpair" and path[2] in names:
        return "xpair." + names[path[2]]
    return ".".join(path)


def block_of(path):
    if path[0] == "xcontrol":
        return "control"
    if len(path) > 1 and path[1].startswith("xcolumn"):
        return "column"
    return {"xdecoder": "decoder", "xassist": "wa_bias"}.get(path[1] if len(path) > 1 else "", path[0])


def power(values):
    """Power a device takes, in W: channel and both junctions. Every term is passive in standby."""
    vbd = values["vbs"] - values["vds"]
    return abs(values["vds"] * values["id"]) + abs(vbd * values["ibd"]) + abs(values["vbs"] * values["ibs"])


def supply(deck):
    match = re.search(r"^\.param vdd=(\S+)\s*$", deck, re.M)
    if not match:
        raise SplitError("the deck has no .param vdd line")
    return float(match.group(1))


def device_deck(deck, devices):
    """The bench's deck with every device's parameters printed at the end of the transient."""
    queries = [f"{vector(path, model)}[{param}]" for path, model, *_ in devices for param in PARAMS]
    prints = [
        "print " + " ".join(queries[start:start + PRINTS_PER_LINE])
        for start in range(0, len(queries), PRINTS_PER_LINE)
    ]
    lines = deck.splitlines()
    try:
        end = lines.index(".endc")
    except ValueError:
        raise SplitError("the deck has no .control block") from None
    return "\n".join(lines[:end] + prints + lines[end:]) + "\n"


def read_values(text, devices):
    """Each device's parameters from the printed lines; a device that printed nothing fails."""
    printed = {}
    for match in re.finditer(r"^(@m\.\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", text, re.M):
        try:
            printed[(match.group(1), match.group(2))] = float(match.group(3))
        except ValueError:
            raise SplitError(f"{match.group(1)}[{match.group(2)}] = {match.group(3)} is not a number") from None
    values = []
    for path, model, *_ in devices:
        name = vector(path, model)
        try:
            values.append({param: printed[(name, param)] for param in PARAMS})
        except KeyError as missing:
            raise SplitError(f"{name} printed no {missing.args[0][1]}") from None
    return values


def split(devices, values, vdd, names):
    """Current at vdd that each device dissipates, in uA, summed by block and device name."""
    table = {}
    for (path, model, nets, _, cell), value in zip(devices, values):
        block, name = label(path, model, cell, names)
        row = table.setdefault((block, name), {"ua": 0.0, "owners": set(), "top": None})
        share = power(value) / vdd * 1e6
        row["ua"] += share
        row["owners"].add(owner(path, cell, names))
        if row["top"] is None or share > row["top"][0]:
            row["top"] = (share, abs(value["vds"]), abs(value["id"]) * 1e9)
    return table


def check_closure(table, supplies, tolerance=0.01, floor_ua=0.003):
    """The devices of each supply must account for its current, within 1% or 3 nA.

    The floor is there for ngspice's gmin, which no device reports. It carried 1.1 to
    1.7 nA a supply at ff from -40 C to 85 C and 2.2 nA in the core at ss, 85 C.
    """
    for blocks, measured in supplies:
        total = sum(row["ua"] for (block, _), row in table.items() if block in blocks)
        if abs(total - measured) > max(floor_ua, tolerance * abs(measured)):
            raise SplitError(f"devices of {', '.join(sorted(blocks))} dissipate {total:.4g} uA, "
                             f"the supply gives {measured:.4g} uA")


def grouped(table):
    sums = {name: 0.0 for name, _ in GROUPS}
    for (block, name), row in table.items():
        text = f"{block} {name}"
        group = next((group for group, test in GROUPS if test(text)), None)
        if group is None:
            raise SplitError(f"{text} belongs to no group")
        sums[group] += row["ua"]
    return sums


def bench_runs(out, temps):
    folder = out / "bench"
    command = ["signoff", "sim", "-j", "2", "--out", str(folder), "signoff/sram16x16.toml", "standby",
               "--corner", "ff", "--at", "temp=" + ",".join(str(temp) for temp in temps)]
    print(" ".join(command))
    subprocess.run(command, cwd=ROOT, check=True)
    runs = {}
    for temp in temps:
        matches = [path for path in (folder / "spec" / "standby").glob("ff*")
                   if re.search(rf"temp_{re.escape(str(float(temp)))}(_|$)", path.name)]
        if len(matches) != 1:
            raise SplitError(f"{len(matches)} standby run folders for {temp} C")
        runs[temp] = matches[0]
    return folder, runs


def device_run(spinit, run, out, temp):
    deck = (run / "run.sp").read_text()
    subckts, top = parse([deck, (run / "cells.spice").read_text()])
    devices = flatten(subckts, top, ["xcore", "xcontrol"])
    names = pair_names((ROOT / "spice" / "column_pair.spice").read_text(), subckts)
    folder = out / f"devices_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice",):
        (folder / name).write_text((run / name).read_text())
    (folder / "run.sp").write_text(device_deck(deck, devices))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(spinit)))
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b", output):
        raise SplitError(f"ngspice failed on {folder / 'run.sp'}")
    vdd = supply(deck)
    figures = {name: figure(output, name) for name in FIGURES}
    table = split(devices, read_values(output, devices), vdd, names)
    check_closure(table, [({"column", "replica_column", "decoder", "wa_bias"}, figures["idd_ua"]),
                          ({"control"}, figures["control_idd_ua"])])
    return figures, table


def write_devices(table, path, temp):
    total = sum(row["ua"] for row in table.values())
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by doc/standby_split.py; each device's dissipation over vdd, ff, 1.95 V, {temp} C\n")
        writer = csv.writer(handle)
        writer.writerow(["block", "device", "count", "ua", "share_pct", "largest_ua", "largest_vds_v", "largest_id_na"])
        for (block, name), row in sorted(table.items(), key=lambda item: (-round(item[1]["ua"], 4), item[0])):
            share, vds, current = row["top"]
            writer.writerow([block, name, len(row["owners"]), f"{row['ua']:.4f}", f"{100 * row['ua'] / total:.2f}",
                             f"{share:.5f}", f"{vds:.3f}", f"{current:.4f}"])


def plot(rows, output):
    temps = [row["temp"] for row in rows]
    names = [name for name, _ in GROUPS]
    figure_, (linear, logarithmic) = plt.subplots(1, 2, figsize=(9, 3.4))
    linear.stackplot(temps, [[row[name] for row in rows] for name in names], labels=names, alpha=0.85)
    for axis in (linear, logarithmic):
        axis.plot(temps, [row["macro_ua"] for row in rows], "k.-", label="macro (standby bench)")
        axis.plot(temps, [row["core_ua"] for row in rows], "k.:", label="core alone (the row's figure)")
        axis.axhline(4.0, color="r", linestyle="--", linewidth=1, label="limit, 4 uA")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("standby current (uA)")
        axis.grid(alpha=0.3, which="both")
    logarithmic.set_yscale("log")
    linear.legend(fontsize=6, loc="upper left")
    linear.set_title("ff, 1.95 V: split by device group", fontsize=9)
    logarithmic.set_title("ff, 1.95 V: macro and core", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "standby_split"))
    parser.add_argument("--plot-only", action="store_true", help="redraw the PNG from the CSV")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "standby_ff.csv"))
    parser.add_argument("--devices", default=str(ROOT / "doc" / "standby_devices.csv"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "standby_ff.png"))
    options = parser.parse_args()
    out = pathlib.Path(options.out)
    if options.plot_only:
        with open(options.csv) as handle:
            lines = [line for line in handle if not line.startswith("#")]
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]
        plot(rows, options.png)
        return 0

    folder, runs = bench_runs(out, TEMPS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {temp: pool.submit(device_run, folder / "spice", runs[temp], out, temp) for temp in TEMPS}
        results = {temp: job.result() for temp, job in jobs.items()}

    rows = []
    for temp in TEMPS:
        bench = (runs[temp] / "run.log").read_text()
        figures, table = results[temp]
        for name in FIGURES:
            if abs(figure(bench, name) - figures[name]) > 1e-4 * abs(figure(bench, name)):
                raise SplitError(f"the device run at {temp} C gave {name} {figures[name]:.5g} "
                                 f"against the bench's {figure(bench, name):.5g}")
        rows.append({"temp": temp, "macro_ua": figures["macro_idd_ua"], "core_ua": figures["idd_ua"],
                     "control_ua": figures["control_idd_ua"], **grouped(table)})
    write_devices(results[TEMPS[-1]][1], options.devices, TEMPS[-1])

    with open(options.csv, "w", newline="") as handle:
        handle.write("# generated by doc/standby_split.py; standby bench and its split by device group at ff, 1.95 V\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    plot(rows, options.png)
    for row in rows:
        print(", ".join(f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in row.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SplitError, subprocess.CalledProcessError, OSError) as error:
        print(f"standby_split: {error}", file=sys.stderr)
        sys.exit(1)
