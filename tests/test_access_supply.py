import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "doc" / "access_supply.py"
spec = importlib.util.spec_from_file_location("access_supply", PATH)
access_supply = importlib.util.module_from_spec(spec)
spec.loader.exec_module(access_supply)


def run(folder, name, text):
    path = folder / "spec" / "model_access" / name
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_collect_reads_both_figures_at_each_supply(tmp_path):
    run(tmp_path, "tt_vdd_1.5", "model_ns = 5.60\ntransistor_ns = 5.77\nerror_pct = 2.9\n")
    run(tmp_path, "tt_vdd_1.8", "model_ns = 4.10\ntransistor_ns = 4.00\n")
    points = access_supply.collect(tmp_path, "tt")
    assert points == {1.5: (5.60, 5.77), 1.8: (4.10, 4.00)}


def test_collect_fails_on_a_missing_or_garbled_figure(tmp_path):
    run(tmp_path, "tt_vdd_1.5", "model_ns = 5.60\n")
    with pytest.raises(access_supply.AccessError):
        access_supply.collect(tmp_path, "tt")
    with pytest.raises(access_supply.AccessError):
        access_supply.figure("model_ns = fast\n", "model_ns")
    with pytest.raises(access_supply.AccessError):
        access_supply.collect(tmp_path, "ss")
