# Timestep too small in one read path sample

The first 30-sample run of the read_path bench (a read of zero at ss_cold, 0.9 V and 100 ns) stopped in sample 26
with "Timestep too small" at 6.65 ns, naming the inner node of the kit buffer that drives the bench's precharge line.
That node is static there. The bitline was falling through the sense trip, and the buffer's inner node had been
wandering by a few microvolts around ground for a nanosecond before. The other 29 samples and both other cases ran.

The same sample, run by hand with one change at a time, stopped with the sparse solver as well, and with the sense
trip's forcing resistor and its source removed. It ran through with reltol 5e-4, with a forcing resistor of 1e12 in
place of 1e15 ohm, and with a maximum step of 0.2 ns or 1 ns in place of 0.5 ns, each giving the same margin within
0.01 mV (515.10 mV). We found no cause in the circuit, so this is the integrator's step control meeting a quiet node.

Fix: the bench takes a maximum step of 1 ns at every period, which also costs fewer time points in the long high
phase at 100 ns than 0.5 ns did. All 90 samples (ss_cold and sf_cold at 0.9 V, ff_hot at 1.32 V) then ran, and sample
1 at ss_cold gave the same margin at both steps (497.38 mV). Note that the macro benches have since moved to a tenth
of the period (at least 1 ns), while this bench keeps the 1 ns that ran every sample.
