"""Checks of the figures taken from the sequencer's flow run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from flow_figures import FlowError, clock_to_q, compare, instances, main, route_violations, slack  # noqa: E402

FLOP = (Path(__file__).resolve().parent / "cases" / "flow" / "flop.lib").read_text()

MAPPED = """\
module top(A, Y);
  sg13g2_nand2_1 _08_ (
    .A(A),
    .Y(n)
  );
  sg13g2_buf_2 _42_ (
    .A(n),
    .X(Y)
  );
  sg13g2_dlhq_1 \\gate.latch  (
    .D(A)
  );
endmodule
"""

ROUTED = """\
module top(A, Y);
  sg13g2_nand2_2 _08_ (
    .A(A),
    .Y(n)
  );
  sg13g2_dlhq_1 \\gate.latch  (
    .D(A)
  );
  sg13g2_buf_4 \\clkbuf_0_gate.OPEN  (
    .A(n)
  );
  sg13g2_dlygate4sd3_1 hold56 (
    .A(n)
  );
  sg13g2_fill_2 FILLER_0_1 ();
  sg13g2_decap_4 FILLER_0_2 ();
endmodule
"""


def test_clock_to_q_takes_the_least_entry_of_the_clock_arc():
    # Fall 0.250 is under rise 0.300; the clear arc and Q_N hold smaller numbers that must not be taken.
    assert clock_to_q(FLOP) == pytest.approx(0.250)


def test_clock_to_q_takes_rise_when_it_is_less():
    swapped = FLOP.replace('"0.300, 0.400"', '"0.200, 0.400"')
    assert clock_to_q(swapped) == pytest.approx(0.200)


def test_clock_to_q_reads_a_whole_row():
    later = FLOP.replace('"0.250, 0.380"', '"0.380, 0.240"')
    assert clock_to_q(later) == pytest.approx(0.240)


@pytest.mark.parametrize("broken", [
    FLOP.replace("sg13g2_dfrbp_1", "sg13g2_dfrbp_2"),
    FLOP.replace('"0.250, 0.380"', '"0.250, 0.3x0"'),
    FLOP.replace("cell_fall (TIMING_DELAY_2x2) {\n          index_1 (\"0.02, 0.1\");\n          index_2 "
                 "(\"0.001, 0.02\");\n          values ( \\\n            \"0.250", "cell_fell (x) {\n values ( \\\n  \"0.250"),
    FLOP.replace('related_pin : "CLK";\n        timing_type : rising_edge;\n        cell_rise (TIMING_DELAY_2x2) {\n'
                 '          index_1 ("0.02, 0.1");\n          index_2 ("0.001, 0.02");\n          values ( \\\n'
                 '            "0.300', 'related_pin : "D";\n        timing_type : rising_edge;\n        cell_rise '
                 '(TIMING_DELAY_2x2) {\n          index_1 ("0.02, 0.1");\n          index_2 ("0.001, 0.02");\n'
                 '          values ( \\\n            "0.300'),
    "",
])
def test_clock_to_q_fails_on_a_missing_or_garbled_table(broken):
    assert broken != FLOP
    with pytest.raises(FlowError):
        clock_to_q(broken)


def test_slack_keeps_sign_and_order():
    assert slack("x\nsetup_slack = 0.5223\nhold_slack = -0.0466\n") == (pytest.approx(0.5223), pytest.approx(-0.0466))
    assert slack("hold_slack = 0.7\nsetup_slack = -1.25\n") == (pytest.approx(-1.25), pytest.approx(0.7))


@pytest.mark.parametrize("log", [
    "setup_slack = 0.5\n",
    "setup_slack = 0.5\nhold_slack = 0.1\nhold_slack = 0.2\n",
    "setup_slack = INF\nhold_slack = 0.1\n",
    "",
])
def test_slack_fails_unless_each_figure_is_printed_once(log):
    with pytest.raises(FlowError):
        slack(log)


def test_compare_lists_inserted_resized_and_removed_cells():
    inserted, resized, removed = compare(instances(MAPPED), instances(ROUTED))
    assert inserted == [("\\clkbuf_0_gate.OPEN", "sg13g2_buf_4"), ("hold56", "sg13g2_dlygate4sd3_1")]
    assert resized == [("_08_", "sg13g2_nand2_1", "sg13g2_nand2_2")]
    assert removed == [("_42_", "sg13g2_buf_2")]


def test_compare_of_a_netlist_with_itself_is_empty():
    assert compare(instances(MAPPED), instances(MAPPED)) == ([], [], [])


@pytest.mark.parametrize("netlist", ["module top(); endmodule\n", MAPPED + MAPPED.replace("module top", "  ")])
def test_instances_fail_on_an_empty_or_doubled_netlist(netlist):
    with pytest.raises(FlowError):
        instances(netlist)


def test_route_violations_add_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert route_violations(metrics) == 5


@pytest.mark.parametrize("metrics", [{"detailedroute__route__drc_errors": 0}, {}, {
    "detailedroute__route__drc_errors": "many", "detailedroute__antenna__violating__nets": 0}])
def test_route_violations_fail_on_missing_metrics(metrics):
    with pytest.raises(FlowError):
        route_violations(metrics)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["route", str(tmp_path / "none.json")]) == 1
    assert main(["compare", str(tmp_path / "a.v"), str(tmp_path / "b.v")]) == 1
    (tmp_path / "bad.json").write_text("{")
    assert main(["route", str(tmp_path / "bad.json")]) == 1


def test_command_prints_the_figures(tmp_path, capsys):
    (tmp_path / "mapped.v").write_text(MAPPED)
    (tmp_path / "routed.v").write_text(ROUTED)
    assert main(["compare", str(tmp_path / "mapped.v"), str(tmp_path / "routed.v")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["inserted_cells = 2", "resized_cells = 1", "removed_cells = 1"]
    assert "inserted hold56 sg13g2_dlygate4sd3_1" in lines
