"""Average supply current over a window of a transient."""

import numpy as np

from .timing import MeasureError, checked


def average(time, current, start, end):
    """Mean of current from start to end, by the trapezoid rule on the simulator's own time points."""
    time, current = checked(time, current)
    if not start < end:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s is not inside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (end - start))


def worst(figures):
    """(name, value) of the largest figure of a {name: value} mapping."""
    if not figures:
        raise MeasureError("no figure to pick the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]

