import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_model  # noqa: E402

FIT = (0.8, 0.98, 1.14, 1.4)


def results(tmp_path, skip=None, fit=FIT, garble=None):
    """One model bench run folder a corner, as signoff sim leaves them."""
    folders = []
    for index, corner in enumerate(plot_model.CORNERS):
        if corner == skip:
            continue
        folder = tmp_path / f"model_{corner}"
        run = folder / "spec/model" / corner
        run.mkdir(parents=True)
        lines = [f"block_access_{volts:.2f}_ns = {3.0 - volts + index}" for volts in fit]
        lines += ["model_supply_v = 1.320", f"transistor_access_ns = {1.0 + index}"]
        text = "\n".join(lines) + "\n"
        if corner == garble:
            text = text.replace(f"transistor_access_ns = {1.0 + index}", "transistor_access_ns = 1.0x")
        (run / "command.log").write_text(text)
        folders.append(folder)
    return folders


def test_points_at_the_fit_and_the_compared_supplies(tmp_path):
    points = plot_model.bench_points(results(tmp_path))
    assert points["ss_cold"]["compared"] == (1.32, 2.0)
    volts, access = zip(*points["ss_cold"]["fitted"])
    assert volts == FIT
    assert access == pytest.approx((3.2, 3.02, 2.86, 2.6))
    assert points["tt"]["compared"] == (1.32, 1.0)


def test_points_from_one_sign_off_folder(tmp_path):
    folders = results(tmp_path)
    whole = tmp_path / "whole"
    for folder in folders:
        corner = folder.name.removeprefix("model_")
        (whole / "spec/model").mkdir(parents=True, exist_ok=True)
        (folder / "spec/model" / corner).rename(whole / "spec/model" / corner)
    assert len(plot_model.bench_points([whole])) == len(plot_model.CORNERS)


@pytest.mark.parametrize("options", [dict(skip="tt"), dict(fit=FIT[:3]), dict(garble="ff_hot")])
def test_a_missing_or_garbled_run_fails(tmp_path, options):
    with pytest.raises(SystemExit):
        plot_model.bench_points(results(tmp_path, **options))


def test_a_corner_run_twice_fails(tmp_path):
    folders = results(tmp_path)
    with pytest.raises(SystemExit):
        plot_model.bench_points(folders + folders[:1])


def test_sweep_needs_every_corner(tmp_path):
    path = tmp_path / "sweep.csv"
    lines = ["# generated", "corner,vdd,model_access_ns,model_write_margin_mv,model_standby_ua"]
    lines += [f"{corner},{volts},2.0,300,0.1" for corner in plot_model.CORNERS for volts in (0.9, 1.08)]
    path.write_text("\n".join(lines) + "\n")
    assert plot_model.sweep(path)["fs_hot"] == [(0.9, 2.0), (1.08, 2.0)]
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(SystemExit):
        plot_model.sweep(path)
