import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import pattern_post, sequence
from measure.timing import MeasureError
from measure.waves import WaveError
from waveforms import VDD, grid, rise, steps

# A sweep that ngspice wrote for the spare devices at tt, 27 C and 1.2 V. Its own .meas on the same sweep
# gave 386.356 mV for the read device and 388.802 mV for the write device.
TT_SWEEP = Path(__file__).parent / "cases" / "waves" / "precharge_vtp_tt.txt"


def write_table(path, names):
    rows = np.zeros((4, len(names)))
    rows[:, 0] = np.arange(4) * 1e-9
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def test_wordlines_are_the_row_driver_nets():
    assert "v(xdut.rwl15)" in pattern_post.WORDLINES and "v(xdut.wwl0)" in pattern_post.WORDLINES
    assert len(set(pattern_post.WORDLINES)) == 32
    assert not any("xarray" in name for name in pattern_post.MACRO)


def test_each_port_has_its_own_lines():
    read, write = pattern_post.PORTS["read"], pattern_post.PORTS["write"]
    assert read[0] == ["v(xdut.pre_r)", "v(xdut.pre_r_fb)"] and write[0] == ["v(xdut.pre_w)", "v(xdut.pre_w_fb)"]
    assert all("rwl" in name for name in read[1]) and all("wwl" in name for name in write[1])
    assert len(read[1]) == len(write[1]) == 16
    assert not any("pre_b0" in name or "pre_fb" in name for name in pattern_post.MACRO)


@pytest.mark.parametrize("missing", ["v(xdut.wwl7)", "v(xdut.rwl0)", "v(q3)", "v(xdut.pre_r_fb)", "v(xdut.pre_w)"])
def test_a_missing_probe_fails(tmp_path, missing):
    write_table(tmp_path / "pattern.txt", [name for name in pattern_post.MACRO if name != missing])
    with pytest.raises(WaveError, match=r"missing column"):
        pattern_post.main(tmp_path, sequence.pattern(), "pattern")


def test_thresholds_match_ngspice_on_its_own_sweep(tmp_path):
    shutil.copy(TT_SWEEP, tmp_path / pattern_post.SWEEP)
    found = pattern_post.thresholds(tmp_path)
    assert found["read"] == pytest.approx(0.386356, abs=10e-6)
    assert found["write"] == pytest.approx(0.388802, abs=10e-6)


def test_thresholds_fail_without_a_sound_sweep(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        pattern_post.thresholds(tmp_path)
    lines = TT_SWEEP.read_text().splitlines()
    sweep = tmp_path / pattern_post.SWEEP
    sweep.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    with pytest.raises(WaveError, match="missing column"):
        pattern_post.thresholds(tmp_path)
    sweep.write_text("\n".join(lines[:400] + [lines[400].replace("e-", "x-")] + lines[401:]) + "\n")
    with pytest.raises(WaveError, match="not a number"):
        pattern_post.thresholds(tmp_path)
    sweep.write_text("\n".join(lines[:300]) + "\n")  # stops at 299 mV, below either threshold
    with pytest.raises(MeasureError):
        pattern_post.thresholds(tmp_path)


def shut(time):
    return np.zeros_like(time)


def port_table(time):
    """Write wordline 0 open in cycle 1 under the read precharge, read wordline 3 open in cycle 2 under the write one.

    The far end of each precharge line lags its driver by 0.3 ns. Against its own wordline, the read precharge
    turns off 0.27 ns after the edge of cycle 2 (0.74 ns before the read wordline opens) and the write precharge
    0.57 ns after the edge of cycle 1 (0.44 ns ahead).
    """
    def gate(offs, ons, lag=0.0):
        changes = sorted([(t + lag, 1) for t in offs] + [(t + lag, 0) for t in ons])
        return steps(time, 0, changes, edge=100e-12)

    read_offs, read_ons = [rise(1), rise(2) - 0.1e-9], [rise(1) + 4e-9, rise(2) + 6e-9]
    write_offs, write_ons = [rise(1) + 0.2e-9], [rise(1) + 6e-9]
    table = {"time": time}
    table |= {name: shut(time) for name in pattern_post.WORDLINES}
    table["v(xdut.rwl3)"] = steps(time, 0, [(rise(2) + 1e-9, 1), (rise(2) + 5e-9, 0)], edge=100e-12)
    table["v(xdut.wwl0)"] = steps(time, 0, [(rise(1) + 1e-9, 1), (rise(1) + 5e-9, 0)], edge=100e-12)
    table["v(xdut.pre_r)"] = gate(read_offs, read_ons)
    table["v(xdut.pre_r_fb)"] = gate(read_offs, read_ons, 0.3e-9)
    table["v(xdut.pre_w)"] = gate(write_offs, write_ons)
    table["v(xdut.pre_w_fb)"] = gate(write_offs, write_ons, 0.3e-9)
    return table


def test_clearances_pair_each_precharge_with_its_own_wordlines():
    time = grid(4)
    found = pattern_post.clearances(port_table(time), VDD, {"read": 0.36, "write": 0.36})
    assert found["read"] == pytest.approx(0.74e-9, abs=2e-11)
    assert found["write"] == pytest.approx(0.44e-9, abs=2e-11)


def test_clearances_take_each_ports_own_threshold():
    time = grid(4)
    # at VDD/2 the far ends rise past the level 20 ps sooner than at 70% of VDD
    found = pattern_post.clearances(port_table(time), VDD, {"read": 0.6, "write": 0.36})
    assert found["read"] == pytest.approx(0.76e-9, abs=2e-11)
    assert found["write"] == pytest.approx(0.44e-9, abs=2e-11)


@pytest.mark.parametrize("read, write", [(0.74e-9, 0.44e-9), (0.44e-9, 0.74e-9)])
def test_the_least_port_is_printed_in_either_order(capsys, read, write):
    pattern_post.print_interlock(0.5e-9, {"read": 0.3863, "write": 0.3888}, {"read": read, "write": write})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"order_margin_ns": "0.5000", "vtp_read_mv": "386.30", "vtp_write_mv": "388.80",
                       "precharge_clearance_read_ns": f"{read * 1e9:.4f}",
                       "precharge_clearance_write_ns": f"{write * 1e9:.4f}", "precharge_clearance_ns": "0.4400"}


def test_a_port_without_a_figure_is_not_printed(capsys):
    pattern_post.print_interlock(0.5e-9, {"read": 0.3863, "write": 0.3888}, {"write": -0.2e-9})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "precharge_clearance_read_ns" not in printed
    assert printed["precharge_clearance_ns"] == printed["precharge_clearance_write_ns"] == "-0.2000"
