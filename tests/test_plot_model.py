import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_model  # noqa: E402


def results(tmp_path, skip=None):
    folder = tmp_path / "results"
    (folder / "spec").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    rows += [f"access_1v08,{corner} period_ns=20 vdd=1.08,{2.0 + index},ns,schematic"
             for index, corner in enumerate(plot_model.CORNERS)]
    (folder / "spec/values.csv").write_text("\n".join(rows) + "\n")
    for index, corner in enumerate(plot_model.CORNERS):
        if corner == skip:
            continue
        run = folder / "spec/model" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"model_supply_v = 1.320\ntransistor_access_ns = {1.0 + index}\n")
    return folder


def test_transistor_points_of_both_benches(tmp_path):
    points = plot_model.transistor_points(results(tmp_path))
    assert ("ss_cold", 1.08, 3.0) in points
    assert ("ss_cold", 1.32, 2.0) in points
    assert len(points) == 10


def test_a_corner_without_its_model_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_model.transistor_points(results(tmp_path, skip="tt"))


def test_sweep_needs_every_corner(tmp_path):
    path = tmp_path / "sweep.csv"
    lines = ["# generated", "corner,vdd,model_access_ns,model_write_margin_mv,model_standby_ua"]
    lines += [f"{corner},{volts},2.0,300,0.1" for corner in plot_model.CORNERS for volts in (0.9, 1.08)]
    path.write_text("\n".join(lines) + "\n")
    assert plot_model.sweep(path)["fs_hot"] == [(0.9, 2.0), (1.08, 2.0)]
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(SystemExit):
        plot_model.sweep(path)
