"""Static noise margin of a cell from the two transfer curves of its broken loop."""

import math
import pathlib

MINIMUM_POINTS = 20


class CurveError(ValueError):
    pass


def read_curve(path):
    """Pairs (input, output) from an ngspice wrdata file of one vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two columns, got {len(fields)}")
        try:
            points.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    return points


def _checked(points, name):
    if len(points) < MINIMUM_POINTS:
        raise CurveError(f"{name} has {len(points)} points, at least {MINIMUM_POINTS} are needed")
    for x, y in points:
        if not (math.isfinite(x) and math.isfinite(y)):
            raise CurveError(f"{name} holds a value that is not finite")
    for (x0, _), (x1, _) in zip(points, points[1:]):
        if x1 <= x0:
            raise CurveError(f"{name}: the swept input does not rise at {x0}")

    # a node that was never reached gives a flat line and a huge false margin
    span = points[-1][0] - points[0][0]
    outputs = [y for _, y in points]
    if max(outputs) - min(outputs) < span / 2:
        raise CurveError(f"{name} swings less than half its input range")
    return points


def _diagonal(points, name):
    """The curve in rotated coordinates, as (d, t) with d = x - y rising.

    A line of slope one keeps d, and a square of side s moves t by s along it.
    """
    rotated = [(x - y, (x + y) / 2) for x, y in points]
    rotated.sort()
    for (d0, _), (d1, _) in zip(rotated, rotated[1:]):
        if d1 <= d0:
            raise CurveError(f"{name} is not a falling transfer curve near d = {d0:.4f} V")
    return rotated


def _interpolate(curve, d):
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= d:
            low = middle
        else:
            high = middle
    (d0, t0), (d1, t1) = curve[low], curve[high]
    return t0 + (t1 - t0) * (d - d0) / (d1 - d0)


def lobes(forward, backward):
    """Sides in volts of the largest squares in the two lobes of the butterfly.

    forward holds (q, qb) of inverter 1 and backward holds (qb, q) of inverter 2,
    each with its swept input first. Returns (lobe with q low, lobe with q high).
    """
    forward = _checked(list(forward), "forward curve")
    backward = _checked(list(backward), "backward curve")

    # both curves in the (q, qb) plane
    curve_a = _diagonal(forward, "forward curve")
    curve_b = _diagonal([(q, qb) for qb, q in backward], "backward curve")

    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[-1][0], curve_b[-1][0])
    if high <= low:
        raise CurveError("the two curves share no diagonal range")
    grid = sorted({d for d, _ in curve_a + curve_b if low <= d <= high})

    # corner on one curve, opposite corner on the other
    gaps = [_interpolate(curve_a, d) - _interpolate(curve_b, d) for d in grid]
    return max(0.0, max(gaps)), max(0.0, -min(gaps))


def snm(forward, backward):
    """Static noise margin in volts: the smaller lobe."""
    return min(lobes(forward, backward))
