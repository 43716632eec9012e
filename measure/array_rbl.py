"""Read bitline fall of the drawn array's far cells, from the array_rbl bench."""

import os
import sys
from pathlib import Path

from .readport import sense_trip
from .timing import MeasureError, crossings
from .waves import read_wrdata


def bitline_fall(time, wordline, bitline, trip, vdd):
    """Time from the wordline's first rise through VDD/2 to the bitline's first fall through the trip after it."""
    opens = crossings(time, wordline, vdd / 2, 1)
    if not len(opens):
        raise MeasureError("the read wordline never rises through VDD/2")
    if bitline[0] < trip:
        raise MeasureError("the bitline starts below the sense trip")
    falls = crossings(time, bitline, trip, -1)
    falls = falls[falls > opens[0]]
    if not len(falls):
        raise MeasureError("the bitline never falls through the sense trip after the wordline opens")
    return float(falls[0] - opens[0])


def slowest_fall(time, wordline, bitlines, trip, vdd):
    if not bitlines:
        raise MeasureError("no bitline to measure")
    return max(bitline_fall(time, wordline, bitline, trip, vdd) for bitline in bitlines)


def main(folder):
    folder = Path(folder)
    table = read_wrdata(folder / "array_rbl.txt", ["time", "v(vdd)", "v(rwl15)", "v(rbl0)", "v(rbl15)"])
    sweep = read_wrdata(folder / "rbl_trip.txt", ["v-sweep", "v(xtrip.sns)"])
    vdd = float(table["v(vdd)"].mean())
    trip = sense_trip(sweep["v-sweep"], sweep["v(xtrip.sns)"], vdd)
    fall = slowest_fall(table["time"], table["v(rwl15)"], [table["v(rbl0)"], table["v(rbl15)"]], trip, vdd)
    print(f"sense_trip_mv = {trip * 1e3:.2f}")
    print(f"rbl_fall_ns = {fall * 1e9:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set"))
