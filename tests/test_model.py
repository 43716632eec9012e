import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import model_fit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params.svh"
HARNESS = ROOT / "benches" / "model_read_tb.sv"
MODEL = [ROOT / "model" / "isalow.sv", ROOT / "rtl" / "isalow_sequencer.sv"]
STUB = [CASES / "model_stub.sv"]


def compile_harness(folder, sources, params=None, check=True):
    # A missing simulator fails the test, never skips it.
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    program = folder / "read.vvp"
    define = [f'-DISALOW_PARAMS="{params}"'] if params else []
    result = subprocess.run(["iverilog", "-g2012", *define, "-o", str(program), str(HARNESS), *map(str, sources)],
                            capture_output=True, text=True)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return program if result.returncode == 0 else None


@pytest.fixture(scope="module")
def model_program(tmp_path_factory):
    return compile_harness(tmp_path_factory.mktemp("model"), MODEL, PARAMS)


@pytest.fixture(scope="module")
def stub_program(tmp_path_factory):
    return compile_harness(tmp_path_factory.mktemp("stub"), STUB)


def run(program, *plusargs):
    result = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, figures


def read_params(path):
    return model_fit.read(path)


def alpha(params, name, volts):
    return params[name + "_k"] * volts / (volts - params[name + "_vt"]) ** params[name + "_a"]


def expected(params, volts):
    trip = params["trip_0"] + params["trip_1"] * volts
    current = params["iread_k"] * (volts - params["iread_vt"]) ** params["iread_a"]
    bitline = params["rbl_c_ff"] * (volts - trip) / current
    access = alpha(params, "seq", volts) + alpha(params, "dec", volts) + params["wl_ns"] + bitline \
        + alpha(params, "sense", volts) + alpha(params, "lgate", volts)
    margin = params["wm_0"] + params["wm_1"] * volts + params["wm_2"] * volts ** 2
    standby = math.exp(params["leak_0"] + params["leak_1"] * volts + params["leak_2"] * volts ** 2)
    return access, margin, standby


def test_hand_set_params_give_round_figures_at_1v08():
    access, margin, standby = expected(read_params(PARAMS), 1.08)
    assert access == pytest.approx(0.6 + 0.45 + 0.0001 + 0.45 + 0.45 + 0.45, rel=1e-9)
    assert expected(read_params(PARAMS), 0.9)[1] == pytest.approx(250.0, rel=1e-9)
    assert expected(read_params(PARAMS), 1.2)[2] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("volts", [1.08, 1.32])
def test_model_access_follows_the_laws(model_program, volts):
    status, figures = run(model_program, f"+vdd={volts}")
    assert status == 0
    access, margin, standby = expected(read_params(PARAMS), volts)
    assert float(figures["model_access_ns"]) == pytest.approx(access, rel=0.01)
    assert float(figures["model_write_margin_mv"]) == pytest.approx(margin, rel=1e-5)
    assert float(figures["model_standby_ua"]) == pytest.approx(standby, rel=1e-5)
    assert figures["model_violations"] == "0"


def test_access_is_slower_at_the_lower_supply(model_program):
    low = run(model_program, "+vdd=1.08")[1]
    high = run(model_program, "+vdd=1.32")[1]
    assert float(low["model_access_ns"]) > float(high["model_access_ns"]) * 1.1


def test_latch_gate_segment_adds_to_the_access(model_program, tmp_path):
    # A slower latch gate law (0.675 ns in place of 0.45 ns at 1.08 V) moves the access by the difference alone.
    text = PARAMS.read_text()
    assert "lgate_vt = 0.36;" in text
    slower = tmp_path / "params.svh"
    slower.write_text(text.replace("lgate_vt = 0.36;", "lgate_vt = 0.6;", 1))
    base = float(run(model_program, "+vdd=1.08")[1]["model_access_ns"])
    status, figures = run(compile_harness(tmp_path, MODEL, slower), "+vdd=1.08")
    assert status == 0
    assert expected(read_params(slower), 1.08)[0] - expected(read_params(PARAMS), 1.08)[0] == pytest.approx(0.225)
    assert float(figures["model_access_ns"]) - base == pytest.approx(0.225, rel=0.01)


# An include that the model cannot take stops its compilation. A name that the model does not know compiles, so the
# include's reader refuses it (test_model_fit).
GARBLED = {
    "not_a_number": ("seq_k = 0.4;", "seq_k = fast;"),
    "trailing_text": ("dec_k = 0.3;", "dec_k = 0.3x;"),
    "missing_name": ("localparam real hold_ns = 0.1;", ""),
    "missing_latch_return": ("localparam real lat_1 = 0;", ""),
    "given_twice": ("localparam real seq_a = 1;", "localparam real seq_a = 1;\nlocalparam real seq_a = 2;"),
    "no_value": ("trip_0 = 0.11;", "trip_0;"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_params_stop_the_model(tmp_path, case):
    old, new = GARBLED[case]
    text = PARAMS.read_text()
    assert old in text
    garbled = tmp_path / "params.svh"
    garbled.write_text(text.replace(old, new, 1))
    assert compile_harness(tmp_path, MODEL, garbled, check=False) is None


def test_missing_params_stop_the_model(tmp_path):
    assert compile_harness(tmp_path, MODEL, tmp_path / "none.svh", check=False) is None
    assert compile_harness(tmp_path, MODEL, check=False) is None


def test_negative_latch_return_stops_the_model(tmp_path):
    # lat_0 + lat_1 V is -0.024 ns at 1.08 V
    slope = tmp_path / "params.svh"
    slope.write_text(PARAMS.read_text().replace("lat_1 = 0;", "lat_1 = -0.3;", 1))
    status, figures = run(compile_harness(tmp_path, MODEL, slope), "+vdd=1.08")
    assert status != 0
    assert "model_access_ns" not in figures


def test_missing_supply_stops_the_harness(model_program):
    status, figures = run(model_program)
    assert status != 0
    assert "model_access_ns" not in figures


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_harness_times_the_second_read_to_its_last_bit(stub_program, first, second):
    status, figures = run(stub_program, f"+first_access={first}", f"+second_access={second}", "+vdd=1.08")
    assert status == 0
    assert float(figures["model_access_ns"]) == pytest.approx(second, rel=0.01)


@pytest.mark.parametrize("flag", ["+wrong_word", "+unsettled", "+violations=1"])
def test_harness_fails_on_a_bad_read_or_a_violation(stub_program, flag):
    status, figures = run(stub_program, "+vdd=1.08", flag)
    assert status != 0
    assert "model_access_ns" not in figures or flag.startswith("+violations")


def sequencer_bench(folder, fault=None):
    for name in ("benches", "model", "rtl", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / name, folder / name)
    if fault:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / fault)], cwd=folder, check=True)
    result = subprocess.run(["sh", str(folder / "benches" / "sequencer.sh")], capture_output=True, text=True,
                            timeout=300, env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return int(figures["checks"]), int(figures["failures"])


def test_sequencer_bench_passes_the_clean_sequencer(tmp_path):
    checks, failures = sequencer_bench(tmp_path)
    assert checks > 1000
    assert failures == 0


def test_sequencer_bench_catches_the_dropped_busy(tmp_path):
    checks, failures = sequencer_bench(tmp_path, "busy_dropped.patch")
    assert checks > 1000
    assert failures > 0
