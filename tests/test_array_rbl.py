import numpy as np
import pytest

from measure.array_rbl import bitline_fall, main, slowest_fall
from measure.timing import MeasureError
from measure.waves import WaveError

VDD = 1.2
TRIP = 0.7
TIME = np.linspace(0, 3e-9, 3001)


def ramp(start, end, low, high):
    """Linear from low to high between start and end, flat outside."""
    return low + (high - low) * np.clip((TIME - start) / (end - start), 0, 1)


WORDLINE = ramp(0.4e-9, 0.6e-9, 0, VDD)  # VDD/2 at 0.5 ns


def bitline(trip_time):
    """Falls from VDD and passes TRIP at trip_time."""
    slope = (VDD - TRIP) / (trip_time - 0.5e-9)
    return np.maximum(VDD - slope * np.clip(TIME - 0.5e-9, 0, None), 0)


def test_known_fall():
    assert bitline_fall(TIME, WORDLINE, bitline(0.8e-9), TRIP, VDD) == pytest.approx(0.3e-9, abs=2e-12)


def test_slowest_in_either_order():
    fast, slow = bitline(0.7e-9), bitline(1.1e-9)
    for order in ([fast, slow], [slow, fast]):
        assert slowest_fall(TIME, WORDLINE, order, TRIP, VDD) == pytest.approx(0.6e-9, abs=2e-12)


def test_wrong_edges_fail():
    falling_wordline = VDD - WORDLINE
    with pytest.raises(MeasureError):
        bitline_fall(TIME, falling_wordline, bitline(0.8e-9), TRIP, VDD)
    rising_bitline = VDD - bitline(0.8e-9)
    with pytest.raises(MeasureError):
        bitline_fall(TIME, WORDLINE, rising_bitline, TRIP, VDD)
    with pytest.raises(MeasureError):
        slowest_fall(TIME, WORDLINE, [], TRIP, VDD)


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_whole_run(tmp_path, capsys):
    write_table(tmp_path / "array_rbl.txt", ["time", "v(vdd)", "v(rwl15)", "v(rbl0)", "v(rbl15)"],
                [TIME, np.full_like(TIME, VDD), WORDLINE, bitline(0.9e-9), bitline(0.8e-9)])
    sweep = np.linspace(0, VDD, 1201)
    write_table(tmp_path / "rbl_trip.txt", ["v-sweep", "v(xtrip.sns)"],
                [sweep, VDD / (1 + np.exp((sweep - TRIP) / 0.02))])
    main(tmp_path)
    printed = capsys.readouterr().out
    assert "sense_trip_mv = 700.00" in printed
    assert "rbl_fall_ns = 0.4000" in printed


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(WaveError):
        main(tmp_path)
    (tmp_path / "array_rbl.txt").write_text("time v(vdd) v(rwl15) v(rbl0) v(rbl15)\n0 1.2 0 1.2\n1e-9 1.2 x 0\n")
    with pytest.raises(WaveError):
        main(tmp_path)
