#!/usr/bin/env python3
"""Access time against supply from the model at every corner, with the transistor figures of the model bench.

python3 scripts/plot_model.py doc/model_sweep.csv doc/plot_access.png RESULTS...
RESULTS are folders of model bench runs (signoff sim signoff/isalow.toml model, or a whole sign-off run), which hold
one run at every corner between them.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import corners  # noqa: E402

CORNERS = list(corners())
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]))


def sweep(path):
    rows = [row for row in csv.DictReader(line for line in Path(path).open() if not line.startswith("#"))]
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], []).append((float(row["vdd"]), float(row["model_access_ns"])))
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        sys.exit(f"plot_model: no model sweep at {', '.join(missing)}")
    return curves


def bench_points(folders):
    """For each corner, the block runs' access at the fit supplies and the transistor read at the compared one."""
    points = {}
    for corner in CORNERS:
        logs = [log for folder in folders for log in Path(folder).glob(f"spec/model/{corner}*/command.log")]
        if len(logs) != 1:
            sys.exit(f"plot_model: {len(logs)} model bench logs at {corner}, not one")
        text = logs[0].read_text()
        access = re.search(r"^transistor_access_ns = (\S+)$", text, re.MULTILINE)
        supply = re.search(r"^model_supply_v = (\S+)$", text, re.MULTILINE)
        fitted = re.findall(r"^block_access_(\d+\.\d+)_ns = (\S+)$", text, re.MULTILINE)
        if not access or not supply:
            sys.exit(f"plot_model: the model bench log at {corner} has no transistor access")
        if len(fitted) < 4:
            sys.exit(f"plot_model: the model bench log at {corner} has {len(fitted)} fit supplies, not four or more")
        try:
            points[corner] = {"fitted": [(float(volts), float(value)) for volts, value in fitted],
                              "compared": (float(supply.group(1)), float(access.group(1)))}
        except ValueError:
            sys.exit(f"plot_model: a garbled figure in the model bench log at {corner}")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep")
    parser.add_argument("output")
    parser.add_argument("results", nargs="+")
    args = parser.parse_args()

    curves = sweep(args.sweep)
    points = bench_points(args.results)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        axes.plot(*zip(*sorted(curves[corner])), color=COLOURS[corner], label=f"model, {corner}")
        axes.plot(*zip(*points[corner]["fitted"]), linestyle="none", marker="x", color=COLOURS[corner])
        axes.plot(*points[corner]["compared"], linestyle="none", marker="o", color=COLOURS[corner],
                  markerfacecolor="none", markersize=8)
    axes.axhline(5.0, color="grey", linewidth=0.8)
    axes.text(1.38, 5.05, "5 ns at 1.08 V", ha="right", va="bottom", color="grey")

    handles, _ = axes.get_legend_handles_labels()
    handles += [Line2D([], [], linestyle="none", marker="x", color="grey", label="block runs at a fit supply"),
                Line2D([], [], linestyle="none", marker="o", color="grey", markerfacecolor="none",
                       label="transistor read at the compared supply")]
    axes.legend(handles=handles, fontsize=8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_title("Read access against supply: the model, its fit points and the extracted transistors' read")
    axes.title.set_fontsize(9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
