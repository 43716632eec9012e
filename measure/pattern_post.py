"""Figures of the pattern bench, from the table that its deck writes."""

import os
from pathlib import Path

from . import sequence
from .pattern import bit_errors, order_margin, precharge_overlap
from .waves import read_wrdata


# Wordlines at the row drivers, a net of the plain array and of its extraction alike
WORDLINES = [f"v(xdut.{port}wl{row})" for port in "rw" for row in range(16)]
ORDERING = ([f"v(xdut.a_q{i})" for i in range(4)] + [f"v(xdut.d_q{i})" for i in range(16)]
            + ["v(xdut.pre_b0)", "v(xdut.pre_fb)"] + WORDLINES)
MACRO = ["time", "v(clk)", "v(vdd)"] + [f"v(q{i})" for i in range(16)] + ORDERING


def columns(table, prefix, count):
    return [table[f"v({prefix}{index})"] for index in range(count)]


def ordering(table, vdd):
    wordlines = [table[name] for name in WORDLINES]
    moving = columns(table, "xdut.a_q", 4) + columns(table, "xdut.d_q", 16)
    precharge = [table["v(xdut.pre_b0)"], table["v(xdut.pre_fb)"]]
    return order_margin(table["time"], wordlines, moving, vdd), precharge_overlap(table["time"], precharge, wordlines, vdd)


def main(folder, cycles, name):
    table = read_wrdata(Path(folder) / f"{name}.txt", MACRO)
    vdd = float(table["v(vdd)"].mean())
    errors = bit_errors(table["time"], table["v(clk)"], columns(table, "q", 16), sequence.reads(cycles), vdd)
    margin, overlap = ordering(table, vdd)
    print(f"bit_errors = {errors}")
    print(f"order_margin_ns = {margin * 1e9:.4f}")
    print(f"precharge_clearance_ns = {-overlap * 1e9:.4f}")


if __name__ == "__main__":
    main(os.environ["SIGNOFF_DIR"], sequence.pattern(), "pattern")
