import pytest

from measure import sequence


def replay(cycles, row_of):
    """Words read back by an ideal memory whose decoder maps an address to row_of(address)."""
    rows, out = {}, []
    for cycle in cycles:
        if cycle.op == "write":
            rows[row_of(cycle.address)] = cycle.data
        elif cycle.op == "read":
            out.append(rows.get(row_of(cycle.address)))
    return out


def errors(cycles, row_of):
    got = replay(cycles, row_of)
    want = [data for _, _, data in sequence.reads(cycles)]
    return sum(bin((g if g is not None else ~w & 0xFFFF) ^ w).count("1") for g, w in zip(got, want))


def test_pattern_reads_512_bits_of_both_polarities():
    reads = sequence.reads(sequence.pattern())
    assert len(reads) * 16 == 512
    for word in range(16):
        seen = [data for _, address, data in reads if address == word]
        assert sorted(seen) == sorted([sequence.checkerboard(word), sequence.inverse(sequence.checkerboard(word))])


def test_pattern_passes_a_sound_decoder():
    assert errors(sequence.pattern(), lambda address: address) == 0


@pytest.mark.parametrize("bit,onto", [(3, 1), (2, 0), (1, 3), (0, 2)])
def test_pattern_catches_a_decoder_that_reaches_eight_words(bit, onto):
    def aliased(address):
        other = address >> onto & 1
        return address & ~(1 << bit) | other << bit

    assert errors(sequence.pattern(), aliased) > 0


def test_pattern_writes_alternating_data_and_reads_word_0_after_writing_word_15():
    cycles = sequence.pattern()
    writes = [cycle for cycle in cycles if cycle.op == "write"][:16]
    assert all(a.data == sequence.inverse(b.data) for a, b in zip(writes, writes[1:]))
    ops = [(cycle.op, cycle.address) for cycle in cycles]
    assert ("write", 15) in ops and ops[ops.index(("write", 15), 20) + 1] == ("read", 0)


def test_reset_bench_releases_in_high_phases_with_we_held():
    cycles = sequence.reset()
    released = [cycle for cycle in cycles if cycle.reset_release > 0.5]
    assert [cycle.reset_release for cycle in released] == list(sequence.RESET_RELEASES)
    for cycle in released:
        assert cycle.op == "write"
        following = cycles[cycles.index(cycle) + 1]
        assert following.input_lead < 0  # WE stays high to the end of the release cycle


def test_bad_cycles_are_refused():
    with pytest.raises(ValueError):
        sequence.Cycle("fetch")
    with pytest.raises(ValueError):
        sequence.Cycle("write", 16, 0)
    with pytest.raises(ValueError):
        sequence.Cycle("write", 0, 1 << 16)


def run_late(cycles, contents, late):
    """Words read back when the fields in late are taken from the next cycle's request, as a slow latch would."""
    words, held, out = list(contents), None, []
    for index, cycle in enumerate(cycles):
        following = cycles[index + 1] if index + 1 < len(cycles) else cycle
        op = following.op if "op" in late else cycle.op
        address = following.address if "address" in late else cycle.address
        data = following.data if "data" in late and following.op == "write" else cycle.data
        if op == "write":
            words[address] = data
        elif op == "read":
            held = words[address]
        if cycle.op == "read":
            out.append(held)
    return out


@pytest.mark.parametrize("late", [(), ("op",), ("address",), ("data",), ("op", "address", "data")])
def test_hold_sequence_shows_every_late_capture(late):
    cycles, contents = sequence.hold(), sequence.hold_contents()
    want = [data for _, _, data in sequence.reads(cycles)]
    got = run_late(cycles, contents, late)
    wrong = sum(bin(((g if g is not None else ~w) ^ w) & 0xFFFF).count("1") for g, w in zip(got, want))
    assert (wrong == 0) == (late == ())


def test_hold_reads_differ_from_the_word_before_them():
    reads = [data for _, _, data in sequence.reads(sequence.hold())]
    assert all(a != b for a, b in zip(reads, reads[1:]))


def test_expected_words_leave_the_interrupted_write_undefined():
    contents = sequence.reset_pulse_contents()
    words = sequence.expected_words(sequence.reset_pulse(), contents)
    assert words[sequence.INTERRUPTED] is None
    assert words[7] == sequence.inverse(contents[7])
    assert words[10] == sequence.inverse(contents[10])
    assert [word for index, word in enumerate(words) if index not in (sequence.INTERRUPTED, 7, 10)] == \
        [word for index, word in enumerate(contents) if index not in (sequence.INTERRUPTED, 7, 10)]


def test_expected_words_keep_a_write_whose_pulse_is_in_the_low_phase():
    cycles = [sequence.Cycle("write", 2, 0x1234, reset_pulse=0.2), sequence.Cycle("write", 3, 0x4321, reset_pulse=0.7)]
    words = sequence.expected_words(cycles, [0] * 16)
    assert words[2] == 0x1234 and words[3] is None


def test_setup_hold_moves_every_pin_at_each_tested_side():
    trials = sequence.setup_hold()
    for index, trial in enumerate(trials):
        inside = sequence.request_levels(trial.request, trial.pins_data)
        if trial.tested in ("setup", "we_setup"):
            before = sequence.request_levels(trials[index - 1].after)
            assert all(before[name] != level for name, level in inside.items())
        if trial.tested == "hold":
            after = sequence.request_levels(trial.after)
            assert all(after[name] != level for name, level in inside.items())
    assert {trial.tested for trial in trials} == {None, "setup", "hold", "we_setup"}


def test_setup_writes_find_the_data_latches_holding_their_inverse():
    trials = sequence.setup_hold()
    late = [index for index, trial in enumerate(trials) if trial.tested == "we_setup"]
    assert len(late) == 1 and trials[late[0] - 1].after.op == "read"
    assert not trials[late[0]].tests_pin("D0") and trials[late[0]].tests_pin("WE")
    for index, trial in enumerate(trials):
        if trial.tested in ("we_setup", "setup") and trial.request.op == "write":
            # the data latches open only while WE is high, so they keep the last word presented with WE
            presented = [cycle for earlier in trials[:index] for cycle in (earlier.request, earlier.after)]
            last = [cycle for cycle in presented if cycle.op in ("write", "both")][-1]
            assert last.data == sequence.inverse(trial.request.data)


def test_setup_hold_words_show_every_wrong_access():
    trials, stored = sequence.setup_hold(), sequence.setup_hold_contents()
    cycles = sequence.trial_cycles(trials)
    tested_reads = [cycle.data for trial, cycle in zip(trials, cycles) if trial.tested and cycle.op == "read"]
    final = sequence.expected_words(cycles, stored)
    for read in tested_reads:
        assert stored.count(read) == 1 and final.count(read) == 1
    for trial in trials:
        if trial.tested and trial.request.op == "write":
            assert stored[trial.request.address] == sequence.inverse(trial.request.data)
    reads = [data for _, _, data in sequence.reads(cycles)]
    assert all(a != b for a, b in zip(reads, reads[1:]))


def test_bad_trials_are_refused():
    with pytest.raises(ValueError):
        sequence.Trial(sequence.Cycle("read", 1, 0), sequence.Cycle("idle"), tested="both")
    with pytest.raises(ValueError):
        sequence.Trial(sequence.Cycle("reset"), sequence.Cycle("idle"))
    with pytest.raises(ValueError):
        sequence.Trial(sequence.Cycle("read", 1, 0), sequence.Cycle("idle"), tested="we_setup")
