#!/usr/bin/env python3
"""Access time of the real-number model, with its parameters from block runs, against the transistor column read."""

import json
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import latch_offset, make_decks  # noqa: E402
from measure import access, model, spice  # noqa: E402

ZERO_WORD = make_decks.ZERO_WORD
ONE_WORD = make_decks.ONE_WORD
CODES = ("00", "01", "10", "11")
READ_BENCH = ROOT / "model" / "read_bench.sv"
# The read comes at the first clock edge, and the run ends after the clock has
# fallen, late enough for pre_n at ss and 1.3 V.
CONTROL_READ = 0
BLOCK_STOP_NS = access.edge_ns(CONTROL_READ) + access.PERIOD_NS / 2 + 5.0

# column pair: two reads, word 3 then word 12, each released from precharge at
# its start and with its wordline up for RWL_NS
PAIR_STARTS_NS = (2.0, 12.0)
RWL_DELAY_NS = 0.5
RWL_NS = 7.0
EDGE_NS = 0.2

# latch: the first cycle sets dout, then each difference in turn, both signs.
# The inputs need not settle fully, because the fit takes the difference seen at sae.
LATCH_SETTLE_NS = 2.0
LATCH_EVALUATE_NS = 2.6
LATCH_PERIOD_NS = 5.2
LATCH_DIFFERENCES = (-0.1, 0.03, -0.03, 0.25, -0.25)
LATCH_BELOW_SUPPLY = 0.25
DV_LATCH_V = 0.1

# tbl's straight stretch, as fractions of vdd
TBL_HIGH = 0.8
TBL_LOW = 0.5


# block decks

def control_block():
    """Control and decoder with their loads, read of word 3, as the control_timing bench drives them."""
    schedule = [access.Access("read", ZERO_WORD)]
    lines = list(access.control_and_decoder(ROOT))
    lines += [""] + access.drivers(schedule)
    lines += ["", "* row lines with wire, and a row of cells on word 3"]
    for word in range(access.WORDS):
        for kind in ("rwl", "wwl"):
            lines.append(f"cw_{kind}{word} {kind}{word} 0 22.8f")
    for bit in range(access.BITS):
        lines.append(f"xcell{ZERO_WORD}_{bit} wbl{bit} rbl{bit} wwl{ZERO_WORD} rwl{ZERO_WORD} vga{ZERO_WORD} vdd 0 bitcell")
    lines += [""] + access.column_loads() + [""] + access.replica_loads()
    return lines


def pulse(points):
    return " ".join(f"{moment:.4g}n {level}" for moment, level in points)


def steps(start_level, changes):
    """PWL points of a logic signal that starts at start_level and toggles at the given times."""
    level = start_level
    points = [(0.0, "{vdd}" if level else "0")]
    for moment in changes:
        points.append((moment, "{vdd}" if level else "0"))
        level = not level
        points.append((moment + EDGE_NS, "{vdd}" if level else "0"))
    return pulse(points)


def pair_block():
    """The drawn pair alone: its rows driven by row drivers, ref shared with fifteen latches, sae held low."""
    # the selects change while ren is low, between the two reads
    switch = PAIR_STARTS_NS[1] - 1.0
    ren = []
    for start in PAIR_STARTS_NS:
        ren += [start + RWL_DELAY_NS, start + RWL_DELAY_NS + RWL_NS]
    precharge = []
    for start in PAIR_STARTS_NS:
        precharge += [start, start + RWL_DELAY_NS + RWL_NS + 0.5]
    rows = []
    for kind in ("rwl", "wwl", "vga"):
        for word in range(access.WORDS):
            rows.append(f"{kind}{word}" if word in (ZERO_WORD, ONE_WORD) else "0")
    lines = [
        ".subckt model_pair_block vdd",
        "vdrive vdrive 0 {vdd}",
        "* row drivers on kit buffers",
        f"vren ren_source 0 pwl({steps(False, ren)})",
        "xren ren_source 0 0 vdrive vdrive ren sky130_fd_sc_hd__buf_8",
        "cw_ren ren 0 8f",
        f"vsel{ZERO_WORD} sel{ZERO_WORD}_source 0 pwl({steps(True, [switch])})",
        f"xsel{ZERO_WORD} sel{ZERO_WORD}_source 0 0 vdrive vdrive sel{ZERO_WORD} sky130_fd_sc_hd__buf_4",
        f"vsel{ONE_WORD} sel{ONE_WORD}_source 0 pwl({steps(False, [switch])})",
        f"xsel{ONE_WORD} sel{ONE_WORD}_source 0 0 vdrive vdrive sel{ONE_WORD} sky130_fd_sc_hd__buf_4",
    ]
    for word in (ZERO_WORD, ONE_WORD):
        lines.append(f"xrow{word} sel{word} sel{word} ren 0 0 vdd rwl{word} wwl{word} vga{word} vdd 0 row_driver")
    lines += [
        "xdummy vdd vdd ren 0 0 vdd rwl_replica dummy_wwl 0 vdd 0 row_driver",
        "* precharge and a held sae",
        f"vpre pre_source 0 pwl({steps(False, precharge)})",
        "xpre pre_source 0 0 vdrive vdrive pre_n sky130_fd_sc_hd__buf_8",
        "cw_pre_n pre_n 0 21f",
        "xsae vdrive 0 0 vdrive vdrive sae sky130_fd_sc_hd__inv_4",
        "",
        f"xpair {' '.join(rows)} pre_n sae 0 0 0 dout rwl_replica 0 0 ref tbl vdd 0 column_pair",
        "xload dout 0 0 vdrive vdrive load sky130_fd_sc_hd__buf_1",
        "cload dout 0 18f",
        f"cw_ref ref 0 {0.2 * 16 * make_decks.CELL_WIDTH_UM:.1f}f",
        "* tbl into the control's first sae stage, as kit devices",
        access.mos("xsae_p", "sae_b", "tbl", "vdd", "p", 2.0),
        access.mos("xsae_n", "sae_b", "tbl", "0", "n", 0.5),
        "xsae_b sae_b 0 0 vdd vdd sae_mid sky130_fd_sc_hd__inv_6",
        "",
    ]
    lines += make_decks.other_columns({ZERO_WORD: 0, ONE_WORD: 1})
    lines += [".ends model_pair_block", "vsupply vdd 0 {vdd}", "xpairblock vdd model_pair_block"]
    for line in make_decks.cell_contents({ONE_WORD: 1}, {ZERO_WORD: 0, ONE_WORD: 1}, "xpair")[1:]:
        lines.append(line.replace("v(", "v(xpairblock."))
    return lines


def latch_levels(supply):
    common = supply - LATCH_BELOW_SUPPLY
    rbl, ref = [(0.0, common + LATCH_DIFFERENCES[0])], [(0.0, common)]
    for index, difference in enumerate(LATCH_DIFFERENCES[1:], start=1):
        moment = index * LATCH_PERIOD_NS
        rbl += [(moment, rbl[-1][1]), (moment + 0.1, common + difference)]
    return rbl, ref


def latch_block(supply):
    """One sense latch, inputs through the latch_offset bench's source resistance and loads, dout loaded as in the macro."""
    rbl, ref = latch_levels(supply)
    sae = [(0.0, "0")]
    for index in range(len(LATCH_DIFFERENCES)):
        rise = index * LATCH_PERIOD_NS + LATCH_SETTLE_NS
        fall = rise + LATCH_EVALUATE_NS
        sae += [(rise, "0"), (rise + EDGE_NS / 2, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_NS / 2, "0")]
    return [
        ".subckt model_latch_block vdd",
        "vdrive vdrive 0 {vdd}",
        f"vrbl rbl_drive 0 pwl({pulse((t, f'{v:.6g}') for t, v in rbl)})",
        f"rrbl rbl_drive inp {latch_offset.DRIVE_OHMS:g}",
        "cw_rbl inp 0 8f",
        latch_offset.read_ports("inp"),
        "xpre_rbl pre_n inp vdd precharge",
        f"vref ref_drive 0 pwl({pulse((t, f'{v:.6g}') for t, v in ref)})",
        f"rref ref_drive inn {latch_offset.DRIVE_OHMS:g}",
        "cw_ref inn 0 8f",
        latch_offset.read_ports("inn"),
        "xpre_ref pre_n inn vdd precharge",
        "xpre_inv 0 0 0 vdrive vdrive pre_n sky130_fd_sc_hd__inv_2",
        f"vsae sae_in 0 pwl({pulse(sae)})",
        "xsae_inv1 sae_in 0 0 vdrive vdrive sae_b sky130_fd_sc_hd__inv_2",
        "xsae_inv2 sae_b 0 0 vdrive vdrive sae sky130_fd_sc_hd__inv_4",
        f"csae sae 0 {latch_offset.SAE_LOAD}",
        "xdut inp inn sae dout vdd 0 sense_latch",
        "xload dout 0 0 vdrive vdrive load sky130_fd_sc_hd__buf_1",
        "cload dout 0 18f",
        ".ends model_latch_block",
        "xlatchblock vdd model_latch_block",
    ]


def current_block():
    """DC read currents: a cell holding 0 and one holding 1, and the replica at each test_ref code, on one swept line."""
    lines = [
        f".include {ROOT}/spice/replica_column.spice",
        "vsupply vdd 0 {vdd}",
        "* cells held by their access devices, rwl at vdd",
        "xdc_cell0 0 dc_rbl0 vdd vdd 0 vdd 0 bitcell",
        "vdc_cell0 dc_line dc_rbl0 0",
        "xdc_cell1 vdd dc_rbl1 vdd vdd vdd vdd 0 bitcell",
        "vdc_cell1 dc_line dc_rbl1 0",
        "* replica at each code, precharge off",
    ]
    for code in CODES:
        high, low = ("vdd" if code[0] == "1" else "0"), ("vdd" if code[1] == "1" else "0")
        lines += [
            f"xdc_replica{code} vdd vdd {low} {high} dc_ref{code} dc_tbl{code} vdd 0 replica_column",
            f"vdc_ref{code} dc_line dc_ref{code} 0",
            f"vdc_tbl{code} dc_line dc_tbl{code} 0",
        ]
    lines.append("vdc_line dc_line 0 {vdd}")
    return lines


CURRENTS = ["cell0", "cell1"] + [f"ref{code}" for code in CODES] + [f"tbl{code}" for code in CODES]
CONTROL_WAVES = ["clk", "rwl3", "rwl_replica", "tbl", "sae", "pre_n"]
PAIR_WAVES = [f"xpairblock.{name}" for name in ("rwl3", "rwl12", "rwl_replica", "tbl", "ref", "xpair.rbl")]
LATCH_WAVES = [f"xlatchblock.{name}" for name in ("sae", "inp", "inn", "dout", "xdut.qb")]


def short(name):
    return re.sub(r"[^a-z0-9]", "_", name.lower())


def control_options():
    return [".option num_threads=1", ".option method=gear", ""]


def transient_deck(lines, waves, table):
    """A block's netlist with its transient, the waves written to table."""
    lines = control_options() + lines
    lines += [
        "",
        ".save " + " ".join(f"v({name})" for name in waves),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 0.1n {BLOCK_STOP_NS:g}n",
    ]
    lines += [f"let {short(name)} = v({name})" for name in waves]
    lines += [f"wrdata {table} {' '.join(short(name) for name in waves)}", "rusage all", ".endc"]
    return "\n".join(lines)


def latch_deck(supply):
    """DC read currents, then the latch's transient."""
    # down to 0.05 V, because a slow sae lets rbl fall far below vdd/2 before it fires
    sweep = (0.05, round(supply + 0.2, 3), 0.05)
    lines = control_options() + current_block() + [""] + latch_block(supply)
    saves = [f"v({name})" for name in LATCH_WAVES] + [f"i(vdc_{name})" for name in CURRENTS]
    lines += [
        "",
        ".save " + " ".join(saves),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"dc vdc_line {sweep[0]:g} {sweep[1]:g} {sweep[2]:g}",
    ]
    lines += [f"let {name} = i(vdc_{name})" for name in CURRENTS]
    lines += [
        f"wrdata currents.txt {' '.join(CURRENTS)}",
        f"tran 0.02n {len(LATCH_DIFFERENCES) * LATCH_PERIOD_NS:g}n",
    ]
    lines += [f"let {short(name)} = v({name})" for name in LATCH_WAVES]
    lines += [f"wrdata latch.txt {' '.join(short(name) for name in LATCH_WAVES)}", "rusage all", ".endc"]
    return "\n".join(lines)


# parameters from the block runs

def control_figures(table, supply):
    t = model.scale(table) * 1e9
    half = supply / 2
    edge = model.crossing(t, model.column(table, "clk"), half, True, access.edge_ns(CONTROL_READ) - 1)
    fall = model.crossing(t, model.column(table, "clk"), half, False, edge)
    tbl = model.crossing(t, model.column(table, "tbl"), half, False, edge)
    return {
        "T_RWL_NS": model.crossing(t, model.column(table, "rwl3"), half, True, edge) - edge,
        "T_RWL_REPLICA_NS": model.crossing(t, model.column(table, "rwl_replica"), half, True, edge) - edge,
        "T_SAE_NS": model.crossing(t, model.column(table, "sae"), half, True, tbl) - tbl,
        "T_PRECHARGE_NS": model.crossing(t, model.column(table, "pre_n"), half, False, fall) - fall,
    }


def kick_and_start(t, wave, origin, until, slope, level, supply):
    """Peak of a line above vdd after its wordline rises, and when its straight fall would leave that peak.

    level is where the straight fall stands at origin, the wordline's 50% point.
    """
    kick = model.peak(t, wave, origin, until) - supply
    return kick, (level - supply - kick) / slope


def pair_figures(table, currents, supply, t_sae):
    """Kick, start, falling slope and capacitance of tbl, ref and rbl, from the pair's two reads and the DC currents."""
    t = model.scale(table) * 1e9
    half = supply / 2
    volts = model.scale(currents)

    def wave(name):
        return model.column(table, short(f"xpairblock.{name}"))

    def current(name, low, high):
        return model.effective_current(volts, model.column(currents, name), low, high)

    zero_start, one_start = PAIR_STARTS_NS
    figures = {}

    # tbl on its straight stretch, then sae T_SAE_NS after it crosses vdd/2
    replica = model.crossing(t, wave("rwl_replica"), half, True, zero_start, one_start)
    high = model.crossing(t, wave("tbl"), TBL_HIGH * supply, False, replica)
    low = model.crossing(t, wave("tbl"), TBL_LOW * supply, False, high)
    slope, level = model.line(high, TBL_HIGH * supply, low, TBL_LOW * supply, replica)
    figures["C_TBL_FF"] = 1e6 * current("tbl00", TBL_LOW * supply, TBL_HIGH * supply) / slope
    figures["V_KICK_TBL_V"], figures["T_START_TBL_NS"] = kick_and_start(t, wave("tbl"), replica, high, slope, level, supply)
    sense = low + (half - TBL_LOW * supply) / -slope + t_sae

    # ref and the 0 cell's rbl, from the middle of the window to sae
    row = model.crossing(t, wave(f"rwl{ZERO_WORD}"), half, True, zero_start, one_start)
    for name, origin, key, line in (("ref", replica, "ref00", "REF"), ("xpair.rbl", row, "cell0", "RBL")):
        middle = (origin + sense) / 2
        v_middle, v_sense = model.sample(t, wave(name), middle), model.sample(t, wave(name), sense)
        slope, level = model.line(middle, v_middle, sense, v_sense, origin)
        figures[f"C_{line}_FF"] = 1e6 * current(key, v_sense, v_middle) / slope
        figures[f"V_KICK_{line}_V"], figures[f"T_START_{line}_NS"] = kick_and_start(
            t, wave(name), origin, middle, slope, level, supply)

    # the 1 cell's rbl at its own sae
    replica = model.crossing(t, wave("rwl_replica"), half, True, one_start)
    row = model.crossing(t, wave(f"rwl{ONE_WORD}"), half, True, one_start)
    sense = model.crossing(t, wave("tbl"), half, False, replica) + t_sae
    leak_ua = 1e6 * model.sample(volts, model.column(currents, "cell1"), supply)
    v_sense = model.sample(t, wave("xpair.rbl"), sense)
    leaked = leak_ua / figures["C_RBL_FF"] * max(0.0, sense - row - figures["T_START_RBL_NS"])
    figures["V_KICK_RBL1_V"] = v_sense - supply + leaked
    return figures


def currents_at(currents, supply):
    """Stack currents in uA with their lines at vdd, the condition the model's I0 refers to."""
    volts = model.scale(currents)
    figures = {"I_CELL_UA": 1e6 * model.sample(volts, model.column(currents, "cell0"), supply),
               "I_LEAK_UA": 1e6 * model.sample(volts, model.column(currents, "cell1"), supply)}
    for code in CODES:
        figures[f"I_REF{code}_UA"] = 1e6 * model.sample(volts, model.column(currents, f"ref{code}"), supply)
    figures["I_TBL_UA"] = 1e6 * model.sample(volts, model.column(currents, "tbl00"), supply)
    figures["I_TBL01_UA"] = 1e6 * model.sample(volts, model.column(currents, "tbl01"), supply)
    if not figures["I_CELL_UA"] > 0 or not figures["I_TBL_UA"] > 0:
        raise model.ModelError("a read stack passes no current")
    return figures


def latch_figures(table, supply):
    """Latch delay from sae to dout against the input difference, fitted to the log law for each output edge."""
    t = model.scale(table) * 1e9
    half = supply / 2
    sae, dout = model.column(table, short("xlatchblock.sae")), model.column(table, short("xlatchblock.dout"))
    hold = model.column(table, short("xlatchblock.xdut.qb"))
    difference = model.column(table, short("xlatchblock.inp")) - model.column(table, short("xlatchblock.inn"))
    points = {True: ([], []), False: ([], [])}
    outputs = []
    for index, applied in enumerate(LATCH_DIFFERENCES[1:], start=1):
        start = index * LATCH_PERIOD_NS
        fire = model.crossing(t, sae, half, True, start, start + LATCH_PERIOD_NS)
        seen = model.sample(t, difference, fire - 0.05)
        if seen * applied <= 0:
            raise model.ModelError(f"latch input {seen:g} V has the wrong sign for {applied:g} V")
        rising = applied > 0
        data = model.crossing(t, dout, half, rising, fire, start + LATCH_PERIOD_NS)
        held = model.crossing(t, hold, half, not rising, fire, data)
        points[rising][0].append(seen)
        points[rising][1].append(data - fire)
        outputs.append(data - held)
    rise, tau_rise = model.fit_log_law(*points[True], DV_LATCH_V)
    fall, tau_fall = model.fit_log_law(*points[False], DV_LATCH_V)
    return {
        "T_LATCH_RISE_NS": rise, "TAU_LATCH_RISE_NS": tau_rise,
        "T_LATCH_FALL_NS": fall, "TAU_LATCH_FALL_NS": tau_fall,
        "DV_LATCH_V": DV_LATCH_V,
    }, sum(outputs) / len(outputs)


def parameters(folder, supply):
    """Simulate the blocks in three ngspice runs and return the model's parameters and the shown figures."""
    spice.run(spice.deck("model_access: read currents and sense latch", latch_deck(supply)), folder, "latch")
    # Control and pair run apart: together, at sf, their operating point took
    # ten times as long as the two alone.
    deck = transient_deck(control_block(), CONTROL_WAVES, "control.txt")
    spice.run(spice.deck("model_access: control and decoder", deck), folder, "control")
    deck = transient_deck(pair_block(), PAIR_WAVES, "pair.txt")
    spice.run(spice.deck("model_access: column pair", deck), folder, "pair")
    currents = model.read_table(folder / "currents.txt")
    figures = {"VDD_V": supply}
    figures.update(control_figures(model.read_table(folder / "control.txt"), supply))
    figures.update(currents_at(currents, supply))
    figures.update(pair_figures(model.read_table(folder / "pair.txt"), currents, supply, figures["T_SAE_NS"]))
    latch, output_ns = latch_figures(model.read_table(folder / "latch.txt"), supply)
    figures.update(latch)
    return figures, {"out_delay_ns": output_ns}


# transistor read

def transistor_read(folder):
    """The column_read deck, typed out by its own generator, on the cell netlist of this run."""
    text = make_decks.column_read_deck(search=False)
    title, body = text.split("\n", 1)
    body = re.sub(r"\$ROOT\b", str(ROOT), body)

    # The deck reads the blocks around the pair itself. Those that come with the
    # cell netlist are dropped, as signoff drops them from a plain deck.
    listed = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    body = "\n".join(
        line for line in body.splitlines()
        if not (line.startswith(".include") and pathlib.Path(line.split()[1]).stem in listed)
    )
    figures = spice.run(spice.deck(title, body), folder, "column_read")
    return model.transistor_access(figures), figures


SHOWN = {
    "T_RWL_NS": "t_rwl_ns", "T_RWL_REPLICA_NS": "t_rwl_replica_ns", "T_SAE_NS": "t_sae_after_tbl_ns",
    "T_PRECHARGE_NS": "t_precharge_ns",
    "I_CELL_UA": "i_cell_ua", "I_LEAK_UA": "i_leak_ua", "I_REF00_UA": "i_ref00_ua", "I_REF01_UA": "i_ref01_ua",
    "I_REF10_UA": "i_ref10_ua", "I_REF11_UA": "i_ref11_ua", "I_TBL_UA": "i_tbl_ua", "I_TBL01_UA": "i_tbl01_ua",
    "C_RBL_FF": "c_rbl_ff", "C_REF_FF": "c_ref_ff", "C_TBL_FF": "c_tbl_ff",
    "V_KICK_RBL_V": "kick_rbl_v", "V_KICK_RBL1_V": "kick_rbl1_v", "V_KICK_REF_V": "kick_ref_v",
    "V_KICK_TBL_V": "kick_tbl_v",
    "T_START_RBL_NS": "t_start_rbl_ns", "T_START_REF_NS": "t_start_ref_ns", "T_START_TBL_NS": "t_start_tbl_ns",
    "T_LATCH_RISE_NS": "t_latch_rise_ns", "TAU_LATCH_RISE_NS": "tau_latch_rise_ns",
    "T_LATCH_FALL_NS": "t_latch_fall_ns", "TAU_LATCH_FALL_NS": "tau_latch_fall_ns",
}


def model_read(folder, figures):
    result = model.simulate(READ_BENCH, folder, figures, ["access0_ns", "access1_ns"])
    return model.worse(result["access0_ns"], result["access1_ns"]), result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    start = time.monotonic()

    figures, shown = parameters(folder, supply)
    blocks_s = time.monotonic() - start
    (folder / "model_parameters.json").write_text(json.dumps(figures, indent=1) + "\n")

    # The supply shmoo and the test-mode sweep take the parameters alone.
    if os.environ.get("MODEL_PARAMETERS_ONLY") == "1":
        for name, label in SHOWN.items():
            print(f"{label} = {figures[name]:.5g}")
        return 0

    model_ns, reads = model_read(folder, figures)
    transistor_ns, _ = transistor_read(folder)

    print(f"model_ns = {model_ns:.4f}")
    print(f"model0_ns = {reads['access0_ns']:.4f}")
    print(f"model1_ns = {reads['access1_ns']:.4f}")
    print(f"transistor_ns = {transistor_ns:.4f}")
    print(f"error_pct = {model.error_pct(model_ns, transistor_ns):.3f}")
    for name, label in SHOWN.items():
        print(f"{label} = {figures[name]:.5g}")
    for name, value in shown.items():
        print(f"{name} = {value:.5g}")
    print(f"blocks_s = {blocks_s:.1f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model_access: {error}", file=sys.stderr)
        sys.exit(1)
