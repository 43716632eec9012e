import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "crossings_table", Path(__file__).resolve().parent.parent / "scripts" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)


def make_call(out, bench, corner, vdd, samples, folders, log="done\n"):
    name = crossings_table.tag(bench, corner, vdd, samples)
    (out / f"{name}.log").write_text(log)
    for folder, figures in folders:
        (out / name / "spec" / bench / folder).mkdir(parents=True)
        (out / name / "spec" / bench / folder / "post.log").write_text(
            "".join(f"{key} = {value}\n" for key, value in figures.items()))


def make_run(out, bench, corner, vdd, nominal, samples=(), log="done\n"):
    make_call(out, bench, corner, vdd, 0, [(f"{corner}_vdd_{vdd}", nominal)], log)
    if bench in crossings_table.SAMPLED:
        # a sampled call also runs any row without samples, which the table must not take for a sample
        make_call(out, bench, corner, vdd, crossings_table.SAMPLES, [(f"{corner}_vdd_{vdd}", nominal)] + [
            (f"{corner}_vdd_{vdd}_sample_{index + 1}", sample) for index, sample in enumerate(samples)], log)


def write_figures(margin, wbl=5.0):
    return {"write_margin_mv": margin, "flip_wwl_mv": 900 - margin, "wbl_low_mv": wbl}


def test_sample_statistics(tmp_path):
    samples = [write_figures(200 + 2 * index, wbl=index) for index in range(30)]
    make_run(tmp_path, "write_margin", "ss_hot", 0.9, write_figures(230), samples)
    run = crossings_table.Run(tmp_path, "write_margin", "ss_hot", 0.9)
    assert run.failure is None
    assert run.nominal["write_margin_mv"] == 230
    assert run.statistic("write_margin_mv", "mean") == pytest.approx(229.0)
    assert run.statistic("write_margin_mv", "sigma") == pytest.approx(17.6068, rel=1e-4)
    assert run.statistic("write_margin_mv", "m4s") == pytest.approx(229.0 - 4 * 17.6068, rel=1e-5)
    assert run.statistic("wbl_low_mv", "most") == 29
    assert crossings_table.status(run) == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_most_in_either_order(tmp_path, order):
    values = [300.0, 120.0, 250.0][::order] + [260.0] * 27
    samples = [{"hold_snm_mv": 300, "read_snm_mv": 300, "read_hold_delta_mv": 0, "read_snm_6t_mv": value}
               for value in values]
    nominal = {"hold_snm_mv": 300, "read_snm_mv": 300, "read_hold_delta_mv": 0.01, "read_snm_6t_mv": 255}
    make_run(tmp_path, "snm", "ff_cold", 1.32, nominal, samples)
    run = crossings_table.Run(tmp_path, "snm", "ff_cold", 1.32)
    assert run.statistic("read_snm_6t_mv", "least") == 120
    assert run.statistic("read_snm_6t_mv", "most") == 300


def test_a_miss_names_the_figure_and_its_limit(tmp_path):
    make_run(tmp_path, "read", "ss_hot", 1.08,
             {"bit_errors": 0, "access_ns": 5.2, "order_margin_ns": 0.4, "precharge_clearance_ns": -0.1})
    status = crossings_table.status(crossings_table.Run(tmp_path, "read", "ss_hot", 1.08))
    assert status == "missed: access_ns 5.2 (at most 5); precharge_clearance_ns -0.1 (at least 0)"


def test_access_has_no_limit_below_1v08(tmp_path):
    make_run(tmp_path, "read", "ss_hot", 0.9,
             {"bit_errors": 0, "access_ns": 7.5, "order_margin_ns": 0.4, "precharge_clearance_ns": 0.2})
    assert crossings_table.status(crossings_table.Run(tmp_path, "read", "ss_hot", 0.9)) == "met"


def test_a_missing_figure_fails_the_run(tmp_path):
    make_run(tmp_path, "standby", "ff_wcs", 1.32, {"other_ua": 1.0})
    run = crossings_table.Run(tmp_path, "standby", "ff_wcs", 1.32)
    assert "no array_standby_ua" in run.failure
    assert crossings_table.status(run).startswith("failed:")


@pytest.mark.parametrize("garbled", ["nan", "1.2.3", "inf"])
def test_a_garbled_figure_fails_the_run(tmp_path, garbled):
    make_run(tmp_path, "standby", "ff_wcs", 1.32, {"array_standby_ua": garbled})
    assert "no array_standby_ua" in crossings_table.Run(tmp_path, "standby", "ff_wcs", 1.32).failure


def test_missing_samples_fail_with_the_logged_reason(tmp_path):
    samples = [write_figures(200)] * 29
    make_run(tmp_path, "write_margin", "ss_hot", 1.08, write_figures(200), samples,
             log="write_margin ss_hot sample 30: ngspice error: timestep too small\n")
    assert "timestep too small" in crossings_table.Run(tmp_path, "write_margin", "ss_hot", 1.08).failure


def test_a_run_never_started(tmp_path):
    run = crossings_table.Run(tmp_path, "rbl_leak", "ff_hot", 0.9)
    assert run.failure == "rbl_leak-ff_hot-0.9 not run"
    assert "failed: rbl_leak-ff_hot-0.9 not run" in "\n".join(crossings_table.bench_table(tmp_path, "rbl_leak"))


def test_commands_follow_the_supply():
    slow = crossings_table.command("out", "read", "ss_hot", 0.9)
    assert "--at vdd=0.9 --at period_ns=100" in slow and "--corner ss_hot" in slow
    assert "--at period_ns=20" in crossings_table.command("out", "rbl_leak", "ff_cold", 1.32)
    assert "--samples 30" in crossings_table.command("out", "snm", "ff_cold", 1.32, 30)
    assert "--samples 0" in crossings_table.command("out", "snm", "ff_cold", 1.32)
    assert "period_ns" not in crossings_table.command("out", "standby", "ff_cold", 1.32)
    # seven crossings, five benches, two of them sampled and also run nominal
    assert len({crossings_table.tag(*entry) for entry in crossings_table.runs()}) == len(crossings_table.runs()) == 49


def test_table_names_its_source_and_every_bench(tmp_path):
    text = crossings_table.table(tmp_path, "commit nokit0")
    assert text.splitlines()[0].startswith(".. Generated by scripts/crossings_table.py")
    assert "runs of commit nokit0" in text
    assert all(title in text for title in crossings_table.TITLES.values())
    assert text.count("failed: ") == 35
