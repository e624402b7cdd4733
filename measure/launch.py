"""Bench clock and input pins as an SoC drives them: kit buffers fed from PWL sources."""

RAMP_NS = 0.2
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
PIN_BUFFER = "sky130_fd_sc_hd__buf_1"


def clock_points(edges_ns, period_ns, duty, ramp_ns=RAMP_NS):
    """PWL points of a clock that starts low and rises at each edge, centred on the edge."""
    if not 0.0 < duty < 1.0:
        raise ValueError(f"duty {duty} must lie between 0 and 1")
    points = [(0.0, 0)]
    for rise in edges_ns:
        fall = rise + period_ns * duty
        points += [(rise - ramp_ns / 2, 0), (rise + ramp_ns / 2, 1)]
        points += [(fall - ramp_ns / 2, 1), (fall + ramp_ns / 2, 0)]
    return points


def level_points(initial, changes, ramp_ns=RAMP_NS):
    """PWL points of a pin that starts at initial and ramps to each (time, level), centred on the time."""
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        start = time - ramp_ns / 2
        if start <= points[-1][0]:
            raise ValueError(f"change at {time:g} ns overlaps the one before")
        points += [(start, level), (time + ramp_ns / 2, new)]
        level = new
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {{{level}*vdd}}" for time, level in points) + ")"


def drivers(clock, pins):
    """The clock and every pin, each from its own source through a kit buffer on vdrive.

    clock holds PWL points and pins maps each pin to its PWL points.
    """
    lines = [
        "vdrive vdrive 0 {vdd}",
        f"vclk clk_source 0 {pwl(clock)}",
        f"xclk clk_source 0 0 vdrive vdrive clk {CLOCK_BUFFER}",
    ]
    for pin, points in pins.items():
        lines.append(f"v{pin} {pin}_source 0 {pwl(points)}")
        lines.append(f"x{pin} {pin}_source 0 0 vdrive vdrive {pin} {PIN_BUFFER}")
    return lines
