# Macro transient four times too slow

The first macro runs used `method=gear reltol=1e-4` with ngspice's default sparse solver. Three cycles of the read
bench at tt took 256 s of analysis for 646 time points, about 0.4 s a point and 215 points a cycle, which put a
64-cycle pattern run past an hour.

Both factors were too large. The sign-off configuration's spice options now take the KLU solver, which needed 0.17 s a
point on the same deck, and reltol 1e-3, which gave 93 points a cycle in place of 215. The read bench and the model
bench's transistor read keep 5e-4 with an `.options` line of their own (see "reltol 1e-3 for the macro benches"). KLU
runs at every supply only because every cell starts from a stored word (see "Timestep too small in the macro runs").

Every macro bench has a limit of 45 minutes. With KLU a whole pattern run at ss_cold, 0.9 V and 100 ns took 1,430 s of
CPU at reltol 5e-4 and 1,210 s at 1e-3 (the pattern pair of the reltol comparison). While the runs below 1 V still
took the sparse solver, they needed 47 to 80 minutes with eight runs at a time (ff_hot at 0.9 V the longest, 4,431 and
4,782 s in two whole runs), and the pattern bench's limit was raised to 110 minutes until KLU came back. The datasheet's
table of run times gives each bench's time in a whole sign-off run.

The macro benches give `.tran` a maximum step of a tenth of the period, at least 1 ns, because nothing moves between
the edges, and the standby bench takes 10 ns, because its clock stops after two cycles. Without a maximum step ngspice
limits the step to the print step. Note that the step matters less than the edges. An earlier 10-cycle sparse run at
tt and 0.9 V took 425 s with a maximum step of 5 ns against 490 s with 1 ns, only 13% less.
