#!/usr/bin/env python3
"""Access time against supply from the model at every corner, with the transistor points of a sign-off run.

python3 scripts/plot_model.py doc/model_sweep.csv SIGNOFF_RESULTS doc/plot_access.png
SIGNOFF_RESULTS is the folder that `signoff run signoff/isalow.toml` leaves (build/signoff/isalow).
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]))
FIT_LOW = 0.9  # the lowest supply of the block runs; below it the laws are extrapolated


def sweep(path):
    rows = [row for row in csv.DictReader(line for line in Path(path).open() if not line.startswith("#"))]
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], []).append((float(row["vdd"]), float(row["model_access_ns"])))
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        sys.exit(f"plot_model: no model sweep at {', '.join(missing)}")
    return curves


def transistor_points(results):
    """(corner, supply, access) of the read bench at 1.08 V and of the model bench's own read at the corner's supply."""
    results = Path(results)
    values = results / "spec/values.csv"
    if not values.is_file():
        sys.exit(f"plot_model: no {values}")
    points = []
    for row in csv.DictReader(values.open()):
        if row["row"] == "access_1v08":
            points.append((row["where"].split()[0], 1.08, float(row["value"])))
    for corner in CORNERS:
        logs = list((results / "spec/model").glob(f"{corner}*/command.log"))
        if len(logs) != 1:
            sys.exit(f"plot_model: {len(logs)} model bench logs at {corner}, not one")
        text = logs[0].read_text()
        access = re.search(r"^transistor_access_ns = (\S+)", text, re.MULTILINE)
        supply = re.search(r"^model_supply_v = (\S+)", text, re.MULTILINE)
        if not access or not supply:
            sys.exit(f"plot_model: the model bench log at {corner} has no transistor access")
        points.append((corner, float(supply.group(1)), float(access.group(1))))
    if len({corner for corner, _, _ in points}) != len(CORNERS):
        sys.exit("plot_model: transistor points missing for some corners")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep")
    parser.add_argument("results")
    parser.add_argument("output")
    args = parser.parse_args()

    curves = sweep(args.sweep)
    points = transistor_points(args.results)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        supplies, access = zip(*sorted(curves[corner]))
        fitted = [(v, t) for v, t in zip(supplies, access) if v >= FIT_LOW - 1e-9]
        extrapolated = [(v, t) for v, t in zip(supplies, access) if v <= FIT_LOW + 1e-9]
        axes.plot(*zip(*fitted), color=COLOURS[corner], label=f"model, {corner}")
        axes.plot(*zip(*extrapolated), color=COLOURS[corner], linestyle=":")
        marks = [(v, t) for c, v, t in points if c == corner]
        axes.plot(*zip(*marks), linestyle="none", marker="o", color=COLOURS[corner], markerfacecolor="none")
    axes.axhline(5.0, color="grey", linewidth=0.8)
    axes.text(1.30, 5.05, "5 ns at 1.08 V", ha="right", va="bottom", color="grey")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_title("Access against supply: model lines (dotted below the 0.9 V fit), extracted transistors as circles")
    axes.title.set_fontsize(9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
