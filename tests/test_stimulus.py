import importlib.util
from pathlib import Path

import pytest

from measure import sequence

spec = importlib.util.spec_from_file_location("gen_stimulus", Path(__file__).resolve().parent.parent / "scripts" / "gen_stimulus.py")
gen_stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_stimulus)


def test_inputs_move_a_quarter_period_before_their_cycle():
    cycles = [sequence.Cycle("reset"), sequence.Cycle("idle"), sequence.Cycle("write", 5, 0x8001),
              sequence.Cycle("read", 2, 0x8001)]
    assert gen_stimulus.moves(cycles, "WE") == [(0.0, 0), (1.75, 1), (2.75, 0)]
    assert gen_stimulus.moves(cycles, "RE") == [(0.0, 0), (2.75, 1)]
    assert gen_stimulus.moves(cycles, "A0") == [(0.0, 0), (1.75, 1), (2.75, 0)]
    assert gen_stimulus.moves(cycles, "A2") == [(0.0, 0), (1.75, 1), (2.75, 0)]
    assert gen_stimulus.moves(cycles, "A1") == [(0.0, 0), (2.75, 1)]
    assert gen_stimulus.moves(cycles, "D15") == [(0.0, 0), (1.75, 1)]
    assert gen_stimulus.moves(cycles, "D1") == [(0.0, 0)]


def test_reset_is_released_where_the_cycle_says():
    cycles = [sequence.Cycle("reset"), sequence.Cycle("write", 1, 1, reset_release=0.85), sequence.Cycle("idle", input_lead=-0.1)]
    assert gen_stimulus.moves(cycles, "RST_N") == [(0.0, 0), (1.85, 1)]
    assert gen_stimulus.moves(cycles, "WE") == [(0.0, 0), (0.75, 1), (2.1, 0)]


def test_every_run_starts_in_reset():
    cycles = [sequence.Cycle("idle"), sequence.Cycle("read", 1, 0)]
    assert gen_stimulus.moves(cycles, "RST_N") == [(0.0, 0), (0.25, 1)]


def test_sources_and_initial_words(tmp_path):
    path = tmp_path / "stim.inc"
    gen_stimulus.write(sequence.rbl_leak(), path, sequence.rbl_leak_contents())
    text = path.read_text()
    assert ".param stop_periods=4" in text
    assert text.count("sg13g2_buf_1") == 24
    assert "VD3 D3_SRC 0 DC 0" in text
    ic = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(ic) == 256
    assert ".ic v(xdut.xarray.xc15_7_q)={vdd} v(xdut.xarray.xc15_7_qb)={0}" in ic
    assert ".ic v(xdut.xarray.xc3_7_q)={0} v(xdut.xarray.xc3_7_qb)={vdd}" in ic


def test_clock_runs_for_the_cycles_only(tmp_path):
    path = tmp_path / "stim.inc"
    gen_stimulus.write(sequence.standby(), path)
    clock = path.read_text().split("VRST_N")[0]
    assert clock.count("{vdd}") == 4  # two rising and two falling ramps
    assert "{period_ns*1e-9*2+1e-10} 0)" in clock


def test_unknown_sequence_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["gen_stimulus.py", "nokit_sequence", str(tmp_path / "x.inc")])
    with pytest.raises(SystemExit):
        exec(compile(Path(spec.origin).read_text(), spec.origin, "exec"), {"__name__": "__main__", "__file__": spec.origin})


@pytest.mark.parametrize("name", ["pattern", "read_access", "rbl_leak", "standby", "supply", "reset", "hold", "reset_pulse"])
def test_every_macro_bench_starts_from_stored_words(name, tmp_path):
    contents = getattr(sequence, f"{name}_contents")()
    path = tmp_path / "stim.inc"
    gen_stimulus.write(getattr(sequence, name)(), path, contents)
    assert sum(line.startswith(".ic ") for line in path.read_text().splitlines()) == 256


def test_pattern_starts_from_the_inverse_of_its_first_writes():
    first = {cycle.address: cycle.data for cycle in reversed(sequence.pattern()) if cycle.op == "write"}
    assert all(sequence.pattern_contents()[word] ^ first[word] == sequence.MASK for word in range(16))


def test_storage_nodes_name_both_sides():
    assert gen_stimulus.storage_nodes(2, 11) == ("xdut.xarray.xc2_11_q", "xdut.xarray.xc2_11_qb")


def test_initial_words_must_cover_the_array():
    with pytest.raises(ValueError):
        gen_stimulus.initial([0] * 15)
    with pytest.raises(ValueError):
        gen_stimulus.initial([0] * 15 + [0x10000])


def test_a_sequence_without_initial_words_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sequence, "bare", lambda: [sequence.Cycle("idle")], raising=False)
    monkeypatch.setattr("sys.argv", ["gen_stimulus.py", "bare", str(tmp_path / "x.inc")])
    with pytest.raises(SystemExit):
        exec(compile(Path(spec.origin).read_text(), spec.origin, "exec"), {"__name__": "__main__", "__file__": spec.origin})
    assert not (tmp_path / "x.inc").exists()


def test_a_reset_pulse_lasts_its_width_inside_its_cycle():
    cycles = [sequence.Cycle("idle"), sequence.Cycle("write", 5, 1, reset_pulse=0.6), sequence.Cycle("idle")]
    assert gen_stimulus.moves(cycles, "RST_N") == [(0.0, 0), (0.25, 1), (1.6, 0), ((1.6, sequence.RESET_PULSE), 1)]
    source = " ".join(gen_stimulus.pwl("RST_N", gen_stimulus.moves(cycles, "RST_N"))).replace(" + ", " ")
    assert "{period_ns*1e-9*1.6} {vdd} {period_ns*1e-9*1.6+1e-10} 0" in source
    assert "{period_ns*1e-9*1.6+2e-09} 0 {period_ns*1e-9*1.6+2.1e-09} {vdd}" in source


def test_a_reset_pulse_cannot_meet_a_reset_cycle():
    with pytest.raises(ValueError):
        sequence.Cycle("reset", reset_pulse=0.5)
    with pytest.raises(ValueError):
        sequence.Cycle("write", 1, 1, reset_pulse=1.0)
    cycles = [sequence.Cycle("reset"), sequence.Cycle("write", 1, 1, reset_pulse=0.6)]
    with pytest.raises(ValueError):
        gen_stimulus.moves(cycles, "RST_N")


def test_registered_inputs_come_from_flip_flops_on_clk(tmp_path):
    path = tmp_path / "stim.inc"
    gen_stimulus.write(sequence.hold(), path, sequence.hold_contents(), registered=True)
    lines = path.read_text().splitlines()
    flops = [line for line in lines if line.startswith("XF")]
    assert len(flops) == 22
    assert "XFA3 A3 A3_QN CLK A3_D RST_N VBENCH 0 sg13g2_dfrbp_1" in flops
    assert "XBA3 A3_D A3_SRC VBENCH 0 sg13g2_buf_1" in lines
    assert "XBCLK CLK CLK_SRC VBENCH 0 sg13g2_buf_4" in lines
    assert "XBRST_N RST_N RST_N_SRC VBENCH 0 sg13g2_buf_1" in lines
    assert not any(line.startswith("XBA3 A3 ") for line in lines)


def test_registered_sources_lead_by_one_more_period():
    cycles = sequence.hold()
    assert gen_stimulus.moves(cycles, "WE") == [(0.0, 0), (1.75, 1), (3.75, 0)]


def test_storage_block_lists_every_cell_in_order(tmp_path):
    path = tmp_path / "stim.inc"
    gen_stimulus.write(sequence.reset_pulse(), path, sequence.reset_pulse_contents(), storage=True)
    text = path.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    nodes = [word[2:-1] for word in control.split() if word.startswith("v(")]
    assert len(nodes) == 512
    assert nodes[:2] == list(gen_stimulus.storage_nodes(0, 0))
    assert nodes[-2:] == list(gen_stimulus.storage_nodes(15, 15))
    saved = [word for line in text.splitlines() if line.startswith(".save") for word in line.split()[1:]]
    assert saved == [f"v({node})" for node in nodes]


def test_windows_follow_the_setup_and_hold_parameters(tmp_path):
    path = tmp_path / "stim.inc"
    gen_stimulus.write_windowed(sequence.setup_hold(), path, sequence.setup_hold_contents())
    text = path.read_text()
    assert ".param stop_periods=9" in text
    source = lambda name, following: text.split(f"V{name} ")[1].split(f"V{following} ")[0].replace("\n+ ", " ")
    we, d0 = source("WE", "A0"), source("D0", "D1")
    # the setup write's window opens setup_ns before its edge, the hold write's closes hold_ns after its edge
    assert "{period_ns*1e-9*4.5-setup_ns*1e-9} 0 {period_ns*1e-9*4.5-setup_ns*1e-9+1e-10} {vdd}" in we
    assert "{period_ns*1e-9*6.5+hold_ns*1e-9} {vdd} {period_ns*1e-9*6.5+hold_ns*1e-9+1e-10} 0" in we
    assert "{period_ns*1e-9*6.25} 0 {period_ns*1e-9*6.25+1e-10} {vdd}" in we
    # in the late WE write, WE rises we_setup_ns before the edge and the data a quarter period before it
    assert "{period_ns*1e-9*3.5-we_setup_ns*1e-9} 0 {period_ns*1e-9*3.5-we_setup_ns*1e-9+1e-10} {vdd}" in we
    assert "{period_ns*1e-9*3.25} 0 {period_ns*1e-9*3.25+1e-10} {vdd}" in d0
    assert we.count("we_setup_ns") == 2 and text.count("we_setup_ns") == 2
    assert text.count("sg13g2_buf_1") == 24
    assert len([line for line in text.splitlines() if line.startswith(".ic")]) == 256
    assert "wrdata" not in text and "set storage = ( )" in text
