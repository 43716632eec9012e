# March self-test engine

The 64-word bank tests itself with a march engine that sits between the bank's ports and the sequencer's inputs. While
no march runs, the engine passes the user's RE, WE, A and D straight through to the bank. A rise of BIST_RUN hands the
bank to the engine, which runs word-wide March C- twice (solid words, then the 0x5555 checkerboard) and two more
elements that catch coupling between neighbouring bits of a word, 2,432 operations in all. It compares every read
with the word it expects and reports the first failing address. The engine is `rtl/isalow_march.sv`, synthesised to
kit cells by `scripts/synth_march.tcl`.

The transistor bank is not built yet. Every figure below comes from Icarus runs of the engine in front of the bank's
real-number model (`model/isalow_bank.sv`), which is four unchanged 16-word models behind a sub-bank select, with the
fitted laws of the 16-word model as they are. The bank's own access segments (sub-bank decode, output mux) take no time
in that model, and will come from the block runs of the transistor bank once it exists.

## Operation

BIST_RUN is sampled on the rising edge of CLK like any other input. The edge that first sees it high (after an edge
that saw it low) starts the march: the engine clears DONE and FAIL, takes the bank's inputs, and launches the first
operation, which the bank latches at the following edge. From then on the engine launches one operation a cycle. A
read's Q is valid within the cycle in which the bank latched it, so the engine compares it at the next rising edge,
before the next read can move Q. A march therefore takes 2,433 edges from the start to DONE: 2,432 operations and the
compare of the last read. At 50 MHz that is 48.66 us (2,432 cycles of 20 ns, plus one).

FAIL rises at the first read that differs, and BIST_FAIL_ADDR then holds that read's address. DONE rises at the end.
All three hold, whatever BIST_RUN does, until the next rise of BIST_RUN, so a CPU can hold BIST_RUN high from a
control bit and poll DONE without starting a second march. A new rise in the middle of a march starts it again from
the first operation. User requests are ignored from the start edge until DONE rises, and pass again from then on.

RST_N low stops a march at once: every register is cleared, the bank's inputs go back to the user's side (so with the
user idle the bank sees no request), and DONE and FAIL read 0. Reset sets the register that watches BIST_RUN, so a
BIST_RUN held high through reset starts nothing until it falls and rises again.

| Port | Direction | Description |
|---|---|---|
| CLK | in | The bank's clock. |
| RST_N | in | Asynchronous reset, active low, shared with the bank. Stops a march and clears the result. |
| BIST_RUN | in | A rise starts the march at the next rising edge of CLK. Sampled on that edge, from a kit flip-flop on CLK. |
| RE, WE, A[5:0], D[15:0] | in | The user's requests, passed to the bank while no march runs. |
| BANK_RE, BANK_WE, BANK_A[5:0], BANK_D[15:0] | out | The bank's requests: the user's while idle, the engine's during a march. |
| BANK_Q[15:0] | in | The bank's Q, compared at the rising edge after each read. |
| BIST_DONE | out | High at the end of a march, held until the next rise of BIST_RUN. |
| BIST_FAIL | out | High from the first failing read, held until the next rise of BIST_RUN. |
| BIST_FAIL_ADDR[5:0] | out | The address of the first failing read while FAIL is high, 0 otherwise. |

## Elements

Each March C- pass writes and reads one background: 0x0000 as "0" and 0xFFFF as "1" in the solid pass, 0x5555 as "0"
and 0xAAAA as "1" in the checkerboard pass. The two word elements run on each word in turn, all nine operations on one
word before the next, in ascending order.

| Element | Order | Operations on each word | Operations |
|---|---|---|---|
| 1 | any (ascending) | w0 | 64 |
| 2 | ascending | r0, w1 | 128 |
| 3 | ascending | r1, w0 | 128 |
| 4 | descending | r0, w1 | 128 |
| 5 | descending | r1, w0 | 128 |
| 6 | any (ascending) | r0 | 64 |
| 7 to 12 | as 1 to 6 | on the checkerboard | 640 |
| 13 | any (ascending) | w0000, w5555, r5555, w0000, r0000, wAAAA, rAAAA, w0000, r0000 | 576 |
| 14 | any (ascending) | wFFFF, wAAAA, rAAAA, wFFFF, rFFFF, w5555, r5555, wFFFF, rFFFF | 576 |
| | | total | 2,432 |

A march leaves every word at 0xFFFF.

## Registers and the clock gate

The engine has 27 flip-flops (sg13g2_dfrbpq_1 in the mapped netlist). Twenty-six of them run on the output of one
sg13g2_lgcp_1, whose enable is high from the edge that starts a march to the edge that raises DONE, so they see no
clock while the bank is idle. The 27th, run_before, stays on CLK itself, because it must see BIST_RUN rise while the
gate is shut. DONE, FAIL and the failing address need no free clock, because a stopped flip-flop holds its value.

| Register | Bits | Clock |
|---|---|---|
| run_before (BIST_RUN at the last edge, set by reset) | 1 | CLK |
| busy | 1 | gated |
| element, step within the element, address | 4, 4, 6 | gated |
| pending read, its expected data code, its address (frozen at the first failure) | 1, 2, 6 | gated |
| done, fail | 1, 1 | gated |

So the bank's idle energy carries one free-running flip-flop and the clock gate's latch, not the eighteen or more
flip-flops that the design review priced at about 24 uA. At that rate one flip-flop is about 1.3 uA at 50 MHz, and the
plan puts the idle clock gate at about 0.7 uA. Both are estimates from the plan, not simulated figures. The mapped
netlist has 263 cells (3,418 um2 at the typical corner's Liberty areas).

## Coverage

The testbench (`benches/march_tb.sv`) injects one fault at a time into the storage of the sub-bank models, through
the bench's own hierarchical access to their `memory` arrays. Neither the model nor the RTL has a fault switch. A hook
in the bench edits the storage just after each rising edge (before any wordline opens) and again at the falling edge
(after the access), which is enough to emulate every class below. Each fault march starts from unknown words, as
after power-up, so that the words an earlier march left behind cannot sensitise a coupling by chance.

The fault models are the usual ones. A stuck-at bit never changes, a transition fault misses one direction of write,
and a coupling fault ties a victim bit to an aggressor bit: inversion flips the victim on a given transition of the
aggressor, idempotent forces it to a given value, and state coupling forces it while the aggressor holds a given
state. When aggressor and victim share a word, a write that flips the victim takes the written value, and a write that
leaves the victim as it was does not shield it. An address fault is a stuck address bit (every address reaches the
word with that bit forced), an address that reaches another word (whose own word is then out of reach), or an address
that reaches no word, which reads 0xFFFF (the precharged read bitlines) and loses its writes.

The sample is a fixed list: stuck-at and transition faults at eight cells spread over the four sub-banks and both
ends of the word, every address bit stuck at both values, six shared and four unreached addresses, and every
inversion, idempotent and state coupling type both ways round at two pairs of each kind. The in-word pairs are bits 4
and 5 of word 7 and bits 7 and 8 of word 42, one with the even bit low and one with the odd bit low. The next-word
pairs are words 5 and 6 (bit 3) and 46 and 47 (bit 12), and the next-sub-bank pairs words 2 and 18 (bit 9) and 45 and
61 (bit 0).

| Class | Injected | Detected | First failing address at the fault | First failure in March C- | Only in the word elements |
|---|---|---|---|---|---|
| Stuck-at 0 | 8 | 8 | 8 | 8 | 0 |
| Stuck-at 1 | 8 | 8 | 8 | 8 | 0 |
| Transition, rise missed | 8 | 8 | 8 | 8 | 0 |
| Transition, fall missed | 8 | 8 | 8 | 8 | 0 |
| Address bit stuck | 12 | 12 | 12 | 12 | 0 |
| Two addresses reaching one word | 6 | 6 | 6 | 6 | 0 |
| Address reaching no word | 4 | 4 | 4 | 4 | 0 |
| Inversion coupling, in the word | 8 | 8 | 8 | 2 | 6 |
| Inversion coupling, next word | 8 | 8 | 8 | 8 | 0 |
| Inversion coupling, next sub-bank | 8 | 8 | 8 | 8 | 0 |
| Idempotent coupling, in the word | 16 | 16 | 16 | 2 | 14 |
| Idempotent coupling, next word | 16 | 16 | 16 | 16 | 0 |
| Idempotent coupling, next sub-bank | 16 | 16 | 16 | 16 | 0 |
| State coupling, in the word | 16 | 16 | 16 | 16 | 0 |
| State coupling, next word | 16 | 16 | 16 | 16 | 0 |
| State coupling, next sub-bank | 16 | 16 | 16 | 16 | 0 |
| Total | 174 | 174 | 174 | 154 | 20 |

The march misses none of the 174 faults. "At the fault" means that the first failing address is the faulty cell's
word, the victim's or aggressor's word, or the faulty address or the word it reaches. For a stuck address bit every
address is one of those, so that column says nothing for that class.

The word-wide March C- on its own misses 6 of the 8 in-word inversion couplings and 14 of the 16 in-word idempotent
couplings, 1 of 4 and 1 of 8 caught at each pair, as the plan predicted. The reason is that every write of March C-
rewrites the whole word, and every bit of a word either changes with its neighbour or holds with it. The one write
where they part is the first checkerboard write over the solid pass's zeros, which raises the even bits while the odd
ones hold 0, so only an even aggressor rising over an odd victim at 0 is sensitised (the inversion fault and the
idempotent fault forcing 1). The word elements change the even bits alone and the odd bits alone, up and down, over
neighbours that hold 0 and over neighbours that hold 1, each change followed by a read, and they catch all the rest.
In-word state coupling needs no such change, and the two backgrounds between them hold every pair of neighbouring
bits in all four states, so March C- catches it alone.

What the bench does not model, and the march is not claimed to catch: coupling between bits that are not neighbours,
linked faults (two faults whose effects mask each other), an address that reaches two words at once, read-disturb and
data-retention faults, and an in-word coupling that acts against a write flipping the victim in the same cycle.

## Runs

| Figure | Run | Command | CPU |
|---|---|---|---|
| Every figure of the coverage table, 2,433 edges to DONE, fault-free run passing, held result, reset | RTL engine, bank model at tt 1.08 V | `make engine-bench` | 106 s alone, 178 s beside the netlist run |
| The same figures, line for line | mapped netlist on the kit's cell models, bank model at tt 1.08 V | `make engine-netlist-bench` | 110 s alone, 183 s beside the RTL run |
| 0 unknown outputs after reset, 0 failed checks of 313 | mapped netlist on the kit's cell models | `make engine-netlist-bench` (`benches/netlist_reset.sh march`) | under 1 s |
| Flip-flop count, cell count, area | mapped netlist | `make build/rtl/isalow_march.v` | under 1 s |
| Routing and slack | routed engine, slow and fast Liberty, 5% derate | `make engine-flow` | 365 s (235 s wall) |
| Every row of the bank's configuration met, the planted fault caught, SIGNOFF PASS | all of the above | `signoff run signoff/isalow_bank.toml` on the tree of ba541e6 | 10.9 min (5 min 20 s wall) |

In the fault-free run BIST_RUN stays high for 400 cycles after DONE, and the user side drives random requests through
the whole march. The result did not move, the engine sent the bank no request in those 400 cycles, and the march
passed. A reset 1,000 cycles into a march, in a high phase, with BIST_RUN kept high, left the engine's requests at 0 at
once and for 200 cycles after the release, with no result shown, and the next rise of BIST_RUN ran a whole march that
passed. The model's own setup and hold checks saw no violation in either run, with the engine's requests reaching the
bank 0.17 ns after the edge (the typical sg13g2_dfrbp_1 clock to Q) in the bench.

## Flow

`scripts/flow_march.sh` runs the sequencer's flow script on the engine: the stock OpenROAD flow from the mapped
netlist, with flow/isalow_march/config.mk and constraint.sdc at 50 MHz, then OpenSTA on the routed netlist and its
parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner at a time with a 5% derate. The
bank's inputs must hold for the macro's hold time of the model corner of the same speed (0.166 ns at ss_cold, 0.054 ns
at ff_hot) and be set up 0.5 ns before the edge. Q is taken as valid 5 ns after the edge, the specification's access
limit.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 13.659 ns | 14.453 ns |
| Hold slack | 0.230 ns | 0.107 ns |
| Routing violations | 0 | |

Unlike the sequencer, the engine is not frozen for the flow, because its gated clock needs a tree (26 flip-flops
against the kit's fanout limit of 8). The routed engine has the mapped netlist's 263 cells and 99 more: 74 port
buffers, 15 cells of the two clock trees, 9 placement buffers and one hold cell. They are buffers and delay cells only,
and the Icarus runs above simulate the mapped netlist without them.

## Planted fault

`tests/faults/march_descending_ascends.patch` makes the descending elements of both March C- passes count up. Applied
to a scratch copy of the project, the bench (`sh benches/march.sh`, RTL on the bank model) still ran the fault-free
march in 2,433 edges with no failure, but missed 16 of the 174 faults:

```
idempotent_next_word_injected = 16
idempotent_next_word_detected = 8
idempotent_next_sub_bank_injected = 16
idempotent_next_sub_bank_detected = 8
faults_injected = 174
faults_detected = 158
faults_missed = 16
march_failures = 0
march_cpu_s = 150.4
```

The missed faults are idempotent couplings between words, four at each of the four pairs, both ways round. With every
element ascending, each of those aggressor changes comes while the victim already holds the value that it would be
forced to. Every other class, the address faults included, was still caught in this run, so in this sample it is the
idempotent coupling between words, not an address fault, that needs the descending order. The sign-off applies the
same patch as the fault `march_descending_ascends` of signoff/isalow_bank.toml, whose row `march_faults_missed` then
fails (16 against at most 0), and the fault counts as caught.
