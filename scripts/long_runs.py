#!/usr/bin/env python3
"""The macro runs too long for sign-off, and doc/long_runs.rst from their outputs.

    long_runs.py commands GROUP OUT          one signoff sim command a line (GROUP: march, pattern_0v8, read_mismatch)
    long_runs.py table OUT RST [REVISION]    the figures of every run, failed and missing runs included
"""

import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crossings_table import first_error, grid, revision  # noqa: E402
from measure import corners  # noqa: E402
from measure.waves import FigureError, read_figures  # noqa: E402

RECORDS = "records/isalow_records.toml"
SIGNOFF = "signoff/isalow.toml"
CORNERS = list(corners())
MISMATCH_SAMPLES = 8

INTERLOCK = ["order_margin_ns", "precharge_clearance_read_ns", "precharge_clearance_write_ns"]

# group: (configuration, bench, figures, [(corner, vdd, period_ns, samples)]), the longest runs first
GROUPS = {
    "march": (RECORDS, "march", ["bit_errors", "output_move_mv", "second_wordline_peak"] + INTERLOCK,
              [("ss_cold", 0.9, 100, 0), ("sf_cold", 0.9, 100, 0)] + [(corner, 1.08, 20, 0) for corner in CORNERS]),
    "pattern_0v8": (SIGNOFF, "pattern", ["bit_errors"] + INTERLOCK,
                    [(corner, 0.8, 200, 0) for corner in CORNERS if corner != "tt"]),
    "read_mismatch": (SIGNOFF, "read", ["bit_errors", "access_ns"] + INTERLOCK,
                      [(corner, vdd, period, samples) for corner, vdd, period in (("ff_hot", 1.08, 20),
                                                                                  ("sf_cold", 0.9, 100))
                       for samples in (0, MISMATCH_SAMPLES)]),
}


def tag(bench, corner, vdd, samples=0):
    return f"{bench}-{corner}-{vdd:g}" + (f"-samples{samples}" if samples else "")


def command(out, group, corner, vdd, period, samples):
    config, bench, _, _ = GROUPS[group]
    name = tag(bench, corner, vdd, samples)
    workers = min(samples, 2) or 1
    words = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(workers), "--out", f"{out}/{name}",
             "--at", f"vdd={vdd:g}", "--at", f"period_ns={period}", "--samples", str(samples)]
    return " ".join(words) + f" > {out}/{name}.log 2>&1"


class Run:
    """The figures of one signoff sim call, one dictionary a run folder, or why they are missing."""

    def __init__(self, out, group, corner, vdd, period, samples):
        _, self.bench, self.names, _ = GROUPS[group]
        self.corner, self.vdd, self.period, self.samples = corner, vdd, period, samples
        self.name = tag(self.bench, corner, vdd, samples)
        self.figures, self.failure, self.seconds = [], None, []
        log = Path(out) / f"{self.name}.log"
        base = Path(out) / self.name / "spec" / self.bench
        folders = sorted(path for path in base.glob("*") if path.is_dir() and ("_sample_" in path.name) == bool(samples))
        expected = samples or 1
        if not log.is_file():
            self.failure = "not run"
            return
        for folder in folders:
            deck = folder / "run.sp"
            if deck.is_file():
                self.seconds.append(max(path.stat().st_mtime for path in folder.iterdir()) - deck.stat().st_mtime)
            try:
                self.figures.append(read_figures(folder / "post.log", self.names))
            except FigureError as error:
                reason = first_error(folder / "run.log", folder / "post.log", log)
                self.failure = f"{folder.name}: no {', '.join(error.missing)}" + (f" ({reason})" if reason else "")
                return
        if len(folders) != expected:
            self.failure = first_error(log) or f"{len(folders)} run folders, expected {expected}"

    def value(self, name):
        return self.figures[0][name]

    def spread(self, name):
        values = [figures[name] for figures in self.figures]
        return statistics.mean(values), statistics.stdev(values), min(values)


def runs(out, group):
    return [Run(out, group, *entry) for entry in GROUPS[group][3]]


def cpu_minutes(run):
    return f"{sum(run.seconds) / 60:.1f}" if run.seconds else ""


def nominal_table(out, group, columns):
    header = ["Corner", "VDD (V)", "Period (ns)"] + [title for title, *_ in columns] + ["CPU minutes", "Status"]
    rows = []
    for run in runs(out, group):
        cells = [run.corner, f"{run.vdd:g}", str(run.period)]
        cells += ["" if run.failure else f"{run.value(name):.{digits}f}" for _, name, digits in columns]
        errors = None if run.failure else run.value("bit_errors")
        state = f"failed: {run.failure}" if run.failure else ("no error" if errors == 0 else f"{errors:.0f} bit errors")
        rows.append(cells + [cpu_minutes(run), state])
    return grid(header, rows)


MARCH_COLUMNS = [("Bit errors", "bit_errors", 0), ("Q move outside a read (mV)", "output_move_mv", 2),
                 ("Second wordline (share of VDD)", "second_wordline_peak", 4),
                 ("Order margin (ns)", "order_margin_ns", 4),
                 ("Read clearance (ns)", "precharge_clearance_read_ns", 4),
                 ("Write clearance (ns)", "precharge_clearance_write_ns", 4)]
PATTERN_COLUMNS = [column for column in MARCH_COLUMNS if column[1] in ["bit_errors"] + INTERLOCK]


def mismatch_table(out):
    header = ["Corner", "VDD (V)", "Port", "Nominal clearance (ns)", "Mean (ns)", "Sigma (ns)", "Least (ns)",
              "Access, slowest sample (ns)", "Bit errors, all samples", "CPU minutes"]
    rows = []
    found = {(run.corner, run.samples): run for run in runs(out, "read_mismatch")}
    for corner, vdd, _, samples in GROUPS["read_mismatch"][3]:
        if not samples:
            continue
        nominal, sampled = found[(corner, 0)], found[(corner, samples)]
        for port in ("read", "write"):
            name = f"precharge_clearance_{port}_ns"
            cells = [corner, f"{vdd:g}", port, "" if nominal.failure else f"{nominal.value(name):.4f}"]
            if sampled.failure:
                cells += [f"failed: {sampled.failure}", "", "", "", "", ""]
            else:
                mean, sigma, least = sampled.spread(name)
                access = max(figures["access_ns"] for figures in sampled.figures)
                errors = sum(figures["bit_errors"] for figures in sampled.figures)
                cells += [f"{mean:.4f}", f"{sigma:.4f}", f"{least:.4f}", f"{access:.3f}", f"{errors:.0f}",
                          cpu_minutes(sampled)]
            rows.append(cells)
    return grid(header, rows)


def table(out, source):
    example = command("build/long_runs", "march", *GROUPS["march"][3][0]).split(" >")[0]
    lines = [
        ".. Generated by scripts/long_runs.py from the runs of make march, make pattern-0v8 and make "
        "read-mismatch; do not edit.",
        "",
        "Long runs",
        "=========",
        "",
        "These runs take the whole macro through sequences longer than sign-off can afford, on the netlists that",
        "sign-off simulates: the C-only extraction of the drawn array and the synthesised sequencer through the",
        "kit's cell netlists, with the sign-off's solver options. They are run with ``signoff sim`` and gate",
        f"nothing. The figures below come from the runs of {source}. A run that stopped is listed with the",
        "simulator's first error line.",
        "",
        "March",
        "-----",
        "",
        "March C- word-wide on solid words, {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)},",
        "160 accesses between two idle cycles, every cell starting at one (``make march``), for example::",
        "",
        "    " + example,
        "",
        "Q must hold through every cycle that reads nothing, and the Q move is the largest change of any Q in",
        "such a cycle from its level at that cycle's rising edge. The second wordline is the highest peak of any",
        "wordline other than the highest one within one cycle.",
        "",
    ] + nominal_table(out, "march", MARCH_COLUMNS) + [
        "",
        "Pattern at 0.8 V",
        "----------------",
        "",
        "The pattern bench at 0.8 V and 5 MHz at the corners beside tt (``make pattern-0v8``). The run at tt is",
        "the sign-off's stretch row.",
        "",
    ] + nominal_table(out, "pattern_0v8", PATTERN_COLUMNS) + [
        "",
        "Precharge clearance under mismatch",
        "----------------------------------",
        "",
        f"The read bench with {MISMATCH_SAMPLES} mismatch samples (the tool's fixed seeds) beside its nominal run",
        "(``make read-mismatch``). Sigma is the sample standard deviation.",
        "",
    ] + mismatch_table(out)
    return "\n".join(lines)


def main(argv):
    if len(argv) == 4 and argv[1] == "commands" and argv[2] in GROUPS:
        print("\n".join(command(argv[3], argv[2], *entry) for entry in GROUPS[argv[2]][3]))
    elif len(argv) in (4, 5) and argv[1] == "table":
        if not Path(argv[2]).is_dir():
            sys.exit(f"no run folder {argv[2]}")
        Path(argv[3]).write_text(table(argv[2], argv[4] if len(argv) == 5 else f"commit {revision()}") + "\n")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
