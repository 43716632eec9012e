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
