import numpy as np
import pytest

from measure import model_bench, model_fit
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


TRIP = 0.72
REPLICA_TRIP = 11.85e-9  # the replica bitline's fall through TRIP
BITLINE_TRIP = 11.9e-9  # the slowest real bitline's, the others 20 ps earlier


def front_columns(time, opened=12.15e-9, slow_column=14, early_column=None):
    """One read of word 15: the latch enable at half swing at opened, LAT_FB 20 ps after it, and every zero of
    0xAAAA at half swing 0.3 ns after it, slow_column 0.4 ns."""
    columns = {
        "time": time,
        "v(clk)": ramp(time, 0, [(10e-9, 1), (20e-9, 0)]),
        "v(xdut.rd_ph)": ramp(time, 0, [(11e-9, 1), (20.2e-9, 0)]),
        "v(xdut.rwl15)": ramp(time, 0, [(11.3e-9, 1), (20.5e-9, 0)]),
        "v(xdut.rwl_fb)": ramp(time, 0, [(11.25e-9, 1), (20.4e-9, 0)]),
        "v(xdut.lat_ens)": ramp(time, 0, [(11.05e-9, 1), (20.1e-9, 0)]),
        "v(xdut.lat_en)": ramp(time, 0, [(opened - EDGE / 2, 1), (20.3e-9, 0)]),
        "v(xdut.lat_fb)": ramp(time, 0, [(opened + 20e-12 - EDGE / 2, 1), (20.35e-9, 0)]),
        # a straight fall of 1.2 V/ns from the precharged level
        "v(xdut.xrrepcol.rbl)": np.clip(TRIP - 1.2e9 * (time - REPLICA_TRIP), 0, VDD),
    }
    for column in model_bench.DISCHARGING:
        delay = 0.4e-9 if column == slow_column else 0.3e-9
        falls = [(opened + delay - EDGE / 2, 0)]
        if column == early_column:
            falls = [(opened - 0.2e-9, 0)]
        columns[f"v(q{column})"] = ramp(time, 1, falls)
        crossing = BITLINE_TRIP if column == slow_column else BITLINE_TRIP - 20e-12
        columns[f"v(xdut.rbl{column})"] = np.clip(TRIP - 1.2e9 * (time - crossing), 0, VDD)
    return columns


def front_table(tmp_path, **options):
    write_table(tmp_path / "front.txt", front_columns(np.arange(0, 25e-9, 5e-12), **options))


@pytest.mark.parametrize("slow_column", [14, 0])
def test_front_segments(tmp_path, slow_column):
    front_table(tmp_path, slow_column=slow_column)
    figures = model_bench.front_figures(tmp_path, VDD, TRIP)
    assert figures["seq"] == pytest.approx(1.0e-9, abs=2e-12)  # both at half swing
    assert figures["dec"] == pytest.approx(0.3e-9, abs=2e-12)
    # RD_PH at half swing (20.2 + 0.025 ns) to RWL15 below 10% (20.5 + 0.045 ns)
    assert figures["fall"] == pytest.approx(0.32e-9, abs=2e-12)
    # the latch enable at 12.15 ns against the slowest real bitline's trip and LAT_FB
    assert figures["lgate"] == pytest.approx(0.25e-9, abs=2e-12)
    assert figures["lat"] == pytest.approx(0.02e-9, abs=2e-12)
    assert figures["sense"] == pytest.approx(0.4e-9, abs=2e-12)
    assert figures["replica_lead"] == pytest.approx(0.05e-9, abs=2e-12)
    assert figures["replica_lag"] == pytest.approx(-0.1e-9, abs=2e-12)


# Each case moves one edge out of order: the phase line after its wordline, the replica bitline after the latch
# enable, LAT_FB before it.
@pytest.mark.parametrize("column, moved", [
    ("v(xdut.rd_ph)", lambda time: ramp(time, 0, [(11.5e-9, 1), (20.2e-9, 0)])),
    ("v(xdut.xrrepcol.rbl)", lambda time: np.clip(TRIP - 1.2e9 * (time - 12.3e-9), 0, VDD)),
    ("v(xdut.lat_fb)", lambda time: ramp(time, 0, [(12.0e-9, 1), (20.35e-9, 0)])),
    ("v(xdut.rbl6)", lambda time: np.clip(TRIP - 1.2e9 * (time - 12.5e-9), 0, VDD)),
])
def test_front_refuses_edges_out_of_order(tmp_path, column, moved):
    time = np.arange(0, 25e-9, 5e-12)
    columns = front_columns(time)
    columns[column] = moved(time)
    write_table(tmp_path / "front.txt", columns)
    with pytest.raises(MeasureError, match="out of order"):
        model_bench.front_figures(tmp_path, VDD, TRIP)


def test_front_refuses_an_output_that_moves_before_its_latch_opens(tmp_path):
    front_table(tmp_path, early_column=6)
    with pytest.raises(MeasureError):
        model_bench.front_figures(tmp_path, VDD, TRIP)


def test_front_refuses_an_output_that_never_falls(tmp_path):
    time = np.arange(0, 25e-9, 5e-12)
    columns = front_columns(time)
    columns["v(q8)"] = np.full_like(time, VDD)
    write_table(tmp_path / "front.txt", columns)
    with pytest.raises(MeasureError):
        model_bench.front_figures(tmp_path, VDD, TRIP)


@pytest.mark.parametrize("missing", ["v(xdut.lat_en)", "v(xdut.xrrepcol.rbl)", "v(q14)"])
def test_front_without_a_column_fails(tmp_path, missing):
    columns = front_columns(np.arange(0, 25e-9, 5e-12))
    del columns[missing]
    write_table(tmp_path / "front.txt", columns)
    with pytest.raises(ValueError):
        model_bench.front_figures(tmp_path, VDD, TRIP)


def test_front_without_its_table_fails(tmp_path):
    with pytest.raises(ValueError):
        model_bench.front_figures(tmp_path, VDD, TRIP)


def bitline_table(tmp_path, slow_column, slow_extra, drop=None, held=None):
    """RWL15 at half swing at 1.025 ns; every even bitline reaches 0.72 V (the trip) 0.4 ns later, except
    slow_column, which is slow_extra later, and held, which stops at 0.8 V."""
    time = np.arange(0, 4e-9, 2e-12)
    columns = {"time": time, "v(rwl15)": ramp(time, 0, [(1e-9, 1)])}
    for column in model_bench.DISCHARGING:
        extra = slow_extra if column == slow_column else 0.0
        # a straight fall of 1.2 V/ns through 0.72 V
        floor = 0.8 if column == held else 0.0
        columns[f"v(rbl{column})"] = np.clip(0.72 - 1.2e9 * (time - 1.425e-9 - extra), floor, VDD)
    if drop:
        del columns[drop]
    write_table(tmp_path / "bitline.txt", columns)


@pytest.mark.parametrize("slow_column", [0, 14])
def test_bitline_takes_the_slowest_column(tmp_path, slow_column):
    bitline_table(tmp_path, slow_column, 0.2e-9)
    assert model_bench.bitline_figures(tmp_path, VDD, 0.72) == {"bitline": pytest.approx(0.6e-9, abs=3e-12)}


def test_bitline_that_never_trips_fails(tmp_path):
    bitline_table(tmp_path, 4, 0.0, held=12)
    with pytest.raises(MeasureError):
        model_bench.bitline_figures(tmp_path, VDD, 0.72)


def test_bitline_without_a_column_fails(tmp_path):
    bitline_table(tmp_path, 4, 0.0, drop="v(rbl10)")
    with pytest.raises(ValueError):
        model_bench.bitline_figures(tmp_path, VDD, 0.72)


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


def law_figures(scatter=None):
    """Block figures from known laws: each delay k V / (V - 0.4)^1.3 ns with its own k, the front's at its own
    supplies, and the latch enable's return 0.5 ps + 0.1 ps/V. scatter scales one figure at one supply."""
    ks = {"seq": 1.0, "dec": 0.4, "fall": 0.5, "sense": 0.3, "lgate": 0.6}
    figures = {}
    for volts in model_bench.SUPPLIES:
        row = dict(trip=0.6 * volts, read_ua=20.0 * (volts - 0.4) ** 1.5, write_margin_mv=300 * volts,
                   standby_ua=0.1 * np.exp(2.0 * volts))
        # 20 fF from the precharged level to the trip
        row["bitline"] = 20e-15 * 0.4 * volts / (row["read_ua"] * 1e-6)
        if volts in model_bench.FRONT_SUPPLIES:
            row.update({name: k * volts / (volts - 0.4) ** 1.3 * 1e-9 for name, k in ks.items()})
            row["lat"] = (0.5 + 0.1 * volts) * 1e-12
        figures[volts] = row
    if scatter:
        name, volts, factor = scatter
        figures[volts][name] *= factor
    return ks, figures


def test_fit_takes_every_law(tmp_path):
    ks, figures = law_figures()
    parameters, capacitances, residuals = model_bench.fit(figures, 0.001, 0.05, 0.06)
    for name, k in ks.items():
        law = [parameters[f"{name}_{part}"] for part in ("k", "vt", "a")]
        assert model_fit.delay(*law, 1.2) == pytest.approx(k * 1.2 / 0.8 ** 1.3, rel=2e-3), name
    assert parameters["lat_0"] + parameters["lat_1"] * 1.2 == pytest.approx(0.62e-3, rel=1e-6)
    assert capacitances == pytest.approx([20.0] * len(model_bench.SUPPLIES))
    assert max(residuals.values()) < 0.05
    assert sorted(residuals) == sorted([*model_bench.FRONT_LAWS, "lat", "trip", "iread", "bitline", "write_margin",
                                        "standby"])
    model_fit.write(tmp_path / "params.svh", parameters)
    # the access is the six segments, the latch gate's among them
    delays = sum(ks.values()) - ks["fall"]
    expected = delays * 1.2 / 0.8 ** 1.3 + 0.001 + 20e-15 * 0.48 / (20e-6 * 0.8 ** 1.5) * 1e9
    assert model_fit.access(parameters, 1.2) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("name, volts, law", [("sense", 1.14, "sense"), ("bitline", 1.26, "bitline"),
                                              ("trip", 0.98, "trip"), ("lat", 1.4, "lat")])
def test_fit_residual_names_the_law_that_misses(name, volts, law):
    # one figure 6% high: its law misses somewhere by a few %, and every other law stays exact
    _, figures = law_figures(scatter=(name, volts, 1.06))
    _, _, residuals = model_bench.fit(figures, 0.001, 0.05, 0.06)
    assert 1.0 < residuals[law] < 6.0
    others = {key: value for key, value in residuals.items() if key != law and key not in ("bitline",)}
    assert max(others.values()) < 0.05


def test_fit_refuses_a_front_law_at_three_supplies():
    _, figures = law_figures()
    for name in model_bench.FRONT_LAWS + ("lat", "replica_lead", "replica_lag"):
        figures[1.14].pop(name, None)
    with pytest.raises(model_fit.FitError):
        model_bench.fit(figures, 0.001, 0.05, 0.06)


def block_netlist(leave_out=()):
    names = set()
    for path in (model_bench.ROOT / "spice").glob("isalow_*.spice"):
        names |= model_bench.subcircuits(path.read_text())
    return "".join(f".SUBCKT {name} A VSS\n.ends\n" for name in sorted(names - set(leave_out)))


def test_macro_top_takes_its_blocks_from_the_netlist(tmp_path):
    model_bench.macro_top(tmp_path, block_netlist())
    top = (tmp_path / "macro_top.spice").read_text()
    assert ".subckt isalow " in top
    assert not [line for line in top.splitlines() if line.startswith(".include") and "/isalow_" in line
                and "isalow_sequencer" not in line]
    assert ".include macro_top.spice" in (tmp_path / "macro.inc").read_text()


@pytest.mark.parametrize("leave_out", [["isalow_wire"], ["isalow_replica_column", "isalow_dummy_rwl"]])
def test_macro_top_refuses_a_netlist_without_a_block(tmp_path, leave_out):
    with pytest.raises(BenchError, match=leave_out[-1]):
        model_bench.macro_top(tmp_path, block_netlist(leave_out))
    assert not (tmp_path / "macro_top.spice").exists()

