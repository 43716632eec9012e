# Timestep too small in the macro runs

Pattern runs stopped with "Timestep too small", and the node that ngspice named was always inside the sequencer.
With the first netlist it was the bottom stack node (net17) of the sg13g2_and4_1 that made WR_PH:

| Run | Solver options | Stopped at |
|---|---|---|
| tt, 0.9 V, 100 ns | KLU, reltol 1e-3 | 5.80 us, the falling clock edge of cycle 58 |
| sf_cold, 0.9 V, 100 ns | KLU, reltol 1e-3 | 51 ns, the first rising edge, under reset |
| ss_cold, 1.08 V, 20 ns | KLU, reltol 5e-4 | 24.7 ns, under reset with every input of the gate low |
| fs_hot and tt, 1.08 V, 20 ns | KLU, reltol 5e-4, rshunt 1e12 | 25.7 and 25.8 ns, at the release of reset |
| ss_cold, 0.9 V, 100 ns | KLU, reltol 5e-4, rshunt 1e12 | 137 ns, after the release of reset |

The cause was the array. The benches gave the cells no stored state, so at some corners the operating point left
them at their metastable point (drawing 1.41 mA from VDDA at ff_hot and 0.9 V), and they resolved in the transient
with a time constant near 1.4 ns at ss_cold and 0.9 V. In the ss_cold 0.9 V run every wordline drifted away from
ground together in the low phase after the first access, doubling about every nanosecond. At 121.9 ns the sixteen
read wordlines stood near -18 uV and the write wordlines near +2.5 uV. KLU stopped during that drift, naming a node of
the sequencer.

Fix: every macro bench starts every cell from a stated word with `.ic` on Q and QB, as a real power-up resolves them,
and scripts/gen_stimulus.py refuses a bench sequence that names no initial words. Every run then takes KLU, the runs
below 1 V included, with `method=gear klu reltol=1e-3 rshunt=1e12` from the sign-off configuration (the choice of
reltol is in the note "reltol 1e-3 for the macro benches").

Three changes made for the first failures stay in the design. With every input of a four-high stack off, its middle
nodes float a fraction of a millivolt apart (net17 at 22.0 mV and net16 at 21.5 mV in the ss_cold run), so the
sequencer is synthesised with no gate that has three or more devices in series. Every net of the sequencer carries an
estimated wire load of 2 fF. Every run starts in reset and releases it a quarter period in, before the first rising
edge, so no clock edge arrives while the latches hold the floating node that their clear leaves. The shunt of every
node (`rshunt`) also stays. It draws 1 pA per volt, about 1.3 nA in all from the nodes on VDDA at 1.32 V, against an
array standby current of about 1 uA.

Before the cause was found, every solver option that we tried in 3-cycle runs of the twelve pattern conditions (reltol
down to 2e-4, vntol, shunts of 1e-12 to 1e-9 S, backward Euler, trapezoidal integration, a Newton limit of 100) still
stopped one or two of them, and remapping the sequencer's gates only moved the stop to another node. The sparse
solver ran every failing case, so for a while the runs below 1 V took it, at about 40 s a cycle against 18 s for KLU.
We suspected KLU's pivot order, because the sparse solver held the same wordlines at 1.1 nV, but the drift was the
cells resolving.

## Long runs and the lines along the columns

With every cell started from a stored word, the pattern runs finished, but a longer sequence still stopped. The
march bench (March C- word-wide, 160 accesses, benches/march.sp) at ss_cold, 1.08 V and 20 ns stopped with
"Timestep too small" at 442.4 ns, a step of 2.5e-21 s, in cycle 22. That is the write of word 2 after the read of
zeros from it, 2.4 ns after CLK fell, as the read precharge came back. The node named was again in the sequencer,
xdut.xseq.xn0.net4, the NAND output inside the sg13g2_and2_1 of CLK and RST_N, which is quiet at that moment. The
sparse solver had run the same kind of sequence to its end, so the stop is numerical and belongs to KLU.

We think the cause is the pivot order. KLU keeps the order of its first factorisation and only refactors with it.
The four lines along the columns (PRE_R, LAT_EN, PRE_W and WR_EN) were drawn as 66 wire sections of 1.3 to 2.0 ohm,
so the matrix held conductances of 0.5 to 0.77 S beside off devices of 1e-12 S. When PRE_R's buffer swings sixteen
precharge gates and the replica's at once, pivots chosen at the operating point lose their precision, Newton stops
converging and the step collapses. Every one of those lines has an RC under a picosecond, so the sections bought no
accuracy.

Fix: each line along the columns is one net carrying the capacitance of its whole Metal3 run (109.36 um for PRE_R
with the replica column, 102.65 um for the others). The returns to the sequencer (PRE_R_FB, LAT_FB, PRE_W_FB) stay
wire sections of 51 to 103 um from that net, so the interlock still sees their delay. The probes of the LAT_EN taps
became the one net LAT_EN.

| Netlist, march at ss_cold, 1.08 V, 20 ns | End | Time points to 442 ns | Time points in all | Bit errors | Order margin (ns) | Write clearance (ns) |
|---|---|---|---|---|---|---|
| Wire sections along the columns (817b14e) | stopped at 442.4 ns | 2,390 | | | | |
| Lines along the columns as one net (8cf58ff) | 3.24 us, every cycle | 2,529 | 20,079 | 0 of 1,280 | 0.5496 | 0.2911 |
| Every wire section merged, returns included (trial only) | 3.24 us, every cycle | 2,469 | 20,248 | 0 of 1,280 | 0.5609 | 0.2987 |

Both merged netlists ran the march to its end in about 72 minutes each, with ten runs sharing the 8 cores. The
trial that merged every section, the returns and the predecoder lines included, also ran, but it drops the far-end
probes that the interlock figures need, so it was not kept. The march at every corner and the comparison of every
sign-off figure before and after are in the datasheet's long runs and below.

Every row of the sign-off was met on the merged lines, in the clean-clone CI run of 2546231 (spec 40 of 40, goals
4 of 4). Against the run of f097a22, the read access moved by 0.6% at most (3.0677 to 3.0544 ns at ss_cold), the
supply by 0.2% (86.47 to 86.32 uA), the order margins by 4% at most, and the write port's clearance by -4.8% to +15%,
most of it up: the thinnest, pattern at ff_hot and 1.08 V, went from 0.1012 to 0.1120 ns. Those figures are
crossings of slow edges and move by a few percent with the time points, so we read no trend into them.

One case is left. The planted fault write_precharge_oversized (every write precharge device at 5.0 by 0.50 um) makes
its supply run at tt stop with "Timestep too small" at 31.4 ns, naming xbclk.net1 inside the bench's clock buffer,
where the sectioned lines had let it run and exceed 100 uA. The fault therefore gives no figure, and it stands in
signoff/pending until the stop is understood. So merging the lines removed the stop in every run of the design itself,
but KLU can still stop on a circuit with much larger switched loads.

One trial on that fault: with the fault applied and only the write precharge line put back as its 17 wire sections
(the other three lines merged), the supply run at tt ran to its end and drew 111.7 uA, so the fault was caught. The
stop therefore comes with the merged PRE_W line under forty times its gate load.

PRE_W cannot go back to sections. With the fault-free design and only PRE_W as its 17 sections (PRE_R, LAT_EN and
WR_EN merged), the 0.8 V pattern at sf_cold and 200 ns stopped with "Timestep too small" at 504.8 ns, in its third
cycle, on xdut.xseq.xn0.net4 again, where the merged netlist runs all 66 cycles (datasheet, long runs). The read at
ss_cold 1.08 V on that netlist gave 3.0544 ns, as on the merged one. So the fault and the design want opposite forms
of the same line, and the fault stays a listed miss in signoff/pending.

The mechanism is now clear from the solver's code. ngspice hands KLU a fresh pivot search only at the first Newton
iteration of the operating point and of the transient, and after a refactorisation that meets an exactly zero pivot.
Every other step refactors with the pivots of that first factorisation, and KLU returns no warning when one of them
has become small. A circuit whose state moves far from the operating point, as a heavily loaded precharge line does,
then gets an inaccurate solution, Newton stops converging, and the step collapses. The node named in the message is
only the last one that failed the convergence test, which is why it is a quiet node of the clock path in every case.
No ngspice option asks KLU for a pivot check, and the sparse solver, which does repivot, costs two to three times
the run time.
