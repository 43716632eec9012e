import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_tables  # noqa: E402
from measure import model_fit  # noqa: E402
from measure.waves import FigureError  # noqa: E402

SEGMENTS = {"sequencer": 1.0, "decoder": 0.3, "wordline_rc": 0.0001, "bitline": 0.5, "lgate": 0.2, "sense": 0.4}


def results(tmp_path, skip=None):
    folder = tmp_path / "results"
    rows = ["row,where,value,unit,netlist"]
    for corner in datasheet_tables.CORNERS:
        rows.append(f"access_1v08,{corner} period_ns=20 vdd=1.08,2.0,ns,schematic")
        if corner == skip:
            continue
        run = folder / "spec/model" / corner
        run.mkdir(parents=True)
        lines = ["model_supply_v = 1.080"] + [f"segment_{name}_ns = {value}" for name, value in SEGMENTS.items()]
        lines += ["model_access_ns = 2.2001", "transistor_access_ns = 2.1", "access_error_pct = 4.767"]
        (run / "command.log").write_text("\n".join(lines) + "\n")
    (folder / "spec/values.csv").parent.mkdir(parents=True, exist_ok=True)
    (folder / "spec/values.csv").write_text("\n".join(rows) + "\n")
    params = tmp_path / "params"
    params.mkdir()
    values = {name: 1.0 for name in model_fit.PARAMETERS}
    values.update(seq_vt=0.4, dec_vt=0.4, fall_vt=0.4, sense_vt=0.4, lgate_vt=0.4, iread_vt=0.4,
                  trip_0=0.0, trip_1=0.6, rbl_c_ff=20.0, iread_k=10.0, iread_a=1.0, wl_ns=0.0)
    for corner in datasheet_tables.CORNERS:
        model_fit.write(params / f"{corner}.svh", values)
    return folder, params


def test_budget_rows_and_the_model_at_1v08(tmp_path):
    folder, params = results(tmp_path)
    text = datasheet_tables.tables(folder, params)
    assert "| ss_cold | 1.08 | 1.000 | 0.300 | 0.00010 | 0.500 | 0.200 | 0.400 | 2.200 | 2.100 | 4.8% |" in text
    # four segments of 1.08 / 0.68 ns and 20 fF over 0.432 V at 6.8 uA
    model = 4 * 1.08 / 0.68 + 20e-15 * 0.432 / 6.8e-6 * 1e9
    assert f"| tt | {model:.3f} | 2.000 | {abs(model - 2.0) / 2.0 * 100:.1f}% |" in text


def test_a_missing_corner_fails(tmp_path):
    folder, params = results(tmp_path, skip="ff_hot")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.tables(folder, params)


def test_a_log_without_the_latch_gate_segment_fails(tmp_path):
    folder, params = results(tmp_path)
    log = folder / "spec/model/sf_cold/command.log"
    log.write_text(log.read_text().replace("segment_lgate_ns", "segment_latch_ns"))
    with pytest.raises(FigureError, match="no segment_lgate_ns"):
        datasheet_tables.tables(folder, params)


def test_setup_hold_table(tmp_path):
    path = tmp_path / "setup_hold.csv"
    lines = ["# generated", "corner,vdd,setup_ns,hold_ns,setup_pin_ns,hold_pin_ns,clock_to_output_ns,we_setup_pin_ns"]
    lines += [f"{corner},1.08,0,0.1,0.03,0.12,0.30,0.45" for corner in datasheet_tables.CORNERS]
    path.write_text("\n".join(lines) + "\n")
    assert "| fs_hot | 1.08 | 0.030 | 0.450 | 0.120 | 0.300 | 0.180 |" in datasheet_tables.setup_hold(path)
    path.write_text("\n".join(lines[:2] + [line.rsplit(",", 1)[0] + "," for line in lines[2:]]) + "\n")
    with pytest.raises(datasheet_tables.TableError, match="no figure"):
        datasheet_tables.setup_hold(path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.setup_hold(path)


def test_replace_needs_its_markers():
    name = "access"
    document = f"a\n{datasheet_tables.BEGIN.format(name)}\nold\n{datasheet_tables.END.format(name)}\nb\n"
    assert "new" in datasheet_tables.replace(document, name, "new")
    assert "old" not in datasheet_tables.replace(document, name, "new")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.replace("no markers", name, "new")


def supply_log(tmp_path, energies, currents):
    run = tmp_path / "results/spec/supply/tt_period_ns_20"
    run.mkdir(parents=True)
    lines = [f"supply_{pattern}_ua = {value}" for pattern, value in currents.items()]
    lines += [f"energy_{pattern}_{group}_pj = {value}" for (pattern, group), value in energies.items()]
    (run / "post.log").write_text("\n".join(lines) + "\n")
    return tmp_path / "results"


def test_energy_table_gives_each_group_in_charge_and_current(tmp_path):
    # the zeros pattern's groups add up to 2.4 pJ, 2,000 fC a cycle, 100 uA at 1.2 V and 50 MHz
    zeros = dict(zip([group for group, _ in datasheet_tables.GROUPS], [1.2, 0.36, 0.48, 0.3, 0.06]))
    board = dict(zip([group for group, _ in datasheet_tables.GROUPS], [1.0, 0.3, 0.4, 0.5, 0.08]))
    energies = {**{("zeros", group): value for group, value in zeros.items()},
                **{("checkerboard", group): value for group, value in board.items()}}
    table = datasheet_tables.energy(supply_log(tmp_path, energies, {"checkerboard": 95.0, "zeros": 100.0}))
    assert "| Sequencer, input latches and line drivers | 1.000 | 1.200 | 1000 | 50.0 |" in table
    assert "| Write columns | 0.400 | 0.480 | 400 | 20.0 |" in table
    assert "| Total | 2.280 | 2.400 | 2000 | 100.0 |" in table


def test_energy_groups_that_miss_the_total_fail(tmp_path):
    energies = {(pattern, group): 0.4 for pattern in datasheet_tables.PATTERNS for group, _ in datasheet_tables.GROUPS}
    # five groups of 0.4 pJ are 83.3 uA, not 100 uA
    with pytest.raises(datasheet_tables.TableError, match="add up"):
        datasheet_tables.energy(supply_log(tmp_path, energies, {"checkerboard": 83.3, "zeros": 100.0}))


def test_energy_without_a_supply_log_fails(tmp_path):
    with pytest.raises(datasheet_tables.TableError, match="supply bench"):
        datasheet_tables.energy(tmp_path)


def run_folder(root, parts, start, seconds, log="run.log"):
    """A run folder whose deck is written at start and whose last output comes seconds later."""
    import os
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), (f"{log}.cmd", start), (log, start + seconds)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))


def test_run_time_sums_each_bench_and_fault(tmp_path):
    results = tmp_path / "results"
    run_folder(results / "spec", ["pattern", "tt_vdd_1.2"], 1000, 900)
    run_folder(results / "spec", ["pattern", "ss_cold_vdd_0.9"], 5000, 1500)
    run_folder(results / "spec", ["read", "tt"], 2000, 120)
    run_folder(results / "spec", ["model", "tt"], 3000, 600, log="command.log")
    run_folder(results / "faults", ["busy_dropped", "spec", "sequencer", "tt"], 9000, 30)
    table = datasheet_tables.run_time(results).splitlines()
    assert table[2] == "| pattern | 2 | 900 to 1,500 | 40.0 |"
    assert table[3] == "| model | 1 | 600 | 10.0 |"
    assert table[4] == "| read | 1 | 120 | 2.0 |"
    assert table[5] == "| fault busy_dropped | 1 | 30 | 0.5 |"
    assert table[6] == "| Total | 5 | | 52.5 |"


def test_run_time_orders_benches_by_cpu_in_either_order(tmp_path):
    for first, second in ((100, 700), (700, 100)):
        results = tmp_path / f"results_{first}"
        run_folder(results / "spec", ["alpha", "tt"], 0, first)
        run_folder(results / "spec", ["beta", "tt"], 0, second)
        (results / "faults").mkdir()
        rows = datasheet_tables.run_time(results).splitlines()[2:4]
        assert rows[0].startswith("| alpha" if first > second else "| beta")


def test_run_time_without_runs_fails(tmp_path):
    (tmp_path / "results/spec").mkdir(parents=True)
    (tmp_path / "results/faults").mkdir(parents=True)
    with pytest.raises(datasheet_tables.TableError, match="no run folders"):
        datasheet_tables.run_time(tmp_path / "results")


def test_run_time_of_a_run_without_faults_fails(tmp_path):
    run_folder(tmp_path / "results/spec", ["read", "tt"], 0, 100)
    with pytest.raises(datasheet_tables.TableError, match="no planted faults"):
        datasheet_tables.run_time(tmp_path / "results")


def test_residual_table_gives_each_law_at_each_corner(tmp_path):
    folder, _ = results(tmp_path)
    for number, corner in enumerate(datasheet_tables.CORNERS):
        log = next((folder / "spec/model").glob(f"{corner}*/command.log"))
        lines = [f"fit_residual_{law}_pct = {index + number / 10:.3f}" for index, (law, _) in enumerate(datasheet_tables.LAWS)]
        log.write_text(log.read_text() + "\n".join(lines) + "\n")
    table = datasheet_tables.residuals(folder).splitlines()
    assert table[0] == "| Law | " + " | ".join(datasheet_tables.CORNERS) + " |"
    assert table[2] == "| Sequencer | 0.00 | 0.10 | 0.20 | 0.30 | 0.40 |"
    assert table[-1] == "| Standby current | 10.00 | 10.10 | 10.20 | 10.30 | 10.40 |"


def test_residual_table_without_a_law_fails(tmp_path):
    folder, _ = results(tmp_path)
    with pytest.raises(FigureError, match="fit_residual_seq_pct"):
        datasheet_tables.residuals(folder)
