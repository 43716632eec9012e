"""Supply laws of the access segments, fitted from block runs, and the model's parameter file."""

import math
from pathlib import Path

import numpy as np


class FitError(ValueError):
    """Block-run figures that no law of the expected form can describe."""


# The model's parameter names, in the order the file lists them
PARAMETERS = [
    "seq_k", "seq_vt", "seq_a",
    "dec_k", "dec_vt", "dec_a",
    "wl_ns",
    "fall_k", "fall_vt", "fall_a",
    "lat_k", "lat_vt", "lat_a",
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


def _points(volts, values):
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.shape != values.shape or volts.ndim != 1:
        raise FitError("supplies and figures must be two lists of the same length")
    if len(volts) < 3:
        raise FitError(f"a law of three parameters needs three supplies, got {len(volts)}")
    if len(set(volts.tolist())) != len(volts):
        raise FitError("the supplies must differ")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"every figure must be positive: {values.tolist()}")
    return volts, values


def _power_fit(volts, values):
    """c, vt, s of ln(values) = c + s ln(V - vt), least squares over a grid of vt."""
    logs = np.log(values)
    best = None
    for vt in np.arange(-1.0, volts.min() - 0.02, THRESHOLD_STEP):
        x = np.log(volts - vt)
        slope, intercept = np.polyfit(x, logs, 1)
        residual = float(np.sum((intercept + slope * x - logs) ** 2))
        if best is None or residual < best[0]:
            best = (residual, intercept, vt, slope)
    if best is None:
        raise FitError("no threshold below the lowest supply")
    return best[1], best[2], best[3]


def delay_law(volts, delays):
    """k, vt, a of t = k V / (V - vt)^a through the points; exact through three that such a law can pass."""
    volts, delays = _points(volts, delays)
    c, vt, s = _power_fit(volts, delays / volts)
    return math.exp(c), vt, -s


def delay(k, vt, a, volts):
    if volts <= vt:
        raise FitError(f"a supply of {volts} V is below the law's threshold of {vt} V")
    return k * volts / (volts - vt) ** a


def current_law(volts, currents):
    """k, vt, a of I = k (V - vt)^a through the points."""
    volts, currents = _points(volts, currents)
    c, vt, s = _power_fit(volts, currents)
    return math.exp(c), vt, s


def current(k, vt, a, volts):
    if volts <= vt:
        raise FitError(f"a supply of {volts} V is below the law's threshold of {vt} V")
    return k * (volts - vt) ** a


def quadratic(volts, values):
    """c0, c1, c2 of c0 + c1 V + c2 V^2 through three points (least squares through more)."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(volts) < 3 or volts.shape != values.shape or len(set(volts.tolist())) != len(volts):
        raise FitError("a quadratic needs three distinct supplies")
    if not np.all(np.isfinite(values)):
        raise FitError(f"not every figure is a number: {values.tolist()}")
    c2, c1, c0 = np.polyfit(volts, values, 2)
    return float(c0), float(c1), float(c2)


def linear(volts, values):
    """c0, c1 of c0 + c1 V, least squares."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(volts) < 2 or volts.shape != values.shape or len(set(volts.tolist())) != len(volts):
        raise FitError("a line needs two distinct supplies")
    c1, c0 = np.polyfit(volts, values, 1)
    return float(c0), float(c1)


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


def write(path, parameters, comments=()):
    missing = [name for name in PARAMETERS if name not in parameters]
    extra = [name for name in parameters if name not in PARAMETERS]
    if missing or extra:
        raise FitError(f"parameters missing {missing}, unknown {extra}")
    lines = [f"# {comment}" for comment in comments]
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise FitError(f"{name} is not a number")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise FitError(f"{path}:{number}: not a parameter line: {line!r}")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {fields[1]!r}") from None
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
