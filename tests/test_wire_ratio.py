"""Checks of the estimate-to-extraction ratio of the array lines."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wire_ratio  # noqa: E402
from wire_ratio import ExtractionError, capacitance, estimate, geometry, replace  # noqa: E402


NETLIST = """\
* two lines and a cell node
.subckt part WWL0 RBL0 VSS
X0 a WWL0 b VSS sg13_lv_nmos w=0.8u l=0.13u
Cw0 WWL0 RBL0 3e-18
Cw1 WWL0 VSS 2f
C2 RBL0 xc0_0_q 0.5f
.ends part
"""


def test_capacitance_sums_ground_and_coupling():
    totals = capacitance(NETLIST, ["WWL0", "RBL0"])
    assert totals["WWL0"] == pytest.approx(2.003e-15)
    assert totals["RBL0"] == pytest.approx(0.503e-15)


@pytest.mark.parametrize("garbled", ["2x", "2 fF", "f2"])
def test_capacitance_garbled_value_fails(garbled):
    with pytest.raises(ExtractionError):
        capacitance(NETLIST.replace("2f", garbled), ["WWL0"])


def test_capacitance_without_capacitors_fails():
    with pytest.raises(ExtractionError):
        capacitance("X0 a b c d sg13_lv_nmos\n", ["WWL0"])


def test_capacitance_line_without_load_fails():
    with pytest.raises(ExtractionError):
        capacitance(NETLIST, ["WWL0", "WWL1"])


def test_estimate_of_a_centre_fed_wordline():
    resistance, cap, elmore = estimate("WWL3")
    assert resistance == pytest.approx(16 * 1.496)
    assert cap == pytest.approx(16 * 0.546e-15)
    assert elmore == pytest.approx(resistance * cap / 8)


def test_estimate_of_an_end_fed_bitline():
    resistance, cap, elmore = estimate("RBL0")
    assert elmore == pytest.approx(resistance * cap / 2)


def strap_gds(path, label="WWL0", length=10.0, vias=2):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("isalow_array")
    metal3 = layout.layer(30, 0)
    via2 = layout.layer(29, 0)
    metal2 = layout.layer(10, 0)
    top.shapes(metal3).insert(db.DBox(0, 0, length, 0.3))
    for index in range(vias):
        x = 1.0 + 2.0 * index
        top.shapes(via2).insert(db.DBox(x, 0.055, x + 0.19, 0.245))
        top.shapes(metal2).insert(db.DBox(x - 0.1, -0.05, x + 0.29, 0.35))
    top.shapes(layout.layer(30, 2)).insert(db.DText(label, db.DTrans(length / 2, 0.15)))
    layout.write(str(path))
    return path


def test_geometry_of_a_strap(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds", length=10.0, vias=2)
    layer, length, width, cuts = geometry(gds, ["WWL0"])["WWL0"]
    assert layer == "metal3"
    assert length == pytest.approx(10.0)
    assert width == pytest.approx(0.3)
    assert cuts["via2"] == 2
    assert cuts["via1"] == 0


def test_geometry_missing_label_fails(tmp_path):
    gds = strap_gds(tmp_path / "strap.gds", label="WWL1")
    with pytest.raises(ExtractionError):
        geometry(gds, ["WWL0"])


def test_ratio_follows_the_extraction(tmp_path, monkeypatch):
    gds = strap_gds(tmp_path / "strap.gds", length=10.0, vias=0)
    monkeypatch.setattr(wire_ratio, "line_names", lambda: ["WWL0"])
    small = tmp_path / "small.spice"
    large = tmp_path / "large.spice"
    small.write_text("C0 WWL0 VSS 4f\n")
    large.write_text("C0 WWL0 VSS 8f\n")
    first = wire_ratio.rows(small, gds)[0]
    second = wire_ratio.rows(large, gds)[0]
    assert first["c_ratio"] == pytest.approx(16 * 0.546 / 4)
    assert second["c_ratio"] == pytest.approx(first["c_ratio"] / 2)
    assert first["r_drawn"] == pytest.approx(0.088 * 10.0 / 0.3)
    assert first["elmore_extracted_fs"] == pytest.approx(0.088 * 10.0 / 0.3 * 4e-15 / 8 * 1e15)


def test_document_without_markers_fails():
    with pytest.raises(ExtractionError):
        replace("Array wire RC\n", "table")
