"""Figures of the macro benches: read-back errors, access time and the ordering of the interlock."""

import numpy as np

from .timing import MeasureError, at, crossings, intervals

HIGH, LOW = 0.9, 0.1  # valid output levels, as shares of VDD
SAMPLE_BEFORE = 0.1  # Q is sampled this share of a period before the next rising edge
OPEN = 0.1  # a wordline is open above this share of VDD
THRESHOLD_CURRENT = 100e-9  # drain current per square at |Vtp|


def clock_edges(time, clock, vdd):
    edges = crossings(time, clock, vdd / 2, 1)
    if len(edges) < 2:
        raise MeasureError("the clock has fewer than two rising edges")
    return edges


def sample_times(edges, index):
    """When the word read in cycle index is taken, or None if the run ends first."""
    if index + 1 >= len(edges):
        return None
    return edges[index + 1] - SAMPLE_BEFORE * (edges[index + 1] - edges[index])


def bit_errors(time, clock, outputs, reads, vdd):
    """Expected bits that are not read back, out of 16 for every read; an unread bit is an error."""
    if len(outputs) != 16:
        raise MeasureError(f"{len(outputs)} outputs, expected 16")
    if not reads:
        raise MeasureError("no read to check")
    edges = clock_edges(time, clock, vdd)
    errors = 0
    for index, _, expected in reads:
        when = sample_times(edges, index)
        for bit, output in enumerate(outputs):
            if when is None or when > time[-1]:
                errors += 1
                continue
            level = at(time, output, when)
            if expected >> bit & 1:
                errors += level < HIGH * vdd
            else:
                errors += level > LOW * vdd
    return int(errors)


def access_time(time, clock, outputs, reads, vdd, previous, address=None):
    """Worst delay from a read's rising edge to the last crossing of VDD/2 by a bit that changes.

    previous is the word that Q holds before the first read. Only reads of address are timed where it
    is given. Every bit that changes in a timed read must arrive.
    """
    edges = clock_edges(time, clock, vdd)
    worst, held, changed = None, previous, 0
    for index, word, expected in reads:
        when = sample_times(edges, index)
        if when is None:
            raise MeasureError(f"the run ends before the read of cycle {index} is sampled")
        for bit, output in enumerate(outputs):
            if (expected ^ held) >> bit & 1 == 0 or address is not None and word != address:
                continue
            changed += 1
            inside = (time >= edges[index]) & (time <= when)
            moves = crossings(time[inside], output[inside], vdd / 2)
            final = at(time, output, when)
            if not len(moves) or (final > vdd / 2) != bool(expected >> bit & 1):
                raise MeasureError(f"bit {bit} of the read in cycle {index} never reaches {expected >> bit & 1}")
            delay = moves[-1] - edges[index]
            worst = delay if worst is None else max(worst, delay)
        held = expected
    if not changed:
        raise MeasureError("no read changes a bit, so no access is timed")
    return worst



def cycle_windows(time, clock, vdd, count):
    """(start, end) of each of count cycles, from its rising edge to the next one or to the end of the run."""
    edges = clock_edges(time, clock, vdd)
    if len(edges) != count:
        raise MeasureError(f"{len(edges)} rising clock edges for {count} cycles")
    return list(zip(edges, list(edges[1:]) + [float(np.asarray(time, float)[-1])]))


def output_move(time, clock, outputs, cycles, vdd):
    """Largest move of any Q in a cycle that reads nothing, from its level at that cycle's rising edge, in volts.

    Q holds its last read through writes and idle cycles, so any move there is a fault of the output latch.
    """
    if len(outputs) != 16:
        raise MeasureError(f"{len(outputs)} outputs, expected 16")
    time = np.asarray(time, float)
    held = [index for index, cycle in enumerate(cycles) if cycle.op not in ("read", "both")]
    if not held:
        raise MeasureError("no cycle without a read, so Q has nothing to hold")
    windows = cycle_windows(time, clock, vdd, len(cycles))
    worst = 0.0
    for index in held:
        start, end = windows[index]
        inside = (time >= start) & (time <= end)
        for output in outputs:
            output = np.asarray(output, float)
            worst = max(worst, float(np.max(np.abs(output[inside] - at(time, output, start)))))
    return worst

def _above_any(time, lines, level):
    if not lines:
        raise MeasureError("no wordline given")
    return intervals(time, np.max(np.vstack(lines), axis=0), level)


def order_margin(time, wordlines, moving, vdd):
    """Least time from the last wordline falling below 10% of VDD to any latched address or data bit moving.

    A bit that moves while a wordline is still open gives a negative margin. Moves before the first
    access are not counted.
    """
    open_lines = _above_any(time, wordlines, OPEN * vdd)
    if not open_lines:
        raise MeasureError("no wordline opened, so there is no ordering to measure")
    moves = np.sort(np.concatenate([crossings(time, line, vdd / 2) for line in moving])) if moving else []
    margins = []
    for when in moves:
        during = [end for start, end in open_lines if start <= when <= end]
        before = [end for start, end in open_lines if end < when]
        if during:
            margins.append(when - during[0])
        elif before:
            margins.append(when - before[-1])
    if not margins:
        raise MeasureError("no address or data bit moved after an access")
    return min(margins)


def threshold_voltage(sweep, current, width, length):
    """|Vtp| from a DC sweep of a PMOS's source-gate voltage and its drain current.

    This is the constant-current threshold, the source-gate voltage at which the drain current reaches
    100 nA times W/L. The current must cross that level once, rising.
    """
    if not width > 0 or not length > 0:
        raise MeasureError(f"a device of {width} by {length} m has no threshold current")
    target = THRESHOLD_CURRENT * width / length
    found = crossings(sweep, current, target)
    if len(found) != 1 or not current[-1] > target:
        raise MeasureError(f"the drain current crosses {target * 1e9:.1f} nA {len(found)} times in the sweep, "
                           "not once rising")
    return float(found[0])


def precharge_overlap(time, precharge, wordlines, vdd, vtp):
    """Longest time that a precharge gate is below VDD - |Vtp| while a wordline is above 10% of VDD.

    Where they never overlap, the figure is minus the closest approach, so it is negative. It is None
    where no wordline opens. A precharge that never turns on under wordlines that do open fails.
    """
    if not precharge:
        raise MeasureError("no precharge line given")
    if not 0 < vtp < vdd:
        raise MeasureError(f"a threshold of {vtp:.4g} V lies outside 0 to VDD ({vdd:.4g} V)")
    open_lines = _above_any(time, wordlines, OPEN * vdd)
    if not open_lines:
        return None
    lowest = np.min(np.vstack(precharge), axis=0)
    charging = intervals(time, -lowest, vtp - vdd)
    if not charging:
        raise MeasureError("the wordlines opened but the precharge never turned on")
    return max(min(end, off) - max(start, on) for start, end in open_lines for on, off in charging)


def precharge_clearance(time, ports, vdd):
    """Clearance of each port, minus the longest overlap of its open wordlines and its own precharge.

    ports maps a port's name to its precharge lines, its wordlines and the |Vtp| of its precharge
    device. A port whose wordlines never open gives no clearance, and one port at least must give one.
    """
    found = {}
    for name, (precharge, wordlines, vtp) in ports.items():
        overlap = precharge_overlap(time, precharge, wordlines, vdd, vtp)
        if overlap is not None:
            found[name] = -overlap
    if not found:
        raise MeasureError("no port opened a wordline, so there is no precharge clearance to measure")
    return found
