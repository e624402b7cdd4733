"""Access schedules for the control and decoder benches, and the netlist lines that drive them."""

import dataclasses

from spice.generate import LINE_FF, replica_wires

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
RAMP_NS = 0.2
DUTY = 0.5
# Inputs are launched as an SoC's registers launch them, a clock-to-Q after the
# rising edge that ends the cycle before. With the bench's inverter the pins
# cross mid-supply about 0.35 ns after the clk pin at ss.
LAUNCH_NS = 0.25
WORDS = 16
BITS = 16

ADDRESS_PINS = [f"a{bit}" for bit in range(4)]
SELECTS = [f"sel_low{line}" for line in range(4)] + [f"sel_high{line}" for line in range(4)]
DATA_PINS = [f"d{bit}" for bit in range(BITS)]
INPUT_PINS = ["ce", "we"] + ADDRESS_PINS + DATA_PINS + ["test_ref0", "test_ref1", "test_wa"]

CONTROL_PORTS = (
    ["clk", "ce", "we"] + ADDRESS_PINS + DATA_PINS + ["test_ref0", "test_ref1", "test_wa", "tbl"]
    + SELECTS + [f"dq{bit}" for bit in range(BITS)]
    + ["test_ref_q0", "test_ref_q1", "test_wa_q", "ren", "wen", "pre_n", "sae", "fill", "wbl_en", "vdd", "vss"]
)
DECODER_PORTS = (
    SELECTS + ["ren", "wen", "wal"]
    + [f"rwl{word}" for word in range(WORDS)] + [f"wwl{word}" for word in range(WORDS)]
    + [f"vga{word}" for word in range(WORDS)] + ["rwl_replica", "vdd", "vss"]
)


@dataclasses.dataclass(frozen=True)
class Access:
    kind: str  # "idle", "read" or "write"
    word: int = 0
    data: int = 0

    def __post_init__(self):
        if self.kind not in ("idle", "read", "write"):
            raise ValueError(f"unknown access kind {self.kind!r}")
        if not 0 <= self.word < WORDS:
            raise ValueError(f"word {self.word} out of range")


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def levels(access):
    """Logic level of every input pin during one access."""
    values = {
        "ce": int(access.kind != "idle"),
        "we": int(access.kind == "write"),
        "test_ref0": 0,
        "test_ref1": 0,
        "test_wa": 0,
    }
    for bit in range(4):
        values[f"a{bit}"] = (access.word >> bit) & 1
    for bit in range(BITS):
        values[f"d{bit}"] = (access.data >> bit) & 1
    return values


def pwl(sequence, invert, launch_ns=LAUNCH_NS):
    """PWL text for one pin: the level of each cycle, launched launch_ns after the edge before it."""
    def volts(level):
        return "{vdd}" if level ^ invert else "0"

    points = [f"0 {volts(sequence[0])}"]
    for cycle in range(1, len(sequence)):
        if sequence[cycle] == sequence[cycle - 1]:
            continue
        start = edge_ns(cycle - 1) + launch_ns
        points.append(f"{start:g}n {volts(sequence[cycle - 1])}")
        points.append(f"{start + RAMP_NS:g}n {volts(sequence[cycle])}")
    return "pwl(" + " ".join(points) + ")"


def duties(duty, cycles):
    """The high share of each clock cycle, from one figure or one per cycle."""
    if isinstance(duty, (int, float)):
        duty = [duty] * cycles
    duty = list(duty)
    if len(duty) != cycles:
        raise ValueError(f"{len(duty)} duties for {cycles} cycles")
    for share in duty:
        if not 0.2 <= share <= 0.8:
            raise ValueError(f"duty {share} out of range")
    return duty


def clock_pwl(duty, cycles):
    """Inverted PWL of the clock source: a rising edge at each edge_ns, high for the cycle's duty.

    One more edge follows the last cycle, at the last cycle's duty, to end it.
    """
    shares = duties(duty, cycles)
    points = ["0 {vdd}"]
    for cycle, share in enumerate(shares + shares[-1:]):
        rise = edge_ns(cycle)
        fall = rise + share * PERIOD_NS
        points.append(f"{rise - RAMP_NS / 2:g}n {{vdd}} {rise + RAMP_NS / 2:g}n 0")
        points.append(f"{fall - RAMP_NS / 2:g}n 0 {fall + RAMP_NS / 2:g}n {{vdd}}")
    return "pwl(" + " ".join(points) + ")"


def drivers(schedule, duty=DUTY):
    """Supplies, the clock and every input pin, each through a kit inverter from its own source."""
    lines = [
        "vsupply vdd 0 {vdd}",
        "vdrive vdrive 0 {vdd}",
        "",
        "* clock",
        f"vclk clk_source 0 {clock_pwl(duty, len(schedule))}",
        "xclk clk_source 0 0 vdrive vdrive clk sky130_fd_sc_hd__inv_4",
        "",
        "* inputs",
    ]
    table = [levels(access) for access in schedule]
    for pin in INPUT_PINS:
        sequence = [row[pin] for row in table]
        lines.append(f"v{pin} {pin}_source 0 {pwl(sequence, invert=True)}")
        lines.append(f"x{pin} {pin}_source 0 0 vdrive vdrive {pin} sky130_fd_sc_hd__inv_2")
    return lines


def control_and_decoder(root):
    """The two blocks under test on nets named as their ports, with vss and wal (no test mode) on ground."""
    ports = {name: name for name in CONTROL_PORTS}
    ports["vss"] = "0"
    decoder = {name: name for name in DECODER_PORTS}
    decoder["vss"] = "0"
    decoder["wal"] = "0"
    return [
        f".include {root}/spice/control.spice",
        f".include {root}/spice/decoder.spice",
        f".include {root}/spice/replica_column.spice",
        "xcontrol " + " ".join(ports[name] for name in CONTROL_PORTS) + " control",
        "xdecoder " + " ".join(decoder[name] for name in DECODER_PORTS) + " decoder",
    ]


def mos(name, drain, gate, source, kind, width, length=0.15, count=1):
    """A kit MOSFET with contacted junctions, for bench loads."""
    bulk = "vdd" if kind == "p" else "0"
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    sizes = f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    multiple = f" m={count}" if count > 1 else ""
    return f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}fet_01v8 {sizes}{multiple}"


def column_loads():
    """Read bitlines with their precharge, and a write driver on every column's wbl."""
    lines = ["* column stand-ins"]
    for bit in range(BITS):
        lines += [
            f"xpre{bit} pre_n rbl{bit} vdd precharge",
            f"cw_rbl{bit} rbl{bit} 0 {LINE_FF['rbl']:g}f",
            f"xwrite{bit} dq{bit} fill wbl_en wbl{bit} vdd 0 write_driver",
            f"cw_wbl{bit} wbl{bit} 0 {LINE_FF['wbl']:g}f",
        ]
    return lines


def replica_loads():
    """The replica column itself, and sae loaded with sixteen latch tails as kit devices."""
    # Each latch puts its tail NMOS and four reset PMOS on sae, copied here from
    # sense_latch as kit devices.
    return [
        "* replica column, normal read",
        "xreplica rwl_replica pre_n 0 0 ref tbl vdd 0 replica_column",
        "cw_rwl_replica rwl_replica 0 22.8f",
        *replica_wires("0"),
        "",
        "* sae: sixteen latch tails",
        mos("xsae_tail", "0", "sae", "0", "n", 3.0, count=BITS),
        mos("xsae_reset", "vdd", "sae", "vdd", "p", 0.6, 0.3, count=4 * BITS),
    ]


def bench_netlist(root, accesses, rows, saved, step_ps, stop_ns, klu=False, duty=DUTY):
    """Control and decoder with their loads and drivers, run and written out as waves.txt."""
    names = " ".join(f"v({name})" for name in saved)
    lines = [".option num_threads=1", ".option method=gear"] + ([".option klu"] if klu else []) + [""]
    lines += control_and_decoder(root)
    lines += [""] + drivers(accesses, duty)
    lines += [""] + rows
    lines += [""] + column_loads()
    lines += [""] + replica_loads()
    lines += [
        "",
        f".save {names}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {step_ps / 5:g}p {stop_ns:g}n 0 {step_ps:g}p",
        f"wrdata waves.txt {names}",
        ".endc",
    ]
    return "\n".join(lines)
