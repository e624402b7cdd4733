"""Sense margin as the latch sees it, from offsets in series with the latches' rbl inputs."""

import dataclasses
import math
import pathlib

from measure import pattern

# the search window, as fractions of the probe columns' own difference at sae
WINDOW = (0.2, 1.1)
# the window never gets narrower than this, so a read that is wrong at sae is still bracketed
LEAST_SPAN_V = 0.05
RECORDS = "search.txt"
# offsets ramp in this long after the stop, and hold to the end of any run
RAMP_DELAY_NS = 0.5
END_NS = 10000.0
# A probe's dout is judged this long after its read's clock edge, the read_access limit,
# so a decision that comes later counts as wrong.
READ_LIMIT_NS = 8.0


class MarginError(ValueError):
    pass


def probe_node(column):
    return f"probe{column}"


def source_line(column, value="dc 0"):
    """Bench offset source: the latch of this column sees rbl plus the source's value."""
    return f"vprobe{column} {probe_node(column)} rbl{column} {value}"


def nodesets(columns):
    """Starting guesses for the operating point: each probe column precharged and its latch reset."""
    lines = []
    for column in columns:
        nodes = [f"rbl{column}", probe_node(column)] + [f"xsense{column}.{node}" for node in ("s_n", "r_n", "fp", "fn")]
        lines.append(".nodeset " + " ".join(f"v({node})={{vdd}}" for node in nodes))
    return lines


def held(offset, cycle):
    """PWL value of an offset source that holds offset (V) through one cycle and 0 otherwise."""
    start, stop = settle_ns(cycle), settle_ns(cycle + 1)
    return f"pwl(0 0 {start:g}n 0 {start + 0.2:g}n {offset:.6f} {stop:g}n {offset:.6f} {stop + 0.2:g}n 0)"


@dataclasses.dataclass(frozen=True)
class Plan:
    """Which latches probe which read, and the cycles of the three stages.

    nominal, coarse and fine are (read 0 cycle, read 1 cycle) pairs. The nominal
    reads run with every offset at 0. The two search stages follow, each later
    than the one before.
    """
    read0: tuple
    read1: tuple
    nominal: tuple
    coarse: tuple
    fine: tuple
    records: str = RECORDS

    def __post_init__(self):
        if len(self.read0) < 2 or len(self.read1) < 2:
            raise MarginError("each read needs at least two probe latches")
        if set(self.read0) & set(self.read1):
            raise MarginError("a latch can probe one read only")
        order = [*self.nominal, *self.coarse, *self.fine]
        if len(set(order)) != 6 or max(self.nominal) >= min(self.coarse) or max(self.coarse) >= min(self.fine):
            raise MarginError(f"stage cycles out of order: {order}")

    def groups(self):
        return ((0, self.read0), (1, self.read1))


def settle_ns(cycle):
    """Middle of the low phase before the edge of cycle: sae is low and dout is held."""
    return pattern.edge_ns(cycle) - pattern.PERIOD_NS * (1 - pattern.DUTY) / 2


def _offset_lines(plan, low, step, count, stage, start):
    """Ramp every probe source of a stage to its offset. A positive offset always works against the read.

    The sources are PWLs rewritten at the stop, so each offset rises over 0.2 ns
    after the stop instead of stepping. The coarse value stays in the fine PWL,
    because the source is still on it at the stop.
    """
    ramp = start + RAMP_DELAY_NS
    lines = []
    for read, columns in plan.groups():
        sign = "" if read == 0 else "-"
        for index, column in enumerate(columns):
            value = f"probe_{stage}_{column}"
            points = f"{ramp:g}n 0 {ramp + 0.2:g}n $&{value} {END_NS:g}n $&{value}"
            if stage == "fine":
                coarse = f"probe_coarse_{column}"
                points = f"{ramp:g}n $&{coarse} {ramp + 0.2:g}n $&{value} {END_NS:g}n $&{value}"
                points = f"{plan_coarse_ramp(plan):g}n 0 {plan_coarse_ramp(plan) + 0.2:g}n $&{coarse} " + points
            lines += [
                f"let {value} = {sign}({low}{read} + {step}{read} * {index + count[read]})",
                f"alter @vprobe{column}[pwl] = [ 0 0 {points} ]",
            ]
    return lines


def plan_coarse_ramp(plan):
    return settle_ns(plan.coarse[0]) + RAMP_DELAY_NS


def _level_lines(plan, stage, cycles, clock):
    """dout of each probe at its read's edge plus READ_LIMIT_NS, the edge being the clock's vdd/2 crossing."""
    lines = []
    for read, columns in plan.groups():
        edge = f"probe_edge_{stage}{read}"
        judge = f"probe_judge_{stage}{read}"
        lines += [
            f"meas tran {edge} when {clock}=$&probe_half rise=1 td={pattern.edge_ns(cycles[read]) - 1:g}n",
            f"let {judge} = {edge} + {READ_LIMIT_NS:g}e-9",
        ]
        for column in columns:
            lines.append(f"meas tran probe_{stage}{read}_{column} find v(dout{column}) at=$&{judge}")
    return lines


def _record_lines(plan, stage, low, step, count):
    lines = []
    for read, columns in plan.groups():
        for index, column in enumerate(columns):
            lines += [
                f"let probe_x = {low}{read} + {step}{read} * {index + count[read]}",
                f'echo "{read} {stage} $&probe_x $&probe_{stage}{read}_{column}" >> {plan.records}',
            ]
    return lines


def script(plan, supply="v(vdd)[0]", clock="v(clk)"):
    """ngspice control lines that run the transient in three stages and write every probe's decision.

    The transient stops in the low phase before each search stage, and the
    offsets are altered there while sae is low. The nominal reads size the
    coarse window from the probe columns' own difference at sae, and the coarse
    decisions place the fine grid inside the step where dout flipped.
    """
    lines = [
        "* nominal reads, every offset at 0",
        f"stop when time > {settle_ns(plan.coarse[0]):g}n",
        "run",
        f"let probe_vdd = {supply}",
        "let probe_half = probe_vdd / 2",
    ]
    for read, columns in plan.groups():
        edge = pattern.edge_ns(plan.nominal[read])
        lines += [
            f"meas tran probe_sae{read} when v(sae)=$&probe_half rise=1 td={edge:g}n",
            f"meas tran probe_ref{read} find v(ref) at=$&probe_sae{read}",
            f"meas tran probe_rbl{read} find v(rbl{columns[0]}) at=$&probe_sae{read}",
        ]
    lines += [
        "let probe_span0 = probe_ref0 - probe_rbl0",
        "let probe_span1 = probe_rbl1 - probe_ref1",
    ]
    for read, columns in plan.groups():
        lines += [
            f"let probe_width{read} = probe_span{read}",
            f"if probe_width{read} < {LEAST_SPAN_V}",
            f"let probe_width{read} = {LEAST_SPAN_V}",
            "end",
            f"let probe_low{read} = probe_width{read} * {WINDOW[0]}",
            f"let probe_step{read} = probe_width{read} * {WINDOW[1] - WINDOW[0]} / {len(columns) - 1}",
        ]
    zero = {0: 0, 1: 0}
    lines += ["* coarse grid over the window"]
    lines += _offset_lines(plan, "probe_low", "probe_step", zero, "coarse", settle_ns(plan.coarse[0]))
    lines += [
        "delete all",
        f"stop when time > {settle_ns(plan.fine[0]):g}n",
        "resume",
    ]
    lines += _level_lines(plan, "coarse", plan.coarse, clock)

    # The fine grid splits the coarse step below the first wrong latch. With
    # every coarse latch wrong it splits the step below the window, and with
    # none wrong the step above it.
    lines += ["* fine grid inside the coarse step where dout flipped"]
    for read, columns in plan.groups():
        wrong = "> 0.3 * probe_vdd" if read == 0 else "< 0.7 * probe_vdd"
        lines.append(f"let probe_first{read} = {len(columns)}")
        for index in reversed(range(len(columns))):
            lines += [
                f"if probe_coarse{read}_{columns[index]} {wrong}",
                f"let probe_first{read} = {index}",
                "end",
            ]
        lines += [
            f"let probe_base{read} = probe_low{read} + probe_step{read} * (probe_first{read} - 1)",
            f"let probe_fine{read} = probe_step{read} / {len(columns) + 1}",
        ]
    lines += _offset_lines(plan, "probe_base", "probe_fine", {0: 1, 1: 1}, "fine", settle_ns(plan.fine[0]))
    lines += ["delete all", "resume"]
    lines += _level_lines(plan, "fine", plan.fine, clock)
    lines += ['echo "supply $&probe_vdd" > ' + plan.records]
    lines += _record_lines(plan, "coarse", "probe_low", "probe_step", zero)
    lines += _record_lines(plan, "fine", "probe_base", "probe_fine", {0: 1, 1: 1})
    return lines


def read_records(path):
    """Supply and (read, stage, offset, level) rows of a search file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MarginError(f"no search records in {path}")
    supply = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "supply" and len(fields) == 2:
                supply = float(fields[1])
            elif len(fields) == 4 and fields[0] in ("0", "1") and fields[1] in ("coarse", "fine"):
                rows.append((int(fields[0]), fields[1], float(fields[2]), float(fields[3])))
            else:
                raise ValueError(line)
        except ValueError:
            raise MarginError(f"{path}:{number}: cannot read {line!r}") from None
    if supply is None or not supply > 0:
        raise MarginError(f"{path} gives no supply")
    if not rows:
        raise MarginError(f"{path} holds no decisions")
    return supply, rows


def right(read, level, supply):
    """True when dout gives the value read. A level between 30% and 70% of vdd is wrong."""
    if read not in (0, 1) or not (math.isfinite(level) and supply > 0):
        raise MarginError(f"no decision from read {read!r}, {level} V on {supply} V")
    return level < 0.3 * supply if read == 0 else level > 0.7 * supply


def margin(points):
    """Largest adverse offset that still reads right, and the least one that reads wrong.

    points are (offset, right) pairs in any order. Every right offset must lie
    below every wrong one; a right decision above a wrong one means that the
    latches did not agree, and raises.
    """
    points = list(points)
    if any(not math.isfinite(offset) for offset, _ in points):
        raise MarginError("an offset is not a number")
    passed = [offset for offset, ok in points if ok]
    failed = [offset for offset, ok in points if not ok]
    if not passed:
        raise MarginError(f"every offset read wrong, down to {min(failed) * 1e3:.1f} mV")
    if not failed:
        raise MarginError(f"every offset read right, up to {max(passed) * 1e3:.1f} mV")
    if max(passed) >= min(failed):
        raise MarginError(
            f"{max(passed) * 1e3:.1f} mV read right above {min(failed) * 1e3:.1f} mV, which read wrong"
        )
    return max(passed), min(failed)


def margins(supply, rows):
    """(margin, least wrong offset) in V for read 0 and read 1."""
    found = {}
    for read in (0, 1):
        points = [(offset, right(read, level, supply)) for kind, _, offset, level in rows if kind == read]
        if not points:
            raise MarginError(f"no decisions for read {read}")
        found[read] = margin(points)
    return found
