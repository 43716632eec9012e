#!/usr/bin/env python3
"""Write the input sources of a macro bench: python3 scripts/gen_stimulus.py NAME OUTPUT."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import sequence  # noqa: E402

EDGE = 1e-10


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
    if name == "RST_N":
        out = with_pulses(cycles, out)
    return out


def with_pulses(cycles, changes):
    """RST_N changes with the pulses of sequence.RESET_PULSE that cycles ask for."""
    pulses = []
    for index, cycle in enumerate(cycles):
        if cycle.reset_pulse is None:
            continue
        if any(index <= at <= index + 1 for at, _ in changes):
            raise ValueError(f"the reset pulse of cycle {index} meets another move of RST_N")
        pulses += [(index + cycle.reset_pulse, 0), ((index + cycle.reset_pulse, sequence.RESET_PULSE), 1)]
    return sorted(changes + pulses, key=lambda change: change[0] if isinstance(change[0], float) else change[0][0])


def instant(at, later=0.0):
    """A PWL time: at is in periods, or a pair of periods and seconds."""
    periods, seconds = at if isinstance(at, tuple) else (at, 0.0)
    seconds += later
    return f"{{period_ns*1e-9*{periods:g}+{seconds:g}}}" if seconds else f"{{period_ns*1e-9*{periods:g}}}"


def pwl_lines(name, points):
    """A PWL source through the points, wrapped into continuation lines."""
    lines, line = [], f"V{name} {name}_SRC 0 PWL("
    for point in points:
        if len(line) + len(point) > 110:
            lines.append(line)
            line = "+"
        line += " " + point if not line.endswith("(") else point
    return lines + [line + ")"]


def pwl(name, changes):
    level = lambda bit: "{vdd}" if bit else "0"
    if len(changes) == 1:
        return [f"V{name} {name}_SRC 0 DC {level(changes[0][1])}"]
    points = [f"0 {level(changes[0][1])}"]
    for at, bit in changes[1:]:
        points += [f"{instant(at)} {level(1 - bit)}", f"{instant(at, EDGE)} {level(bit)}"]
    return pwl_lines(name, points)


def storage_nodes(row, column):
    """The Q and QB nets of one cell in the flat extraction of the drawn array, which every macro run simulates."""
    cell = f"xdut.xarray.xc{row}_{column}"
    return f"{cell}_q", f"{cell}_qb"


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


def storage_vectors(name="storage"):
    """.save lines for every cell's storage nodes, and a .control block that lists them in the variable name."""
    lines = [".control", f"set {name} = ( )"]
    nodes = [f"v({node})" for row in range(sequence.WORDS) for column in range(sequence.BITS)
             for node in storage_nodes(row, column)]
    for start in range(0, len(nodes), 8):
        lines.append(f"set {name} = ( ${name} {' '.join(nodes[start:start + 8])} )")
    lines.append(".endc")
    return [".save " + " ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8)] + lines


def write(cycles, path, contents=None, registered=False, storage=False):
    names = ["RST_N", "RE", "WE", *(f"A{i}" for i in range(4)), *(f"D{i}" for i in range(16))]
    lines = [f"* Input sources for {len(cycles)} cycles, written by scripts/gen_stimulus.py; do not edit.",
             f".param stop_periods={len(cycles)}",
             "* the clock runs for these cycles only and then stays low"]
    lines += pwl("CLK", [(0.0, 0)] + [(index + half, level) for index in range(len(cycles))
                                       for half, level in ((sequence.RISE_AT, 1), (1.0, 0))])
    for name in names:
        lines += pwl(name, moves(cycles, name))
    lines += ["", "* kit buffers on the bench supply give the macro real edges"]
    if registered:
        # A buf_4 drives CLK, because the flip-flops add 22 clock pins to the macro's
        lines += ["XBCLK CLK CLK_SRC VBENCH 0 sg13g2_buf_4", "XBRST_N RST_N RST_N_SRC VBENCH 0 sg13g2_buf_1"]
        lines += [f"XB{name} {name}_D {name}_SRC VBENCH 0 sg13g2_buf_1" for name in names[1:]]
        lines += ["", "* flip-flops clocked by CLK drive the inputs, with no hold buffer"]
        lines += [f"XF{name} {name} {name}_QN CLK {name}_D RST_N VBENCH 0 sg13g2_dfrbp_1" for name in names[1:]]
    else:
        lines += [f"XB{name} {name} {name}_SRC VBENCH 0 sg13g2_buf_1" for name in ["CLK", *names]]
    if contents is not None:
        lines += ["", "* stored words at the start"] + initial(contents)
    if storage:
        lines += ["", "* storage nodes of every cell, for the check at the end"] + storage_vectors()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def window_instant(periods, parameter=None, sign=1, later=0.0):
    """A PWL time in periods, moved by a deck parameter in nanoseconds where one is named."""
    text = f"period_ns*1e-9*{periods:g}"
    if parameter:
        text += f"{'+' if sign > 0 else '-'}{parameter}*1e-9"
    if later:
        text += f"+{later:g}"
    return "{" + text + "}"


def window_edges(trials, name):
    """(start, end) of every trial's window on one pin, each a pair of periods and the side's parameter or None."""
    edges = []
    for index, trial in enumerate(trials):
        rise = index + sequence.RISE_AT
        start, end = (rise - sequence.SPARE, None), (rise + sequence.SPARE, None)
        if trial.tests_pin(name) and trial.tested == "hold":
            end = (rise, "hold_ns")
        elif trial.tests_pin(name):
            start = (rise, f"{trial.tested}_ns")
        edges.append((start, end))
    return edges


def windowed_pwl(name, trials):
    """The source of one request input: each trial's level inside its window, its follower's outside."""
    level = lambda bit: "{vdd}" if bit else "0"
    inside = [sequence.request_levels(trial.request, trial.pins_data)[name] for trial in trials]
    outside = [sequence.request_levels(trial.after)[name] for trial in trials]
    points, previous = [f"0 {level(inside[0])}"], inside[0]
    for index, ((start, end), trial) in enumerate(zip(window_edges(trials, name), trials)):
        for (periods, parameter), bit, sign in ((start, inside[index], -1), (end, outside[index], 1)):
            if bit != previous:
                points += [f"{window_instant(periods, parameter, sign)} {level(previous)}",
                           f"{window_instant(periods, parameter, sign, EDGE)} {level(bit)}"]
                previous = bit
    return pwl_lines(name, points)


def write_windowed(trials, path, contents):
    """Sources for requests held in windows around the rising edges, sized by the deck's setup_ns, hold_ns and
    we_setup_ns."""
    names = ["RE", "WE", *(f"A{i}" for i in range(4)), *(f"D{i}" for i in range(16))]
    lines = [f"* Input sources for {len(trials)} cycles, written by scripts/gen_stimulus.py; do not edit.",
             f".param stop_periods={len(trials)}",
             "* the clock runs for these cycles only and then stays low"]
    lines += pwl("CLK", [(0.0, 0)] + [(index + half, level) for index in range(len(trials))
                                       for half, level in ((sequence.RISE_AT, 1), (1.0, 0))])
    lines += pwl("RST_N", [(0.0, 0), (trials[0].request.reset_release, 1)])
    for name in names:
        lines += windowed_pwl(name, trials)
    lines += ["", "* kit buffers on the bench supply give the macro real edges"]
    lines += [f"XB{name} {name} {name}_SRC VBENCH 0 sg13g2_buf_1" for name in ["CLK", "RST_N", *names]]
    lines += ["", "* stored words at the start"] + initial(contents)
    lines += ["", "* storage nodes of every cell"] + storage_vectors()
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
    if sys.argv[1] in sequence.WINDOWED:
        write_windowed(builder(), sys.argv[2], contents())
    else:
        write(builder(), sys.argv[2], contents(), registered=sys.argv[1] in sequence.REGISTERED,
              storage=sys.argv[1] in sequence.STORAGE_CHECKED)
