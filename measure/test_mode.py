"""Weak-cell arithmetic for the test-mode and weak-read benches."""

import math
import re

# ref stacks turned on by each test_ref code, out of the sixteen that match ref's load
STACKS = {"00": 8, "01": 2, "10": 10, "11": 13}
REF_LOAD_STACKS = 16
NORMAL = "00"

# What each code must reject, as a fraction of a nominal 0 cell's read current. 10 and 11
# sit halfway between their own rate and the next one towards the normal read. 01 runs
# 2 stacks with a late sae, so its rate says little about what it catches, and its
# fraction stays halfway between 0.375 and 0.5.
SCREENS = {"01": ("leaky1", 0.4375), "10": ("slow0", 0.5625), "11": ("slow0", 0.71875)}

# test_wa must fail a cell below the specification's write-1 limit
WRITE1_LIMIT_MV = 50.0

# the good cell that test_wa must still write is this many sigma slow in its access device
SLOW_ACCESS_SIGMAS = 3.0

# Input offset sigma of the sense latch at each corner, in mV: the latch_offset row's
# figure from `signoff sim -j 1 signoff/sram16x16.toml latch_offset --corner C --samples 30`
# (2026-12-25, kit cells from their extracted layout). A corner without a run takes the largest.
LATCH_SIGMA_MV = {"tt": 7.81, "ss": 6.46, "ff": 8.00, "sf": 6.46, "fs": 7.75}

# code 11 must still read a nominal 0 with this much latch offset against it
LATCH_SIGMAS = 4.0

# geometry factors of delvto in the kit's sky130_fd_pr__nfet_01v8 subcircuit
NFET_DELVTO = "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"

# The mismatch term of sky130_fd_pr__nfet_01v8_lvt sits outside its geometry factors
LVT_MISMATCH = "+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"


# the kit's global switch of its mismatch terms, set by the corner header
MISMATCH_SWITCH = re.compile(r"(?mi)^(\.param\s+mc_mm_switch\s*=\s*)(\S+)[ \t]*$")


class WeaknessError(ValueError):
    pass


def rate(code):
    """ref's discharge rate under a test_ref code, as a fraction of a 0 cell's rate on rbl."""
    if code not in STACKS:
        raise WeaknessError(f"no test_ref code {code!r}")
    return STACKS[code] / REF_LOAD_STACKS


def screen(code):
    """(kind, fraction of I0) that a test_ref code must reject."""
    if code == NORMAL:
        raise WeaknessError("the normal read screens nothing")
    if code not in SCREENS:
        raise WeaknessError(f"no test_ref code {code!r}")
    return SCREENS[code]


def latch_sigma_mv(corner):
    """Latch offset sigma at a corner; the largest of the table where no run was made."""
    return LATCH_SIGMA_MV.get(corner, max(LATCH_SIGMA_MV.values()))


def kit_parameter(texts, name):
    """Value of a `.param`-style assignment `name = value` in the kit's parameter files."""
    pattern = re.compile(rf"(?mi)^(?:\.param\s+|\+\s*)?{re.escape(name)}\s*=\s*([-+0-9.eE]+)")
    found = [float(match.group(1)) for text in texts for match in pattern.finditer(text)]
    if not found:
        raise WeaknessError(f"{name} is in none of the parameter files")
    if len(set(found)) > 1:
        raise WeaknessError(f"{name} has several values: {sorted(set(found))}")
    return found[0]


def subcircuit_head(models_text, name):
    """Text of a kit subcircuit from its .subckt line to its first .model."""
    match = re.search(rf"(?m)^\.subckt\s+{re.escape(name)}\s", models_text)
    if not match:
        raise WeaknessError(f"no {name} subcircuit in the models")
    end = models_text.find(".model", match.start())
    return models_text[match.start():end if end >= 0 else len(models_text)]


def check_nfet_geometry(models_text):
    """The typed-in geometry factors must be the kit's own."""
    if NFET_DELVTO not in subcircuit_head(models_text, "sky130_fd_pr__nfet_01v8"):
        raise WeaknessError("the nfet_01v8 delvto geometry factors differ from the ones typed in")


def check_lvt_mismatch(models_text):
    """The lvt mismatch term must be the plain one that lvt_sigma assumes."""
    if LVT_MISMATCH not in subcircuit_head(models_text, "sky130_fd_pr__nfet_01v8_lvt"):
        raise WeaknessError("the nfet_01v8_lvt mismatch term differs from the one typed in")


def nfet_sigma(sw_mm_vth0, w, l, mismatch_factor=1.0):
    """Threshold sigma in V of one sky130_fd_pr__nfet_01v8, w and l in um."""
    if not (w > 0 and l > 0 and sw_mm_vth0 > 0 and mismatch_factor > 0):
        raise WeaknessError(f"bad device or kit term: w={w} l={l} sw_mm_vth0={sw_mm_vth0}")
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sw_mm_vth0 * mismatch_factor / math.sqrt(w * l) * geometry


def lvt_sigma(sw_mm_vth0, w, l, mismatch_factor=1.0):
    """Threshold sigma in V of one sky130_fd_pr__nfet_01v8_lvt, w and l in um."""
    if not (w > 0 and l > 0 and sw_mm_vth0 > 0 and mismatch_factor > 0):
        raise WeaknessError(f"bad device or kit term: w={w} l={l} sw_mm_vth0={sw_mm_vth0}")
    return sw_mm_vth0 * mismatch_factor / math.sqrt(w * l)


def current_sigma(slopes, sigmas):
    """Sigma of a current whose slopes dI/dVth (A/V) and threshold sigmas (V) are given."""
    if len(slopes) != len(sigmas) or not slopes:
        raise WeaknessError("one slope is needed for each sigma")
    values = list(slopes) + list(sigmas)
    if any(not math.isfinite(value) for value in values):
        raise WeaknessError(f"slopes and sigmas must be numbers: {values}")
    return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in zip(slopes, sigmas)))


def shift_for_current(shifts, currents, target):
    """Gate shift that gives target current, interpolated in a monotonic table."""
    if len(shifts) != len(currents) or len(shifts) < 2:
        raise WeaknessError("the table needs at least two shifts, each with a current")
    pairs = sorted(zip(shifts, currents))
    if any(not (math.isfinite(s) and math.isfinite(i)) for s, i in pairs) or not math.isfinite(target):
        raise WeaknessError("the table or the target is not a number")
    steps = [later[1] - earlier[1] for earlier, later in zip(pairs, pairs[1:])]
    if not (all(step < 0 for step in steps) or all(step > 0 for step in steps)):
        raise WeaknessError("current is not monotonic in the shift")
    for (s0, i0), (s1, i1) in zip(pairs, pairs[1:]):
        if min(i0, i1) <= target <= max(i0, i1):
            return s0 + (target - i0) * (s1 - s0) / (i1 - i0)
    raise WeaknessError(f"target {target:g} A is outside {pairs[0][1]:g} to {pairs[-1][1]:g} A")


def logic_level(volts, supply):
    """1 or 0 for a settled node, None between 30 % and 70 % of the supply."""
    if not (math.isfinite(volts) and supply > 0):
        raise WeaknessError(f"no level from {volts} V on a {supply} V supply")
    if volts > 0.7 * supply:
        return 1
    if volts < 0.3 * supply:
        return 0
    return None


def misses(cases):
    """Names of the cases whose observed value is not the required one.

    cases maps a (setting, cell) name to (required, observed). required is 0 or
    1; observed is 0, 1 or None for a node that never settled, which is a miss.
    """
    if not cases:
        raise WeaknessError("no cases")
    missed = []
    for name, (required, observed) in cases.items():
        if required not in (0, 1) or observed not in (0, 1, None):
            raise WeaknessError(f"case {name} has no clean values: {required}, {observed}")
        if observed != required:
            missed.append(name)
    return missed


def nominal_header(text):
    """The corner header with the kit's mismatch switched off, for the runs that size the weak cells."""
    found = MISMATCH_SWITCH.findall(text)
    if len(found) != 1:
        raise WeaknessError(f"the header sets MC_MM_SWITCH {len(found)} times, once expected")
    if found[0][1] not in ("0", "1"):
        raise WeaknessError(f"the header sets MC_MM_SWITCH to {found[0][1]!r}")
    return MISMATCH_SWITCH.sub(lambda match: match.group(1) + "0", text)


def screen_verdicts(limit, slow_shift, weak_shift):
    """(slow good cell writes, weak cell stays 0) for a screen that keeps 0 from an access shift of limit on."""
    values = (limit, slow_shift, weak_shift)
    if not all(math.isfinite(value) for value in values):
        raise WeaknessError(f"no verdict from {values}")
    if not slow_shift < weak_shift:
        raise WeaknessError(f"the slow good cell ({slow_shift} V) is not less shifted than the weak one ({weak_shift} V)")
    return slow_shift < limit, weak_shift >= limit
