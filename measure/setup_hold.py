"""Setup and hold of the input pins against CLK's rising edge, from the setup and hold bench."""

import os
import sys
from pathlib import Path

import numpy as np

from . import sequence
from .hold import clock_to_output, latch_close
from .pattern import bit_errors
from .storage import HIGH, LOW
from .timing import MeasureError, crossings
from .waves import read_wrdata

PINS = ["v(re)", "v(we)"] + [f"v(a{i})" for i in range(4)] + [f"v(d{i})" for i in range(16)]
OUTPUTS = [f"v(q{i})" for i in range(16)]
GATES = ["v(xdut.address_gate)", "v(xdut.data_gate_low)", "v(xdut.data_gate_high)"]
SEARCH = 0.2  # share of a period on each side of a tested edge in which the pins' moves are sought
PRINTED = ("setup", "hold", "we_setup")


def rising_edges(time, clock, vdd, count):
    edges = crossings(time, clock, vdd / 2, 1)
    if len(edges) != count:
        raise MeasureError(f"{len(edges)} rising clock edges, expected {count}")
    return edges


def pin_moves(time, pins, edge, period, vdd):
    """The one crossing of VDD/2 that every pin makes near a tested edge."""
    if not pins:
        raise MeasureError("no pin given")
    moves = []
    for number, pin in enumerate(pins):
        found = crossings(time, pin, vdd / 2)
        found = found[np.abs(found - edge) < SEARCH * period]
        if len(found) != 1:
            raise MeasureError(f"pin {number} crosses VDD/2 {len(found)} times near the edge at {edge:.4g} s")
        moves.append(found[0])
    return np.array(moves)


def pin_setup(time, clock, pins, vdd, edges, tested):
    """Least time from the last pin move to the rising CLK edge, over the tested cycles; negative after the edge."""
    period = float(np.median(np.diff(edges)))
    return float(min(edges[index] - pin_moves(time, pins, edges[index], period, vdd).max() for index in tested))


def pin_hold(time, clock, pins, vdd, edges, tested):
    """Least time from the rising CLK edge to the first pin move, over the tested cycles."""
    period = float(np.median(np.diff(edges)))
    return float(min(pin_moves(time, pins, edges[index], period, vdd).min() - edges[index] for index in tested))


def storage_at(path, when, vdd):
    """Every cell's bit at time when (1, 0, or -1 where Q and QB are not both resolved), rows by columns."""
    table = read_wrdata(path)
    names = list(table)
    cells = sequence.WORDS * sequence.BITS
    if names[0] != "time" or len(names) != 1 + 2 * cells:
        raise MeasureError(f"{path}: {len(names) - 1} storage columns, expected {2 * cells}")
    time = table["time"]
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{path}: {when:.4g} s lies outside the run")
    levels = np.array([np.interp(when, time, table[name]) for name in names[1:]])
    q, qb = levels.reshape(sequence.WORDS, sequence.BITS, 2).transpose(2, 0, 1)
    bits = np.full(q.shape, -1)
    bits[(q > HIGH * vdd) & (qb < LOW * vdd)] = 1
    bits[(q < LOW * vdd) & (qb > HIGH * vdd)] = 0
    return bits


def storage_errors(expected, bits):
    """Stored bits that differ from the expected words, unresolved ones included; a None word is not checked."""
    if len(expected) != len(bits):
        raise MeasureError(f"{len(bits)} words stored, {len(expected)} expected")
    errors = 0
    for word, row in zip(expected, bits):
        if word is not None:
            errors += sum(int(bit != (word >> column & 1)) for column, bit in enumerate(row))
    return errors


def words_of(bits):
    """Words of a storage snapshot, None where a bit is unresolved."""
    return [None if (row < 0).any() else sum(int(bit) << column for column, bit in enumerate(row)) for row in bits]


def segments(trials):
    """Indices of each side's trials, the sides in the order the sequence tests them.

    The trials before the first tested one are the control, and each side runs up to the next side's first trial,
    the last one to the end. A side that is missing, or whose trials another side splits, is an error.
    """
    tested = {side: [index for index, trial in enumerate(trials) if trial.tested == side] for side in sequence.SIDES}
    missing = [side for side, indices in tested.items() if not indices]
    if missing:
        raise MeasureError(f"the sequence tests no {', '.join(missing)}")
    order = sorted(tested, key=lambda side: tested[side][0])
    for side, following in zip(order, order[1:]):
        if tested[side][-1] > tested[following][0]:
            raise MeasureError(f"a {side} trial follows the {following} trials")
    return {side: tested[side] for side in order}


def figures(folder, trials, contents):
    table = read_wrdata(Path(folder) / "setup_hold.txt", ["time", "v(clk)", "v(vdd)", "v(flop_q)"] + GATES
                        + OUTPUTS + PINS)
    time, clock, vdd = table["time"], table["v(clk)"], float(table["v(vdd)"].mean())
    tested = segments(trials)
    edges = rising_edges(time, clock, vdd, len(trials))
    period = float(np.median(np.diff(edges)))
    outputs, pins = [table[name] for name in OUTPUTS], [table[name] for name in PINS]
    cycles = sequence.trial_cycles(trials)
    cells = Path(folder) / "setup_hold_cells.txt"

    def read_errors(side):
        reads = [read for read in sequence.reads(cycles) if trials[read[0]].tested == side]
        return bit_errors(time, clock, outputs, reads, vdd) if reads else 0

    # Words of each part, taken before the next part's first window opens and at the end
    bounds = [0, *(indices[0] for indices in tested.values()), len(trials)]
    errors, words = {}, list(contents)
    for part, first, end in zip([None, *tested], bounds, bounds[1:]):
        when = float(time[-1]) if end == len(trials) else edges[end] - sequence.SPARE * period
        snapshot = storage_at(cells, when, vdd)
        errors[part] = read_errors(part) + storage_errors(sequence.expected_words(cycles[first:end], words), snapshot)
        words = words_of(snapshot)

    control = errors[None]
    found = {f"{side}_ok": int(errors[side] == 0 and control == 0) for side in PRINTED}
    found["bit_errors"] = sum(errors.values())
    found["control_bit_errors"] = control
    found.update({f"{side}_bit_errors": errors[side] for side in PRINTED})
    found["setup_pin_ns"] = pin_setup(time, clock, pins, vdd, edges, tested["setup"]) * 1e9
    found["hold_pin_ns"] = pin_hold(time, clock, pins, vdd, edges, tested["hold"]) * 1e9
    found["we_setup_pin_ns"] = pin_setup(time, clock, [table["v(we)"]], vdd, edges, tested["we_setup"]) * 1e9
    found["latch_close_ns"] = max(latch_close(time, clock, table[name], vdd) for name in GATES) * 1e9
    found["clock_to_output_ns"] = clock_to_output(time, clock, [table["v(flop_q)"]], vdd) * 1e9
    return found


def main(folder):
    for name, value in figures(folder, sequence.setup_hold(), sequence.setup_hold_contents()).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: python3 -m measure.setup_hold (in the run folder named by SIGNOFF_DIR)")
    main(os.environ["SIGNOFF_DIR"])
