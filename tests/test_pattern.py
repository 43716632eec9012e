import numpy as np
import pytest

from measure.pattern import (access_time, bit_errors, cycle_windows, order_margin, output_move, precharge_clearance,
                             precharge_overlap, threshold_voltage)
from measure.sequence import Cycle
from measure.timing import MeasureError
from waveforms import PERIOD, VDD, clock, grid, rise, steps


def outputs_for(time, words, delays=None):
    """Q bits that take word k at the rising edge of cycle k plus a delay (2 ns by default)."""
    delays = delays or {}
    out = []
    for bit in range(16):
        changes = [(rise(cycle) + delays.get(bit, 2e-9), word >> bit & 1) for cycle, word in words]
        out.append(steps(time, 0, changes))
    return out


READS = [(2, 0, 0xAAAA), (3, 1, 0x5555)]


def test_clean_reads_have_no_error():
    time = grid(5)
    outputs = outputs_for(time, [(2, 0xAAAA), (3, 0x5555)])
    assert bit_errors(time, clock(time), outputs, READS, VDD) == 0


def test_each_wrong_bit_counts():
    time = grid(5)
    outputs = outputs_for(time, [(2, 0xAAAB), (3, 0x5555 ^ 0x0300)])
    assert bit_errors(time, clock(time), outputs, READS, VDD) == 3


def test_an_unread_word_counts_whole():
    time = grid(4.2)  # ends before the second read is sampled
    outputs = outputs_for(time, [(2, 0xAAAA)])
    assert bit_errors(time, clock(time), outputs, READS, VDD) == 16


def test_a_level_between_rails_is_an_error():
    time = grid(5)
    outputs = outputs_for(time, [(2, 0xAAAA), (3, 0x5555)])
    outputs[4] = np.full_like(time, VDD / 2)
    assert bit_errors(time, clock(time), outputs, READS, VDD) == 2


def test_missing_inputs_fail():
    time = grid(5)
    outputs = outputs_for(time, [(2, 0xAAAA)])
    with pytest.raises(MeasureError):
        bit_errors(time, clock(time), outputs[:15], READS, VDD)
    with pytest.raises(MeasureError):
        bit_errors(time, clock(time), outputs, [], VDD)
    with pytest.raises(MeasureError):
        bit_errors(time, np.zeros_like(time), outputs, READS, VDD)


def test_access_is_the_slowest_changing_bit_in_either_order():
    time = grid(5)
    for slow, fast in ((3, 7), (7, 3)):
        delays = {bit: 1.5e-9 for bit in range(16)} | {slow: 3.0e-9, fast: 1.0e-9}
        outputs = outputs_for(time, [(2, 0xAAAA), (3, 0x5555)], delays)
        found = access_time(time, clock(time), outputs, READS, VDD, previous=0)
        assert found == pytest.approx(3.0e-9, abs=5e-12)


def test_access_is_taken_from_the_rising_edge():
    time = grid(5)
    outputs = outputs_for(time, [(2, 0xAAAA), (3, 0x5555)], {bit: 2e-9 for bit in range(16)})
    # both edges are 50 ps ramps, so the access is the 2 ns delay; the falling edge would give 12 ns
    assert access_time(time, clock(time), outputs, READS, VDD, previous=0) == pytest.approx(2.0e-9, abs=5e-12)


def test_access_filters_by_address():
    time = grid(5)
    delays = {bit: 1e-9 for bit in range(16)}
    outputs = outputs_for(time, [(2, 0xAAAA), (3, 0x5555)], delays)
    outputs[0] = steps(time, 0, [(rise(3) + 4e-9, 1)])  # bit 0 of word 1 is late
    assert access_time(time, clock(time), outputs, READS, VDD, 0, address=0) == pytest.approx(1.0e-9, abs=5e-12)
    assert access_time(time, clock(time), outputs, READS, VDD, 0, address=1) == pytest.approx(4.0e-9, abs=5e-12)


def test_access_fails_on_a_bit_that_never_arrives():
    time = grid(5)
    outputs = outputs_for(time, [(2, 0xAAAA), (3, 0x5555)])
    outputs[1] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        access_time(time, clock(time), outputs, READS, VDD, previous=0)


def wordline(time, opens, closes):
    return steps(time, 0, [(opens, 1), (closes, 0)], edge=100e-12)


def test_order_margin_is_the_least_in_either_order():
    time = grid(4)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 10e-9), wordline(time, rise(2) + 1e-9, rise(2) + 10e-9)]
    close_1, close_2 = rise(1) + 10e-9 + 90e-12, rise(2) + 10e-9 + 90e-12  # below 10% of VDD
    early = steps(time, 0, [(close_1 + 0.3e-9, 1)])
    late = steps(time, 0, [(close_2 + 0.8e-9, 1)])
    for moving in ([early, late], [late, early]):
        assert order_margin(time, lines, moving, VDD) == pytest.approx(0.3e-9 + 25e-12, abs=5e-12)


def test_order_margin_goes_negative_inside_an_access():
    time = grid(3)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 10e-9)]
    moving = [steps(time, 0, [(rise(1) + 8e-9, 1)])]
    assert order_margin(time, lines, moving, VDD) == pytest.approx(-2.065e-9, abs=1e-11)


def test_order_margin_needs_a_move_after_an_access():
    time = grid(3)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 10e-9)]
    with pytest.raises(MeasureError):
        order_margin(time, lines, [steps(time, 0, [(rise(0), 1)])], VDD)
    with pytest.raises(MeasureError):
        order_margin(time, [np.zeros_like(time)], [steps(time, 0, [(rise(2), 1)])], VDD)


def precharge_gate(time, offs, ons, edge=100e-12):
    """Precharge off (gate high) from each off time to the matching on time."""
    changes = sorted([(t, 1) for t in offs] + [(t, 0) for t in ons])
    return steps(time, 0, changes, edge=edge)


HALF = VDD / 2  # a threshold at VDD/2, where both edges of a 100 ps ramp cross 50 ps after they start
VTP = 0.36  # VDD - |Vtp| is 70% of VDD: a 100 ps gate fall crosses after 30 ps, a rise after 70 ps


def test_no_overlap_is_minus_the_closest_gap():
    time = grid(3)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 5e-9)]
    # wordline above 10% from 1.01 ns to 5.09 ns after the edge
    early_close = precharge_gate(time, [rise(1) + 0.2e-9], [rise(1) + 6.0e-9])  # gaps 0.76 and 0.96 ns
    late_open = precharge_gate(time, [rise(1) + 0.0e-9], [rise(1) + 5.8e-9])  # gaps 0.96 and 0.76 ns
    for gate in (early_close, late_open):
        assert precharge_overlap(time, [gate], lines, VDD, HALF) == pytest.approx(-0.76e-9, abs=2e-11)


def test_overlap_is_positive_and_the_longest():
    time = grid(3)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 5e-9)]
    short = precharge_gate(time, [rise(1) + 0.5e-9], [rise(1) + 4.5e-9])  # overlap 0.54 ns
    long = precharge_gate(time, [rise(1) + 0.5e-9], [rise(1) + 4.0e-9])  # overlap 1.04 ns
    for order in ([short, long], [long, short]):
        assert precharge_overlap(time, order, lines, VDD, HALF) == pytest.approx(1.04e-9, abs=2e-11)


def test_overlap_is_the_longest_over_accesses_in_either_order():
    time = grid(4)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 5e-9), wordline(time, rise(2) + 1e-9, rise(2) + 5e-9)]
    first = [rise(1) + 4.5e-9, rise(2) + 4.0e-9]  # overlaps 0.54 then 1.04 ns
    second = [rise(1) + 4.0e-9, rise(2) + 4.5e-9]  # 1.04 then 0.54 ns
    for ons in (first, second):
        gate = precharge_gate(time, [rise(1) + 0.5e-9, rise(2) + 0.5e-9], ons)
        assert precharge_overlap(time, [gate], lines, VDD, HALF) == pytest.approx(1.04e-9, abs=2e-11)


def test_the_threshold_moves_the_turn_on():
    time = grid(3)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 5e-9)]
    # a 1 ns fall from VDD from 4 ns: VDD/2 at 4.5 ns, VDD - |Vtp| at 4.3 ns, against the close at 5.09 ns
    gate = steps(time, 0, [(rise(1), 1), (rise(1) + 4e-9, 0)], edge=1e-9)
    assert precharge_overlap(time, [gate], lines, VDD, HALF) == pytest.approx(0.59e-9, abs=5e-12)
    assert precharge_overlap(time, [gate], lines, VDD, VTP) == pytest.approx(0.79e-9, abs=5e-12)
    assert precharge_overlap(time, [gate], lines, VDD, 0.12) == pytest.approx(0.99e-9, abs=5e-12)


def test_the_threshold_moves_the_turn_off():
    time = grid(3)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 5e-9)]
    # a 1 ns rise from 0 ns: past VDD/2 at 0.5 ns, past VDD - |Vtp| at 0.7 ns, against the open at 1.01 ns
    gate = steps(time, 0, [(rise(1), 1), (rise(1) + 7e-9, 0)], edge=1e-9)
    assert precharge_overlap(time, [gate], lines, VDD, HALF) == pytest.approx(-0.51e-9, abs=5e-12)
    assert precharge_overlap(time, [gate], lines, VDD, VTP) == pytest.approx(-0.31e-9, abs=5e-12)


def test_the_lowest_precharge_line_counts_in_either_order():
    time = grid(3)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 5e-9)]
    driver = precharge_gate(time, [rise(1) + 0.5e-9], [rise(1) + 5.5e-9])  # gap 0.47 ns
    far = precharge_gate(time, [rise(1) + 0.5e-9], [rise(1) + 4.5e-9])  # overlap 0.56 ns
    for order in ([driver, far], [far, driver]):
        assert precharge_overlap(time, order, lines, VDD, VTP) == pytest.approx(0.56e-9, abs=2e-11)


def test_a_port_whose_wordlines_stay_shut_gives_nothing():
    time = grid(3)
    gate = precharge_gate(time, [rise(1) + 0.5e-9], [rise(1) + 4.5e-9])
    assert precharge_overlap(time, [gate], [np.zeros_like(time)] * 16, VDD, VTP) is None


def test_overlap_needs_both_signals_and_a_threshold():
    time = grid(3)
    lines = [wordline(time, rise(1) + 1e-9, rise(1) + 5e-9)]
    gate = precharge_gate(time, [rise(1) + 0.5e-9], [rise(1) + 4.5e-9])
    with pytest.raises(MeasureError):
        precharge_overlap(time, [], lines, VDD, VTP)
    with pytest.raises(MeasureError):
        precharge_overlap(time, [gate], [], VDD, VTP)
    with pytest.raises(MeasureError, match="never turned on"):
        precharge_overlap(time, [np.full_like(time, VDD)], lines, VDD, VTP)
    for threshold in (0.0, -0.36, VDD, 1.5, float("nan")):
        with pytest.raises(MeasureError):
            precharge_overlap(time, [gate], lines, VDD, threshold)


def two_ports(time, read_cycle):
    """A read port whose precharge also turns on under the write wordline, and a write port with a 0.44 ns gap.

    The read wordline opens in read_cycle, the write wordline in cycle 1. The read precharge turns off 0.2 ns
    after the edge of cycle 2 and back on 4 ns after the edge of cycle 1; the write precharge is on from 6 ns
    after the edge of cycle 1 to the end, over the read wordline of cycle 2.
    """
    read_gate = precharge_gate(time, [rise(1), rise(2) + 0.2e-9], [rise(1) + 4e-9, rise(2) + 6e-9])
    write_gate = precharge_gate(time, [rise(1) + 0.5e-9], [rise(1) + 6e-9])
    shut = np.zeros_like(time)
    read_lines = [shut] * 15 + [wordline(time, rise(read_cycle) + 1e-9, rise(read_cycle) + 5e-9)]
    write_lines = [wordline(time, rise(1) + 1e-9, rise(1) + 5e-9)] + [shut] * 15
    return {"read": ([read_gate, read_gate], read_lines, VTP), "write": ([write_gate, write_gate], write_lines, VTP)}


def test_the_other_ports_precharge_is_no_overlap():
    time = grid(4)
    found = precharge_clearance(time, two_ports(time, read_cycle=2), VDD)
    # read: off at 0.27 ns against the open at 1.01 ns; write: off at 0.57 ns against 1.01 ns
    assert found["read"] == pytest.approx(0.74e-9, abs=2e-11)
    assert found["write"] == pytest.approx(0.44e-9, abs=2e-11)


def test_the_same_overlap_on_its_own_port_shows():
    time = grid(4)
    found = precharge_clearance(time, two_ports(time, read_cycle=1), VDD)
    # the read precharge on at 4.03 ns under the read wordline, open to 5.09 ns
    assert found["read"] == pytest.approx(-1.06e-9, abs=2e-11)
    assert found["write"] == pytest.approx(0.44e-9, abs=2e-11)


def test_a_port_that_never_opens_leaves_the_other():
    time = grid(4)
    ports = two_ports(time, read_cycle=2)
    gates, _, vtp = ports["read"]
    ports["read"] = (gates, [np.zeros_like(time)] * 16, vtp)
    assert precharge_clearance(time, ports, VDD) == {"write": pytest.approx(0.44e-9, abs=2e-11)}


def test_a_run_with_no_open_wordline_fails():
    time = grid(4)
    ports = {port: (gates, [np.zeros_like(time)] * 16, vtp) for port, (gates, _, vtp) in two_ports(time, 2).items()}
    with pytest.raises(MeasureError, match="no port"):
        precharge_clearance(time, ports, VDD)
    with pytest.raises(MeasureError):
        precharge_clearance(time, {}, VDD)


def test_a_port_whose_precharge_never_turns_on_fails():
    time = grid(4)
    ports = two_ports(time, read_cycle=2)
    _, lines, vtp = ports["write"]
    ports["write"] = ([np.full_like(time, VDD)] * 2, lines, vtp)
    with pytest.raises(MeasureError, match="never turned on"):
        precharge_clearance(time, ports, VDD)


# Drain current of a PMOS swept in source-gate voltage: 80 mV a decade through 100 nA times 0.60/0.13 at 400 mV
SWEEP = np.arange(0, 1.2 + 0.5e-3, 1e-3)
READ_CURRENT = 100e-9 * 0.60 / 0.13 * 10 ** ((SWEEP - 0.400) / 0.080)


def test_threshold_is_the_constant_current_crossing():
    assert threshold_voltage(SWEEP, READ_CURRENT, 0.60e-6, 0.13e-6) == pytest.approx(0.400, abs=0.2e-3)
    # the narrower write device reaches its own, lower current 80 mV x log10(0.60/0.50) sooner
    expected = 0.400 - 0.080 * np.log10(0.60 / 0.50)
    assert threshold_voltage(SWEEP, READ_CURRENT, 0.50e-6, 0.13e-6) == pytest.approx(expected, abs=0.2e-3)
    assert threshold_voltage(SWEEP, READ_CURRENT, 0.60e-6, 0.26e-6) == pytest.approx(0.400 - 0.080 * np.log10(2),
                                                                                     abs=0.2e-3)


def test_threshold_needs_one_rising_crossing():
    with pytest.raises(MeasureError):
        threshold_voltage(SWEEP, -READ_CURRENT, 0.60e-6, 0.13e-6)  # drain meter the wrong way round
    with pytest.raises(MeasureError):
        threshold_voltage(SWEEP, np.minimum(READ_CURRENT, 400e-9), 0.60e-6, 0.13e-6)  # never reaches 461.5 nA
    with pytest.raises(MeasureError):
        threshold_voltage(SWEEP, READ_CURRENT[::-1], 0.60e-6, 0.13e-6)  # starts above it
    with pytest.raises(MeasureError):
        threshold_voltage(SWEEP, np.minimum(READ_CURRENT, READ_CURRENT[::-1]), 0.60e-6, 0.13e-6)  # crosses twice
    with pytest.raises(MeasureError):
        threshold_voltage(SWEEP, READ_CURRENT, 0.0, 0.13e-6)
    with pytest.raises(MeasureError):
        threshold_voltage(SWEEP[:1], READ_CURRENT[:1], 0.60e-6, 0.13e-6)


def held_cycles(count, reads):
    return [Cycle("read" if index in reads else "write", 0, 0) for index in range(count)]


def test_cycle_windows_run_edge_to_edge_and_the_last_to_the_end():
    time = grid(3)
    windows = cycle_windows(time, clock(time), VDD, 3)
    assert [start for start, _ in windows] == pytest.approx([rise(0), rise(1), rise(2)], abs=30e-12)
    assert windows[0][1] == pytest.approx(rise(1), abs=30e-12)
    assert windows[2][1] == pytest.approx(time[-1])
    with pytest.raises(MeasureError, match="3 rising clock edges for 4 cycles"):
        cycle_windows(time, clock(time), VDD, 4)


def test_output_move_counts_only_cycles_that_read_nothing():
    time = grid(4)
    quiet = [steps(time, 0, []) for _ in range(16)]
    # a 0.3 V bump in the write of cycle 1 and a full swing in the read of cycle 2
    bumped = list(quiet)
    bumped[3] = steps(time, 0, [(rise(1) + 2e-9, 0.25), (rise(1) + 4e-9, 0.0), (rise(2) + 2e-9, 1)])
    cycles = held_cycles(4, reads={0, 2})
    assert output_move(time, clock(time), bumped, cycles, VDD) == pytest.approx(0.3, abs=1e-6)
    assert output_move(time, clock(time), quiet, cycles, VDD) == pytest.approx(0.0, abs=1e-9)


def test_output_move_is_the_largest_in_either_order():
    time = grid(3)
    small = steps(time, 1, [(rise(1) + 2e-9, 0.9), (rise(1) + 4e-9, 1.0)])
    large = steps(time, 1, [(rise(1) + 2e-9, 0.6), (rise(1) + 4e-9, 1.0)])
    rest = [steps(time, 1, []) for _ in range(14)]
    cycles = held_cycles(3, reads={0})
    for pair in ([small, large], [large, small]):
        assert output_move(time, clock(time), pair + rest, cycles, VDD) == pytest.approx(0.4 * VDD, abs=1e-6)


def test_output_move_needs_sixteen_outputs_and_a_held_cycle():
    time = grid(3)
    outputs = [steps(time, 0, []) for _ in range(16)]
    with pytest.raises(MeasureError, match="15 outputs"):
        output_move(time, clock(time), outputs[:15], held_cycles(3, reads={0}), VDD)
    with pytest.raises(MeasureError, match="no cycle without a read"):
        output_move(time, clock(time), outputs, held_cycles(3, reads={0, 1, 2}), VDD)
