#!/usr/bin/env python3
"""Control and decoder step times at one corner: a write and a read at 40%, 50% and 60% clock duty."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import access, spice, waves, written  # noqa: E402

# Each write is followed by a read of the other row, so the selects of both
# predecoders move between them, and a later read of the written row.
SCHEDULE = [
    access.Access("write", 5, 0x5555),
    access.Access("read", 10),
    access.Access("write", 10, 0x3C3C),
    access.Access("read", 5),
    access.Access("write", 5, 0xA5A5),
    access.Access("read", 10),
]
# the duty of each cycle, and the write cycles judged at each duty
DUTY = [0.4, 0.4, 0.5, 0.5, 0.6, 0.6]
WRITES = {40: 0, 50: 2, 60: 4}
LOADED_ROWS = (5, 10)
# the last read's clock falls 12 ns after its edge
STOP_NS = access.edge_ns(len(SCHEDULE) - 1) + 12.5

SAVED = [
    "clk", "vdd", "ren", "wen", "pre_n", "sae", "fill", "wbl_en", "tbl", "rwl_replica",
    "rwl5", "wwl5", "rwl10", "wwl10",
] + access.SELECTS + [f"xcell{word}_{bit}.q" for word in LOADED_ROWS for bit in range(access.BITS)]


def row_lines():
    lines = ["* two rows of real cells, wire on every row line"]
    for word in range(access.WORDS):
        for line in ("rwl", "wwl"):
            lines.append(f"cw_{line}{word} {line}{word} 0 22.8f")
    for word in LOADED_ROWS:
        for bit in range(access.BITS):
            lines.append(f"xcell{word}_{bit} wbl{bit} rbl{bit} wwl{word} rwl{word} vga{word} vdd 0 bitcell")
    return lines


# KLU gave the same figures to four digits at ss in 65% of the time (doc/ci-times.md).
def netlist():
    return access.bench_netlist(ROOT, SCHEDULE, row_lines(), SAVED, 50, STOP_NS, klu=True, duty=DUTY)


def selects(word):
    return f"sel_low{word & 3}", f"sel_high{word >> 2}"


def edge_finder(table):
    """A function giving the first mid-supply crossing of a saved node in a window, in ns."""
    time = waves.column(table, "time") * 1e9
    half = float(waves.column(table, "vdd").max()) / 2

    def edge(name, rising, after, before=float("inf")):
        return waves.crossing(time, waves.column(table, name), half, rising, after, before)

    return edge


def write_figures(table, cycle):
    """Step times of the write in cycle, and how early the next access's selects settled."""
    edge = edge_finder(table)
    word = SCHEDULE[cycle].word
    following = SCHEDULE[cycle + 1].word
    write_edge = edge("clk", True, access.edge_ns(cycle) - 1)
    next_edge = edge("clk", True, access.edge_ns(cycle + 1) - 1)
    wwl = f"wwl{word}"
    wwl_rise = edge(wwl, True, write_edge, next_edge)
    fill_fall = edge("fill", False, wwl_rise, next_edge)
    wwl_fall = edge(wwl, False, fill_fall, next_edge)
    wbl_en_fall = edge("wbl_en", False, wwl_fall - 1, next_edge)

    # The write holds its own row's selects until it is over, and the next
    # access's selects must settle before its edge.
    old_low, old_high = selects(word)
    new_low, new_high = selects(following)
    settled = max(
        edge(old_low, False, wwl_fall), edge(old_high, False, wwl_fall),
        edge(new_low, True, wwl_fall), edge(new_high, True, wwl_fall),
    )
    return {
        "fill_ns": fill_fall - wwl_rise,
        "data_ns": wwl_fall - fill_fall,
        "wbl_hold_ns": wbl_en_fall - wwl_fall,
        "write_end_ns": next_edge - wbl_en_fall,
        "select_lead_ns": next_edge - settled,
    }


def read_figures(table, cycle):
    edge = edge_finder(table)
    read_edge = edge("clk", True, access.edge_ns(cycle) - 1)
    read_fall = edge("clk", False, read_edge)
    word = SCHEDULE[cycle].word
    ren_rise = edge("ren", True, read_edge)
    sae_rise = edge("sae", True, read_edge)
    return {
        "t_rwl_ns": edge(f"rwl{word}", True, read_edge) - read_edge,
        "t_sae_after_tbl_ns": sae_rise - edge("tbl", False, read_edge),
        "sae_lead_ns": read_fall - sae_rise,
        "ren_ns": ren_rise - read_edge,
    }


def extra_pulses(table):
    """Wordline pulses beyond one in each access's cycle: a read raises its rwl once, a write its wwl once."""
    time = waves.column(table, "time") * 1e9
    half = float(waves.column(table, "vdd").max()) / 2
    clock = waves.column(table, "clk")
    extra = 0
    for cycle, item in enumerate(SCHEDULE):
        if item.kind == "idle":
            continue
        start = waves.crossing(time, clock, half, True, access.edge_ns(cycle) - 1)
        stop = access.edge_ns(cycle + 1) - 1 if cycle + 1 < len(SCHEDULE) else time[-1]
        line = waves.column(table, f"{'wwl' if item.kind == 'write' else 'rwl'}{item.word}")
        rises = waves.count_crossings(time, line, half, True, start, stop)
        if rises == 0:
            raise waves.WaveError(f"the {item.kind} of cycle {cycle} raised no wordline")
        extra += rises - 1
    return extra


def figures(table):
    result = {}
    for duty, cycle in WRITES.items():
        for name, value in write_figures(table, cycle).items():
            result[f"{name[:-3]}_{duty}_ns"] = value
        for name, value in read_figures(table, cycle + 1).items():
            result[f"{name[:-3]}_{duty}_ns"] = value
    for name in ("fill", "data", "wbl_hold", "write_end", "select_lead", "sae_lead"):
        result[f"{name}_ns"] = min(result[f"{name}_{duty}_ns"] for duty in WRITES)
    result["t_rwl_ns"] = max(result[f"t_rwl_{duty}_ns"] for duty in WRITES)
    result["t_sae_after_tbl_ns"] = max(result[f"t_sae_after_tbl_{duty}_ns"] for duty in WRITES)

    time = waves.column(table, "time") * 1e9
    result["extra_pulses"] = extra_pulses(table)
    checks = []
    for duty, cycle in WRITES.items():
        item = SCHEDULE[cycle]
        # judged half a cycle after the edge of the write's read, which leaves the row alone
        moment = access.edge_ns(cycle + 1) + access.PERIOD_NS / 2
        cells = [waves.column(table, f"xcell{item.word}_{bit}.q") for bit in range(access.BITS)]
        checks.append((moment, item.data, cells))
    result["wrong_bits"] = written.wrong_bits(time, waves.column(table, "vdd"), checks)
    return result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    spice.run(spice.deck("control timing: writes and reads at 40, 50 and 60% duty", netlist()), folder, "control_timing")
    table = waves.read_table(folder / "waves.txt")
    for name, value in figures(table).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError, ValueError) as error:
        print(f"control_timing: {error}", file=sys.stderr)
        sys.exit(1)
