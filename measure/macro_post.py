"""Figures of the read, read-bitline, standby, supply and reset benches."""

import os
import sys
from pathlib import Path

from . import sequence
from .current import average, worst
from .pattern import access_time, bit_errors, clock_edges
from .pattern_post import MACRO, columns, ordering, print_interlock
from .readport import held_one_margin, sense_trip
from .timing import MeasureError, crossings
from .waves import read_wrdata


def table_of(folder, name, names=None):
    return read_wrdata(Path(folder) / f"{name}.txt", names)


def supply_of(table):
    return float(table["v(vdd)"].mean())


def read(folder):
    table = table_of(folder, "read", MACRO)
    vdd = supply_of(table)
    cycles = sequence.read_access()
    reads = sequence.reads(cycles)
    outputs = columns(table, "q", 16)
    far = access_time(table["time"], table["v(clk)"], outputs, reads, vdd, previous=0, address=15)
    interlock = ordering(folder, table, vdd)
    print(f"bit_errors = {bit_errors(table['time'], table['v(clk)'], outputs, reads, vdd)}")
    print(f"access_ns = {far * 1e9:.4f}")
    print_interlock(*interlock)


def rbl_leak(folder):
    table = table_of(folder, "rbl_leak")
    sweep = read_wrdata(Path(folder) / "rbl_trip.txt")
    vdd = supply_of(table)
    trip = sense_trip(sweep["v-sweep"], sweep["v(xtrip.sns)"], vdd)
    cycles = sequence.rbl_leak()
    index = next(i for i, cycle in enumerate(cycles) if cycle.op == "read" and cycle.data == sequence.MASK)
    start = clock_edges(table["time"], table["v(clk)"], vdd)[index]
    margin = held_one_margin(table["time"], columns(table, "xdut.rbl", 16),
                             [table["v(xdut.lat_en)"]] * 16, trip, vdd, start)
    print(f"sense_trip_mv = {trip * 1e3:.2f}")
    print(f"rbl_margin_mv = {margin * 1e3:.2f}")
    print(f"bit_errors = {bit_errors(table['time'], table['v(clk)'], columns(table, 'q', 16), sequence.reads(cycles), vdd)}")


STANDBY_SETTLE = 150e-9  # after the clock stops, before averaging


def standby(folder):
    table = table_of(folder, "standby", ["time", "v(clk)", "v(vdd)", "i(vdda)", "i(vdd)"])
    vdd = supply_of(table)
    stopped = crossings(table["time"], table["v(clk)"], vdd / 2, -1)
    if not len(stopped):
        raise MeasureError("the clock never ran")
    start, end = stopped[-1] + STANDBY_SETTLE, table["time"][-1]
    if end - start < 50e-9:
        raise MeasureError("the run is too short to average the standby current")
    array = -average(table["time"], table["i(vdda)"], start, end)
    periphery = -average(table["time"], table["i(vdd)"], start, end)
    print(f"array_standby_ua = {array * 1e6:.4f}")
    print(f"periphery_standby_ua = {periphery * 1e6:.4f}")
    print(f"total_standby_ua = {(array + periphery) * 1e6:.4f}")


# Each block group runs from a VDD and a VDDA source of its own in the supply bench (scripts/split_supplies.py)
GROUPS = ("sequencer", "row", "write_columns", "read_columns", "array")
SOURCES = [f"i({supply}_{group})" for group in GROUPS for supply in ("vdd", "vdda")]


def supply(folder):
    table = table_of(folder, "supply", ["time", "v(clk)", "v(vdd_sequencer)"] + SOURCES)
    time, vdd = table["time"], float(table["v(vdd_sequencer)"].mean())
    edges = clock_edges(time, table["v(clk)"], vdd)
    period = edges[1] - edges[0]
    groups = {group: -(table[f"i(vdd_{group})"] + table[f"i(vdda_{group})"]) for group in GROUPS}
    total = sum(groups.values())
    figures, splits = {}, {}
    for name, first, count in sequence.SUPPLY_PATTERNS:
        # whole cycles, each from one falling edge to the next
        if first + count > len(edges):
            raise MeasureError(f"the run ends before the {name} pattern's last averaged cycle")
        start = edges[first] - period / 2
        end = start + count * period
        figures[name] = average(time, total, start, end)
        splits[name] = {group: average(time, current, start, end) for group, current in groups.items()}
        print(f"supply_{name}_ua = {figures[name] * 1e6:.3f}")
    name, value = worst(figures)
    print(f"supply_avg_ua = {value * 1e6:.3f}")
    print(f"supply_worst_pattern = {[pattern for pattern, _, _ in sequence.SUPPLY_PATTERNS].index(name)}")
    # charge a cycle as energy from the supply, for the energy split of each pattern
    for pattern, means in splits.items():
        for group, mean in means.items():
            print(f"energy_{pattern}_{group}_pj = {mean * period * vdd * 1e12:.4f}")


def reset(folder):
    table = table_of(folder, "reset")
    vdd = supply_of(table)
    cycles = sequence.reset()
    errors = bit_errors(table["time"], table["v(clk)"], columns(table, "q", 16), sequence.reads(cycles), vdd)
    print(f"reset_bit_errors = {errors}")


if __name__ == "__main__":
    benches = {"read": read, "rbl_leak": rbl_leak, "standby": standby, "supply": supply, "reset": reset}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m measure.macro_post {'|'.join(benches)}")
    benches[sys.argv[1]](os.environ["SIGNOFF_DIR"])
