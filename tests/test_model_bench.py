import numpy as np
import pytest

from measure import model_bench
from measure.model_bench import BenchError
from measure.timing import MeasureError
from tests.waveforms import steps

VDD = 1.2
EDGE = 50e-12


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp(time, start, changes):
    # steps() scales by its own VDD of 1.2 V, the supply used here
    return steps(time, start, changes, edge=EDGE)


def front_table(tmp_path, replica_rise=11.25e-9, replica_fall=20.40e-9):
    time = np.arange(0, 25e-9, 5e-12)
    write_table(tmp_path / "front.txt", {
        "time": time,
        "v(clk)": ramp(time, 0, [(10e-9, 1), (20e-9, 0)]),
        "v(rd_ph)": ramp(time, 0, [(11e-9, 1), (20.2e-9, 0)]),
        "v(rwl15)": ramp(time, 0, [(11.3e-9, 1), (20.5e-9, 0)]),
        "v(rwl_fb)": ramp(time, 0, [(replica_rise, 1), (replica_fall, 0)]),
        "v(lat_ens)": ramp(time, 0, [(11e-9, 1), (20.1e-9, 0)]),
        "v(lat_en0)": ramp(time, 0, [(11.1e-9, 1), (20.2e-9, 0)]),
        "v(pre_b0)": ramp(time, 0, [(10.2e-9, 1), (21e-9, 0)]),
    })


def test_front_segments(tmp_path):
    front_table(tmp_path)
    figures = model_bench.front_figures(tmp_path, VDD)
    assert figures["seq"] == pytest.approx(1.0e-9, abs=2e-12)  # both at half swing
    assert figures["dec"] == pytest.approx(0.3e-9, abs=2e-12)
    # RD_PH at half swing (20.2 + 0.025 ns) to RWL15 below 10% (20.5 + 0.045 ns)
    assert figures["fall"] == pytest.approx(0.32e-9, abs=2e-12)
    assert figures["lat"] == pytest.approx(0.1e-9, abs=2e-12)
    assert figures["replica_lead"] == pytest.approx(0.05e-9, abs=2e-12)
    assert figures["replica_lag"] == pytest.approx(-0.1e-9, abs=2e-12)


def test_front_refuses_a_wordline_before_its_phase_line(tmp_path):
    time = np.arange(0, 25e-9, 5e-12)
    write_table(tmp_path / "front.txt", {
        "time": time,
        "v(clk)": ramp(time, 0, [(10e-9, 1), (20e-9, 0)]),
        "v(rd_ph)": ramp(time, 0, [(11.5e-9, 1), (20.2e-9, 0)]),
        "v(rwl15)": ramp(time, 0, [(11.3e-9, 1), (20.5e-9, 0)]),
        "v(rwl_fb)": ramp(time, 0, [(11.3e-9, 1), (20.5e-9, 0)]),
        "v(lat_ens)": ramp(time, 0, [(11e-9, 1), (20.1e-9, 0)]),
        "v(lat_en0)": ramp(time, 0, [(11.1e-9, 1), (20.2e-9, 0)]),
        "v(pre_b0)": ramp(time, 0, [(10.2e-9, 1), (21e-9, 0)]),
    })
    with pytest.raises(MeasureError):
        model_bench.front_figures(tmp_path, VDD)


def test_front_without_its_table_fails(tmp_path):
    with pytest.raises(ValueError):
        model_bench.front_figures(tmp_path, VDD)


def bitline_table(tmp_path, slow_column, slow_extra):
    """RWL15 at half swing at 1.025 ns; every even bitline reaches 0.72 V (the trip) 0.4 ns later and its Q falls
    0.3 ns after that, except slow_column, whose bitline and Q are both slow_extra later."""
    time = np.arange(0, 4e-9, 2e-12)
    columns = {"time": time, "v(rwl15)": ramp(time, 0, [(1e-9, 1)])}
    for column in model_bench.DISCHARGING:
        extra = slow_extra if column == slow_column else 0.0
        tripped = 1.425e-9 + extra
        # a straight fall of 1.2 V/ns through 0.72 V at tripped
        columns[f"v(rbl{column})"] = np.clip(0.72 - 1.2e9 * (time - tripped), 0, VDD)
        columns[f"v(q{column})"] = ramp(time, 1, [(tripped + 0.3e-9 - EDGE / 2, 0)])
    write_table(tmp_path / "bitline.txt", columns)


@pytest.mark.parametrize("slow_column", [0, 14])
def test_bitline_takes_the_slowest_column(tmp_path, slow_column):
    bitline_table(tmp_path, slow_column, 0.2e-9)
    figures = model_bench.bitline_figures(tmp_path, VDD, 0.72)
    assert figures["bitline"] == pytest.approx(0.6e-9, abs=3e-12)
    assert figures["sense"] == pytest.approx(0.3e-9, abs=3e-12)


def test_bitline_that_never_trips_fails(tmp_path):
    bitline_table(tmp_path, 4, 0.0)
    with pytest.raises(MeasureError):
        model_bench.bitline_figures(tmp_path, VDD, 0.1)


def cell_tables(tmp_path, flip=0.7, trip=0.6, read_current=20e-6, lost=False):
    sweep = np.arange(0, VDD + 5e-4, 1e-3)
    high = np.where(sweep < flip, VDD, 0.0)
    write_table(tmp_path / "write.txt", {"v-sweep": sweep, "v(xwrite.q)": high, "v(xwrite.qb)": VDD - high,
                                         "v(wbl)": np.full_like(sweep, 0.01), "v(vdd)": np.full_like(sweep, VDD)})
    write_table(tmp_path / "trip.txt", {"v-sweep": sweep, "v(xtrip.sns)": VDD / (1 + np.exp((sweep - trip) / 0.02))})
    qb = np.full_like(sweep, 0.1 if lost else VDD)
    write_table(tmp_path / "read.txt", {"v-sweep": sweep, "i(vrbl)": np.full_like(sweep, -read_current),
                                        "v(xread.qb)": qb})


def test_cell_figures(tmp_path):
    cell_tables(tmp_path)
    figures = model_bench.cell_figures(tmp_path, VDD)
    assert figures["write_margin_mv"] == pytest.approx(500.0, abs=1.5)
    assert figures["trip"] == pytest.approx(0.6, abs=1e-3)
    assert figures["read_ua"] == pytest.approx(20.0, rel=1e-3)


def test_cell_whose_read_cell_flipped_fails(tmp_path):
    cell_tables(tmp_path, lost=True)
    with pytest.raises(MeasureError):
        model_bench.cell_figures(tmp_path, VDD)


def test_cell_whose_keeper_wins_fails(tmp_path):
    cell_tables(tmp_path, read_current=-5e-6)
    with pytest.raises(ValueError):
        model_bench.cell_figures(tmp_path, VDD)


def test_leak_figure():
    assert model_bench.leak_figure("Doing analysis\nstandby_a = -1.234000e-06\n") == pytest.approx(1.234)
    with pytest.raises(MeasureError):
        model_bench.leak_figure("standby = -1e-6\n")


def test_supply_replaced_once():
    header = "* tt\n.lib models mos_tt\n.param vdd=1.2\n.temp 27\n"
    assert ".param vdd=0.9\n" in model_bench.with_supply(header, 0.9)
    assert "vdd=1.2" not in model_bench.with_supply(header, 0.9)
    for broken in ("* tt\n.temp 27\n", header + ".param vdd=1.08\n"):
        with pytest.raises(BenchError):
            model_bench.with_supply(broken, 0.9)


def test_setup_hold_of_one_corner(tmp_path):
    path = tmp_path / "setup_hold.csv"
    path.write_text("# generated\ncorner,vdd,setup_ns,hold_ns,setup_pin_ns,hold_pin_ns\n"
                    "tt,1.2,0.1,0.1,0.15,0.05\nss_cold,1.08,0.2,0.2,0.3,0.1\n")
    assert model_bench.setup_hold(path, "ss_cold") == (0.3, 0.1)
    assert model_bench.setup_hold(path, "tt") == (0.15, 0.05)
    with pytest.raises(BenchError):
        model_bench.setup_hold(path, "ff_hot")
    with pytest.raises(BenchError):
        model_bench.setup_hold(tmp_path / "none.csv", "tt")
