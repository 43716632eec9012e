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


def split(time, groups, total, start, end, tolerance=0.01):
    """Mean current of each group over the window, checked against the mean of the total.

    A split that does not add up to the total, within tolerance of it, has left a supply path out or counted one twice.
    """
    means = {name: average(time, current, start, end) for name, current in groups.items()}
    whole = average(time, total, start, end)
    if not means or abs(sum(means.values()) - whole) > tolerance * abs(whole):
        raise MeasureError(f"the groups add up to {sum(means.values()):.4g} A against a total of {whole:.4g} A")
    return means
