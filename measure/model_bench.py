"""Model bench: block runs at the fit supplies, the fitted laws, the model in Icarus and a transistor read.

Run by sign-off as a command bench, once a corner, from the project's root:
python3 -m measure.model_bench [--blocks-only] [--setup-hold model/setup_hold.csv]
"""

import argparse
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_fit, sequence
from .pattern import access_time, bit_errors
from .readport import sense_trip
from .timing import MeasureError, crossings
from .waves import read_wrdata
from .write_margin import first_crossing

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_stimulus  # noqa: E402
import wire_ratio  # noqa: E402

# The fit supplies stay off every compared supply (1.08, 1.2 and 1.32 V) and off 0.9 V, and span them, so the
# comparison tests the laws between their points. The front block, the costly read through the macro top, runs at
# four of them, one more than its laws' parameters.
SUPPLIES = (0.8, 0.98, 1.14, 1.26, 1.4)
FRONT_SUPPLIES = (0.8, 0.98, 1.14, 1.4)
BLOCKS = ("bitline", "write", "cell", "leak")
# ss_cold reads in about 11 ns at 0.8 V, more than the high phase of a 20 ns clock.
SLOW_SUPPLY, SLOW_PERIOD_NS, PERIOD_NS = 0.85, 40, 20
FAR_WORD = 0xAAAA  # word 15, read in the front and bitline blocks
DISCHARGING = [bit for bit in range(16) if not FAR_WORD >> bit & 1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ARRAY_GDS = ROOT / "build/gds/isalow_array.gds"
MODEL_SOURCES = ["model/isalow.sv", "rtl/isalow_sequencer.sv", "benches/model_read_tb.sv"]
FORMULA_TOLERANCE = 0.005  # the model's own access against the fitted laws, relative


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    started = child_cpu_seconds()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log.open("w"), stderr=subprocess.STDOUT)
    print(f"cpu: {folder.name}/{deck} {child_cpu_seconds() - started:.1f} s", file=sys.stderr, flush=True)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {folder / deck} (exit {result.returncode}), see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reports errors in {folder / deck}: {errors[:3]}")
    return text


def with_supply(header, volts):
    """The corner's header with its supply replaced."""
    lines, found = [], 0
    for line in header.splitlines():
        if re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            line, found = f".param vdd={volts}", found + 1
        lines.append(line)
    if found != 1:
        raise BenchError(f"the header sets the supply {found} times, not once")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def macro_top(folder, netlist_text):
    """The macro's top level without its blocks, which come from the sign-off netlist."""
    defined = subcircuits(netlist_text)
    lines, missing = [], []
    for line in (ROOT / "spice/isalow.spice").read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith("isalow_"):
            missing += sorted(subcircuits((ROOT / "spice" / match.group(1)).read_text()) - defined)
            continue
        if match:
            line = f".include {(ROOT / 'spice' / match.group(1)).resolve()}"
        lines.append(line)
    if missing:
        raise BenchError(f"sign-off's netlist lacks {', '.join(missing)}, which the bench's cell list must name")
    (folder / "macro_top.spice").write_text("\n".join(lines) + "\n")
    macro = (ROOT / "benches/macro.inc").read_text()
    macro, count = re.subn(r"(?im)^\.include\s+\S*isalow\.spice\s*$", ".include macro_top.spice", macro)
    if count != 1:
        raise BenchError("benches/macro.inc does not include the macro top once")
    # the bench's other includes, such as the output loads, from the benches folder
    macro = re.sub(r"(?im)^\.include\s+(?!macro_top\.spice)(\S+)\s*$",
                   lambda match: f".include {(ROOT / 'benches' / match.group(1)).resolve()}", macro)
    (folder / "macro.inc").write_text(macro)


def prepare(folder, header, netlist, volts):
    folder.mkdir(parents=True, exist_ok=True)
    stdcells = Path(environment("PDK_ROOT")) / STDCELLS
    if not stdcells.is_file():
        raise BenchError(f"no kit cell netlist at {stdcells}")
    (folder / "model_run.inc").write_text(
        "* one supply of one corner, written by measure/model_bench.py\n"
        + with_supply(header, volts)
        + f".include {netlist}\n.include {stdcells}\n")

    # stored words, as cells of the macro and of a bare array
    words = gen_stimulus.initial(sequence.read_access_contents())
    zeros = gen_stimulus.initial([0] * sequence.WORDS)
    (folder / "model_ic.inc").write_text("\n".join(words) + "\n")
    (folder / "model_array_ic.inc").write_text(bare_array(words))
    (folder / "model_zeros.inc").write_text(bare_array(zeros))


def bare_array(lines):
    return "\n".join(line.replace("xdut.xarray.", "xarray.") for line in lines) + "\n"


def first(times, what):
    if not len(times):
        raise MeasureError(f"{what} never happens")
    return float(times[0])


FRONT_COLUMNS = ["time", "v(clk)", "v(xdut.rd_ph)", "v(xdut.rwl15)", "v(xdut.rwl_fb)", "v(xdut.lat_ens)",
                 "v(xdut.lat_en)", "v(xdut.lat_fb)", "v(xdut.xrrepcol.rbl)",
                 *[f"v(q{column})" for column in DISCHARGING], *[f"v(xdut.rbl{column})" for column in DISCHARGING]]


def front_figures(folder, volts, trip):
    """Segments of the one read of word 15 through the macro top, trip being the sense inverter's."""
    table = read_wrdata(folder / "front.txt", FRONT_COLUMNS)
    time = table["time"]

    def edge(name, level, direction, what):
        return first(crossings(time, table[f"v({name})"], level, direction), what)

    clock = edge("clk", volts / 2, 1, "CLK rising")
    phase = edge("xdut.rd_ph", volts / 2, 1, "RD_PH rising")
    line = edge("xdut.rwl15", volts / 2, 1, "RWL15 rising")
    phase_fall = edge("xdut.rd_ph", volts / 2, -1, "RD_PH falling")
    line_fall = edge("xdut.rwl15", 0.1 * volts, -1, "RWL15 falling below 10%")
    replica = edge("xdut.rwl_fb", volts / 2, 1, "RWL_FB rising")
    replica_fall = edge("xdut.rwl_fb", 0.1 * volts, -1, "RWL_FB falling below 10%")
    latch = edge("xdut.lat_ens", volts / 2, 1, "LAT_ENS rising")
    replica_trip = edge("xdut.xrrepcol.rbl", trip, -1, "the replica bitline reaching the trip")
    # The model opens the latches t_lgate after the real bitlines trip, so lgate is taken from the slowest of them;
    # the replica, whose wordline leads, trips a little earlier.
    tripped = max(edge(f"xdut.rbl{column}", trip, -1, f"RBL{column} reaching the trip") for column in DISCHARGING)
    opened = edge("xdut.lat_en", volts / 2, 1, "LAT_EN rising")
    # The model's LAT_FB follows its column latch enable, which already carries the gate's delay, so lat is the
    # return from the far end alone.
    returned = edge("xdut.lat_fb", volts / 2, 1, "LAT_FB rising")
    if not clock < phase < line or not phase_fall < line_fall:
        raise MeasureError("the front block's wordline edges are out of order")
    if not latch < opened or not phase < replica_trip < opened < returned or not line < tripped < opened:
        raise MeasureError("the front block's latch enable edges are out of order")

    settled = []
    for column in DISCHARGING:
        output = table[f"v(q{column})"]
        if crossings(time[time <= opened], output[time <= opened], volts / 2, -1).size:
            raise MeasureError(f"Q{column} falls before the column latch enable opens")
        settled.append(edge(f"q{column}", volts / 2, -1, f"Q{column} falling"))
    return {"seq": phase - clock, "dec": line - phase, "fall": line_fall - phase_fall, "lat": returned - opened,
            "lgate": opened - tripped, "sense": max(settled) - opened,
            "replica_lead": line - replica, "replica_lag": replica_fall - line_fall}


def cell_figures(folder, volts):
    write = read_wrdata(folder / "write.txt")
    if write["v(xwrite.q)"][0] <= write["v(xwrite.qb)"][0]:
        raise MeasureError("the write cell does not hold a one at the start of the sweep")
    flip = first_crossing(write["v-sweep"], write["v(xwrite.q)"], write["v(xwrite.qb)"], "falling")

    trip_table = read_wrdata(folder / "trip.txt")
    trip = sense_trip(trip_table["v-sweep"], trip_table["v(xtrip.sns)"], volts)

    read = read_wrdata(folder / "read.txt")
    if np.min(read["v(xread.qb)"]) < volts / 2:
        raise MeasureError("the read cell lost its zero during the current sweep")
    # The source takes the current that the stack draws from the bitline, less the keeper's.
    discharge = -read["i(vrbl)"]
    read_current = model_fit.effective_current(read["v-sweep"], discharge, trip, volts)
    return {"write_margin_mv": (volts - flip) * 1e3, "trip": trip, "read_ua": read_current * 1e6}


def bitline_figures(folder, volts, trip):
    """The slowest discharging read bitline, from RWL15 at half swing to the sense trip."""
    table = read_wrdata(folder / "bitline.txt", ["time", "v(rwl15)", *[f"v(rbl{column})" for column in DISCHARGING]])
    time = table["time"]
    line = first(crossings(time, table["v(rwl15)"], volts / 2, 1), "RWL15 rising")
    worst = None
    for column in DISCHARGING:
        tripped = first(crossings(time, table[f"v(rbl{column})"], trip, -1), f"RBL{column} reaching the trip")
        if tripped < line:
            raise MeasureError(f"RBL{column} trips before the wordline opens")
        worst = tripped - line if worst is None else max(worst, tripped - line)
    return {"bitline": worst}


def leak_figure(log):
    match = re.search(r"^\s*standby_a\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("the standby block printed no VDDA current")
    return -float(match.group(1)) * 1e6


def wordline_rc_ns(netlist_text):
    """Elmore delay of the far word's read strap, fed at its centre: drawn resistance, extracted capacitance."""
    if not ARRAY_GDS.is_file():
        raise BenchError(f"no layout at {ARRAY_GDS}; run make first")
    capacitance = wire_ratio.capacitance(netlist_text, ["RWL15"])["RWL15"]
    layer, length, width, _ = wire_ratio.geometry(ARRAY_GDS, ["RWL15"])["RWL15"]
    resistance = wire_ratio.SHEET[layer] * length / width
    return resistance * capacitance / wire_ratio.KINDS["RWL"][1] * 1e9


def setup_hold(path, corner):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no setup and hold table at {path}")
    rows = [row for row in csv.DictReader(line for line in path.open() if not line.startswith("#"))
            if row.get("corner") == corner]
    if len(rows) != 1:
        raise BenchError(f"{path} has {len(rows)} rows for corner {corner}, not one")
    # the windows measured at the macro's pins, which the deck's values reach only through the bench's buffers
    return float(rows[0]["setup_pin_ns"]), float(rows[0]["hold_pin_ns"])


def blocks(folder, header, netlist, netlist_text):
    figures = {}
    for volts in SUPPLIES:
        run = folder / f"blocks_{volts:.2f}"
        prepare(run, header, netlist, volts)
        names = BLOCKS + (("front",) if volts in FRONT_SUPPLIES else ())
        for block in names:
            shutil.copy(ROOT / f"benches/model/{block}.sp", run / f"{block}.sp")
        logs = {block: run_ngspice(run, f"{block}.sp") for block in BLOCKS}
        cell = cell_figures(run, volts)
        figures[volts] = {**cell, **bitline_figures(run, volts, cell["trip"]), "standby_ua": leak_figure(logs["leak"])}
        if volts in FRONT_SUPPLIES:
            macro_top(run, netlist_text)
            period = SLOW_PERIOD_NS if volts < SLOW_SUPPLY else PERIOD_NS
            (run / "model_front.inc").write_text(f".param period_ns={period}\n")
            run_ngspice(run, "front.sp")
            figures[volts].update(front_figures(run, volts, cell["trip"]))
    return figures


FRONT_LAWS = ("seq", "dec", "fall", "sense", "lgate")


def fit(figures, wl_ns, setup_ns, hold_ns):
    """The parameters, the effective bitline capacitance at each supply, and the worst residual of each law in %."""
    volts = sorted(figures)
    front = [v for v in volts if "seq" in figures[v]]
    parameters = {"wl_ns": wl_ns, "setup_ns": setup_ns, "hold_ns": hold_ns}
    residuals = {}

    def series(name, supplies, scale=1.0):
        return [figures[v][name] * scale for v in supplies]

    for name in FRONT_LAWS:
        values = series(name, front, 1e9)
        law = model_fit.delay_law(front, values)
        parameters[f"{name}_k"], parameters[f"{name}_vt"], parameters[f"{name}_a"] = law
        residuals[name] = model_fit.worst_residual(front, values, lambda v: model_fit.delay(*law, v))

    # The return from the far column is a wire of under a picosecond with no threshold in the block runs, so it is
    # a straight line in the supply; a threshold law fitted one just below the lowest supply.
    values = series("lat", front, 1e9)
    parameters["lat_0"], parameters["lat_1"] = model_fit.linear(front, values)
    residuals["lat"] = model_fit.worst_residual(front, values, lambda v: parameters["lat_0"] + parameters["lat_1"] * v)

    trips = series("trip", volts)
    parameters["trip_0"], parameters["trip_1"] = model_fit.linear(volts, trips)
    residuals["trip"] = model_fit.worst_residual(volts, trips, lambda v: parameters["trip_0"] + parameters["trip_1"] * v)

    reads = series("read_ua", volts)
    current = model_fit.current_law(volts, reads)
    parameters["iread_k"], parameters["iread_vt"], parameters["iread_a"] = current
    residuals["iread"] = model_fit.worst_residual(volts, reads, lambda v: model_fit.current(*current, v))

    # One effective bitline capacitance for every supply, from the block's measured fall to the trip
    capacitances = [figures[v]["bitline"] * figures[v]["read_ua"] * 1e-6 / (v - figures[v]["trip"]) * 1e15
                    for v in volts]
    parameters["rbl_c_ff"] = float(np.mean(capacitances))
    residuals["bitline"] = model_fit.worst_residual(volts, series("bitline", volts, 1e9), lambda v: model_fit.bitline_time(
        parameters["rbl_c_ff"], parameters["trip_0"] + parameters["trip_1"] * v, model_fit.current(*current, v), v))

    margins = series("write_margin_mv", volts)
    margin = model_fit.quadratic(volts, margins)
    parameters["wm_0"], parameters["wm_1"], parameters["wm_2"] = margin
    residuals["write_margin"] = model_fit.worst_residual(
        volts, margins, lambda v: margin[0] + margin[1] * v + margin[2] * v * v)

    standby = series("standby_ua", volts)
    leak = model_fit.quadratic(volts, np.log(standby))
    parameters["leak_0"], parameters["leak_1"], parameters["leak_2"] = leak
    residuals["standby"] = model_fit.worst_residual(
        volts, standby, lambda v: np.exp(leak[0] + leak[1] * v + leak[2] * v * v))
    return parameters, capacitances, residuals


def compile_model(binary, parameters_file):
    """The model and its read harness, built with the fitted parameters' include."""
    compiled = subprocess.run(["iverilog", "-g2012", f'-DISALOW_PARAMS="{Path(parameters_file).resolve()}"',
                               "-o", str(binary), *[str(ROOT / name) for name in MODEL_SOURCES]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"the model does not compile:\n{compiled.stdout}{compiled.stderr}")


def run_model(folder, parameters_file, volts):
    binary = folder / "model.vvp"
    compile_model(binary, parameters_file)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vdd={volts}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run failed (exit {result.returncode}), see {folder / 'model.log'}")
    figures = {}
    for name in ("model_access_ns", "model_write_margin_mv", "model_standby_ua", "model_violations"):
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
        if not match:
            raise BenchError(f"the model printed no {name}")
        figures[name] = float(match.group(1))
    return figures


def transistor_read(folder, header, netlist, netlist_text, volts):
    run = folder / "read"
    prepare(run, header, netlist, volts)
    macro_top(run, netlist_text)
    stimulus = ROOT / "build/stim/read_access.inc"
    if not stimulus.is_file():
        raise BenchError(f"no stimulus at {stimulus}; run make first")
    shutil.copy(stimulus, run / "read_access.inc")
    shutil.copy(ROOT / "benches/model/read.sp", run / "read.sp")
    run_ngspice(run, "read.sp")
    table = read_wrdata(run / "read.txt")
    reads = [entry for entry in sequence.reads(sequence.read_access()) if entry[0] <= 2]
    outputs = [table[f"v(q{bit})"] for bit in range(16)]
    errors = bit_errors(table["time"], table["v(clk)"], outputs, reads, volts)
    if errors:
        raise MeasureError(f"the transistor read returned {errors} wrong bits")
    return access_time(table["time"], table["v(clk)"], outputs, reads, volts, previous=0, address=15)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--setup-hold", default=str(ROOT / "model/setup_hold.csv"))
    parser.add_argument("--blocks-only", action="store_true", help="fit and write the parameters, then stop")
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    corner = environment("SIGNOFF_CORNER")
    volts = float(environment("SIGNOFF_VDD"))
    netlist_text = netlist.read_text()

    setup_ns, hold_ns = setup_hold(args.setup_hold, corner)
    figures = blocks(folder, header, netlist, netlist_text)
    parameters, capacitances, residuals = fit(figures, wordline_rc_ns(netlist_text), setup_ns, hold_ns)
    parameters_file = folder / "isalow_params.svh"
    model_fit.write(parameters_file, parameters, [
        f"isalow model parameters at {corner}, fitted by measure/model_bench.py from block runs at "
        + ", ".join(f"{v} V" for v in SUPPLIES) + " (the read through the macro top at "
        + ", ".join(f"{v} V" for v in FRONT_SUPPLIES) + ")"])

    for v in SUPPLIES:
        print(f"rbl_c_{v:.2f}_ff = {capacitances[SUPPLIES.index(v)]:.3f}")
    for v in FRONT_SUPPLIES:
        block_access = sum(figures[v][name] for name in ("seq", "dec", "bitline", "lgate", "sense"))
        print(f"block_access_{v:.2f}_ns = {block_access * 1e9:.4f}")
        # The sequencer's testbench assumes that the replica rises before the wordline and falls after it.
        print(f"replica_lead_{v:.2f}_ns = {figures[v]['replica_lead'] * 1e9:.4f}")
        print(f"replica_lag_{v:.2f}_ns = {figures[v]['replica_lag'] * 1e9:.4f}")
    for name, value in residuals.items():
        print(f"fit_residual_{name}_pct = {value:.3f}")
    print(f"fit_residual_worst_pct = {max(residuals.values()):.3f}")
    p = parameters
    trip = p["trip_0"] + p["trip_1"] * volts
    segments = {
        "sequencer": model_fit.delay(p["seq_k"], p["seq_vt"], p["seq_a"], volts),
        "decoder": model_fit.delay(p["dec_k"], p["dec_vt"], p["dec_a"], volts),
        "wordline_rc": p["wl_ns"],
        "bitline": model_fit.bitline_time(p["rbl_c_ff"], trip,
                                          model_fit.current(p["iread_k"], p["iread_vt"], p["iread_a"], volts), volts),
        "lgate": model_fit.delay(p["lgate_k"], p["lgate_vt"], p["lgate_a"], volts),
        "sense": model_fit.delay(p["sense_k"], p["sense_vt"], p["sense_a"], volts),
    }
    for name, value in segments.items():
        print(f"segment_{name}_ns = {value:.4f}")
    if args.blocks_only:
        return

    model = run_model(folder, parameters_file, volts)
    formula = model_fit.access(parameters, volts)
    if abs(model["model_access_ns"] - formula) > FORMULA_TOLERANCE * formula:
        raise BenchError(f"the model's access {model['model_access_ns']} ns is not its laws' {formula:.4f} ns")
    transistors = transistor_read(folder, header, netlist, netlist_text, volts) * 1e9

    print(f"model_supply_v = {volts:.3f}")
    print(f"model_access_ns = {model['model_access_ns']:.4f}")
    print(f"transistor_access_ns = {transistors:.4f}")
    print(f"access_error_pct = {abs(model['model_access_ns'] - transistors) / transistors * 100:.3f}")
    print(f"model_write_margin_mv = {model['model_write_margin_mv']:.2f}")
    print(f"model_standby_ua = {model['model_standby_ua']:.4f}")
    print(f"model_violations = {model['model_violations']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, model_fit.FitError, wire_ratio.ExtractionError) as error:
        sys.exit(f"model bench: {error}")
