"""Supply laws of the access segments, fitted from block runs, and the model's parameter include."""

import math
import re
from pathlib import Path

import numpy as np


class FitError(ValueError):
    """Block-run figures that no law of the expected form can describe."""


# The model's parameter names, in the order the include lists them
PARAMETERS = [
    "seq_k", "seq_vt", "seq_a",
    "dec_k", "dec_vt", "dec_a",
    "wl_ns",
    "fall_k", "fall_vt", "fall_a",
    "lat_0", "lat_1",
    "rbl_c_ff",
    "trip_0", "trip_1",
    "iread_k", "iread_vt", "iread_a",
    "sense_k", "sense_vt", "sense_a",
    "lgate_k", "lgate_vt", "lgate_a",
    "wm_0", "wm_1", "wm_2",
    "leak_0", "leak_1", "leak_2",
    "setup_ns", "hold_ns",
]

THRESHOLD_STEP = 1e-3  # volts, the grid on which the threshold of a law is searched
THRESHOLD_LOW = -1.0
THRESHOLD_CLEARANCE = 0.02  # volts that the threshold must stay below the lowest supply


def _points(volts, values, parameters):
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.shape != values.shape or volts.ndim != 1:
        raise FitError("supplies and figures must be two lists of the same length")
    if len(volts) <= parameters:
        raise FitError(f"a law of {parameters} parameters needs more supplies than that, got {len(volts)}")
    if len(set(volts.tolist())) != len(volts):
        raise FitError("the supplies must differ")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(values)):
        raise FitError(f"not every figure is a number: {values.tolist()}")
    return volts, values


def _positive(volts, values, parameters):
    volts, values = _points(volts, values, parameters)
    if np.any(values <= 0):
        raise FitError(f"every figure must be positive: {values.tolist()}")
    return volts, values


def _power_fit(volts, values):
    """c, vt, s of ln(values) = c + s ln(V - vt), least squares in the logarithm over a grid of vt.

    A best threshold at either end of the grid means that the points show no threshold of this form, and fails.
    """
    logs = np.log(values)
    grid = np.arange(THRESHOLD_LOW, volts.min() - THRESHOLD_CLEARANCE, THRESHOLD_STEP)
    if len(grid) < 3:
        raise FitError("no room for a threshold below the lowest supply")
    best = None
    for index, vt in enumerate(grid):
        x = np.log(volts - vt)
        slope, intercept = np.polyfit(x, logs, 1)
        residual = float(np.sum((intercept + slope * x - logs) ** 2))
        if best is None or residual < best[0]:
            best = (residual, intercept, vt, slope, index)
    if best[4] == len(grid) - 1:
        raise FitError(f"the threshold runs into the lowest supply of {volts.min()} V")
    if best[4] == 0:
        raise FitError(f"the threshold runs to the grid's end at {THRESHOLD_LOW} V")
    return best[1], best[2], best[3]


def delay_law(volts, delays):
    """k, vt, a of t = k V / (V - vt)^a, least squares in the logarithm through four or more points."""
    volts, delays = _positive(volts, delays, 3)
    c, vt, s = _power_fit(volts, delays / volts)
    return math.exp(c), vt, -s


def delay(k, vt, a, volts):
    if volts <= vt:
        raise FitError(f"a supply of {volts} V is below the law's threshold of {vt} V")
    return k * volts / (volts - vt) ** a


def current_law(volts, currents):
    """k, vt, a of I = k (V - vt)^a, least squares in the logarithm through four or more points."""
    volts, currents = _positive(volts, currents, 3)
    c, vt, s = _power_fit(volts, currents)
    return math.exp(c), vt, s


def current(k, vt, a, volts):
    if volts <= vt:
        raise FitError(f"a supply of {volts} V is below the law's threshold of {vt} V")
    return k * (volts - vt) ** a


def quadratic(volts, values):
    """c0, c1, c2 of c0 + c1 V + c2 V^2, least squares through four or more points."""
    volts, values = _points(volts, values, 3)
    c2, c1, c0 = np.polyfit(volts, values, 2)
    return float(c0), float(c1), float(c2)


def linear(volts, values):
    """c0, c1 of c0 + c1 V, least squares through three or more points."""
    volts, values = _points(volts, values, 2)
    c1, c0 = np.polyfit(volts, values, 1)
    return float(c0), float(c1)


def worst_residual(volts, values, law):
    """The largest of abs(law(V) - figure) / figure over the points, in %."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.shape != values.shape or volts.ndim != 1 or not len(volts):
        raise FitError("supplies and figures must be two lists of the same length")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise FitError(f"a residual needs nonzero figures: {values.tolist()}")
    fitted = np.array([law(v) for v in volts], dtype=float)
    if not np.all(np.isfinite(fitted)):
        raise FitError("the law gives no number at a fit supply")
    return float(np.max(np.abs(fitted - values) / np.abs(values)) * 100)


def effective_current(bitline, discharge, low, high):
    """The constant current that takes a bitline from high to low in the same time as the swept one.

    With C dV/dt = -I(V), the time is C times the integral of dV / I(V) from low to high, so the
    effective current is (high - low) over that integral. discharge is I(V) on the ascending sweep
    bitline, and must be positive over the whole interval.
    """
    bitline = np.asarray(bitline, dtype=float)
    discharge = np.asarray(discharge, dtype=float)
    if bitline.shape != discharge.shape or len(bitline) < 2:
        raise FitError("the sweep and its current must be two lists of the same length")
    if np.any(np.diff(bitline) <= 0):
        raise FitError("the bitline sweep must rise")
    if not low < high or low < bitline[0] or high > bitline[-1]:
        raise FitError(f"the interval {low} to {high} V is not inside the sweep")
    grid = np.linspace(low, high, 401)
    current_on_grid = np.interp(grid, bitline, discharge)
    if np.any(current_on_grid <= 0):
        raise FitError("the read stack does not discharge the bitline over the whole interval")
    integral = np.trapezoid(1.0 / current_on_grid, grid)
    return (high - low) / integral


def bitline_time(c_ff, trip, read_ua, volts):
    """C_RBL (VDD - trip) / I_read, in ns."""
    return c_ff * 1e-15 * (volts - trip) / (read_ua * 1e-6) * 1e9


INCLUDE_LINE = re.compile(r"localparam real (\w+) = (\S+);")


def write(path, parameters, comments=()):
    """The parameters as a SystemVerilog include of localparam lines, which the model takes at compile time."""
    missing = [name for name in PARAMETERS if name not in parameters]
    extra = [name for name in parameters if name not in PARAMETERS]
    if missing or extra:
        raise FitError(f"parameters missing {missing}, unknown {extra}")
    lines = [f"// {comment}" for comment in comments]
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise FitError(f"{name} is not a number")
        lines.append(f"localparam real {name} = {value:.9g};")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("//", 1)[0].strip()
        if not line:
            continue
        match = INCLUDE_LINE.fullmatch(line)
        if not match or match.group(1) not in PARAMETERS:
            raise FitError(f"{path}:{number}: not a parameter line: {line!r}")
        if match.group(1) in parameters:
            raise FitError(f"{path}:{number}: {match.group(1)} given a second time")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: not a finite number: {match.group(2)!r}")
        parameters[match.group(1)] = value
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return parameters


def access(parameters, volts):
    """The model's access time in ns: the sum of the budget's segments at the supply."""
    p = parameters
    trip = p["trip_0"] + p["trip_1"] * volts
    read_ua = current(p["iread_k"], p["iread_vt"], p["iread_a"], volts)
    return (delay(p["seq_k"], p["seq_vt"], p["seq_a"], volts)
            + delay(p["dec_k"], p["dec_vt"], p["dec_a"], volts)
            + p["wl_ns"]
            + bitline_time(p["rbl_c_ff"], trip, read_ua, volts)
            + delay(p["sense_k"], p["sense_vt"], p["sense_a"], volts)
            + delay(p["lgate_k"], p["lgate_vt"], p["lgate_a"], volts))
