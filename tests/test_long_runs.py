import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("long_runs", SCRIPTS / "long_runs.py")
long_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(long_runs)


def interlock(order=0.5, read=0.3, write=0.1):
    return {"order_margin_ns": order, "precharge_clearance_read_ns": read, "precharge_clearance_write_ns": write}


def make_call(out, bench, corner, vdd, samples, folders, log="done\n"):
    name = long_runs.tag(bench, corner, vdd, samples)
    (out / f"{name}.log").write_text(log)
    for folder, figures in folders:
        path = out / name / "spec" / bench / folder
        path.mkdir(parents=True)
        (path / "run.sp").write_text("* deck\n")
        (path / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_a_march_run_gives_its_figures(tmp_path):
    figures = {"bit_errors": 0, "output_move_mv": 1.5, "second_wordline_peak": 0.02} | interlock()
    make_call(tmp_path, "march", "ss_cold", 1.08, 0, [("ss_cold_vdd_1.08", figures)])
    run = long_runs.Run(tmp_path, "march", "ss_cold", 1.08, 20, 0)
    assert run.failure is None
    assert run.value("output_move_mv") == 1.5
    assert "no error" in "\n".join(long_runs.nominal_table(tmp_path, "march", long_runs.MARCH_COLUMNS))


def test_a_stopped_run_names_the_simulators_error(tmp_path):
    make_call(tmp_path, "march", "ss_cold", 1.08, 0, [("ss_cold_vdd_1.08", {"bit_errors": 0})])
    folder = tmp_path / "march-ss_cold-1.08" / "spec" / "march" / "ss_cold_vdd_1.08"
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.8424e-06: trouble with node "
                                    "\"xdut.xseq.xn0.net4\"\n")
    run = long_runs.Run(tmp_path, "march", "ss_cold", 1.08, 20, 0)
    assert "no output_move_mv" in run.failure and "Timestep too small" in run.failure
    table = "\n".join(long_runs.nominal_table(tmp_path, "march", long_runs.MARCH_COLUMNS))
    assert "failed:" in table and "not run" in table


def test_sample_spread_ignores_the_nominal_folder_in_either_order(tmp_path):
    for order in (1, -1):
        out = tmp_path / str(order)
        out.mkdir()
        writes = [0.09, 0.15, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12][::order]
        samples = [(f"ff_hot_sample_{index + 1}", {"bit_errors": 0, "access_ns": 3.0 + index / 100} |
                    interlock(write=value)) for index, value in enumerate(writes)]
        make_call(out, "read", "ff_hot", 1.08, 8, [("ff_hot", {"bit_errors": 0, "access_ns": 3.0} |
                                                   interlock(write=0.01))] + samples)
        run = long_runs.Run(out, "read_mismatch", "ff_hot", 1.08, 20, 8)
        mean, sigma, least = run.spread("precharge_clearance_write_ns")
        assert least == pytest.approx(0.09)
        assert mean == pytest.approx(0.12)
        assert sigma == pytest.approx(0.016036, rel=1e-4)


def test_a_missing_sample_or_figure_fails(tmp_path):
    samples = [(f"ff_hot_sample_{index + 1}", {"bit_errors": 0, "access_ns": 3.0} | interlock()) for index in range(7)]
    make_call(tmp_path, "read", "ff_hot", 1.08, 8, samples)
    assert "7 run folders, expected 8" in long_runs.Run(tmp_path, "read_mismatch", "ff_hot", 1.08, 20, 8).failure
    make_call(tmp_path, "read", "sf_cold", 0.9, 8, [("sf_cold_sample_1", {"bit_errors": "nan"})])
    assert "no " in long_runs.Run(tmp_path, "read_mismatch", "sf_cold", 0.9, 100, 8).failure


def test_tables_replace_their_markers_and_need_them(tmp_path):
    names = ["march", "pattern at 0.8 V", "clearance under mismatch"]
    document = "".join(f"{long_runs.BEGIN.format(name)}\nstale\n{long_runs.END.format(name)}\n" for name in names)
    for name, generated in long_runs.tables(tmp_path, "commit nokit").items():
        document = long_runs.replace_table(document, name, generated, (long_runs.BEGIN, long_runs.END))
    assert "stale" not in document and document.count("not run") == 7 + 4 + 4
    assert document.count("From the runs of commit nokit") == 3
    with pytest.raises(ValueError, match="markers"):
        long_runs.replace_table("no markers", "march", "new", (long_runs.BEGIN, long_runs.END))
