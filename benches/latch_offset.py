#!/usr/bin/env python3
"""Sense latch input offset by bisection at the bitline common mode."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import latch_waves, spice  # noqa: E402
from measure.latch_offset import decision, find_edge  # noqa: E402

SPAN = 0.1
ROUNDS = 3
DEPTH = 4
BELOW_SUPPLY = 0.2

# Cycle timing in ns. The inputs settle with a 0.5 ns time constant, and
# the kick of the last evaluation must die out before the next one.
SETTLE = 5.0
EVALUATE = 3.5
RESET = 1.5
PERIOD = SETTLE + EVALUATE + RESET
EDGE = 0.1
CYCLE = latch_waves.Cycle(settle=SETTLE, evaluate=EVALUATE, reset=RESET, edge=EDGE, time_digits=4)

# Both inputs carry rbl's load. In the macro, ref carries sixteen times rbl
# and sixteen latches kick it together, so per latch it moves as rbl does.
# A lone latch on the whole of ref reads every input within 100 mV as 0,
# because only inp then takes the kick of about 0.25 V.
DRIVE_OHMS = 30e3

TEMPLATE = """
.option num_threads=1

vsupply vdd 0 {{vdd}}

* rbl on inp
vrbl rbl_drive 0 pwl({rbl_pwl})
rrbl rbl_drive inp {drive_ohms}
cw_rbl inp 0 8f
{rbl_ports}
xpre_rbl pre_n inp vdd precharge

* ref share on inn
vref ref_drive 0 pwl({ref_pwl})
rref ref_drive inn {drive_ohms}
cw_ref inn 0 8f
{ref_ports}
xpre_ref pre_n inn vdd precharge

* controls through kit inverters
vpre pre_in 0 0
xpre_inv pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1
vsae sae_in 0 pwl({sae_pwl})
xsae_inv1 sae_in 0 0 vdd vdd sae_b sky130_fd_sc_hd__inv_1
xsae_inv2 sae_b 0 0 vdd vdd sae sky130_fd_sc_hd__inv_4
csae sae 0 {sae_load}

* latch and its load
xdut inp inn sae dout vdd 0 sense_latch
cdout dout 0 20f

.control
* a 200 ps step limit lost decisions, so keep 50 ps
tran 50p {stop}n
let supply = v(vdd)[0]
print supply
{samples}
{delays}
.endc
"""

# sae gates of fifteen more latches (about 8 fF each) and 105 um of wire
SAE_LOAD = "130f"





def read_ports(node):
    return "\n".join(
        f"x{node}_port{index} {node} 0 {node}_port{index} 0 sky130_fd_pr__nfet_01v8"
        " w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14"
        for index in range(16)
    )


DELAYS = """
meas tran rise_delay trig v(sae) val={half} rise=2 targ v(dout) val={half} td={second}n rise=1
meas tran fall_delay trig v(sae) val={half} rise=3 targ v(dout) val={half} td={third}n fall=1
print rise_delay fall_delay
"""


def build_deck(differences, supply, delays=False):
    common = supply - BELOW_SUPPLY
    rbl = [common + difference / 2 for difference in differences]
    ref = [common - difference / 2 for difference in differences]
    samples = []
    for index in range(len(differences)):
        time = index * PERIOD + SETTLE + EVALUATE - 0.2
        for node, probe in (("dout", "v(dout)"), ("set", "v(xdut.s_n)"), ("reset", "v(xdut.r_n)")):
            samples.append(f"meas tran {node}_{index} find {probe} at={time:.4g}n")
    return TEMPLATE.format(
        rbl_pwl=CYCLE.pwl(CYCLE.steps(rbl)),
        ref_pwl=CYCLE.pwl(CYCLE.steps(ref)),
        drive_ohms=DRIVE_OHMS,
        rbl_ports=read_ports("inp"),
        ref_ports=read_ports("inn"),
        sae_pwl=CYCLE.pwl(CYCLE.sae(len(differences), supply)),
        sae_load=SAE_LOAD,
        stop=f"{len(differences) * PERIOD:.4g}",
        delays=DELAYS.format(half=supply / 2, second=PERIOD, third=2 * PERIOD) if delays else "",
        samples="\n".join(samples),
    )


class Bench:
    def __init__(self, folder, supply):
        self.folder = folder
        self.supply = supply
        self.runs = 0
        self.delays = []

    def evaluate(self, differences):
        # A settling cycle below the span comes first, so dout starts at 0 and
        # the next two cycles (both ends of the span) give a rise and a fall.
        first = self.runs == 0
        if first:
            differences = [-SPAN] + list(differences)
        text = spice.deck(f"latch_offset run {self.runs}", build_deck(differences, self.supply, delays=first))
        figures = spice.run(text, self.folder, name=f"offset{self.runs}")
        self.runs += 1
        supply = figures["supply"]
        results = []
        for index in range(len(differences)):
            results.append(
                decision(
                    figures[f"dout_{index}"],
                    figures[f"set_{index}"],
                    figures[f"reset_{index}"],
                    supply,
                )
            )
        if first:
            self.delays += [figures["rise_delay"], figures["fall_delay"]]
            results = results[1:]
        return results


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, supply)
    try:
        edge = find_edge(bench.evaluate, SPAN, -SPAN, ROUNDS, DEPTH)
    except Exception as error:
        print(f"latch_offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {edge * 1e3:.4f}")
    print(f"delay_ns = {max(bench.delays) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
