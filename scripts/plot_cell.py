#!/usr/bin/env python3
"""Bit cell plots for the datasheet, from fresh signoff sim runs at 0.9 V.

    plot_cell.py commands OUT     one signoff sim command a line, each with its own folder
    plot_cell.py plots OUT DOC    DOC/plot_butterfly.png and DOC/plot_write_margin.png from the runs
"""

import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import corners  # noqa: E402
from measure.snm import static_noise_margin  # noqa: E402
from measure.waves import FigureError, read_figures, read_wrdata  # noqa: E402

CONFIG = "signoff/isalow.toml"
CORNERS = list(corners())
VDD = 0.9
SAMPLES = 30
LIMIT_MV = 100
SCALE = "v-sweep"


def tag(bench, corner, samples):
    return f"{bench}-{corner}" + (f"-samples{samples}" if samples else "")


def command(out, bench, corner, samples):
    name = tag(bench, corner, samples)
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", f"{out}/{name}",
             "--at", f"vdd={VDD:g}", "--samples", str(samples)]
    return " ".join(words) + f" > {out}/{name}.log 2>&1"


def commands(out):
    runs = [("snm", corner, samples) for corner in CORNERS for samples in (0, SAMPLES)]
    runs += [("write_margin", corner, SAMPLES) for corner in CORNERS]
    return [command(out, *run) for run in runs]


def folders(out, bench, corner, samples):
    """The run folders of one call: the nominal one, or every sample."""
    base = Path(out) / tag(bench, corner, samples) / "spec" / bench
    found = sorted(path for path in base.glob(f"{corner}_*") if path.is_dir()
                   and ("_sample_" in path.name) == bool(samples))
    expected = samples or 1
    if len(found) != expected:
        sys.exit(f"{base}: {len(found)} run folders, expected {expected}")
    return found


def figure(folder, name):
    try:
        return read_figures(folder / "post.log", [name])[name]
    except FigureError as error:
        sys.exit(str(error))


def sampled(out, bench, name):
    return {corner: [figure(folder, name) for folder in folders(out, bench, corner, SAMPLES)] for corner in CORNERS}


def lowest_mean(samples):
    """The corner whose samples have the lowest mean, and every corner's mean."""
    means = {corner: statistics.mean(values) for corner, values in samples.items()}
    return min(means, key=means.get), means


def bound(samples):
    """Worst mean less four times the worst sigma over the corners, as the margin rows take it."""
    return (min(statistics.mean(values) for values in samples.values())
            - 4 * max(statistics.stdev(values) for values in samples.values()))


def butterfly(out, doc):
    worst, means = lowest_mean(sampled(out, "snm", "hold_snm_mv"))
    shown = ["tt"] + ([worst] if worst != "tt" else [])
    figure_, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, colour in zip(shown, ("tab:blue", "tab:red")):
        folder = folders(out, "snm", corner, 0)[0]
        data = read_wrdata(folder / "hold.txt", [SCALE, "v(q)", "v(qb)"])
        snm = static_noise_margin(data[SCALE], data["v(qb)"], data[SCALE], data["v(q)"])
        label = f"{corner} nominal, hold SNM {1e3 * snm:.0f} mV"
        axes.plot(data[SCALE], data["v(qb)"], color=colour, label=label)
        axes.plot(data["v(q)"], data[SCALE], color=colour)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_xlim(0, VDD)
    axes.set_ylim(0, VDD)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.set_title(f"Hold butterfly at {VDD:g} V (lowest mean of {SAMPLES} samples: {worst}, {means[worst]:.0f} mV)")
    axes.legend(loc="upper right")
    figure_.tight_layout()
    figure_.savefig(Path(doc) / "plot_butterfly.png")
    plt.close(figure_)
    return worst, means


def write_margin(out, doc):
    margins = sampled(out, "write_margin", "write_margin_mv")
    means = {corner: statistics.mean(values) for corner, values in margins.items()}
    sigmas = {corner: statistics.stdev(values) for corner, values in margins.items()}
    least = bound(margins)
    figure_, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for position, corner in enumerate(CORNERS):
        values = sorted(margins[corner])
        spread = [position + 0.3 * (index / (len(values) - 1) - 0.5) for index in range(len(values))]
        axes.scatter(spread, values, s=12, color="tab:blue", label="samples" if position == 0 else None)
        low = means[corner] - 4 * sigmas[corner]
        axes.hlines(means[corner], position - 0.25, position + 0.25, color="black",
                    label="mean" if position == 0 else None)
        axes.hlines(low, position - 0.25, position + 0.25, color="tab:orange",
                    label="mean - 4 sigma" if position == 0 else None)
    axes.axhline(least, color="tab:orange", linestyle="--",
                 label=f"worst mean - 4 x worst sigma, {least:.1f} mV")
    axes.axhline(LIMIT_MV, color="tab:red", label=f"limit, {LIMIT_MV} mV")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("write margin (mV)")
    axes.set_ylim(0, max(max(values) for values in margins.values()) * 1.1)
    axes.grid(axis="y", alpha=0.3)
    axes.set_title(f"Write margin at {VDD:g} V, {SAMPLES} fixed-seed samples a corner")
    axes.legend(loc="lower right", fontsize="small")
    figure_.tight_layout()
    figure_.savefig(Path(doc) / "plot_write_margin.png")
    plt.close(figure_)
    return means, sigmas, least


def main(argv):
    if len(argv) == 3 and argv[1] == "commands":
        print("\n".join(commands(argv[2])))
    elif len(argv) == 4 and argv[1] == "plots":
        worst, snm_means = butterfly(argv[2], argv[3])
        means, sigmas, least = write_margin(argv[2], argv[3])
        print("hold SNM means (mV): " + ", ".join(f"{c} {v:.1f}" for c, v in snm_means.items()) + f"; lowest {worst}")
        print("write margin mean/sigma (mV): " + ", ".join(f"{c} {means[c]:.1f}/{sigmas[c]:.2f}" for c in CORNERS)
              + f"; worst mean - 4 x worst sigma {least:.1f}")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
