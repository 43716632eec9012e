"""Figures of the pattern bench, from the table that its deck writes."""

import os
import sys
from pathlib import Path

from . import sequence
from .pattern import bit_errors, cycle_windows, order_margin, output_move, precharge_clearance, threshold_voltage
from .storage import second_wordline_peak
from .waves import read_wrdata


# Wordlines at the row drivers, a net of the plain array and of its extraction alike
READ_WORDLINES = [f"v(xdut.rwl{row})" for row in range(16)]
WRITE_WORDLINES = [f"v(xdut.wwl{row})" for row in range(16)]
WORDLINES = READ_WORDLINES + WRITE_WORDLINES

# Each precharge line at its driver and at its far end
READ_PRECHARGE = ["v(xdut.pre_r)", "v(xdut.pre_r_fb)"]
WRITE_PRECHARGE = ["v(xdut.pre_w)", "v(xdut.pre_w_fb)"]
PORTS = {"read": (READ_PRECHARGE, READ_WORDLINES), "write": (WRITE_PRECHARGE, WRITE_WORDLINES)}

LATCHED = [f"v(xdut.a_q{i})" for i in range(4)] + [f"v(xdut.d_q{i})" for i in range(16)]
ORDERING = LATCHED + READ_PRECHARGE + WRITE_PRECHARGE + WORDLINES
MACRO = ["time", "v(clk)", "v(vdd)"] + [f"v(q{i})" for i in range(16)] + ORDERING

# Spare copies of each port's precharge device, swept beside the run: drain current column, W and L
SPARES = {"read": ("i(vspare_read)", 0.60e-6, 0.13e-6), "write": ("i(vspare_write)", 0.50e-6, 0.13e-6)}
SWEEP = "precharge_vtp.txt"


def columns(table, prefix, count):
    return [table[f"v({prefix}{index})"] for index in range(count)]


def thresholds(folder):
    """|Vtp| of each port's precharge device at the run's corner, from the sweep that the deck writes."""
    sweep = read_wrdata(Path(folder) / SWEEP, ["v-sweep"] + [current for current, _, _ in SPARES.values()])
    return {port: threshold_voltage(sweep["v-sweep"], sweep[current], width, length)
            for port, (current, width, length) in SPARES.items()}


def clearances(table, vdd, vtp):
    """Clearance of each port whose wordlines open, against that port's own precharge lines."""
    ports = {port: ([table[name] for name in precharge], [table[name] for name in wordlines], vtp[port])
             for port, (precharge, wordlines) in PORTS.items()}
    return precharge_clearance(table["time"], ports, vdd)


def ordering(folder, table, vdd):
    """Order margin, |Vtp| of each port and the precharge clearance of each port."""
    moving = [table[name] for name in LATCHED]
    margin = order_margin(table["time"], [table[name] for name in WORDLINES], moving, vdd)
    vtp = thresholds(folder)
    return margin, vtp, clearances(table, vdd, vtp)


def print_interlock(margin, vtp, clearance):
    print(f"order_margin_ns = {margin * 1e9:.4f}")
    for port, value in vtp.items():
        print(f"vtp_{port}_mv = {value * 1e3:.2f}")
    for port, value in clearance.items():
        print(f"precharge_clearance_{port}_ns = {value * 1e9:.4f}")
    print(f"precharge_clearance_ns = {min(clearance.values()) * 1e9:.4f}")


def main(folder, cycles, name):
    table = read_wrdata(Path(folder) / f"{name}.txt", MACRO)
    vdd = float(table["v(vdd)"].mean())
    outputs = columns(table, "q", 16)
    errors = bit_errors(table["time"], table["v(clk)"], outputs, sequence.reads(cycles), vdd)
    interlock = ordering(folder, table, vdd)
    print(f"bit_errors = {errors}")
    print_interlock(*interlock)
    return table, vdd, outputs


def march(folder):
    """The pattern's figures for the march, with the largest Q move outside a read and the second wordline."""
    cycles = sequence.march()
    table, vdd, outputs = main(folder, cycles, "march")
    time, clock = table["time"], table["v(clk)"]
    windows = cycle_windows(time, clock, vdd, len(cycles))
    wordlines = [table[name] for name in WORDLINES]
    print(f"output_move_mv = {output_move(time, clock, outputs, cycles, vdd) * 1e3:.2f}")
    print(f"second_wordline_peak = {second_wordline_peak(time, wordlines, windows, vdd):.4f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["march"]:
        march(os.environ["SIGNOFF_DIR"])
    elif sys.argv[1:]:
        sys.exit("usage: python3 -m measure.pattern_post [march]")
    else:
        main(os.environ["SIGNOFF_DIR"], sequence.pattern(), "pattern")
