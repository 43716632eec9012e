# The 64-word bank: floorplan and budgets

The 64-word bank puts four 16-word cores of the macro's own blocks around one sequencer, and a march engine in front
of its inputs (doc/march.md). A 2-to-4 decode of A_Q[5:4] lets only the selected core's precharge release, phase
lines and LAT_EN move, a read-select latch loaded in reads picks the core whose read latches drive Q, and BUSY_FB
covers all four cores. This page gives the floorplan that the bank's wire loads will follow and the energy and run
time that we count before its transistor benches are written. The engine is built and runs on the bank's model. The
bank's transistor netlist is not built yet, so every figure below is an estimate and says what it rests on.

## Floorplan

The four cores sit two by two around a central block, each mirrored so that its control edge (the write columns and
the channel where its row drivers, predecoder and line drivers are fed) faces the bank's horizontal centre line, and
its replica column faces outward. The central block holds the sequencer, the input latches, the input mux, the march
engine, the sub-bank decode, the read-select latch and the output mux.

| Item | Size | Source |
|---|---|---|
| Drawn array of one core | 112.36 um by 41.6 um | isalow_array.gds |
| Replica column beside column 15 | one column pitch, 6.71 um | array pitch |
| Central block | 40 um wide, 30 um tall (assumed) | not drawn |
| Centre to a core's channel | 20 + 56.18 = 76.2 um along the centre line | half the central block and half the array |
| Centre line to a core's control edge | 15 um | half the central block |

A bus bit that reaches all four cores is an H: 152.4 um of Metal3 along the centre line and four 15 um drops of
Metal2, 61 fF at the extracted capacitance per micrometre (0.274 fF/um on Metal3, 0.324 fF/um on Metal2). Inside
each core the bit then fans out along the columns as in the 16-word macro (9.4 to 56.3 um, 9.0 fF on average).

## Energy on the worst data

The 16-word macro draws 86.3 uA at tt, 1.2 V and 50 MHz on its worst data (the zeros pattern, supply bench,
extracted array, CI run of 2546231). In the bank one core does exactly that work in an access, and the rest is what
the bank adds. We take the worst data of the bank to be the zeros pattern with the core changing every cycle, so that
gating a bus to the selected core saves nothing. At 1.2 V and 50 MHz, 1 fC a cycle is 0.05 uA.

| Line | Load | Activity on the worst data | Charge a cycle (fC) | Current (uA) |
|---|---|---|---|---|
| One 16-word core, as measured | | alternating reads of zeros and writes that flip every cell | 1,726 | 86.3 |
| D_Q[15:0] to four cores | 94 fF a bit more than in the macro: the H (61 fF) and three more fan-outs and column inputs (3 x 11 fF) | every bit flips in every write, a write every other cycle | 452 | 22.6 |
| A_Q[3:0] to four predecoders | 79 fF a bit more: the H and three more predecoder inputs (3 x 6 fF) | three of four bits change a cycle on the zeros pattern | 142 | 7.1 |
| Gated phase lines and LAT_EN to the selected core | 66 um more a line than in the macro, 20 fF | 2.5 lines pulse in an access | 60 | 3.0 |
| Returns to BUSY_FB and their OR | 66 um more a return, 20 fF, and the OR of four cores | 2.5 returns pulse in an access | 80 | 4.0 |
| Input mux, 24 kit mux2 cells | about 8 fF a cell | A and RE, WE change every cycle, D in every write | 77 | 3.9 |
| March engine, idle | the clock gate's latch (about 0.7 uA) and two flip-flops on the free clock that see the rise of BIST_RUN (about 1.3 uA each) | the clock runs | 66 | 3.3 |
| Read-select latch and the output mux's select lines | two lines of about 90 fF | both change in a read that moves to another core | 54 | 2.7 |
| Sub-bank decode | two outputs of about 15 fF | the core changes every cycle | 18 | 0.9 |
| Two more address latches (A_Q[5:4]) | as the macro's | every cycle | 10 | 0.5 |
| Leakage of the three idle cores at tt | | | 6 | 0.3 |
| Total | | | 2,691 | 134.6 |

On the checkerboard each read also moves Q, which adds the sixteen lines from the far core's read latches to the
output mux (about 150 um, 45 fF a bit, about 11 uA), but the zeros pattern stays the worse one.

The estimate is 35 uA over the bank's 100 uA, and the D_Q and A_Q buses are 30 uA of it. The review's fixes are in
the count already (the engine behind its clock gate, data latches that open only in writes, the sequencer at the
centre), so the bank needs more than they give. The levers, largest first:

- Data latches in each core, opened only by a write to that core, with D carried to them from the input mux. That
  moves the bus before the latches, where it toggles with the D pins rather than with D_Q, so it only helps if D
  moves only in writes, and it adds 48 latches.
- A narrower central block, or the cores stacked so that the bus runs along the columns it feeds. Each 10 um off the
  centre-to-channel distance takes about 1 uA off D_Q.
- The 16-word core's own control, 38 uA of its 86.3 uA, where the request latches and output buffers (about 9 uA) are
  the known lever (DR33).

The bank's supply row is therefore at risk on this floorplan, and the choice between these levers comes before the
bank's netlist is written.

## Run time

A bank cycle on transistors costs about 3.5 times a 16-word cycle. We measured it on a stand-in, since the bank's
netlist does not exist yet: four instances of the 16-word macro top with the extracted array, three of them idle,
each cell started from a stored word, the first 6 cycles of the pattern at ff_hot, 1.08 V and 20 ns, one thread, on
a quiet machine. It has 45,921 circuit equations against 11,784 for one macro, and its
transient took 389.5 CPU s against 109.6 s for one macro in the same conditions (690 and 682 time points), 65 s a
cycle against 18.3 s. The stand-in holds three sequencers and input latch sets more than the bank, so the bank will
be a little cheaper. The 16-word pattern runs took 23 to 35 s a cycle in the CI run of f097a22 with eight runs
sharing 8 cores, so a bank cycle would take about 80 to 125 s there, and the 19-cycle bank sequence 25 to 40 minutes
a run. Three corners of it with the bank's supply and standby runs come to
about 130 to 190 CPU minutes. The 16-word sign-off already spends 644 CPU minutes and takes about 90 minutes on this
machine, so with the bank CI would take 105 to 115 minutes, near the 120 minutes that a landing is allowed and twice
the 60 minutes that CI aims at. The bank's own netlist is measured again in the same way before any bank bench is added to the sign-off.
