import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import split_supplies  # noqa: E402

TOP = """* toy top
.include isalow_bitcell.spice
.subckt isalow CLK Q0 VDD VDDA VSS
.param m3_cap=0.274
XSEQ CLK RD_PH
+ VDD VSS isalow_sequencer
XRREP RPR VDD RWL_REP VDD VSS isalow_row_driver
XWCOL0 WBL0 WBLB0 D_Q0 WR_EN1 PRE_W1 VDD VDDA VSS isalow_write_column
XRREPCOL RWL PRE_R REP VDD VDDA VSS isalow_replica_column
XARRAY WBL0 WBLB0 RBL0 VDDA VSS isalow_array
XW1 PRE_R PRE_R1 VSS isalow_wire length=6.71
.ends isalow
"""


def test_each_instance_takes_its_group_supplies():
    text = split_supplies.split(TOP)
    assert "XSEQ CLK RD_PH VDD_SEQUENCER VSS isalow_sequencer" in text
    # the replica row's tied-high input is on its group's supply too
    assert "XRREP RPR VDD_ROW RWL_REP VDD_ROW VSS isalow_row_driver" in text
    assert "VDD_WRITE_COLUMNS VDDA_WRITE_COLUMNS VSS isalow_write_column" in text
    # the longest prefix wins, so the replica column is not a row driver
    assert "REP VDD_READ_COLUMNS VDDA_READ_COLUMNS VSS isalow_replica_column" in text
    assert "RBL0 VDDA_ARRAY VSS isalow_array" in text
    assert "XW1 PRE_R PRE_R1 VSS isalow_wire length=6.71" in text
    assert ".include" not in text
    head = text.splitlines()[0].split()
    assert head[:4] == [".subckt", "isalow_split", "CLK", "Q0"]
    assert head[4:] == split_supplies.PORTS + ["VSS"]
    assert not any(token in ("VDD", "VDDA") for line in text.splitlines()[1:] for token in line.split())


def test_an_instance_in_no_group_fails():
    with pytest.raises(split_supplies.SplitError, match="XMYSTERY"):
        split_supplies.split(TOP.replace(".ends isalow", "XMYSTERY A B VDD VSS isalow_thing\n.ends isalow"))


def test_a_group_with_no_instance_fails():
    with pytest.raises(split_supplies.SplitError, match="array"):
        split_supplies.split(TOP.replace("XARRAY WBL0 WBLB0 RBL0 VDDA VSS isalow_array\n", ""))


def test_a_top_without_the_supply_ports_fails():
    with pytest.raises(split_supplies.SplitError, match="last ports"):
        split_supplies.split(TOP.replace("CLK Q0 VDD VDDA VSS", "CLK Q0 VDD VSS"))
    with pytest.raises(split_supplies.SplitError, match="isalow"):
        split_supplies.split(TOP.replace(".subckt isalow ", ".subckt other "))
