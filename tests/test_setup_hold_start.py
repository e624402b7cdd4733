import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_folder(tmp_path, skip=None):
    bench = load("setup_hold")
    lines = []
    for index, group in enumerate(bench.GROUPS):
        lines += [f"setup_{group.name}_ns = {0.1 * index:.4f}", f"hold_{group.name}_ns = {-0.1 * index:.4f}"]
    lines += ["setup_ns = 0.6", "hold_ns = 0.0", "rounds = 6", "lag_rising_ns = -0.0650", "lag_falling_ns = -0.0270"]
    lines = [line for line in lines if not skip or not line.startswith(skip)]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    return bench, tmp_path


def test_rows_carry_both_edges_of_every_group_and_the_lags(tmp_path):
    bench, folder = run_folder(tmp_path)
    rows = load("setup_hold_start").rows(bench, "ss", folder)
    assert rows[0] == f"ss,setup_{bench.GROUPS[0].name},0.0000"
    assert f"ss,hold_{bench.GROUPS[2].name},-0.2000" in rows
    assert rows[-2:] == ["ss,lag_rising,-0.0650", "ss,lag_falling,-0.0270"]
    assert len(rows) == 2 * len(bench.GROUPS) + 2


def test_a_run_without_an_edge_fails(tmp_path):
    bench, folder = run_folder(tmp_path, skip="hold_data")
    with pytest.raises(ValueError, match="hold_data"):
        load("setup_hold_start").rows(bench, "ss", folder)


def test_a_run_without_lags_or_a_first_round_fails(tmp_path):
    bench, folder = run_folder(tmp_path, skip="lag_")
    with pytest.raises(ValueError, match="first round"):
        load("setup_hold_start").rows(bench, "ss", folder)


def test_model_rows_take_the_worst_of_each_group_a_margin_out(tmp_path):
    bench, folder = run_folder(tmp_path)
    start = load("setup_hold_start")
    lines = start.rows(bench, "ss", folder)
    model = start.model_rows(bench, "ss", lines)
    names = [group.name for group in bench.GROUPS]
    # run_folder gives group i a setup of 0.1 i and a hold of -0.1 i
    control = [names.index(name) for name in start.MODEL_GROUPS["control"]]
    hold = max(0.0, -0.1 * min(control) + start.MODEL_MARGIN_NS)
    expected = f"ss,control,{0.1 * max(control) + start.MODEL_MARGIN_NS:.3f},{hold:.3f}"
    assert expected in model
    assert model[-1] == "ss,test,3.0,0.1"
    # the control groups' holds lie below zero here, which the model keeps at zero
    assert model[2].endswith(",0.000")
    assert [row.split(",")[1] for row in model] == ["address", "data", "control", "test"]
