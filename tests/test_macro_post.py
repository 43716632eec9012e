import numpy as np
import pytest

from measure import macro_post, sequence
from measure.waves import WaveError

PERIOD = 20e-9
VDD = 1.2


def supply_table(path, pattern_currents, columns=None):
    """A supply run whose cycles draw a constant current each, the first pattern's averaged cycles at one level and the
    second's at another; every group's sources carry its share of the total."""
    cycles = len(sequence.supply())
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, 0.0, VDD)
    total = np.full_like(time, 50e-6)
    for (name, first, count), current in zip(sequence.SUPPLY_PATTERNS, pattern_currents):
        inside = (time >= first * PERIOD) & (time <= (first + count) * PERIOD)
        total[inside] = current
    shares = {"i(vdd_sequencer)": 0.4, "i(vdda_sequencer)": 0.0, "i(vdd_row)": 0.1, "i(vdda_row)": 0.0,
              "i(vdd_write_columns)": 0.05, "i(vdda_write_columns)": 0.15, "i(vdd_read_columns)": 0.05,
              "i(vdda_read_columns)": 0.2, "i(vdd_array)": 0.0, "i(vdda_array)": 0.05}
    data = {"time": time, "v(clk)": clock, "v(vdd_sequencer)": np.full_like(time, VDD)}
    # a source's current flows into its positive node, so a supply that feeds the macro reads negative
    data.update({name: -share * total for name, share in shares.items()})
    names = columns or list(data)
    lines = [" ".join(names)] + [" ".join(f"{data[name][k]:.9g}" for name in names) for k in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


@pytest.mark.parametrize("currents, worst", [((90e-6, 110e-6), 1), ((110e-6, 90e-6), 0)])
def test_supply_is_the_worst_pattern_in_either_order(tmp_path, capsys, currents, worst):
    supply_table(tmp_path / "supply.txt", currents)
    macro_post.supply(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["supply_checkerboard_ua"] == pytest.approx(currents[0] * 1e6, rel=2e-3)
    assert found["supply_zeros_ua"] == pytest.approx(currents[1] * 1e6, rel=2e-3)
    assert found["supply_avg_ua"] == pytest.approx(110.0, rel=2e-3)
    assert found["supply_worst_pattern"] == worst


def test_energy_split_is_charge_a_cycle_times_the_supply(tmp_path, capsys):
    supply_table(tmp_path / "supply.txt", (100e-6, 100e-6))
    macro_post.supply(tmp_path)
    found = figures(capsys.readouterr().out)
    # 100 uA for 20 ns at 1.2 V is 2.4 pJ a cycle; the array's rail carries 5% of it
    assert found["energy_zeros_array_pj"] == pytest.approx(0.12, rel=2e-3)
    assert found["energy_zeros_write_columns_pj"] == pytest.approx(0.48, rel=2e-3)
    assert sum(value for name, value in found.items() if name.startswith("energy_zeros_")) == pytest.approx(2.4, rel=2e-3)


def test_a_missing_source_fails(tmp_path):
    names = ["time", "v(clk)", "v(vdd_sequencer)"] + [column for column in macro_post.SOURCES
                                                      if column != "i(vdda_array)"]
    supply_table(tmp_path / "supply.txt", (100e-6, 100e-6), names)
    with pytest.raises(WaveError, match="missing column"):
        macro_post.supply(tmp_path)


def test_a_run_cut_short_fails(tmp_path):
    supply_table(tmp_path / "supply.txt", (100e-6, 100e-6))
    lines = (tmp_path / "supply.txt").read_text().splitlines()
    (tmp_path / "supply.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(Exception, match="ends before|not inside"):
        macro_post.supply(tmp_path)


def standby_table(path, array_ua, periphery_ua, columns=None):
    """Two clock cycles, then the clock stopped low; each supply draws a switching spike while the clock runs and a
    steady current after it, so only the steady part may reach the figures."""
    time = np.linspace(0, 300e-9, 3001)
    clock = np.where((time < 2 * PERIOD) & ((time % PERIOD) >= PERIOD / 2), VDD, 0.0)
    running = time < 2 * PERIOD + 1e-9
    data = {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD),
            "i(vdda)": np.where(running, -1e-3, -array_ua * 1e-6),
            "i(vdd)": np.where(running, -2e-3, -periphery_ua * 1e-6)}
    names = columns or list(data)
    lines = [" ".join(names)] + [" ".join(f"{data[name][k]:.9g}" for name in names) for k in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("array_ua, periphery_ua", [(1.05, 0.30), (0.30, 1.05)])
def test_standby_splits_array_and_periphery(tmp_path, capsys, array_ua, periphery_ua):
    standby_table(tmp_path / "standby.txt", array_ua, periphery_ua)
    macro_post.standby(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["array_standby_ua"] == pytest.approx(array_ua, abs=1e-4)
    assert found["periphery_standby_ua"] == pytest.approx(periphery_ua, abs=1e-4)
    assert found["total_standby_ua"] == pytest.approx(array_ua + periphery_ua, abs=2e-4)


def test_standby_without_the_periphery_current_fails(tmp_path):
    standby_table(tmp_path / "standby.txt", 1.0, 0.3, columns=["time", "v(clk)", "v(vdd)", "i(vdda)"])
    with pytest.raises(WaveError, match="i\\(vdd\\)"):
        macro_post.standby(tmp_path)
