import importlib.util
import pathlib

import numpy
import pytest

from measure import waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.2


def load_bench():
    spec = importlib.util.spec_from_file_location("overrun", ROOT / "benches" / "overrun.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ramps(time, start_high, moments):
    points_t, points_v = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for moment in sorted(moments):
        points_t += [moment - 0.1, moment + 0.1]
        points_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return numpy.interp(time, points_t, points_v)


def table(bench, wrong_bit=None, overrun_ns=None):
    """Clock at its edges, every write's wordline 12 ns long from 2 ns after its edge, and dout as read."""
    edges = bench.edges()
    time = numpy.arange(0, edges[-1], 0.02)
    clock = []
    for start, stop in zip(edges, edges[1:] + [edges[-1] + bench.SLOW_NS]):
        clock += [start, (start + stop) / 2]
    result = {"time": time * 1e-9, "v(vdd)": numpy.full_like(time, VDD), "v(clk)": ramps(time, False, clock)}
    # A write starts 2 ns after its edge, or 1 ns after the write before it ends.
    overrun_ns = overrun_ns or {}
    lines = {}
    free = 0.0
    for cycle, item in enumerate(bench.SCHEDULE):
        if item.kind == "write":
            start = max(edges[cycle] + 2.0, free + 1.0)
            stop = edges[cycle + 1] + overrun_ns[cycle] if cycle in overrun_ns else start + 12.0
            lines.setdefault(item.word, []).extend([start, stop])
            free = stop
    for word in sorted({item.word for item in bench.FAST + bench.SLOW}):
        result[f"v(xsram.xcore.wwl{word})"] = ramps(time, False, lines.get(word, []))
    for bit in range(16):
        moments, level = [], True
        for cycle, item in enumerate(bench.SCHEDULE):
            if item.kind != "read":
                continue
            value = bool((item.data >> bit) & 1)
            if wrong_bit == (cycle, bit):
                value = not value
            if value != level:
                moments.append(edges[cycle] + 6.0)
                level = value
        result[f"v(dout{bit})"] = ramps(time, True, moments)
    return result


def test_every_read_right_and_no_overrun():
    bench = load_bench()
    figures = bench.figures(table(bench))
    assert figures == {"wrong_after_slowdown": 0, "reads_after_slowdown": 4, "overrun_edges": 0, "overrun_max_ns": 0.0}


def test_a_wrong_bit_and_the_longest_overrun_are_found():
    bench = load_bench()
    reads = [cycle for cycle, item in enumerate(bench.SCHEDULE) if item.kind == "read"]
    overrun = {2: 3.0, 4: 5.0}
    figures = bench.figures(table(bench, wrong_bit=(reads[-1], 7), overrun_ns=overrun))
    assert figures["wrong_after_slowdown"] == 1
    assert figures["overrun_edges"] == 2
    assert figures["overrun_max_ns"] == pytest.approx(5.0, abs=0.05)
    swapped = bench.figures(table(bench, overrun_ns={2: 5.0, 4: 3.0}))
    assert swapped["overrun_max_ns"] == pytest.approx(5.0, abs=0.05)


def test_a_missing_wordline_fails():
    bench = load_bench()
    broken = table(bench)
    del broken["v(xsram.xcore.wwl5)"]
    with pytest.raises(waves.WaveError):
        bench.figures(broken)
