"""Figures of the hold and reset pulse benches."""

import os
import sys
from pathlib import Path

import numpy as np

from . import sequence
from .hold import clock_to_output, latch_close
from .pattern import bit_errors, order_margin
from .pattern_post import (LATCHED, READ_PRECHARGE, WORDLINES, WRITE_PRECHARGE, clearances, print_interlock,
                           thresholds)
from .storage import extra_wordlines, pulse_windows, second_wordline_peak, stored_words, words_changed
from .timing import MeasureError
from .waves import read_wrdata

PINS = ["v(re)", "v(we)"] + [f"v(a{i})" for i in range(4)] + [f"v(d{i})" for i in range(16)]
OUTPUTS = [f"v(q{i})" for i in range(16)]
GATES = ["v(xdut.address_gate)", "v(xdut.data_gate_low)", "v(xdut.data_gate_high)"]


def hold(folder):
    table = read_wrdata(Path(folder) / "hold.txt", ["time", "v(clk)", "v(vdd)"] + GATES + OUTPUTS + PINS)
    time, clock, vdd = table["time"], table["v(clk)"], float(table["v(vdd)"].mean())
    errors = bit_errors(time, clock, [table[name] for name in OUTPUTS], sequence.reads(sequence.hold()), vdd)
    output = clock_to_output(time, clock, [table[name] for name in PINS], vdd)
    close = max(latch_close(time, clock, table[name], vdd) for name in GATES)
    print(f"bit_errors = {errors}")
    print(f"clock_to_output_ns = {output * 1e9:.4f}")
    print(f"latch_close_ns = {close * 1e9:.4f}")
    print(f"hold_margin_ns = {(output - close) * 1e9:.4f}")


def final_storage(path, vdd):
    """Q and QB of every cell at the end of the run, from the columns in the order the stimulus lists them."""
    table = read_wrdata(path)
    names = list(table)
    cells = sequence.WORDS * sequence.BITS
    if names[0] != "time" or len(names) != 1 + 2 * cells:
        raise MeasureError(f"{path}: {len(names) - 1} storage columns, expected {2 * cells}")
    last = np.array([table[name][-1] for name in names[1:]]).reshape(sequence.WORDS, sequence.BITS, 2)
    return stored_words(last[:, :, 0], last[:, :, 1], vdd)


def reset_pulse(folder):
    names = ["time", "v(clk)", "v(vdd)", "v(rst_n)"] + READ_PRECHARGE + WRITE_PRECHARGE + LATCHED + WORDLINES
    table = read_wrdata(Path(folder) / "reset_pulse.txt", names)
    time, vdd = table["time"], float(table["v(vdd)"].mean())
    wordlines = [table[name] for name in WORDLINES]
    expected = sequence.expected_words(sequence.reset_pulse(), sequence.reset_pulse_contents())
    stored = final_storage(Path(folder) / "reset_pulse_cells.txt", vdd)
    windows = pulse_windows(time, table["v(clk)"], table["v(rst_n)"], vdd)
    margin = order_margin(time, wordlines, [table[name] for name in LATCHED], vdd)
    vtp = thresholds(folder)
    clearance = clearances(table, vdd, vtp)
    print(f"other_words_changed = {words_changed(expected, stored)}")
    print(f"extra_wordlines = {extra_wordlines(time, wordlines, windows, vdd)}")
    print(f"second_wordline_peak = {second_wordline_peak(time, wordlines, windows, vdd):.4f}")
    print_interlock(margin, vtp, clearance)


if __name__ == "__main__":
    benches = {"hold": hold, "reset_pulse": reset_pulse}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m measure.sequencer_post {'|'.join(benches)}")
    benches[sys.argv[1]](os.environ["SIGNOFF_DIR"])
