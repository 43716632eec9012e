"""Hold of the input latches against a register clocked by the same CLK edge."""

import numpy as np

from .timing import MeasureError, crossings


def clock_to_output(time, clock, inputs, vdd):
    """Least delay from a rising CLK crossing of VDD/2 to the next crossing of VDD/2 by any input.

    Inputs that move before the first rising edge are not counted.
    """
    edges = crossings(time, clock, vdd / 2, 1)
    if not len(edges):
        raise MeasureError("the clock never rises")
    if not inputs:
        raise MeasureError("no input given")
    least = None
    for line in inputs:
        for when in crossings(time, line, vdd / 2):
            before = edges[edges <= when]
            if not len(before):
                continue
            delay = when - before[-1]
            least = delay if least is None else min(least, delay)
    if least is None:
        raise MeasureError("no input moved after a rising clock edge")
    return float(least)


def latch_close(time, clock, gate, vdd):
    """Longest delay from a rising CLK crossing of VDD/2 to the latch gate falling through VDD/2.

    Each rising edge is paired with the last fall of the gate between the falling CLK edges around it, so a gate that
    closes before CLK reaches VDD/2 gives a negative delay. An edge whose gate never opened is skipped, and a gate
    still open at the next falling edge is an error.
    """
    time, gate = np.asarray(time, float), np.asarray(gate, float)
    rising = crossings(time, clock, vdd / 2, 1)
    falling = crossings(time, clock, vdd / 2, -1)
    closes = crossings(time, gate, vdd / 2, -1)
    if not len(rising):
        raise MeasureError("the clock never rises")
    worst = None
    for edge in rising:
        earlier, later = falling[falling < edge], falling[falling > edge]
        start = earlier[-1] if len(earlier) else time[0]
        end = later[0] if len(later) else time[-1]
        inside = closes[(closes > start) & (closes <= end)]
        if not len(inside):
            if float(np.interp(end, time, gate)) >= vdd / 2:
                raise MeasureError(f"the latch gate is still open {end - edge:.3g} s after the clock edge at {edge:.4g} s")
            continue
        delay = inside[-1] - edge
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("the latch gate never closed at a clock edge")
    return float(worst)
