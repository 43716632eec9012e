# The |Vtp| sweep solved the whole macro 1,201 times

The clearance figures take |Vtp| of each precharge size from a DC sweep of a spare kit PMOS in the same ngspice run
as the transient. A DC sweep solves every node of the deck at every point, so the first sweep, from 0 to VDD in 1 mV
steps, cost 55 s of a 190 s read run at ss_cold (a copy of that run with its transient removed took 55.4 s). Over the
27 pattern, read and reset_pulse runs of a sign-off run that is about 25 CPU minutes.

Fix: the sweep covers 0.1 to 0.8 V in 5 mV steps, 141 points, where |Vtp| lies at every corner and supply (257 to
527 mV from ff_hot at 1.32 V to ss_cold at 0.9 V), and the threshold is interpolated between points. The read run at
ss_cold gave |Vtp| of 516.39 mV (read precharge) against 516.45 mV from the 1 mV sweep.
