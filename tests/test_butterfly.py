import pytest

from measure import butterfly


def inverter(trip, supply=1.0, gain=500.0, step=0.001):
    """Near-ideal inverter: a steep linear fall through the trip point."""
    points = []
    for index in range(int(round(supply / step)) + 1):
        x = index * step
        y = min(supply, max(0.0, supply / 2 - gain * (x - trip)))
        points.append((x, y))
    return points


def test_ideal_inverters_by_hand():
    # q-low lobe spans q < 0.4 and qb > 0.3, q-high lobe q > 0.4 and qb < 0.3
    low, high = butterfly.lobes(inverter(0.4), inverter(0.3))
    assert low == pytest.approx(0.4, abs=0.003)
    assert high == pytest.approx(0.3, abs=0.003)
    assert butterfly.snm(inverter(0.4), inverter(0.3)) == pytest.approx(0.3, abs=0.003)


def test_unequal_lobes_other_order():
    low, high = butterfly.lobes(inverter(0.3), inverter(0.45))
    assert low == pytest.approx(0.3, abs=0.003)
    assert high == pytest.approx(0.45, abs=0.003)
    assert butterfly.snm(inverter(0.3), inverter(0.45)) == pytest.approx(0.3, abs=0.003)


def test_symmetric_cell_at_other_supply():
    curve = inverter(0.75, supply=1.5)
    assert butterfly.snm(curve, curve) == pytest.approx(0.75, abs=0.004)


def test_soft_inverters_shrink_the_lobes():
    # gain 2 from 0.25 V to 0.75 V: the square's corners sit at (0, 0.75) and (0.25, 1)
    curve = inverter(0.5, gain=2.0)
    assert butterfly.snm(curve, curve) == pytest.approx(0.25, abs=0.003)


def test_monostable_cell_has_no_margin():
    assert butterfly.snm(inverter(0.02), inverter(0.5)) < 0.025


def test_missing_file(tmp_path):
    with pytest.raises(butterfly.CurveError):
        butterfly.read_curve(tmp_path / "absent.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" 0.0 1.5\n 0.1 nonsense\n")
    with pytest.raises(butterfly.CurveError):
        butterfly.read_curve(path)
    path.write_text(" 0.0 1.5 0.0\n")
    with pytest.raises(butterfly.CurveError):
        butterfly.read_curve(path)


def test_read_back(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("".join(f" {x:.6e}  {y:.6e}\n" for x, y in inverter(0.4)))
    assert butterfly.snm(butterfly.read_curve(path), inverter(0.3)) == pytest.approx(0.3, abs=0.003)


def test_short_curve_fails():
    with pytest.raises(butterfly.CurveError):
        butterfly.snm(inverter(0.4)[:10], inverter(0.3))


def test_empty_curve_fails():
    with pytest.raises(butterfly.CurveError):
        butterfly.snm([], inverter(0.3))


def test_rising_curve_fails():
    rising = [(x, 1.0 - y) for x, y in inverter(0.4)]
    with pytest.raises(butterfly.CurveError):
        butterfly.snm(rising, inverter(0.3))


def test_nan_fails():
    curve = inverter(0.4)
    curve[100] = (curve[100][0], float("nan"))
    with pytest.raises(butterfly.CurveError):
        butterfly.snm(curve, inverter(0.3))


def test_disjoint_curves_fail():
    shifted = [(x + 5.0, y + 5.0) for x, y in inverter(0.4)]
    with pytest.raises(butterfly.CurveError):
        butterfly.snm(shifted, [(x, y - 5.0) for x, y in inverter(0.3)])


def test_flat_curve_fails():
    flat = [(x, 0.7 - 0.01 * x) for x, _ in inverter(0.4)]
    with pytest.raises(butterfly.CurveError):
        butterfly.snm(inverter(0.4), flat)
