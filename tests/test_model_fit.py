import math

import numpy as np
import pytest

from measure import model_fit
from measure.model_fit import FitError

VOLTS = [0.9, 1.08, 1.32]


def law(k, vt, a):
    return [k * v / (v - vt) ** a for v in VOLTS]


def test_delay_law_through_three_points():
    k, vt, a = model_fit.delay_law(VOLTS, law(0.3, 0.45, 1.3))
    assert (k, vt, a) == pytest.approx((0.3, 0.45, 1.3), rel=2e-3, abs=2e-3)
    assert model_fit.delay(k, vt, a, 1.2) == pytest.approx(0.3 * 1.2 / 0.75 ** 1.3, rel=1e-3)


def test_delay_law_falls_with_supply_not_rises():
    # a slower circuit at the low supply must give a law that is slower there, whatever the order of the points
    delays = law(0.3, 0.45, 1.3)
    for order in ([0, 1, 2], [2, 0, 1]):
        k, vt, a = model_fit.delay_law([VOLTS[i] for i in order], [delays[i] for i in order])
        assert model_fit.delay(k, vt, a, 0.9) == pytest.approx(delays[0], rel=2e-3)
        assert model_fit.delay(k, vt, a, 0.9) > 1.5 * model_fit.delay(k, vt, a, 1.32)


def test_current_law_through_three_points():
    currents = [40.0 * (v - 0.5) ** 1.4 for v in VOLTS]
    k, vt, a = model_fit.current_law(VOLTS, currents)
    assert model_fit.current(k, vt, a, 1.2) == pytest.approx(40.0 * 0.7 ** 1.4, rel=1e-3)


@pytest.mark.parametrize("volts, values", [
    ([0.9, 1.08], [1.0, 0.8]),
    ([0.9, 0.9, 1.32], [1.0, 0.9, 0.5]),
    ([0.9, 1.08, 1.32], [1.0, -0.8, 0.5]),
    ([0.9, 1.08, 1.32], [1.0, float("nan"), 0.5]),
])
def test_delay_law_refuses_bad_points(volts, values):
    with pytest.raises(FitError):
        model_fit.delay_law(volts, values)


def test_delay_below_threshold_fails():
    with pytest.raises(FitError):
        model_fit.delay(0.3, 0.6, 1.3, 0.55)


def test_quadratic_and_linear():
    assert model_fit.quadratic(VOLTS, [1 + 2 * v + 3 * v * v for v in VOLTS]) == pytest.approx((1, 2, 3))
    assert model_fit.linear(VOLTS, [0.1 + 0.5 * v for v in VOLTS]) == pytest.approx((0.1, 0.5))


def test_effective_current_of_a_constant_current():
    sweep = np.linspace(0, 1.2, 1201)
    assert model_fit.effective_current(sweep, np.full_like(sweep, 30e-6), 0.6, 1.2) == pytest.approx(30e-6)


def test_effective_current_is_the_harmonic_mean():
    # I = g V: the time from 1.2 V down to 0.6 V is C ln 2 / g, so the effective current is 0.6 g / ln 2
    sweep = np.linspace(0, 1.2, 2401)
    g = 50e-6
    assert model_fit.effective_current(sweep, g * sweep, 0.6, 1.2) == pytest.approx(0.6 * g / math.log(2), rel=1e-3)


@pytest.mark.parametrize("sweep, current, low, high", [
    (np.linspace(0, 1.2, 11), np.full(11, -1e-6), 0.6, 1.2),  # the keeper wins
    (np.linspace(0, 1.2, 11), np.full(11, 1e-6), 0.6, 1.5),  # past the sweep
    (np.linspace(1.2, 0, 11), np.full(11, 1e-6), 0.6, 1.2),  # falling sweep
    (np.linspace(0, 1.2, 11), np.full(10, 1e-6), 0.6, 1.2),  # lengths differ
])
def test_effective_current_refuses(sweep, current, low, high):
    with pytest.raises(FitError):
        model_fit.effective_current(sweep, current, low, high)


def test_bitline_time():
    # 20 fF over 0.4 V at 10 uA is 0.8 ns
    assert model_fit.bitline_time(20.0, 0.68, 10.0, 1.08) == pytest.approx(0.8)


def parameters():
    values = {name: 1.0 for name in model_fit.PARAMETERS}
    values.update(seq_vt=0.4, dec_vt=0.4, fall_vt=0.4, lat_vt=0.4, sense_vt=0.4, lgate_vt=0.4, iread_vt=0.4,
                  trip_0=0.0, trip_1=0.6, rbl_c_ff=20.0, iread_k=10.0, iread_a=1.0, wl_ns=0.001)
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write(path, parameters(), ["a comment"])
    assert model_fit.read(path) == pytest.approx(parameters())


def test_access_is_the_sum_of_the_segments():
    p = parameters()
    # four delay segments (sequencer, decoder, latch gate, sense) of 1.0 * 1.0 / 0.6 ns, the wire, and 20 fF over
    # 0.4 V at 6 uA
    expected = 4 * 1.0 / 0.6 + 0.001 + 20e-15 * 0.4 / 6e-6 * 1e9
    assert model_fit.access(p, 1.0) == pytest.approx(expected)


@pytest.mark.parametrize("name, counted", [("lgate", True), ("sense", True), ("lat", False), ("fall", False)])
def test_access_takes_each_delay_law_of_the_read_once(name, counted):
    p = parameters()
    base = model_fit.access(p, 1.0)
    p[f"{name}_k"] = 3.0
    # k from 1 to 3 adds 2 / 0.6 ns through a segment of the access, and nothing through a return line
    assert model_fit.access(p, 1.0) - base == pytest.approx(2.0 / 0.6 if counted else 0.0, abs=1e-12)


def test_write_refuses_a_missing_parameter(tmp_path):
    p = parameters()
    del p["hold_ns"]
    with pytest.raises(FitError):
        model_fit.write(tmp_path / "params.txt", p)


@pytest.mark.parametrize("text", ["seq_k one\n", "seq_k 1 2\n", "unknown 1\n", ""])
def test_read_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "params.txt"
    lines = [f"{name} 1.0" for name in model_fit.PARAMETERS if name != "seq_k"]
    path.write_text("\n".join(lines) + "\n" + text)
    with pytest.raises(FitError):
        model_fit.read(path)


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        model_fit.read(tmp_path / "none.txt")
