#!/usr/bin/env python3
"""Setup and hold runs at every corner, and their tables.

    setup_hold_table.py commands OUT                  one signoff sim command a line, each with its own folder
    setup_hold_table.py table OUT CSV RST [REVISION]  model/setup_hold.csv and doc/setup_hold.rst from the runs

REVISION defaults to the one that the commands step found.
"""

import csv
import io
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings_table import first_error, grid, revision  # noqa: E402
from measure import corners  # noqa: E402
from measure.waves import FigureError, read_figures  # noqa: E402

CONFIG = "records/isalow_records.toml"
BENCH = "setup_hold"
PERIOD_NS = 20

# The locked corners, each at its own supply
CORNERS = {name: corner.vdd for name, corner in corners().items()}

# (setup_ns, hold_ns) of each run, both shrinking, so one run gives one candidate of each
CANDIDATES = [(0.8, 0.3), (0.6, 0.25), (0.5, 0.2), (0.3, 0.1), (0.1, 0.0)]

# we_setup_ns of the runs that move WE alone late, with setup and hold at the widest candidate
WE_CANDIDATES = [0.8, 0.6, 0.45, 0.3]
# we_setup_ns of the runs of CANDIDATES
WE_SETUP_WIDE = 1.0

SIDES = ("setup", "hold", "we_setup")
FIGURES = ["setup_ok", "hold_ok", "we_setup_ok", "bit_errors", "control_bit_errors", "setup_bit_errors",
           "hold_bit_errors", "we_setup_bit_errors", "setup_pin_ns", "hold_pin_ns", "we_setup_pin_ns", "latch_close_ns",
           "clock_to_output_ns"]


def tag(corner, setup, hold, we_setup=None):
    return f"{corner}-s{setup:g}-h{hold:g}" if we_setup is None else f"{corner}-we{we_setup:g}"


def command(out, corner, setup, hold, we_setup=None):
    name = tag(corner, setup, hold, we_setup)
    words = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", f"{out}/{name}",
             "--at", f"period_ns={PERIOD_NS}", "--at", f"setup_ns={setup:g}", "--at", f"hold_ns={hold:g}"]
    words += ["--at", f"we_setup_ns={WE_SETUP_WIDE if we_setup is None else we_setup:g}"]
    return " ".join(words) + f" > {out}/{name}.log 2>&1"


def commands(out):
    lines = []
    for corner in CORNERS:
        lines += [command(out, corner, setup, hold) for setup, hold in CANDIDATES]
        lines += [command(out, corner, *CANDIDATES[0], we_setup) for we_setup in WE_CANDIDATES]
    return lines


class Run:
    """The figures of one run, or why they are missing, and its span in seconds."""

    def __init__(self, out, corner, setup, hold, we_setup=None):
        self.corner, self.setup, self.hold = corner, setup, hold
        self.we_setup = WE_SETUP_WIDE if we_setup is None else we_setup
        self.name = tag(corner, setup, hold, we_setup)
        self.figures, self.failure, self.seconds = {}, None, None
        log = Path(out) / f"{self.name}.log"
        folders = sorted(path for path in (Path(out) / self.name / "spec" / BENCH).glob("*") if path.is_dir())
        if not log.is_file():
            self.failure = "not run"
        elif len(folders) != 1:
            self.failure = first_error(log) or f"{len(folders)} run folders, expected 1"
        else:
            self.read(folders[0], log)

    def read(self, folder, log):
        post = folder / "post.log"
        try:
            self.figures = read_figures(post, FIGURES)
        except FigureError as error:
            reason = first_error(post, folder / "run.log", log)
            listed = "figures" if len(error.missing) == len(FIGURES) else ", ".join(error.missing)
            self.failure = f"no {listed}" + (f" ({reason})" if reason else "")
        deck = folder / "run.sp"
        if deck.is_file():
            last = max(path.stat().st_mtime for path in folder.iterdir())
            self.seconds = last - deck.stat().st_mtime

    def passed(self, side):
        return not self.failure and self.figures[f"{side}_ok"] == 1


def least_passing(runs, side):
    """The least candidate that passed with every larger one passing too, and the runs that break that order.

    A miss is a run that failed or crashed although a smaller candidate passed, or the largest candidate
    failing.
    """
    ordered = sorted(runs, key=lambda run: -getattr(run, side))
    best = None
    for run in ordered:
        if not run.passed(side):
            break
        best = run
    misses = [run for index, run in enumerate(ordered) if not run.passed(side)
              and (run.failure or index == 0 or any(lower.passed(side) for lower in ordered[index + 1:]))]
    return best, misses


def corner_rows(out):
    rows = []
    for corner, vdd in CORNERS.items():
        runs = [Run(out, corner, setup, hold) for setup, hold in CANDIDATES]
        late = [Run(out, corner, *CANDIDATES[0], we_setup) for we_setup in WE_CANDIDATES]
        row = {"corner": corner, "vdd": vdd, "runs": runs + late, "misses": []}
        for side, candidates in (("setup", runs), ("hold", runs), ("we_setup", late)):
            row[side], misses = least_passing(candidates, side)
            row["misses"] += [(side, run) for run in misses]
        outputs = [run.figures["clock_to_output_ns"] for run in row["runs"] if not run.failure]
        row["clock_to_output"] = min(outputs) if outputs else None
        rows.append(row)
    return rows


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def csv_text(rows, source):
    buffer = io.StringIO()
    buffer.write(f"# Generated by scripts/setup_hold_table.py from the runs of make setup-hold on {source}; "
                 "do not edit.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "vdd", *(f"{side}_ns" for side in SIDES), *(f"{side}_pin_ns" for side in SIDES),
                     "clock_to_output_ns", "hold_below_clock_to_output", *(f"{side}_run" for side in SIDES)])
    for row in rows:
        hold, output = row["hold"], row["clock_to_output"]
        below = "" if hold is None or output is None else int(hold.figures["hold_pin_ns"] < output)
        best = [row[side] for side in SIDES]
        writer.writerow([row["corner"], f"{row['vdd']:g}",
                         *("" if run is None else f"{getattr(run, side):g}" for side, run in zip(SIDES, best)),
                         *("" if run is None else number(run.figures[f"{side}_pin_ns"], 4)
                           for side, run in zip(SIDES, best)),
                         number(output, 4), below, *("" if run is None else run.name for run in best)])
    return buffer.getvalue()


def summary_table(rows):
    header = ["Corner", "VDD (V)", "Setup (ns)", "Setup at pins (ns)", "Hold (ns)", "Hold at pins (ns)",
              "WE setup (ns)", "WE setup at pins (ns)", "Flip-flop clock to output (ns)",
              "Clock to output less hold (ns)"]
    cells = []
    for row in rows:
        hold, output = row["hold"], row["clock_to_output"]
        margin = None if hold is None or output is None else output - hold.figures["hold_pin_ns"]
        line = [row["corner"], f"{row['vdd']:g}"]
        for side in SIDES:
            run = row[side]
            line += ["none passed" if run is None else f"{getattr(run, side):g}",
                     "" if run is None else number(run.figures[f"{side}_pin_ns"])]
        cells.append(line + [number(output), number(margin)])
    return grid(header, cells)


def run_table(rows):
    header = ["Run", "Setup at pins (ns)", "Hold at pins (ns)", "WE setup at pins (ns)", "Setup", "Hold", "WE setup",
              "Setup bit errors", "Hold bit errors", "WE setup bit errors", "Control bit errors", "Latch closed (ns)",
              "Seconds"]
    cells = []
    for row in rows:
        for run in row["runs"]:
            seconds = "" if run.seconds is None else f"{run.seconds:.0f}"
            if run.failure:
                cells.append([run.name, f"failed: {run.failure}"] + [""] * (len(header) - 3) + [seconds])
                continue
            figures = run.figures
            cells.append([run.name, *(number(figures[f"{side}_pin_ns"]) for side in SIDES),
                          *("pass" if run.passed(side) else "fail" for side in SIDES),
                          *(f"{figures[f'{side}_bit_errors']:.0f}" for side in SIDES),
                          f"{figures['control_bit_errors']:.0f}", number(figures["latch_close_ns"]), seconds])
    return grid(header, cells)


SIDE_NAMES = {"setup": "setup", "hold": "hold", "we_setup": "WE setup"}


def misses_text(rows):
    misses = [(row["corner"], side, run) for row in rows for side, run in row["misses"]]
    if not misses:
        return ["Every candidate above the least passing one passed, and none below it did."]
    lines = ["These candidates broke the order that the least passing value assumes, so they are listed as misses:", ""]
    for corner, side, run in misses:
        what = run.failure or ("passed" if run.passed(side) else "failed")
        lines.append(f"* {corner}, {SIDE_NAMES[side]} of {getattr(run, side):g} ns ({run.name}): {what}.")
    return lines


def offsets(rows, side):
    """Range of the pin window less the deck's value over every run that gave figures, in ns."""
    values = [run.figures[f"{side}_pin_ns"] - getattr(run, side) for row in rows for run in row["runs"]
              if not run.failure]
    return (min(values), max(values)) if values else None


def rst_text(rows, source):
    candidates = ", ".join(f"{setup:g}/{hold:g}" for setup, hold in CANDIDATES)
    late = ", ".join(f"{we_setup:g}" for we_setup in WE_CANDIDATES)
    skew = [offsets(rows, side) for side in SIDES]
    skew = ("" if None in skew else
            f"In these runs the setup at the pins was {skew[0][0]:+.3f} to {skew[0][1]:+.3f} ns off the deck's value,\n"
            f"the hold {skew[1][0]:+.3f} to {skew[1][1]:+.3f} ns and the WE setup {skew[2][0]:+.3f} to "
            f"{skew[2][1]:+.3f} ns.")
    example = command("build/setup_hold", "tt", *CANDIDATES[0], WE_CANDIDATES[-1]).split(" >")[0]
    seconds = [run.seconds for row in rows for run in row["runs"] if run.seconds is not None]
    lines = [
        ".. Generated by scripts/setup_hold_table.py from the runs of make setup-hold; do not edit.",
        "",
        "Input setup and hold",
        "====================",
        "",
        "The input latches close at the rising edge of CLK, so A, D, RE and WE must be steady at the pins from a",
        "setup time before that edge to a hold time after it. The data latches open only while WE is high in the",
        "low phase, so a WE that arrives late also shortens the time in which they take D, and its setup is",
        "measured on its own. The setup and hold bench measures all three on the transistors, with the C-only",
        "extraction of the drawn array and the synthesised sequencer through the kit's cell netlists, at each",
        "corner's own supply and 50 MHz. In every tested cycle the pins carry the intended request only inside a",
        "window around the edge, and outside it another request that differs on every pin: the complement address,",
        "the inverted data and the other request. A window that is too short therefore shows as a wrong word read,",
        "a wrong word written or a wrong access.",
        "",
        "One run holds a write that loads the data latches and a control read, both with wide windows, then a",
        "write in which WE alone rises ``we_setup_ns`` before the edge while every other pin moves a quarter",
        "period ahead of it, a write and a read whose setup side is the deck's ``setup_ns``, and a write and a",
        "read whose hold side is ``hold_ns``, the other side of each window a quarter period wide. The late WE",
        "write stores the inverse of the loaded data in a word that holds the loaded data, so a WE too late for",
        "the request latch (an idle cycle) and data latches open too briefly to flip (the old data) both leave",
        "the word as it was. Reads are checked on Q, writes on every cell's storage nodes, each part's before the",
        "next part's first window opens. The bench drives the pins and CLK through kit buffers, and the CLK pin",
        "is the more heavily loaded, so the windows at the pins differ from the deck's values.",
        skew,
        "The pin figures are the ones to use, taken at VDD/2 as the least setup (last pin to move) and the least",
        "hold (first pin to move) over the tested cycles, and for the WE setup from WE alone.",
        "",
        f"Each corner runs the candidates {candidates} ns",
        f"(setup/hold), one pair a run, with WE's setup in the late WE write at {WE_SETUP_WIDE:g} ns, and the WE",
        f"setups {late} ns, one a run, with setup and hold at {CANDIDATES[0][0]:g}/{CANDIDATES[0][1]:g} ns.",
        "A value below is the least candidate that passed with every larger one passing too, so the true",
        "requirement lies between it and the next candidate down.",
        "",
        "The flip-flop's clock-to-output comes from an sg13g2_dfrbp_1 in the same runs, clocked by the macro's",
        "CLK pin, on the bench supply, with its Q loaded by an sg13g2_dlhq_1 data input (the load of each macro",
        "input pin) and D toggled every cycle. It is the least delay from CLK to Q at VDD/2 over both edges. A",
        "register clocked by the same edge drives the macro with no hold buffer where the hold at the pins is",
        "below it.",
        "",
        f"The figures below come from the runs of {source}.",
        "",
    ]
    lines += summary_table(rows) + [""]
    lines += ["Runs", "----", "",
              "Each run's figures and its span from deck to last output, one thread each. Latch closed is the delay",
              "from CLK to the last of the three input latch gates falling through VDD/2.", ""]
    lines += run_table(rows) + [""]
    if seconds:
        lines += [f"The {len(seconds)} runs took {min(seconds):.0f} to {max(seconds):.0f} s each, "
                  f"{sum(seconds):.0f} s in all. One of them, for example:", ""]
    lines += ["::", "", "    " + example, ""]
    lines += ["Misses", "------", ""] + misses_text(rows) + [""]
    return "\n".join(lines)


def main(argv):
    if len(argv) == 3 and argv[1] == "commands":
        # the revision is taken as the runs start, because the tables are written once they have all ended
        Path(argv[2]).mkdir(parents=True, exist_ok=True)
        (Path(argv[2]) / "revision").write_text(f"commit {revision()}\n")
        print("\n".join(commands(argv[2])))
    elif len(argv) in (5, 6) and argv[1] == "table":
        if not Path(argv[2]).is_dir():
            sys.exit(f"no run folder {argv[2]}")
        started = Path(argv[2]) / "revision"
        if len(argv) == 6:
            source = argv[5]
        elif started.is_file():
            source = started.read_text().strip()
        else:
            sys.exit(f"no {started}: give the revision of the runs")
        rows = corner_rows(argv[2])
        Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[3]).write_text(csv_text(rows, source))
        Path(argv[4]).write_text(rst_text(rows, source) + "\n")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
