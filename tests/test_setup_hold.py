import numpy as np
import pytest

from measure import sequence
from measure import setup_hold
from measure.timing import MeasureError
from measure.waves import WaveError
from waveforms import PERIOD, VDD, clock, rise, steps

STEP = 20e-12
TRIALS = sequence.setup_hold()
CONTENTS = sequence.setup_hold_contents()
CYCLES = sequence.trial_cycles(TRIALS)
LATE_WE, FIRST_SETUP, FIRST_HOLD = 3, 4, 6


def bench_grid():
    return np.arange(0, len(TRIALS) * PERIOD + STEP / 2, STEP)


def pin_levels(setups, holds, we_setup, late=0.0):
    """Every pin's moves as the bench makes them: each trial's window, its follower outside.

    setups and holds map a trial index to its window side in seconds, we_setup is WE's setup in the late WE trial,
    and late delays one pin (D3) by that much.
    """
    moves = {}
    for name in ["RE", "WE", *(f"A{i}" for i in range(4)), *(f"D{i}" for i in range(16))]:
        changes, previous = [], sequence.request_levels(TRIALS[0].request)[name]
        for index, trial in enumerate(TRIALS):
            setup = we_setup if index == LATE_WE and name == "WE" else setups.get(index, sequence.SPARE * PERIOD)
            start = rise(index) - setup
            end = rise(index) + holds.get(index, sequence.SPARE * PERIOD)
            shift = late if name == "D3" else 0.0
            for when, bit in ((start, sequence.request_levels(trial.request, trial.pins_data)[name]),
                              (end, sequence.request_levels(trial.after)[name])):
                if bit != previous:
                    changes.append((when + shift, bit))
                    previous = bit
        moves[name] = (sequence.request_levels(TRIALS[0].request)[name], changes)
    return moves


def output_words(wrong_reads=()):
    """Q as each read leaves it 2 ns after its edge; a read in wrong_reads returns its inverse."""
    held, changes = 0, []
    for index, cycle in enumerate(CYCLES):
        if cycle.op == "read":
            word = sequence.inverse(cycle.data) if index in wrong_reads else cycle.data
            changes.append((rise(index) + 2e-9, word))
    return changes


def stored_words(changed=None):
    """The words after each part (control, late WE, setup, hold), with changed mapping a part to its own words."""
    changed = changed or {}
    parts, words = [], list(CONTENTS)
    for part, (first, end) in enumerate(((0, LATE_WE), (LATE_WE, FIRST_SETUP), (FIRST_SETUP, FIRST_HOLD),
                                         (FIRST_HOLD, len(TRIALS)))):
        words = changed.get(part, sequence.expected_words(CYCLES[first:end], words))
        parts.append((end, words))
    return parts


def write_run(folder, setups=None, holds=None, we_setup=300e-12, wrong_reads=(), changed=None, late=0.0,
              flop_delay=200e-12, gate_close=100e-12):
    setups = {4: 300e-12, 5: 300e-12} if setups is None else setups
    holds = {6: 300e-12, 7: 300e-12} if holds is None else holds
    time = bench_grid()
    columns = {"time": time, "v(clk)": clock(time), "v(vdd)": np.full_like(time, VDD)}
    toggles = [(rise(index) + flop_delay, (index + 1) % 2) for index in range(len(TRIALS))]
    columns["v(flop_q)"] = steps(time, 0, toggles)
    gate = []
    for index in range(len(TRIALS)):
        gate += [(index * PERIOD + 2e-9, 1), (rise(index) + gate_close, 0)]
    columns["v(xdut.address_gate)"] = steps(time, 0, gate, edge=20e-12)
    columns["v(xdut.data_gate_low)"] = steps(time, 0, gate, edge=20e-12)
    columns["v(xdut.data_gate_high)"] = steps(time, 0, gate, edge=20e-12)
    words = output_words(wrong_reads)
    for bit in range(16):
        columns[f"v(q{bit})"] = steps(time, 0, [(when, word >> bit & 1) for when, word in words])
    for name, (start, changes) in pin_levels(setups, holds, we_setup, late).items():
        columns[f"v({name.lower()})"] = steps(time, start, changes)
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / "setup_hold.txt", table, header=" ".join(columns), comments="", fmt="%.6e")

    # each part's words from just after its last access to just past the next part's snapshot
    points = [(0.0, CONTENTS)]
    for end, words in stored_words(changed):
        points += [(min(end - 0.1, len(TRIALS) - 0.2) * PERIOD, words), (min(end + 0.3, len(TRIALS)) * PERIOD, words)]
    write_cells(folder / "setup_hold_cells.txt", points)


def write_cells(path, points, columns=None):
    names = ["time"] + [f"v(xdut.xarray.xc{row}_{column}_{node})" for row in range(16) for column in range(16)
                        for node in ("q", "qb")]
    rows = []
    for when, words in points:
        row = [when]
        for word in words:
            for column in range(16):
                bit = word >> column & 1
                row += [VDD * bit, VDD * (1 - bit)]
        rows.append(row)
    table = np.array(rows)[:, :columns]
    np.savetxt(path, table, header=" ".join(names[:columns]), comments="", fmt="%.6e")


def test_a_clean_run_passes_with_its_pin_windows(tmp_path):
    write_run(tmp_path, setups={4: 300e-12, 5: -50e-12}, holds={6: 150e-12, 7: 200e-12}, we_setup=120e-12)
    found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    assert found["setup_ok"] == 1 and found["hold_ok"] == 1 and found["we_setup_ok"] == 1
    assert found["bit_errors"] == 0
    assert found["setup_pin_ns"] == pytest.approx(-0.05, abs=2e-3)
    assert found["hold_pin_ns"] == pytest.approx(0.15, abs=2e-3)
    assert found["we_setup_pin_ns"] == pytest.approx(0.12, abs=2e-3)
    assert found["clock_to_output_ns"] == pytest.approx(0.2, abs=2e-3)
    assert found["latch_close_ns"] == pytest.approx(0.1 - 0.015, abs=2e-3)


def test_the_least_window_is_taken_in_either_order(tmp_path):
    for setups, holds in (({4: 400e-12, 5: 100e-12}, {6: 250e-12, 7: 50e-12}),
                          ({4: 100e-12, 5: 400e-12}, {6: 50e-12, 7: 250e-12})):
        write_run(tmp_path, setups=setups, holds=holds)
        found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
        assert found["setup_pin_ns"] == pytest.approx(0.1, abs=2e-3)
        assert found["hold_pin_ns"] == pytest.approx(0.05, abs=2e-3)


def test_the_late_we_and_the_setup_cycles_keep_their_own_windows(tmp_path):
    for setup, we_setup in ((50e-12, 200e-12), (200e-12, 50e-12)):
        write_run(tmp_path, setups={4: setup, 5: setup}, we_setup=we_setup)
        found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
        assert found["setup_pin_ns"] == pytest.approx(setup * 1e9, abs=2e-3)
        assert found["we_setup_pin_ns"] == pytest.approx(we_setup * 1e9, abs=2e-3)


def test_a_we_after_the_edge_gives_a_negative_setup(tmp_path):
    write_run(tmp_path, we_setup=-80e-12)
    assert setup_hold.figures(tmp_path, TRIALS, CONTENTS)["we_setup_pin_ns"] == pytest.approx(-0.08, abs=2e-3)


def test_the_latest_pin_sets_the_setup_and_the_earliest_the_hold(tmp_path):
    write_run(tmp_path, setups={4: 300e-12, 5: 300e-12}, holds={6: 300e-12, 7: 300e-12}, late=120e-12)
    found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    assert found["setup_pin_ns"] == pytest.approx(0.18, abs=2e-3)
    assert found["hold_pin_ns"] == pytest.approx(0.3, abs=2e-3)
    assert found["we_setup_pin_ns"] == pytest.approx(0.3, abs=2e-3)


def test_a_wrong_setup_read_fails_setup_alone(tmp_path):
    write_run(tmp_path, wrong_reads=(5,))
    found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    assert (found["setup_ok"], found["hold_ok"], found["we_setup_ok"]) == (0, 1, 1)
    assert found["setup_bit_errors"] == 16 and found["bit_errors"] == 16


def test_a_wrong_hold_read_fails_hold_alone(tmp_path):
    write_run(tmp_path, wrong_reads=(7,))
    found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    assert (found["setup_ok"], found["hold_ok"], found["we_setup_ok"]) == (1, 0, 1)
    assert found["hold_bit_errors"] == 16


# Each case leaves one write undone in the storage part that checks it: which sides fail, and where the errors count
@pytest.mark.parametrize("part, word, verdicts, errors", [
    (2, sequence.SETUP_WRITE, (0, 1, 1), "setup_bit_errors"),
    (1, sequence.LATE_WE_WRITE, (1, 1, 0), "we_setup_bit_errors"),
    (0, sequence.PRIMED, (0, 0, 0), "control_bit_errors"),
])
def test_a_missed_write_fails_its_own_sides(tmp_path, part, word, verdicts, errors):
    words = list(stored_words()[part][1])
    words[word] = CONTENTS[word]
    write_run(tmp_path, changed={part: words})
    found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    assert (found["setup_ok"], found["hold_ok"], found["we_setup_ok"]) == verdicts
    assert found[errors] == 16


def test_late_we_data_that_lands_in_one_half_counts_the_other_half(tmp_path):
    parts = stored_words()
    words = list(parts[1][1])
    words[sequence.LATE_WE_WRITE] = words[sequence.LATE_WE_WRITE] & 0x00FF | CONTENTS[sequence.LATE_WE_WRITE] & 0xFF00
    write_run(tmp_path, changed={1: words})
    found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    assert found["we_setup_ok"] == 0 and found["we_setup_bit_errors"] == 8


def test_a_stray_write_in_a_hold_cycle_fails_hold_alone(tmp_path):
    parts = stored_words()
    words = list(parts[3][1])
    far = ~sequence.HOLD_READ & 15
    words[far] = sequence.inverse(words[far])
    write_run(tmp_path, changed={3: words})
    found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    assert (found["setup_ok"], found["hold_ok"], found["we_setup_ok"]) == (1, 0, 1)
    assert found["hold_bit_errors"] == 16


def test_a_wrong_control_read_fails_every_side(tmp_path):
    write_run(tmp_path, wrong_reads=(2,))
    found = setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    assert (found["setup_ok"], found["hold_ok"], found["we_setup_ok"]) == (0, 0, 0)
    assert found["control_bit_errors"] == 16


def test_a_we_that_moves_far_from_its_edge_fails(tmp_path):
    write_run(tmp_path, we_setup=sequence.SPARE * PERIOD)
    with pytest.raises(MeasureError):
        setup_hold.figures(tmp_path, TRIALS, CONTENTS)


def test_a_side_that_is_missing_or_split_fails(tmp_path):
    write_run(tmp_path)
    untested = [sequence.Trial(trial.request, trial.after, None if trial.tested == "we_setup" else trial.tested,
                               trial.pins_data) for trial in TRIALS]
    split = TRIALS[:FIRST_SETUP] + TRIALS[FIRST_SETUP + 1:FIRST_HOLD + 1] + [TRIALS[FIRST_SETUP]] + TRIALS[FIRST_HOLD + 1:]
    for trials in (untested, split):
        with pytest.raises(MeasureError):
            setup_hold.figures(tmp_path, trials, CONTENTS)


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(WaveError):
        setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    write_run(tmp_path)
    (tmp_path / "setup_hold_cells.txt").unlink()
    with pytest.raises(WaveError):
        setup_hold.figures(tmp_path, TRIALS, CONTENTS)
    write_run(tmp_path)
    text = (tmp_path / "setup_hold.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "setup_hold.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(WaveError):
        setup_hold.figures(tmp_path, TRIALS, CONTENTS)


def test_a_short_cell_table_fails(tmp_path):
    write_run(tmp_path)
    write_cells(tmp_path / "setup_hold_cells.txt", [(0.0, CONTENTS), (len(TRIALS) * PERIOD, CONTENTS)], columns=511)
    with pytest.raises(MeasureError):
        setup_hold.figures(tmp_path, TRIALS, CONTENTS)


def test_a_pin_that_never_moves_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "setup_hold.txt").read_text().splitlines()
    names = text[0].split()
    column = names.index("v(d3)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.000000e+00"
    (tmp_path / "setup_hold.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError):
        setup_hold.figures(tmp_path, TRIALS, CONTENTS)


def test_a_run_that_stops_early_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "setup_hold.txt").read_text().splitlines()
    (tmp_path / "setup_hold.txt").write_text("\n".join(text[:len(text) // 2]) + "\n")
    with pytest.raises(MeasureError):
        setup_hold.figures(tmp_path, TRIALS, CONTENTS)
