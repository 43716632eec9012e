#!/usr/bin/env python3
"""Write the input sources of a macro bench: python3 scripts/gen_stimulus.py NAME OUTPUT."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import sequence  # noqa: E402

EDGE = "1e-10"


def levels(cycles):
    """Each input's level in every cycle, and the times at which it moves (in periods)."""
    state = {"RST_N": 0, "RE": 0, "WE": 0, **{f"A{i}": 0 for i in range(4)}, **{f"D{i}": 0 for i in range(16)}}
    rows = []
    for cycle in cycles:
        state["RST_N"] = 0 if cycle.op == "reset" else 1
        state["RE"] = int(cycle.op in ("read", "both"))
        state["WE"] = int(cycle.op in ("write", "both"))
        if cycle.op in ("read", "write", "both"):
            for bit in range(4):
                state[f"A{bit}"] = cycle.address >> bit & 1
        if cycle.op in ("write", "both"):
            for bit in range(16):
                state[f"D{bit}"] = cycle.data >> bit & 1
        rows.append(dict(state))
    return rows


def moves(cycles, name):
    """(time in periods, level) at which the input takes each new level."""
    # RST_N starts low, so every run begins in reset, and the first cycle that is not a reset cycle releases it
    out, previous = ([(0.0, 0)], 0) if name == "RST_N" else ([], None)
    for index, (cycle, row) in enumerate(zip(cycles, levels(cycles))):
        if row[name] == previous:
            continue
        if name == "RST_N":
            at = index + cycle.reset_release if row[name] else index + sequence.INPUT_LEAD
        else:
            at = index - cycle.input_lead
        out.append((max(at, 0.0) if out else 0.0, row[name]))
        previous = row[name]
    return out


def pwl(name, changes):
    level = lambda bit: "{vdd}" if bit else "0"
    if len(changes) == 1:
        return [f"V{name} {name}_SRC 0 DC {level(changes[0][1])}"]
    points = [f"0 {level(changes[0][1])}"]
    for at, bit in changes[1:]:
        start = f"{{period_ns*1e-9*{at:g}}}"
        points += [f"{start} {level(1 - bit)}", f"{{period_ns*1e-9*{at:g}+{EDGE}}} {level(bit)}"]
    lines, line = [], f"V{name} {name}_SRC 0 PWL("
    for point in points:
        if len(line) + len(point) > 110:
            lines.append(line)
            line = "+"
        line += " " + point if not line.endswith("(") else point
    return lines + [line + ")"]


def storage_nodes(row, column):
    """The Q and QB nets of one cell, as the macro benches name them."""
    cell = f"xdut.xarray.xc{row}_{column}"
    return f"{cell}.q", f"{cell}.qb"


def initial(contents):
    """.ic lines that start every cell with the given words (Q of row r, column c is bit c of word r)."""
    if len(contents) != sequence.WORDS or any(not 0 <= word <= sequence.MASK for word in contents):
        raise ValueError(f"the initial contents must be {sequence.WORDS} words of {sequence.BITS} bits")
    lines = []
    for row, word in enumerate(contents):
        for column in range(sequence.BITS):
            bit = word >> column & 1
            q, qb = storage_nodes(row, column)
            lines.append(f".ic v({q})={{{'vdd' if bit else '0'}}} v({qb})={{{'0' if bit else 'vdd'}}}")
    return lines


def write(cycles, path, contents=None):
    names = ["RST_N", "RE", "WE", *(f"A{i}" for i in range(4)), *(f"D{i}" for i in range(16))]
    lines = [f"* Input sources for {len(cycles)} cycles, written by scripts/gen_stimulus.py; do not edit.",
             f".param stop_periods={len(cycles)}",
             "* the clock runs for these cycles only and then stays low"]
    lines += pwl("CLK", [(0.0, 0)] + [(index + half, level) for index in range(len(cycles))
                                       for half, level in ((sequence.RISE_AT, 1), (1.0, 0))])
    for name in names:
        lines += pwl(name, moves(cycles, name))
    lines += ["", "* kit buffers on the bench supply give the macro real edges"]
    lines += [f"XB{name} {name} {name}_SRC VBENCH 0 sg13g2_buf_1" for name in ["CLK", *names]]
    if contents is not None:
        lines += ["", "* stored words at the start"] + initial(contents)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gen_stimulus.py NAME OUTPUT")
    builder = getattr(sequence, sys.argv[1], None)
    if builder is None:
        sys.exit(f"no sequence named {sys.argv[1]}")
    # A cell left without a stored word can start at its metastable point and resolve in the transient,
    # which stops the KLU solver, so every macro bench names its words at the start.
    contents = getattr(sequence, sys.argv[1] + "_contents", None)
    if contents is None:
        sys.exit(f"no initial words for {sys.argv[1]} (sequence.{sys.argv[1]}_contents)")
    write(builder(), sys.argv[2], contents())
