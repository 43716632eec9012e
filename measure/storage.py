"""Stored words read from the cells' storage nodes, and the wordlines around reset pulses."""

import numpy as np

from .timing import MeasureError, crossings

HIGH, LOW = 0.9, 0.1  # resolved storage levels, as shares of VDD


def stored_words(q, qb, vdd):
    """Each row's word from the final Q and QB of its cells (bit c from column c); None where a cell is unresolved."""
    q, qb = np.asarray(q, float), np.asarray(qb, float)
    if q.ndim != 2 or q.shape != qb.shape:
        raise MeasureError("Q and QB must be arrays of the same rows and columns")
    words = []
    for row_q, row_qb in zip(q, qb):
        word = 0
        for column, (high, low) in enumerate(zip(row_q, row_qb)):
            if high > HIGH * vdd and low < LOW * vdd:
                word |= 1 << column
            elif not (high < LOW * vdd and low > HIGH * vdd):
                word = None
                break
        words.append(word)
    return words


def words_changed(expected, actual):
    """Words that differ from the expected ones; a word expected as None (undefined) is not counted."""
    if len(expected) != len(actual):
        raise MeasureError(f"{len(actual)} words read, {len(expected)} expected")
    return sum(1 for want, got in zip(expected, actual) if want is not None and got != want)


def pulse_windows(time, clock, reset, vdd):
    """(start, end) around each RST_N pulse after the first release of reset.

    A window runs from the pulse's fall to the first rising CLK edge after the next falling edge, so it holds the
    access that the pulse meets and no later one.
    """
    releases = crossings(time, reset, vdd / 2, 1)
    if not len(releases):
        raise MeasureError("reset is never released")
    starts = crossings(time, reset, vdd / 2, -1)
    starts = starts[starts > releases[0]]
    if not len(starts):
        raise MeasureError("no reset pulse after the first release")
    rising = crossings(time, clock, vdd / 2, 1)
    falling = crossings(time, clock, vdd / 2, -1)
    windows = []
    for start in starts:
        fall = falling[falling > start]
        rise = rising[rising > fall[0]] if len(fall) else []
        if not len(rise):
            raise MeasureError(f"the run ends before the access around the reset pulse at {start:.4g} s is over")
        windows.append((float(start), float(rise[0])))
    return windows


def window_peaks(time, wordlines, windows):
    """Each wordline's peak inside each window, highest first."""
    if len(wordlines) < 2:
        raise MeasureError("two wordlines or more are needed")
    if not windows:
        raise MeasureError("no window given")
    time = np.asarray(time, float)
    if any(len(line) != len(time) for line in wordlines):
        raise MeasureError("wordlines and time differ in length")
    lines = np.vstack([np.asarray(line, float) for line in wordlines])
    peaks = []
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise MeasureError(f"no sample between {start:.4g} and {end:.4g} s")
        peaks.append(np.sort(lines[:, inside].max(axis=1))[::-1])
    return peaks


def second_wordline_peak(time, wordlines, windows, vdd):
    """Highest second-highest wordline peak over the windows, as a share of VDD."""
    return float(max(peaks[1] for peaks in window_peaks(time, wordlines, windows)) / vdd)


def extra_wordlines(time, wordlines, windows, vdd, level=0.1):
    """Most wordlines above level (a share of VDD) in one window, beyond the one that the access opens."""
    return max(max(int(np.sum(peaks > level * vdd)) - 1, 0) for peaks in window_peaks(time, wordlines, windows))
