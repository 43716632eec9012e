import numpy as np
import pytest

from measure.current import average, worst
from measure.timing import MeasureError


def test_average_of_a_pulse_train():
    # 2 uA for a quarter of each 10 ns cycle over 0.5 uA: 1.0 uA on average
    time = np.linspace(0, 100e-9, 100001)
    current = 0.5e-6 + 2e-6 * ((time % 10e-9) < 2.5e-9)
    assert average(time, current, 20e-9, 60e-9) == pytest.approx(1.0e-6, rel=1e-3)


def test_sign_is_kept():
    time = np.linspace(0, 1e-6, 11)
    assert average(time, -3e-6 * np.ones_like(time), 0, 1e-6) == pytest.approx(-3e-6)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        average(time, time, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        average(time, time, 0.5e-6, 0.5e-6)


def test_worst_picks_the_largest_in_either_order():
    assert worst({"checkerboard": 95e-6, "zeros": 107e-6}) == ("zeros", 107e-6)
    assert worst({"zeros": 107e-6, "checkerboard": 95e-6}) == ("zeros", 107e-6)
    assert worst({"zeros": 88e-6, "checkerboard": 95e-6}) == ("checkerboard", 95e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst({})

