#!/usr/bin/env python3
"""Systematic input offset of the drawn sense latch: extracted column pair against its schematic."""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import latch_waves, spice  # noqa: E402
from measure.latch_offset import decision, find_edge  # noqa: E402
from measure.search import SearchError  # noqa: E402
from measure.systematic import edge_difference, line_loads, with_port  # noqa: E402

PORTS = (
    [f"rwl{word}" for word in range(16)] + [f"wwl{word}" for word in range(16)] + [f"vga{word}" for word in range(16)]
    + ["pre_n", "sae", "fill", "wbl_en", "din", "dout", "rwl_replica", "test_ref0", "test_ref1", "ref", "tbl"]
    + ["vdd", "0"]
)
SCHEMATIC = ROOT / "spice" / "column_pair.spice"

# ref minus rbl at the sources, searched around the common mode
SPAN = (-0.1, 0.1)
ROUNDS = 3
DEPTH = 4
BELOW_SUPPLY = 0.2

# Cycle timing in ns
EDGE = 0.2
SETTLE = 2.0
EVALUATE = 5.0
RESET = 1.5
PERIOD = SETTLE + EVALUATE + RESET
CYCLE = latch_waves.Cycle(settle=SETTLE, evaluate=EVALUATE, reset=RESET, edge=EDGE)

# Both lines are driven through 100 ohm, so that the latch's kick is the same small
# step on each. Through 1 kohm rbl (45 fF) took a larger kick than ref (340 fF),
# which gave the schematic pair an offset of -29 mV at tt, and with a floating rbl
# the latch decided while rbl and ref crossed.
DRIVE_OHMS = 100

# sae gates of the fifteen other latches and the wire along the row, as in latch_offset
SAE_LOAD = "130f"

TEMPLATE = """
.option num_threads=1

vsupply vdd 0 {vdd}

* controls through kit buffers, precharge off throughout
vpre pre_in 0 {vdd}
xpre1 pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_1
xpre2 pre_b 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_4
vsae sae_in 0 pwl({sae})
xsae1 sae_in 0 0 vdd vdd sae_b sky130_fd_sc_hd__inv_1
xsae2 sae_b 0 0 vdd vdd sae sky130_fd_sc_hd__inv_4
csae sae 0 {sae_load}

* rbl and ref from the bench
vrbl rbl_drive 0 pwl({rbl})
rrbl rbl_drive rbl {drive_ohms}
vref ref_drive 0 pwl({ref})
rref ref_drive ref {drive_ohms}

* the pair with its cells, replica stacks and write port idle
xpair {ports} rbl {subckt}
cdout dout 0 20f
{ties}
{initial}

.control
tran 20p {stop}n
let supply = v(vdd)[0]
print supply
{samples}
.endc
"""





def ties():
    held = [f"{line}{word}" for line in ("rwl", "wwl", "vga") for word in range(16)]
    held += ["fill", "wbl_en", "din", "rwl_replica", "test_ref0", "test_ref1"]
    return "\n".join(f"vtie_{net} {net} 0 0" for net in held)


def initial(supply):
    # every cell holds 1, so that its read stack is off
    levels = []
    for index in range(16):
        levels += [f"v(xpair.xcell{index}_q)={supply:g}", f"v(xpair.xcell{index}_qb)=0"]
    return ".ic " + " ".join(levels)


def build_deck(differences, supply, subckt):
    common = supply - BELOW_SUPPLY
    samples = []
    for index in range(len(differences)):
        sae_at = index * PERIOD + SETTLE
        samples.append(f"meas tran ref_{index} find v(ref) at={sae_at:.6g}n")
        samples.append(f"meas tran rbl_{index} find v(rbl) at={sae_at:.6g}n")
        late = sae_at + EVALUATE - 0.2
        for name, probe in (("dout", "v(dout)"), ("set", "v(xpair.xsense_s_n)"), ("reset", "v(xpair.xsense_r_n)")):
            samples.append(f"meas tran {name}_{index} find {probe} at={late:.6g}n")
    return TEMPLATE.format(
        vdd=supply,
        sae=CYCLE.pwl(CYCLE.sae(len(differences), supply)),
        sae_load=SAE_LOAD,
        rbl=CYCLE.pwl(CYCLE.steps([common - difference / 2 for difference in differences])),
        ref=CYCLE.pwl(CYCLE.steps([common + difference / 2 for difference in differences])),
        drive_ohms=DRIVE_OHMS,
        ports=" ".join(PORTS),
        subckt=subckt,
        ties=ties(),
        initial=initial(supply),
        stop=f"{len(differences) * PERIOD:.6g}",
        samples="\n".join(samples),
    )


def schematic_copy(extracted):
    """The schematic pair as column_pair_schematic, with the extraction's line loads lumped to ground.

    The latch's own nets keep their schematic capacitance, so that the two
    pairs differ only inside the latch.
    """
    loads = line_loads(extracted, "column_pair")
    text = SCHEMATIC.read_text()
    pattern = re.compile(r"(?m)^\.subckt\s+column_pair\s")
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"{SCHEMATIC} must define column_pair once")
    # Nets that only the extraction names are the middles of the replica stacks, under 0.01 fF each.
    nets = set(re.findall(r"\S+", "\n".join(line for line in text.splitlines() if not line.startswith("*"))))
    loads = {net: value for net, value in loads.items() if net in nets}
    for net in ("rbl", "ref"):
        if net not in loads:
            raise ValueError(f"the extraction gives no wire load on {net}")
    lines = [f"cline_{index} {net} vss {value:.6g}" for index, (net, value) in enumerate(sorted(loads.items()))]
    text = pattern.sub(".subckt column_pair_schematic ", text)
    lines = ["* line loads of the extraction"] + lines + [".ends column_pair"]
    return text.replace(".ends column_pair", "\n".join(lines))


class Bench:
    def __init__(self, folder, supply, label, netlist, subckt):
        self.folder = pathlib.Path(folder)
        self.supply = supply
        self.label = label
        self.subckt = f"{subckt}_probe"
        self.netlist = self.folder / f"{label}.spice"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist.write_text(with_port(netlist, subckt, "rbl", self.subckt))
        self.runs = 0
        self.records = {}

    def evaluate(self, settings):
        # Every judged cycle follows one at the failing end, so that each decision starts from a latch that
        # last read 0. The latch remembers its last result by a few tens of microvolts (at ff a setting read
        # 0 after a 1 and the next one, 0.04 mV lower, read 1 after the 0), which is finer than the search.
        cycles = []
        for setting in settings:
            cycles += [SPAN[1], setting]
        header = os.environ["SIGNOFF_HEADER"]
        body = build_deck(cycles, self.supply, self.subckt)
        title = f"* latch_systematic {self.label} run {self.runs}"
        text = f"{title}\n.include {header}\n.include {self.netlist}\n{body.strip()}\n.end\n"
        figures = spice.run(text, self.folder, name=f"{self.label}{self.runs}")
        self.runs += 1
        results = []
        for index, setting in enumerate(cycles):
            reads_one = decision(
                figures.get(f"dout_{index}"), figures.get(f"set_{index}"), figures.get(f"reset_{index}"), self.supply
            )
            if index % 2 == 0:
                if reads_one:
                    raise SearchError(f"cycle {index} at the failing end {setting} read 1")
                continue
            self.records[setting] = (reads_one, figures[f"ref_{index}"] - figures[f"rbl_{index}"])
            results.append(reads_one)
        return results

    def offset(self):
        good = find_edge(self.evaluate, SPAN[0], SPAN[1], ROUNDS, DEPTH)
        return edge_difference(self.records, good)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=["extracted", "schematic"], help="one pair alone")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    extracted = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    figures = {}
    try:
        if arguments.only != "schematic":
            figures["extracted"] = Bench(folder, supply, "extracted", extracted, "column_pair").offset()
        if arguments.only != "extracted":
            schematic = extracted + "\n" + schematic_copy(extracted)
            figures["schematic"] = Bench(folder, supply, "schematic", schematic, "column_pair_schematic").offset()
    except Exception as error:
        print(f"latch_systematic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_mv = {value * 1e3:.4f}")
    if len(figures) == 2:
        print(f"systematic_mv = {abs(figures['extracted'] - figures['schematic']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
