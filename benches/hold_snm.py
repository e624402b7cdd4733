#!/usr/bin/env python3
"""Hold SNM of one cell, its loop broken first at q and then at qb."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import butterfly, spice  # noqa: E402

STEP = 0.002

# A source reaches each storage node through a resistor. The forcing one is set
# to 1 mohm and the other to 1 Tohm, so both sweeps see the same mismatch draw.
BODY = """
.option num_threads=1
vvdd vdd 0 {supply}

* hold: selects high, ren and wen low
vlow low 0 0
vhigh high 0 {supply}
xis1 low 0 0 vdd vdd sel_low sky130_fd_sc_hd__inv_1
xis2 low 0 0 vdd vdd sel_high sky130_fd_sc_hd__inv_1
xir high 0 0 vdd vdd ren sky130_fd_sc_hd__inv_1
xiw high 0 0 vdd vdd wen sky130_fd_sc_hd__inv_1
xit high 0 0 vdd vdd test_wa sky130_fd_sc_hd__inv_1
xiz high 0 0 vdd vdd idle sky130_fd_sc_hd__inv_1

xbias test_wa wal vdd 0 wa_bias
xrow sel_low sel_high ren wen wal vdd rwl wwl vga vdd 0 row_driver
xcell wbl rbl wwl rwl vga vdd 0 bitcell
xwrite idle idle idle wbl vdd 0 write_driver
vrbl rbl 0 {supply}
cw_rwl rwl 0 22.8f
cw_wwl wwl 0 22.8f
cw_vga vga 0 22.8f
cw_wbl wbl 0 8f

* loop breaking
vq force_q 0 0
vqb force_qb 0 0
rq force_q xcell.q 1e12
rqb force_qb xcell.qb 1e12

.control
alter rq = 1e-3
dc vq 0 {supply} {step}
wrdata forward.txt v(xcell.qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 {supply} {step}
wrdata backward.txt v(xcell.q)
let vga_mv = 1000*maximum(v(vga))
print vga_mv
.endc
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    text = spice.deck("hold SNM by loop breaking", BODY.format(supply=supply, step=STEP))
    figures = spice.run(text, folder, "hold")
    if "vga_mv" not in figures:
        raise spice.SimulationError("the hold deck printed no vga_mv")
    forward = butterfly.read_curve(folder / "forward.txt")
    backward = butterfly.read_curve(folder / "backward.txt")
    low, high = butterfly.lobes(forward, backward)
    print(f"lobe_q0_mv = {1000 * low:.2f}")
    print(f"lobe_q1_mv = {1000 * high:.2f}")
    print(f"snm_mv = {1000 * min(low, high):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, butterfly.CurveError, KeyError, OSError) as error:
        print(f"hold_snm: {error}", file=sys.stderr)
        sys.exit(1)
