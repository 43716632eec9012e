import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("plot_cell", Path(__file__).resolve().parent.parent / "scripts" / "plot_cell.py")
plot_cell = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_cell)


def test_bound_takes_the_worst_mean_and_the_worst_sigma_in_either_order():
    tight_low = [190.0, 200.0, 210.0]  # mean 200, sigma 10
    wide_high = [260.0, 300.0, 340.0]  # mean 300, sigma 40
    for samples in ({"a": tight_low, "b": wide_high}, {"b": wide_high, "a": tight_low}):
        assert plot_cell.bound(samples) == pytest.approx(200.0 - 4 * 40.0)


def test_lowest_mean_in_either_order():
    for samples in ({"tt": [340.0, 350.0], "ff_hot": [330.0, 336.0]}, {"ff_hot": [330.0, 336.0], "tt": [340.0, 350.0]}):
        worst, means = plot_cell.lowest_mean(samples)
        assert worst == "ff_hot" and means["tt"] == pytest.approx(345.0)


def write_post(folder, value):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"write_margin_mv = {value}\nflip_wwl_mv = 600.0\n")


def test_samples_are_read_and_a_missing_one_fails(tmp_path):
    base = tmp_path / "write_margin-tt-samples30" / "spec" / "write_margin"
    for index in range(30):
        write_post(base / f"tt_vdd_0.9_sample_{index}", 200 + index)
    folders = plot_cell.folders(tmp_path, "write_margin", "tt", 30)
    assert sorted(plot_cell.figure(folder, "write_margin_mv") for folder in folders) == list(range(200, 230))
    (base / "tt_vdd_0.9_sample_7" / "post.log").unlink()
    with pytest.raises(SystemExit):
        [plot_cell.figure(folder, "write_margin_mv") for folder in folders]
    for folder in base.glob("*_sample_2*"):
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    with pytest.raises(SystemExit):
        plot_cell.folders(tmp_path, "write_margin", "tt", 30)


def test_a_garbled_figure_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "post.log").write_text("write_margin_mv = 2x0\n")
    with pytest.raises((SystemExit, ValueError)):
        plot_cell.figure(folder, "write_margin_mv")
