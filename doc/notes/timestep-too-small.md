# Timestep too small in the macro runs

Pattern runs stopped with "Timestep too small", always inside the sequencer. With the first netlist the node was the
bottom stack node (net17) of the sg13g2_and4_1 that made WR_PH:

| Run | Solver options | Stopped at |
|---|---|---|
| tt, 0.9 V, 100 ns | KLU, reltol 1e-3 | 5.80 us, the falling clock edge of cycle 58 |
| sf_cold, 0.9 V, 100 ns | KLU, reltol 1e-3 | 51 ns, the first rising edge, under reset |
| ss_cold, 1.08 V, 20 ns | KLU, reltol 5e-4 | 24.7 ns, under reset with every input of the gate low |
| fs_hot and tt, 1.08 V, 20 ns | KLU, reltol 5e-4, rshunt 1e12 | 25.7 and 25.8 ns, at the release of reset |
| ss_cold, 0.9 V, 100 ns | KLU, reltol 5e-4, rshunt 1e12 | 137 ns, after the release of reset |

With every input of a four-high stack off, its middle nodes float a fraction of a millivolt apart (net17 at 22.0 mV
and net16 at 21.5 mV in the ss_cold run). We took three steps, and kept each:

- The sequencer is synthesised with no gate that has three or more devices in series (no and3, and4, nand3, nand4,
  or3, or4, nor3, nor4, a221oi or mux4).
- Every net of the sequencer carries an estimated wire load of 2 fF, as the other blocks do.
- Every run starts in reset and releases it a quarter period in, before the first rising edge, so no clock edge
  arrives while the 23 request and data latches hold the floating node that their clear leaves.

The failures then moved to the output of the reset inverter (n0), which drives the B1 input of the a21oi that makes
PRE_B. In the low phase both A inputs of that gate are high, so the node between its PMOS devices floats (0.43 V,
falling slowly) and couples into n0, which the inverter holds within a few microvolts of ground. In 3-cycle runs of
all twelve pattern conditions, each set of options that we tried with KLU still stopped in one or two of them (ss_cold
at 0.9 V most often): reltol 5e-4 or 2e-4, vntol 1e-5 or 5e-5, a shunt of 1e-12 or 1e-11 S on every node (`rshunt`),
backward Euler, trapezoidal integration, and a Newton limit of 100 iterations. The kit's own start-up file warns that
KLU does not yet work for every simulation. The sparse solver ran every case that had failed, but it takes about
40 s a cycle against about 18 s for KLU.

Fix: reltol=5e-4 and rshunt=1e12 in the sign-off configuration's spice options, with KLU and gear. The pattern deck
switches to the sparse solver when its supply is below 1 V, where the failures concentrated, and keeps KLU for the
1.08 V and 1.2 V runs, which ran through in the 3-cycle screen with these options.

The shunt draws 1 pA per volt from a node, about 1.3 nA in all from the nodes on VDDA at 1.32 V, against an array
standby current of about 1 uA.

A later look at the ss_cold 0.9 V failure (the same deck cut to three cycles, run by hand with the solver as the only
change) found the cause in the linear solver, not in the gate. In the low phase after the first access every wordline
drifted away from ground together, doubling about every nanosecond: at 121.9 ns the sixteen read wordlines stood near
-18 uV and the write wordlines near +2.5 uV under KLU, where the sparse solver held them at 1.1 nV. KLU refactors each
Newton step with the pivot order of its first factorisation and does not check the pivots again, so once the devices
have switched, the conductances of the 1.5 ohm wire pieces and of the off transistors (1e-12 S and less at -40 C) make
that order lose precision, and the error ends on the node that ngspice names. A new gate mapping (no a21oi or inverter
on reset) moved the failure to another node at 122.9 ns; gmin 1e-10, abstol 1e-10 and a shunt of 1e-10 S did not
help, and a shunt of 1e-9 S ran through three cycles with the same drift (-4 uV). The runs below 1 V therefore keep
the sparse solver. A maximum step of 5 ns in place of 1 ns cut a 10-cycle sparse run at tt, 0.9 V by 13% only (490 s to
425 s), so the maximum step stays at 1 ns and the time goes into the switching edges.

The drift was the array, not the solver. The benches gave the cells no stored state, so at some corners the
operating point left them at their metastable point (drawing 1.41 mA from VDDA at ff_hot and 0.9 V), and they
resolved in the transient with a time constant near 1.4 ns at ss_cold and 0.9 V. That resolution is the drift
described above. Every macro bench now starts every cell from a stated word with `.ic` on Q and QB, as a real
power-up resolves them (scripts/gen_stimulus.py refuses a bench sequence without one), and every run takes KLU,
the runs below 1 V included. The sparse switch in the pattern deck is gone.
