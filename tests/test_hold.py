import numpy as np
import pytest

from measure.hold import clock_to_output, latch_close
from measure.timing import MeasureError
from waveforms import PERIOD, VDD, clock, grid, rise, steps


# CLK and the inputs cross VDD/2 25 ps into their 50 ps edges, the gate 10 ps into its 20 ps ones.


def gate_for(time, closes, opens_after=2e-9):
    """A latch gate that opens opens_after each falling edge and closes at rise(cycle) + closes[cycle]."""
    changes = []
    for cycle, delay in enumerate(closes):
        changes += [(cycle * PERIOD + opens_after, 1), (rise(cycle) + delay, 0)]
    return steps(time, 0, changes, edge=20e-12)


def test_clock_to_output_is_the_earliest_input_move():
    time = grid(4)
    early = steps(time, 0, [(rise(1) + 300e-12, 1), (rise(2) + 400e-12, 0)])
    late = steps(time, 0, [(rise(2) + 150e-12, 1)])
    for inputs in ([early, late], [late, early]):
        assert clock_to_output(time, clock(time), inputs, VDD) == pytest.approx(150e-12, abs=2e-12)


def test_clock_to_output_ignores_moves_before_the_first_edge():
    time = grid(3)
    line = steps(time, 0, [(2e-9, 1), (rise(1) + 500e-12, 0)])
    assert clock_to_output(time, clock(time), [line], VDD) == pytest.approx(500e-12, abs=2e-12)


def test_clock_to_output_needs_a_move_and_an_edge():
    time = grid(3)
    with pytest.raises(MeasureError):
        clock_to_output(time, clock(time), [np.zeros_like(time)], VDD)
    with pytest.raises(MeasureError):
        clock_to_output(time, clock(time), [], VDD)
    with pytest.raises(MeasureError):
        clock_to_output(time, np.zeros_like(time), [steps(time, 0, [(rise(1), 1)])], VDD)


def test_latch_close_is_the_slowest_close_in_either_order():
    time = grid(3)
    for closes in ((100e-12, 300e-12, 200e-12), (300e-12, 100e-12, 200e-12)):
        delay = latch_close(time, clock(time), gate_for(time, closes), VDD)
        assert delay == pytest.approx(300e-12 - 15e-12, abs=2e-12)


def test_a_gate_closing_before_the_clock_gives_a_negative_delay():
    time = grid(2)
    delay = latch_close(time, clock(time), gate_for(time, (-100e-12, -200e-12)), VDD)
    assert delay == pytest.approx(-100e-12 - 15e-12, abs=2e-12)


def test_a_gate_that_stays_open_fails():
    time = grid(2)
    gate = steps(time, 0, [(2e-9, 1)])
    with pytest.raises(MeasureError):
        latch_close(time, clock(time), gate, VDD)


def test_a_gate_that_never_opens_fails():
    time = grid(2)
    with pytest.raises(MeasureError):
        latch_close(time, clock(time), np.zeros_like(time), VDD)
    with pytest.raises(MeasureError):
        latch_close(time, np.zeros_like(time), gate_for(time, (1e-10, 1e-10)), VDD)
