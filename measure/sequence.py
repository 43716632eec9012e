"""Cycle sequences of the macro benches, shared by the stimulus writer and the post scripts."""

from dataclasses import dataclass

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

# Inputs of cycle k move a quarter period before its rising edge's previous falling edge, so the
# input latches see new values the moment they open and the ordering margin measures the interlock.
INPUT_LEAD = 0.25
# CLK is low in the first half of a cycle and rises at its middle.
RISE_AT = 0.5


@dataclass(frozen=True)
class Cycle:
    op: str
    address: int = 0
    data: int = 0
    reset_release: float = 0.25  # where in the cycle RST_N rises after a reset cycle, in periods
    input_lead: float = INPUT_LEAD  # how long before the cycle starts its inputs move, in periods
    reset_pulse: float | None = None  # where in the cycle an RST_N pulse of RESET_PULSE starts, in periods

    def __post_init__(self):
        if self.op not in ("reset", "idle", "read", "write", "both"):
            raise ValueError(f"unknown cycle kind {self.op!r}")
        if not 0 <= self.address < WORDS or not 0 <= self.data <= MASK:
            raise ValueError(f"cycle {self} is out of range")
        if self.reset_pulse is not None and (self.op == "reset" or not 0 < self.reset_pulse < 1):
            raise ValueError(f"cycle {self} cannot take a reset pulse")


def checkerboard(word):
    return 0xAAAA if word % 2 == 0 else 0x5555


def inverse(data):
    return ~data & MASK


def pattern():
    """Checkerboard, then read-and-invert word by word, then the inverse read back.

    Reading each word just before it is inverted makes two addresses that share a row disagree:
    the later one reads the inverse that the earlier one wrote.
    """
    cycles = [Cycle("idle")]
    cycles += [Cycle("write", word, checkerboard(word)) for word in range(WORDS)]
    for word in range(WORDS):
        cycles += [Cycle("read", word, checkerboard(word)), Cycle("write", word, inverse(checkerboard(word)))]
    cycles += [Cycle("read", word, inverse(checkerboard(word))) for word in range(WORDS)]
    cycles.append(Cycle("idle"))
    return cycles


def pattern_contents():
    """The inverse of the checkerboard, so the first writes flip every cell."""
    return [inverse(checkerboard(word)) for word in range(WORDS)]


def reads(cycles):
    """(cycle index, address, expected word) of every read."""
    return [(index, cycle.address, cycle.data) for index, cycle in enumerate(cycles) if cycle.op == "read"]


def read_access():
    """Reads of the farthest word (row 15) with every bit changing, in both directions."""
    far, near = 15, 14
    cycles = [Cycle("idle"),
              Cycle("read", near, 0x5555), Cycle("read", far, 0xAAAA),
              Cycle("write", far, 0x5555), Cycle("write", near, 0xAAAA),
              Cycle("read", near, 0xAAAA), Cycle("read", far, 0x5555), Cycle("idle")]
    return cycles


def read_access_contents():
    return [0xAAAA if word == 15 else 0x5555 for word in range(WORDS)]


def rbl_leak():
    """A word of ones read among fifteen words of zeros, whose lower read devices are all on."""
    return [Cycle("idle"), Cycle("read", 0, 0x0000), Cycle("read", 15, MASK), Cycle("idle")]


def rbl_leak_contents():
    return [MASK if word == 15 else 0x0000 for word in range(WORDS)]


def standby():
    """Two idle cycles after reset, then the clock stopped low; the words hold zeros, the leakier state."""
    return [Cycle("idle"), Cycle("idle")]


def standby_contents():
    return [0x0000] * WORDS



def march():
    """March C- word-wide on solid words: any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0).

    160 accesses between two idle cycles. Every read follows a write of the inverse into another word or an access
    of the same word, so a read that takes a neighbour's word or a stale Q shows as bit errors.
    """
    up, down = range(WORDS), range(WORDS - 1, -1, -1)
    cycles = [Cycle("idle")] + [Cycle("write", word, 0x0000) for word in up]
    for order, before, after in ((up, 0x0000, MASK), (up, MASK, 0x0000), (down, 0x0000, MASK), (down, MASK, 0x0000)):
        for word in order:
            cycles += [Cycle("read", word, before), Cycle("write", word, after)]
    cycles += [Cycle("read", word, 0x0000) for word in up]
    cycles.append(Cycle("idle"))
    return cycles


def march_contents():
    """All ones, so the first element's writes flip every cell."""
    return [MASK] * WORDS

# Supply patterns: a name, the first averaged cycle and how many are averaged. Each pattern opens with two warm-up
# accesses of its own, so every averaged cycle follows a cycle of the same pattern.
SUPPLY_AVERAGED = 8
SUPPLY_PATTERNS = (("checkerboard", 3, SUPPLY_AVERAGED), ("zeros", 13, SUPPLY_AVERAGED))
SUPPLY_ZERO_READS = (5, 6, 7)  # words that hold zeros through the run
SUPPLY_FLIPPED = tuple(range(8, 16))  # words that the zeros pattern writes, each with its own inverse


def supply():
    """Alternating writes and reads, first of the checkerboard, then of the worst data.

    The worst data reads words of zeros, so every read bitline falls in every read and Q stays at zero, while each
    write flips every cell of its word and every data bit, because the flipped words alternate between all ones and
    all zeros.
    """
    cycles = [Cycle("idle"), Cycle("write", 0, checkerboard(0)), Cycle("read", 0, checkerboard(0))]
    for word in range(1, 5):
        cycles += [Cycle("write", word, checkerboard(word)), Cycle("read", word - 1, checkerboard(word - 1))]
    stored = supply_contents()
    for index, word in enumerate(SUPPLY_FLIPPED[:5]):
        read = SUPPLY_ZERO_READS[index % len(SUPPLY_ZERO_READS)]
        cycles += [Cycle("write", word, inverse(stored[word])), Cycle("read", read, 0x0000)]
    cycles.append(Cycle("idle"))
    return cycles


def supply_contents():
    words = pattern_contents()
    for word in SUPPLY_ZERO_READS:
        words[word] = 0x0000
    for word in SUPPLY_FLIPPED:
        words[word] = MASK if word % 2 == 0 else 0x0000
    return words


# Every run starts in reset, which the first cycle releases a quarter period in, before the first rising edge.
# Reset released at these points of a high phase (CLK is high from 0.5 to 1.0 of a cycle).
RESET_RELEASES = (0.55, 0.70, 0.85, 0.95)


def reset():
    """Reset released in a high phase with a write of inverted data requested, then every word read.

    WE stays high to the end of the high phase in which reset is released, so any wordline pulse that the
    release starts would write the inverse into that word.
    """
    stored = reset_contents()
    cycles = [Cycle("idle")]
    for word, release in zip((3, 6, 9, 12), RESET_RELEASES):
        cycles += [Cycle("reset"), Cycle("write", word, inverse(stored[word]), reset_release=release),
                   Cycle("idle", input_lead=-0.1)]
    cycles += [Cycle("read", word, stored[word]) for word in range(WORDS)]
    cycles.append(Cycle("idle"))
    return cycles


def reset_contents():
    return [checkerboard(word) ^ (word * 0x0101) for word in range(WORDS)]


# Sequences whose inputs come from kit flip-flops clocked by CLK. Their sources lead by one more period, because the
# flip-flops present each request one clock edge after they sample it.
REGISTERED = ("hold",)


def hold():
    """Requests presented by flip-flops on the clock edge that closes the input latches.

    Each request differs from the next one, so an input latch that takes the next request shows up as bit errors:
    the read of word 14 would return word 15, the read of 15 would become a write and keep the old Q, the writes
    would land in the other word or with the other data, and the read before an idle cycle would keep the old Q.
    """
    lead = INPUT_LEAD + 1.0
    steps = [("idle", 0, 0), ("read", 14, 0x5555), ("read", 15, 0xAAAA), ("write", 15, 0x5555),
             ("write", 14, 0xAAAA), ("read", 15, 0x5555), ("idle", 0, 0), ("read", 14, 0xAAAA), ("idle", 0, 0)]
    return [Cycle(op, address, data, input_lead=lead) for op, address, data in steps]


def hold_contents():
    return [0x0F0F] * (WORDS - 2) + [0x5555, 0xAAAA]


# Reset pulses in an access
STORAGE_CHECKED = ("reset_pulse",)  # sequences whose benches write every cell's storage nodes
RESET_PULSE = 2e-9  # seconds
INTERRUPTED = 5  # the word whose write the high-phase pulse cuts short


def reset_pulse():
    """An RST_N pulse in the high phase of a write, then one in the low phase before another write.

    The interrupted word is undefined afterwards. The write after it and the write whose low phase takes the
    second pulse must both land, and no other word may change.
    """
    stored = reset_pulse_contents()
    return [Cycle("idle"),
            Cycle("write", INTERRUPTED, inverse(stored[INTERRUPTED]), reset_pulse=0.6),
            Cycle("write", 7, inverse(stored[7])),
            Cycle("write", 10, inverse(stored[10]), reset_pulse=0.2),
            Cycle("idle"),
            Cycle("idle")]


def reset_pulse_contents():
    return reset_contents()


def expected_words(cycles, contents):
    """The stored words after the cycles, with None for a word whose write a high-phase reset pulse cuts short."""
    words = list(contents)
    for cycle in cycles:
        if cycle.op not in ("write", "both"):
            continue
        if cycle.reset_pulse is not None and cycle.reset_pulse >= RISE_AT:
            words[cycle.address] = None
        else:
            words[cycle.address] = cycle.data
    return words



# Setup and hold of the inputs against CLK's rising edge
WINDOWED = ("setup_hold",)  # sequences whose requests sit in windows around the rising edges
SPARE = 0.25  # the untested side of a window, in periods
SIDES = ("we_setup", "setup", "hold")  # in the order the setup and hold sequence tests them


@dataclass(frozen=True)
class Trial:
    """A request held in a window around its cycle's rising edge, and the request that follows it.

    The window spans a quarter period on each side unless tested names the side that the bench's parameter of the
    same name with _ns sets: "setup" or "hold" for every pin, "we_setup" for the setup of WE alone. The D pins carry
    pins_data in place of the request's data where it is given, which a read needs, because a read's data is the word
    it expects on Q.
    """
    request: Cycle
    after: Cycle
    tested: str | None = None
    pins_data: int | None = None

    def __post_init__(self):
        if self.tested not in (None, *SIDES):
            raise ValueError(f"unknown side {self.tested!r}")
        if self.request.op == "reset" or self.after.op == "reset":
            raise ValueError("a trial holds requests, not reset")
        if self.tested == "we_setup" and self.request.op != "write":
            raise ValueError("a late WE needs a write")

    def tests_pin(self, name):
        """Whether the tested side's parameter, not a quarter period, sets this pin's window."""
        return self.tested in ("setup", "hold") or (self.tested == "we_setup" and name == "WE")


def request_levels(cycle, data=None):
    """The level of every request input while cycle's request is presented."""
    levels = {"RE": int(cycle.op in ("read", "both")), "WE": int(cycle.op in ("write", "both"))}
    levels.update({f"A{bit}": cycle.address >> bit & 1 for bit in range(4)})
    word = cycle.data if data is None else data
    levels.update({f"D{bit}": word >> bit & 1 for bit in range(BITS)})
    return levels


# Word roles of the setup and hold bench. Every word is distinct from both tested reads, so a read of any other
# address shows, and a write target starts as the inverse of its data, so a write that misses it shows.
SETUP_WRITE, SETUP_READ, HOLD_WRITE, HOLD_READ, CONTROL_READ = 1, 2, 4, 8, 6
# The primed word's write leaves the inverse of the late WE's data in the data latches, and the late WE write
# leaves the inverse of the setup write's data, so data latches that never open show in all 16 bits.
PRIMED, LATE_WE_WRITE = 5, 3


def setup_hold():
    """A write that primes the data latches and a plain read, a write with WE alone late, a write and a read whose
    setup is tested, then a write and a read whose hold is tested.

    Outside each tested window the pins carry another request that differs in every pin: the complement address,
    the inverted data and the other request. A short setup takes that request in place of the intended one, and so
    does a short hold. The late WE write follows a read, so WE rises alone, the other pins a quarter period ahead of
    the edge. A WE too late for the request latch makes the cycle idle, and data latches that open too briefly keep
    the primed word's data. Either way the written word keeps its old value.
    """
    stored = setup_hold_contents()
    far = lambda address: ~address & (WORDS - 1)
    return [
        Trial(Cycle("idle"), Cycle("idle")),
        Trial(Cycle("write", PRIMED, inverse(stored[PRIMED])),
              Cycle("read", far(PRIMED), stored[PRIMED])),
        Trial(Cycle("read", CONTROL_READ, stored[CONTROL_READ]),
              Cycle("read", far(LATE_WE_WRITE), stored[LATE_WE_WRITE])),
        Trial(Cycle("write", LATE_WE_WRITE, inverse(stored[LATE_WE_WRITE])),
              Cycle("read", far(SETUP_WRITE), stored[SETUP_WRITE]), tested="we_setup"),
        Trial(Cycle("write", SETUP_WRITE, inverse(stored[SETUP_WRITE])),
              Cycle("write", far(SETUP_READ), inverse(stored[far(SETUP_READ)])), tested="setup"),
        Trial(Cycle("read", SETUP_READ, stored[SETUP_READ]),
              Cycle("read", far(HOLD_WRITE), stored[HOLD_WRITE]), tested="setup",
              pins_data=stored[far(SETUP_READ)]),
        Trial(Cycle("write", HOLD_WRITE, inverse(stored[HOLD_WRITE])),
              Cycle("read", far(HOLD_WRITE), stored[HOLD_WRITE]), tested="hold"),
        Trial(Cycle("read", HOLD_READ, stored[HOLD_READ]),
              Cycle("write", far(HOLD_READ), inverse(stored[far(HOLD_READ)])), tested="hold",
              pins_data=stored[far(HOLD_READ)]),
        Trial(Cycle("idle"), Cycle("idle")),
    ]


def setup_hold_contents():
    words = [0x0F0F] * WORDS
    words[CONTROL_READ] = 0x00FF
    words[SETUP_WRITE] = 0xA5A5
    words[SETUP_READ] = 0xFF00
    words[~SETUP_READ & (WORDS - 1)] = 0x3C3C
    words[HOLD_WRITE] = 0x6969
    words[HOLD_READ] = 0xF0F0
    words[~HOLD_READ & (WORDS - 1)] = 0x1E1E
    words[LATE_WE_WRITE] = inverse(words[SETUP_WRITE])
    words[PRIMED] = inverse(words[LATE_WE_WRITE])
    return words


def trial_cycles(trials):
    """The intended request of every trial, as the cycles that reads and expected_words take."""
    return [trial.request for trial in trials]
