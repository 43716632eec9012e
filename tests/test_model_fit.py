import math

import numpy as np
import pytest

from measure import model_fit
from measure.model_fit import FitError

VOLTS = [0.8, 0.98, 1.14, 1.26, 1.4]
# a fixed, alternating scatter of about 1%, so that no law passes exactly through the points
SCATTER = [1.01, 0.99, 1.012, 0.988, 1.008]


def law(k, vt, a, volts=VOLTS):
    return [k * v / (v - vt) ** a for v in volts]


def test_delay_law_through_exact_points():
    k, vt, a = model_fit.delay_law(VOLTS, law(0.3, 0.45, 1.3))
    assert (k, vt, a) == pytest.approx((0.3, 0.45, 1.3), rel=2e-3, abs=2e-3)
    assert model_fit.delay(k, vt, a, 1.2) == pytest.approx(0.3 * 1.2 / 0.75 ** 1.3, rel=1e-3)


def test_delay_law_through_scattered_points():
    delays = [t * e for t, e in zip(law(0.3, 0.45, 1.3), SCATTER)]
    k, vt, a = model_fit.delay_law(VOLTS, delays)
    # between the points the law stays within the scatter of the true one, at the compared supplies too
    for volts in (1.08, 1.2, 1.32):
        assert model_fit.delay(k, vt, a, volts) == pytest.approx(0.3 * volts / (volts - 0.45) ** 1.3, rel=0.015)
    residual = model_fit.worst_residual(VOLTS, delays, lambda v: model_fit.delay(k, vt, a, v))
    assert 0.5 < residual < 1.5


def test_delay_law_falls_with_supply_not_rises():
    # a slower circuit at the low supply must give a law that is slower there, whatever the order of the points
    delays = law(0.3, 0.45, 1.3)
    for order in ([0, 1, 2, 3, 4], [4, 2, 0, 3, 1]):
        k, vt, a = model_fit.delay_law([VOLTS[i] for i in order], [delays[i] for i in order])
        assert model_fit.delay(k, vt, a, 0.8) == pytest.approx(delays[0], rel=2e-3)
        assert model_fit.delay(k, vt, a, 0.8) > 1.5 * model_fit.delay(k, vt, a, 1.4)


def test_current_law_through_scattered_points():
    currents = [40.0 * (v - 0.5) ** 1.4 * e for v, e in zip(VOLTS, SCATTER)]
    k, vt, a = model_fit.current_law(VOLTS, currents)
    assert model_fit.current(k, vt, a, 1.2) == pytest.approx(40.0 * 0.7 ** 1.4, rel=0.015)


@pytest.mark.parametrize("volts, values", [
    ([0.8, 0.98, 1.4], [1.0, 0.8, 0.5]),  # three points for three parameters
    ([0.8, 0.98], [1.0, 0.8]),
    ([0.8, 0.8, 1.14, 1.4], [1.0, 0.9, 0.6, 0.5]),
    ([0.8, 0.98, 1.14, 1.4], [1.0, -0.8, 0.6, 0.5]),
    ([0.8, 0.98, 1.14, 1.4], [1.0, float("nan"), 0.6, 0.5]),
])
def test_delay_law_refuses_bad_points(volts, values):
    with pytest.raises(FitError):
        model_fit.delay_law(volts, values)


def test_delay_law_refuses_a_threshold_at_the_lowest_supply():
    # points of a law whose threshold sits just under the lowest supply, above the grid's reach
    with pytest.raises(FitError, match="lowest supply"):
        model_fit.delay_law(VOLTS, law(0.001, 0.795, 0.35))


def test_delay_below_threshold_fails():
    with pytest.raises(FitError):
        model_fit.delay(0.3, 0.6, 1.3, 0.55)


def test_quadratic_and_linear():
    assert model_fit.quadratic(VOLTS, [1 + 2 * v + 3 * v * v for v in VOLTS]) == pytest.approx((1, 2, 3))
    assert model_fit.linear(VOLTS, [0.1 + 0.5 * v for v in VOLTS]) == pytest.approx((0.1, 0.5))


def test_linear_is_least_squares():
    # 0, 1, 0 at 0, 1, 2 V: the best line is flat at 1/3
    assert model_fit.linear([0.0, 1.0, 2.0], [0.0, 1.0, 0.0]) == pytest.approx((1 / 3, 0.0), abs=1e-12)


@pytest.mark.parametrize("fit, volts", [(model_fit.quadratic, VOLTS[:3]), (model_fit.linear, VOLTS[:2])])
def test_polynomials_need_more_points_than_parameters(fit, volts):
    with pytest.raises(FitError):
        fit(volts, [1.0] * len(volts))


@pytest.mark.parametrize("values, worst", [([1.0, 2.0, 4.0], 10.0), ([4.0, 2.0, 1.0], 10.0)])
def test_worst_residual_takes_the_largest_relative_error(values, worst):
    # a law 10% above the figure at one point and 5% and 2.5% off at the others, in both orders
    scale = {1.0: 1.1, 2.0: 0.95, 4.0: 1.025}
    table = dict(zip([1.0, 2.0, 3.0], values))
    residual = model_fit.worst_residual(list(table), list(table.values()), lambda v: table[v] * scale[table[v]])
    assert residual == pytest.approx(worst)


def test_worst_residual_of_an_exact_law_is_zero():
    assert model_fit.worst_residual(VOLTS, law(0.3, 0.45, 1.3), lambda v: 0.3 * v / (v - 0.45) ** 1.3) < 1e-9


@pytest.mark.parametrize("volts, values, law", [
    ([1.0, 2.0], [1.0], lambda v: v),
    ([1.0, 2.0], [1.0, 0.0], lambda v: v),
    ([1.0, 2.0], [1.0, float("nan")], lambda v: v),
    ([1.0, 2.0], [1.0, 2.0], lambda v: float("inf")),
    ([], [], lambda v: v),
])
def test_worst_residual_refuses(volts, values, law):
    with pytest.raises(FitError):
        model_fit.worst_residual(volts, values, law)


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
    values.update(seq_vt=0.4, dec_vt=0.4, fall_vt=0.4, sense_vt=0.4, lgate_vt=0.4, iread_vt=0.4,
                  trip_0=0.0, trip_1=0.6, rbl_c_ff=20.0, iread_k=10.0, iread_a=1.0, wl_ns=0.001, lat_1=-2.5e-05)
    return values


def test_include_round_trip(tmp_path):
    path = tmp_path / "params.svh"
    model_fit.write(path, parameters(), ["a comment"])
    text = path.read_text()
    assert text.startswith("// a comment\n")
    assert "localparam real lat_1 = -2.5e-05;\n" in text
    assert model_fit.read(path) == pytest.approx(parameters())


def test_access_is_the_sum_of_the_segments():
    p = parameters()
    # four delay segments (sequencer, decoder, latch gate, sense) of 1.0 * 1.0 / 0.6 ns, the wire, and 20 fF over
    # 0.4 V at 6 uA
    expected = 4 * 1.0 / 0.6 + 0.001 + 20e-15 * 0.4 / 6e-6 * 1e9
    assert model_fit.access(p, 1.0) == pytest.approx(expected)


@pytest.mark.parametrize("name, counted", [("lgate", True), ("sense", True), ("fall", False)])
def test_access_takes_each_delay_law_of_the_read_once(name, counted):
    p = parameters()
    base = model_fit.access(p, 1.0)
    p[f"{name}_k"] = 3.0
    # k from 1 to 3 adds 2 / 0.6 ns through a segment of the access, and nothing through a return line
    assert model_fit.access(p, 1.0) - base == pytest.approx(2.0 / 0.6 if counted else 0.0, abs=1e-12)


def test_access_leaves_out_the_latch_return():
    p = parameters()
    base = model_fit.access(p, 1.0)
    p["lat_0"] = 3.0
    assert model_fit.access(p, 1.0) == base


def test_write_refuses_a_missing_parameter(tmp_path):
    p = parameters()
    del p["hold_ns"]
    with pytest.raises(FitError):
        model_fit.write(tmp_path / "params.svh", p)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_write_refuses_a_figure_that_is_no_number(tmp_path, value):
    p = parameters()
    p["seq_k"] = value
    with pytest.raises(FitError):
        model_fit.write(tmp_path / "params.svh", p)
    assert not (tmp_path / "params.svh").exists()


@pytest.mark.parametrize("text", [
    "localparam real seq_k = one;\n",
    "localparam real seq_k = 1 2;\n",
    "localparam real seq_k = 1\n",
    "localparam seq_k = 1;\n",
    "seq_k 1\n",
    "localparam real seq_k = inf;\n",
    "localparam real unknown = 1;\nlocalparam real seq_k = 1;\n",
    "localparam real seq_k = 1;\nlocalparam real seq_k = 2;\n",
    "",
])
def test_read_refuses_a_garbled_include(tmp_path, text):
    path = tmp_path / "params.svh"
    lines = [f"localparam real {name} = 1.0;" for name in model_fit.PARAMETERS if name != "seq_k"]
    path.write_text("\n".join(lines) + "\n" + text)
    with pytest.raises(FitError):
        model_fit.read(path)


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        model_fit.read(tmp_path / "none.svh")
