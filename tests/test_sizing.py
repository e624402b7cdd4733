import csv
import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"


def load_generator():
    spec = importlib.util.spec_from_file_location("sizing_generate", ROOT / "sizing" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generate = load_generator()


# arithmetic

def test_derivative_of_quadratic():
    x = [0.0, 0.1, 0.2, 0.3, 0.4]
    y = [3 * v * v + 2 * v for v in x]
    slopes = generate.derivative(x, y)
    for v, slope in list(zip(x, slopes))[1:-1]:
        assert slope == pytest.approx(6 * v + 2, rel=1e-9)
    assert slopes[0] == pytest.approx((y[1] - y[0]) / 0.1)
    assert slopes[-1] == pytest.approx((y[-1] - y[-2]) / 0.1)


def test_derivative_rejects_bad_sweeps():
    with pytest.raises(generate.TableError):
        generate.derivative([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(generate.TableError):
        generate.derivative([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(generate.TableError):
        generate.derivative([0.0, 1.0, 0.5], [0.0, 1.0, 2.0])


def test_transit_frequency():
    assert generate.transit_frequency(2 * math.pi * 1e-3, 1e-12) == pytest.approx(1e9)
    with pytest.raises(generate.TableError):
        generate.transit_frequency(1e-3, 0.0)


def test_rows_of_subthreshold_device():
    slope = 1.5 * 0.02585
    vgs = [0.01 * index for index in range(30)]
    current = [1e-9 * math.exp(v / slope) for v in vgs]
    low = [i * 0.99 for i in current]
    high = [i * 1.01 for i in current]
    cgg = [2e-15] * len(vgs)
    rows = generate.mos_rows("nfet_01v8", 0.3, vgs, current, low, high, cgg)
    middle = rows[15]
    step = 0.01
    assert middle["gm_over_id_per_v"] == pytest.approx(math.sinh(step / slope) / step, rel=1e-9)
    assert middle["gm_over_id_per_v"] == pytest.approx(1 / slope, rel=0.02)
    assert middle["gds_s"] == pytest.approx(current[15] * 0.02 / (2 * generate.VDS_STEP))
    assert middle["gm_over_gds"] == pytest.approx(middle["gm_s"] / middle["gds_s"])
    assert middle["ft_hz"] == pytest.approx(middle["gm_s"] / (2 * math.pi * 2e-15))
    assert middle["id_per_w_a_per_um"] == pytest.approx(current[15] / generate.WIDTH)


# parsing

WRDATA = """ v-sweep current cgg
 0.0 1e-12 3e-16
 0.01 2e-12 3.1e-16
"""


def test_read_wrdata():
    data = generate.read_wrdata(WRDATA, ["v-sweep", "current", "cgg"])
    assert data["current"] == [1e-12, 2e-12]
    assert data["v-sweep"] == [0.0, 0.01]


def test_read_wrdata_rejects_garbled():
    with pytest.raises(generate.TableError):
        generate.read_wrdata("", ["current"])
    with pytest.raises(generate.TableError):
        generate.read_wrdata(WRDATA, ["gm"])
    with pytest.raises(generate.TableError):
        generate.read_wrdata(WRDATA + " 0.02 3e-12\n", ["current"])
    with pytest.raises(generate.TableError):
        generate.read_wrdata(" v-sweep current cgg\n", ["current"])


def test_inverter_rows_in_picoseconds():
    values = {}
    for cell in generate.INVERTERS:
        for fanout in generate.FANOUTS:
            tag = f"{cell.split('__')[1]}_fo{fanout}"
            values.update({f"{tag}_fall": 20e-12, f"{tag}_rise": 40e-12, f"{tag}_tf": 15e-12, f"{tag}_tr": 30e-12})
    rows = generate.inverter_rows(values)
    assert rows[0]["delay_ps"] == pytest.approx(30.0)
    assert rows[0]["rise_ps"] == pytest.approx(40.0)
    assert rows[0]["fall_transition_ps"] == pytest.approx(15.0)
    del values[f"{generate.INVERTERS[0].split('__')[1]}_fo1_rise"]
    with pytest.raises(generate.TableError):
        generate.inverter_rows(values)


def test_write_table_banner(tmp_path):
    path = tmp_path / "table.csv"
    generate.write_table(path, [{"a": 1.0, "b": "x"}])
    lines = path.read_text().splitlines()
    assert lines[0] == generate.BANNER
    assert lines[1] == "a,b"
    with pytest.raises(generate.TableError):
        generate.write_table(path, [])


# committed tables

def read_table(name):
    with open(TABLES / name) as handle:
        banner = handle.readline().rstrip("\n")
        return banner, list(csv.DictReader(handle))


@pytest.mark.parametrize("device", sorted(generate.LENGTHS))
def test_committed_mos_tables(device):
    banner, rows = read_table(device.replace("sky130_fd_pr__", "") + ".csv")
    assert banner == generate.BANNER
    lengths = {float(row["l_um"]) for row in rows}
    assert lengths == set(generate.LENGTHS[device])
    for length in generate.LENGTHS[device]:
        points = [row for row in rows if float(row["l_um"]) == length]
        weak = next(row for row in points if float(row["vgs_v"]) == 0.4)
        strong = next(row for row in points if float(row["vgs_v"]) == 1.5)
        assert float(weak["gm_over_id_per_v"]) > float(strong["gm_over_id_per_v"]) > 0
        assert float(strong["id_a"]) > float(weak["id_a"]) > 0


def test_committed_inverter_table():
    banner, rows = read_table("inverter_delay.csv")
    assert banner == generate.BANNER
    for cell in generate.INVERTERS:
        delays = [float(row["delay_ps"]) for row in rows if row["cell"] == cell]
        assert len(delays) == len(generate.FANOUTS)
        assert delays == sorted(delays)
