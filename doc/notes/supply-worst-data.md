# Supply current on the worst data

The supply bench measured only the checkerboard, 95.3 uA against the specification's 100 uA at tt, 1.2 V and 50 MHz.
Reads of words of zeros between writes that flip every cell and every data bit drew 108.0 uA on the same macro (the
supply bench's zeros pattern, run on f6b424e with a 0.352 ohm rail added to each block group so that its current
could be read).
Two causes added up. The transparent sense latches opened with RD_PH while the read bitlines were still precharged, so
in every read of a zero after a zero each Q went to one and back. And the periphery's wires were estimated for a
3.4 um column and a 36 um array side, while the drawn array is 6.71 um a column and 112.4 by 41.6 um.

## Energy split before the repair

Supply bench, tt, 1.2 V, 50 MHz, extracted array, charge a cycle through each block group's rail (1 uA is 20 fC a
cycle). The periphery still carried the old wire estimates here. Attempts 1 to 3 below were also measured through
such rails. The rails then went (see "Supply rails stopped ngspice"), and the final figures come from a source for
each group.

| Block group | Checkerboard (uA) | Zeros (uA) |
|---|---|---|
| Sequencer and line drivers | 55.0 | 56.0 |
| Predecode and row drivers | 10.8 | 12.0 |
| Write columns | 16.0 | 16.1 |
| Read columns | 11.4 | 21.4 |
| Array | 2.4 | 2.5 |
| Total | 95.6 | 108.0 |

The read columns' extra 10 uA on the zeros is the Q glitch (about 28 fJ a column a read) and the sixteen bitlines that
fall in every read, and more than half of the whole goes to the sequencer and its line drivers.

## Attempts

Each attempt was measured with the supply bench at tt, 1.2 V and 50 MHz, with the periphery's wires at the drawn
lengths (wire sections with the extracted capacitance per micrometre).

1. The three levers of the plan: the latch enable timed from a replica read column, the sixteen data latches open only
   in cycles that request a write, and separate read and write precharge lines, each held by its own port's replica.
   Zeros 100.56 uA, checkerboard 95.20 uA. The read columns fell by 6.7 uA, but the sequencer group fell by only
   4 uA, and the wires at their drawn lengths added about 5 uA (the predecode lines alone 3.2 uA).
2. The write enable gates (32 of 2.0 um on WR_PH), halved by one enable device shared by both data devices of a
   column, since only one data device conducts at a time. Zeros 100.20 uA. The shared tail node charges through the
   data device from the precharged bitline before every write, which gives back most of the 1.3 uA that the lighter
   WR_EN line saves, so the column keeps its two stacks.
3. A per-cell split of the sequencer (a rail on each of its 45 cells, the same run) put 771 fC a cycle in its cells on
   the zeros: each kit data latch (sg13g2_dlhq_1, devices up to 1.12 um and two internal clock inverters) took about
   33 fC a write, each address and request latch about 30 fC a cycle, and the latch gates 35 to 43 fC. A standalone
   run of one kit latch and one small latch of our own (0.15 to 0.60 um, one local gate inverter), each driving
   13 fF, gave 161.7 fC and 35.6 fC over eight gate pulses and four data edges. The four address latches and sixteen
   data latches therefore moved out of the synthesised sequencer into a hand-written latch block beside it, opened
   by the sequencer's three latch gates as before.
   Zeros 86.47 uA, checkerboard 81.68 uA, the same through the rails as from a source for each group.

## After the repair

`signoff run signoff/isalow.toml` on f40626e, supply bench at tt, 1.2 V and 50 MHz, extracted array, each group from
sources of its own. The read access at ss_cold and 1.08 V went from 2.64 ns to 3.07 ns, most of it the
replica-timed latch enable (see "Latch enable from the replica column came late").

| Block group | Checkerboard (uA) | Zeros (uA) |
|---|---|---|
| Sequencer, input latches and line drivers | 37.7 | 38.1 |
| Predecode and row drivers | 13.4 | 15.0 |
| Write columns | 15.7 | 15.8 |
| Read columns and replica column | 12.3 | 15.0 |
| Array | 2.5 | 2.5 |
| Total | 81.7 | 86.5 |

The worst data now keeps 13.5% of margin on the specification's 100 uA, inside the project's own row at 90 uA. The
next levers are the sequencer's request latches and output buffers (about 9 uA together) and the replica rows, which
double the wordline energy of every access.
