import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "read_path.sp"
STUB = ROOT / "tests" / "cases" / "read_path" / "stub.sp"


def control_block():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(tmp_path, **parameters):
    overrides = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    deck = tmp_path / "stub.sp"
    deck.write_text(STUB.read_text() + overrides + control_block() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, result.stdout + result.stderr


@pytest.mark.parametrize("stored, close_rbl, q_end, name, other, margin", [
    (0, 0.1, 0, "read_zero", "held_one", 450),
    (1, 0.8, 1.0, "held_one", "read_zero", 250),
])
def test_margin_is_taken_against_the_trip_at_close(tmp_path, stored, close_rbl, q_end, name, other, margin):
    figures, _ = run(tmp_path, stored=stored, trip=0.55, open_rbl=0.9 if not stored else 1.0, close_rbl=close_rbl,
                     q_end=q_end)
    assert figures[f"{name}_margin_mv"] == pytest.approx(margin, abs=2)
    assert figures[f"{name}_bit_errors"] == 0
    assert f"{other}_margin_mv" not in figures


def test_read_zero_below_trip_at_open_only_is_negative(tmp_path):
    figures, _ = run(tmp_path, stored=0, trip=0.55, open_rbl=0.1, close_rbl=0.8, q_end=0)
    assert figures["read_zero_margin_mv"] == pytest.approx(-250, abs=2)


def test_trip_follows_the_sense_output(tmp_path):
    figures, _ = run(tmp_path, stored=1, trip=0.62, open_rbl=1.0, close_rbl=0.8, q_end=1.0)
    assert figures["held_one_margin_mv"] == pytest.approx(180, abs=2)


@pytest.mark.parametrize("stored, q_end", [(0, 1.0), (1, 0)])
def test_wrong_q_counts_an_error(tmp_path, stored, q_end):
    name = "held_one_bit_errors" if stored else "read_zero_bit_errors"
    figures, _ = run(tmp_path, stored=stored, trip=0.55, open_rbl=0.9, close_rbl=0.1 if not stored else 0.8, q_end=q_end)
    assert figures[name] == 1


def test_trip_outside_the_sweep_prints_no_margin(tmp_path):
    figures, output = run(tmp_path, stored=0, trip=0.95, open_rbl=0.9, close_rbl=0.1, q_end=0)
    assert "sense_trip_v" not in figures and "read_zero_margin_mv" not in figures
    assert "failed" in output


def test_latch_that_never_closes_prints_no_margin(tmp_path):
    figures, output = run(tmp_path, stored=1, trip=0.55, open_rbl=1.0, close_rbl=0.8, q_end=1.0, close_ns=50)
    assert "held_one_margin_mv" not in figures
    assert "rbl_close_v find v(rbl) when v(lat_en)" in output and "failed" in output
