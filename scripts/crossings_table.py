#!/usr/bin/env python3
"""The crossing runs, and doc/crossings.rst from their outputs.

    crossings_table.py commands OUT               one signoff sim command a line, each with its own folder
    crossings_table.py table OUT RST [REVISION]   the figures of every run, failed runs included
"""

import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import corners  # noqa: E402
from measure.waves import FigureError, read_figures  # noqa: E402

CONFIG = "crossings/isalow_crossings.toml"

# (corner, supply) at which each block's shortest benches run
CROSSINGS = [
    ("ss_hot", 1.08), ("ss_hot", 0.9),
    ("ff_cold", 1.32),
    ("ff_hot", 1.08), ("ff_hot", 0.9),
    ("ss_bcs", 1.08),
    ("ff_wcs", 1.32),
]

CORNERS = corners(CONFIG)

SAMPLES = 30
BENCHES = ["snm", "write_margin", "rbl_leak", "read", "standby"]
FIGURES = {
    "snm": ["hold_snm_mv", "read_snm_mv", "read_hold_delta_mv", "read_snm_6t_mv"],
    "write_margin": ["write_margin_mv", "flip_wwl_mv", "wbl_low_mv"],
    "rbl_leak": ["sense_trip_mv", "rbl_margin_mv", "bit_errors"],
    "read": ["bit_errors", "access_ns", "order_margin_ns", "precharge_clearance_ns"],
    "standby": ["array_standby_ua"],
}
SAMPLED = {"snm", "write_margin"}
CLOCKED = {"rbl_leak", "read"}
MACRO = {"rbl_leak", "read", "standby"}

ERROR_LINE = re.compile(r"error|fail|timestep too small|time-out|timed out|traceback|no such", re.IGNORECASE)


def period_ns(vdd):
    # the specification clocks the macro at 10 MHz at 0.9 V and at 50 MHz from 1.08 V up
    return 100 if vdd < 1.0 else 20


def tag(bench, corner, vdd, samples=0):
    return f"{bench}-{corner}-{vdd:g}" + (f"-samples{samples}" if samples else "")


def runs():
    """(bench, corner, supply, samples) of every signoff sim call; a sampled bench also runs once nominal."""
    # the macro benches first, so the short DC runs fill the cores at the end
    order = sorted(BENCHES, key=lambda bench: bench not in MACRO)
    return [(bench, corner, vdd, samples) for bench in order for corner, vdd in CROSSINGS
            for samples in ((0, SAMPLES) if bench in SAMPLED else (0,))]


def command(out, bench, corner, vdd, samples=0):
    name = tag(bench, corner, vdd, samples)
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", f"{out}/{name}",
             "--at", f"vdd={vdd:g}"]
    if bench in CLOCKED:
        words += ["--at", f"period_ns={period_ns(vdd)}"]
    words += ["--samples", str(samples)]
    return " ".join(words) + f" > {out}/{name}.log 2>&1"


def first_error(*paths):
    for path in paths:
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if ERROR_LINE.search(line):
                    return " ".join(line.split())[:120]
    return None


class Run:
    """The figures of one crossing run: the nominal run and its samples, or why they are missing."""

    def __init__(self, out, bench, corner, vdd):
        self.bench, self.corner, self.vdd = bench, corner, vdd
        self.nominal, self.samples, self.failure = None, [], None
        try:
            self.nominal = self.read(out, 0, lambda name: "_sample_" not in name, 1)[0]
            if bench in SAMPLED:
                self.samples = self.read(out, SAMPLES, lambda name: "_sample_" in name, SAMPLES)
        except LookupError as error:
            self.failure = str(error)

    def read(self, out, samples, chosen, expected):
        """Figures of each run folder of one signoff sim call."""
        name = tag(self.bench, self.corner, self.vdd, samples)
        log = Path(out) / f"{name}.log"
        if not log.is_file():
            raise LookupError(f"{name} not run")
        base = Path(out) / name / "spec" / self.bench
        folders = sorted(path for path in base.glob("*") if path.is_dir() and chosen(path.name))
        if len(folders) != expected:
            raise LookupError(first_error(log) or f"{name}: {len(folders)} runs, expected {expected}")
        found = []
        for path in folders:
            try:
                found.append(read_figures(path / "post.log", FIGURES[self.bench]))
            except FigureError as error:
                reason = first_error(path / "post.log", path / "run.log", log)
                raise LookupError(f"{path.name}: no {', '.join(error.missing)}" + (f" ({reason})" if reason else ""))
        return found

    def statistic(self, name, kind):
        values = [sample[name] for sample in self.samples]
        if kind == "mean":
            return statistics.mean(values)
        if kind == "sigma":
            return statistics.stdev(values)
        if kind == "least":
            return min(values)
        if kind == "most":
            return max(values)
        if kind == "m4s":
            return statistics.mean(values) - 4 * statistics.stdev(values)
        raise ValueError(kind)


# The specification's limits as the locked rows state them; access has its row from 1.08 V up.
LIMITS = {
    "snm": [("read_hold_delta_mv", "nominal", "max", 10), ("hold_snm_mv", "m4s", "min", 100)],
    "write_margin": [("write_margin_mv", "m4s", "min", 100)],
    "rbl_leak": [("rbl_margin_mv", "nominal", "min", 150), ("bit_errors", "nominal", "max", 0)],
    "read": [("bit_errors", "nominal", "max", 0), ("access_ns", "nominal", "max", 5),
             ("order_margin_ns", "nominal", "min", 0), ("precharge_clearance_ns", "nominal", "min", 0)],
    "standby": [("array_standby_ua", "nominal", "max", 1.5)],
}


def value(run, name, kind):
    return run.nominal[name] if kind == "nominal" else run.statistic(name, kind)


def status(run):
    if run.failure:
        return f"failed: {run.failure}"
    misses = []
    for name, kind, side, limit in LIMITS[run.bench]:
        if name == "access_ns" and run.vdd < 1.08:
            continue
        figure = value(run, name, kind)
        if (side == "min" and figure < limit) or (side == "max" and figure > limit):
            label = name if kind == "nominal" else f"{name} {kind}"
            misses.append(f"{label} {figure:.4g} ({'at least' if side == 'min' else 'at most'} {limit:g})")
    return "missed: " + "; ".join(misses) if misses else "met"


COLUMNS = {
    "snm": [("Hold SNM (mV)", "hold_snm_mv", "nominal", 1), ("Hold mean (mV)", "hold_snm_mv", "mean", 1),
            ("Hold sigma (mV)", "hold_snm_mv", "sigma", 2), ("Hold mean - 4 sigma (mV)", "hold_snm_mv", "m4s", 1),
            ("Read - hold (mV)", "read_hold_delta_mv", "nominal", 3),
            ("6T read SNM (mV)", "read_snm_6t_mv", "nominal", 1),
            ("6T read SNM, least sample (mV)", "read_snm_6t_mv", "least", 1)],
    "write_margin": [("Margin (mV)", "write_margin_mv", "nominal", 1),
                     ("Mean (mV)", "write_margin_mv", "mean", 1), ("Sigma (mV)", "write_margin_mv", "sigma", 2),
                     ("Mean - 4 sigma (mV)", "write_margin_mv", "m4s", 1),
                     ("WBL low (mV)", "wbl_low_mv", "nominal", 2),
                     ("WBL low, highest sample (mV)", "wbl_low_mv", "most", 2)],
    "rbl_leak": [("Sense trip (mV)", "sense_trip_mv", "nominal", 1), ("Held one margin (mV)", "rbl_margin_mv", "nominal", 1),
                 ("Bit errors", "bit_errors", "nominal", 0)],
    "read": [("Access (ns)", "access_ns", "nominal", 3), ("Order margin (ns)", "order_margin_ns", "nominal", 3),
             ("Precharge clearance (ns)", "precharge_clearance_ns", "nominal", 3),
             ("Bit errors", "bit_errors", "nominal", 0)],
    "standby": [("Array standby (uA)", "array_standby_ua", "nominal", 3)],
}

TITLES = {
    "snm": "Bit cell noise margins (snm)",
    "write_margin": "Write margin (write_margin)",
    "rbl_leak": "Held one on the read bitline (rbl_leak)",
    "read": "Read access and interlock (read)",
    "standby": "Array standby current (standby)",
}


def grid(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    line = lambda cells: "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"
    out = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        out += [line(row), rule]
    return out


def description(corner):
    passives = (f"resistors and capacitors {corner.res}" if corner.res == corner.cap
                else f"resistors {corner.res}, capacitors {corner.cap}")
    return f"{corner.process}, {corner.temp:g} C, {passives}"


def bench_table(out, bench):
    header = ["Corner", "VDD (V)"] + (["Period (ns)"] if bench in CLOCKED else [])
    header += [title for title, *_ in COLUMNS[bench]] + ["Status"]
    rows = []
    for corner, vdd in CROSSINGS:
        run = Run(out, bench, corner, vdd)
        cells = [corner, f"{vdd:g}"] + ([str(period_ns(vdd))] if bench in CLOCKED else [])
        for _, name, kind, digits in COLUMNS[bench]:
            cells.append("" if run.failure else f"{value(run, name, kind):.{digits}f}")
        rows.append(cells + [status(run)])
    return grid(header, rows)


def revision():
    """The commit of the work tree, and whether it had local changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        sys.exit("not a git work tree: give the revision of the runs")
    return commit.stdout.strip() + (" with local changes" if changes.stdout.strip() else "")


def table(out, source):
    commands = "\n".join("    " + command("build/crossings", *entry).split(" >")[0]
                         for entry in runs() if entry[1:3] == CROSSINGS[0])
    lines = [
        ".. Generated by scripts/crossings_table.py from the runs of make crossings; do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners pair slow transistors with cold and fast ones with hot, and move the resistors and",
        "capacitors with the transistors. These runs take each block's shortest benches to the other crossings that",
        "the specification's supply and temperature ranges allow, and to passives that move against the transistors.",
        "They are run with ``signoff sim`` on crossings/isalow_crossings.toml (``make crossings``), outside the",
        "sign-off configuration, on the netlists that sign-off simulates: the macro benches with the C-only",
        "extraction of the drawn array and the synthesised sequencer through the kit's cell netlists, the bit cell",
        "benches on the cell's schematic.",
        f"The figures below come from the runs of {source}.",
        "",
        "Every status judges a figure against the specification's limit for it wherever it runs here, including",
        "supplies and temperatures at which the specification states no row, so a miss at a crossing is a finding",
        "to weigh and not by itself a missed row. The access limit is judged from 1.08 V up. Samples are",
        f"{SAMPLES} mismatch draws with the tool's fixed seeds, and sigma is the sample standard deviation. WBL low",
        "is the driven write bitline's highest level while the cell still holds against the write, and the 6T read",
        "SNM is the butterfly with the write wordline on and both write bitlines at VDDA. Neither has a row.",
        "",
        ".. list-table:: Corners",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Devices, temperature and passives",
    ]
    for corner in dict.fromkeys(corner for corner, _ in CROSSINGS):
        lines += [f"   * - {corner}", f"     - {description(CORNERS[corner])}"]
    lines += ["", "The runs of one crossing, for example ss_hot at 1.08 V:", "", "::", "", commands, ""]
    for bench in BENCHES:
        title = TITLES[bench]
        lines += [title, "-" * len(title), ""] + bench_table(out, bench) + [""]
    return "\n".join(lines)


def main(argv):
    if len(argv) == 3 and argv[1] == "commands":
        print("\n".join(command(argv[2], *entry) for entry in runs()))
    elif len(argv) in (4, 5) and argv[1] == "table":
        if not Path(argv[2]).is_dir():
            sys.exit(f"no run folder {argv[2]}")
        Path(argv[3]).write_text(table(argv[2], argv[4] if len(argv) == 5 else f"commit {revision()}") + "\n")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
