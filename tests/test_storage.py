import numpy as np
import pytest

from measure.storage import extra_wordlines, pulse_windows, second_wordline_peak, stored_words, words_changed
from measure.timing import MeasureError
from waveforms import PERIOD, VDD, clock, grid, rise, steps


def nodes(words):
    q = np.array([[VDD * (word >> column & 1) for column in range(16)] for word in words])
    return q, VDD - q


def test_words_come_from_q_with_bit_c_in_column_c():
    q, qb = nodes([0x8001, 0x1234])
    assert stored_words(q, qb, VDD) == [0x8001, 0x1234]


def test_an_unresolved_cell_voids_its_word():
    q, qb = nodes([0x00FF, 0xFF00])
    q[1, 3], qb[1, 3] = VDD / 2, VDD / 2
    assert stored_words(q, qb, VDD) == [0x00FF, None]
    q, qb = nodes([0x00FF])
    qb[0, 0] = VDD  # Q and QB both high
    assert stored_words(q, qb, VDD) == [None]


def test_mismatched_storage_arrays_fail():
    q, qb = nodes([1, 2])
    with pytest.raises(MeasureError):
        stored_words(q, qb[:1], VDD)
    with pytest.raises(MeasureError):
        stored_words(q[0], qb[0], VDD)


def test_changed_words_skip_the_undefined_one():
    assert words_changed([1, None, 3], [1, 7, 3]) == 0
    assert words_changed([1, None, 3], [2, 7, None]) == 2
    with pytest.raises(MeasureError):
        words_changed([1, 2], [1])


def reset_with_pulses(time, starts, width=2e-9):
    changes = [(0.25 * PERIOD, 1)]
    for start in starts:
        changes += [(start, 0), (start + width, 1)]
    return steps(time, 0, changes)


def test_a_window_ends_at_the_edge_after_the_access():
    time = grid(5)
    reset = reset_with_pulses(time, [rise(1) + 2e-9, 3 * PERIOD + 4e-9])
    windows = pulse_windows(time, clock(time), reset, VDD)
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(rise(1) + 2e-9 + 25e-12, abs=2e-12)
    assert windows[0][1] == pytest.approx(rise(2) + 25e-12, abs=2e-12)
    assert windows[1][0] == pytest.approx(3 * PERIOD + 4e-9 + 25e-12, abs=2e-12)
    assert windows[1][1] == pytest.approx(rise(4) + 25e-12, abs=2e-12)


def test_windows_need_a_pulse_and_a_finished_access():
    time = grid(3)
    with pytest.raises(MeasureError):
        pulse_windows(time, clock(time), reset_with_pulses(time, []), VDD)
    with pytest.raises(MeasureError):
        pulse_windows(time, clock(time), np.zeros_like(time), VDD)
    with pytest.raises(MeasureError):
        pulse_windows(time, clock(time), reset_with_pulses(time, [rise(2) + 1e-9]), VDD)


def wordline(time, start, end, level=1.0):
    return steps(time, 0, [(start, level), (end, 0)])


def test_the_second_wordline_is_counted_in_either_order():
    time = grid(3)
    window = [(rise(1), rise(2))]
    own = wordline(time, rise(1) + 1e-9, rise(1) + 11e-9)
    other = wordline(time, rise(1) + 2e-9, rise(1) + 3e-9, level=0.3)
    quiet = np.zeros_like(time)
    for lines in ([own, other, quiet], [quiet, other, own]):
        assert second_wordline_peak(time, lines, window, VDD) == pytest.approx(0.3)
        assert extra_wordlines(time, lines, window, VDD) == 1
    assert extra_wordlines(time, [own, quiet, quiet], window, VDD) == 0
    assert extra_wordlines(time, [quiet, quiet], window, VDD) == 0
    assert second_wordline_peak(time, [own, quiet], window, VDD) == pytest.approx(0.0)


def test_a_wordline_outside_the_window_is_not_counted():
    time = grid(3)
    own = wordline(time, rise(1) + 1e-9, rise(1) + 11e-9)
    later = wordline(time, rise(2) + 1e-9, rise(2) + 11e-9)
    assert extra_wordlines(time, [own, later], [(rise(1), rise(2))], VDD) == 0
    assert extra_wordlines(time, [own, later], [(rise(1), rise(2) + 2e-9)], VDD) == 1


def test_wordline_peaks_need_lines_and_windows():
    time = grid(2)
    line = np.zeros_like(time)
    with pytest.raises(MeasureError):
        second_wordline_peak(time, [line], [(0, PERIOD)], VDD)
    with pytest.raises(MeasureError):
        second_wordline_peak(time, [line, line], [], VDD)
    with pytest.raises(MeasureError):
        second_wordline_peak(time, [line, line], [(3 * PERIOD, 4 * PERIOD)], VDD)
    with pytest.raises(MeasureError):
        extra_wordlines(time, [line, line[:-1]], [(0, PERIOD)], VDD)
