# Macro transient four times too slow

The first macro runs used `method=gear reltol=1e-4` with ngspice's default sparse solver. Three cycles of the read
bench at tt took 256 s of analysis for 646 time points, about 0.4 s a point and 215 points a cycle, which puts a
64-cycle pattern run past an hour.

Fix: the KLU solver (0.17 s a point on the same deck) and a looser reltol (93 points a cycle at 1e-3 instead of 215).
Both are set once in the sign-off configuration's spice options. The reltol later settled at 5e-4 and the runs below
1 V went back to the sparse solver, because of solver failures (see the note on timestep failures).

A whole `signoff run` then stopped the pattern runs below 1 V at the bench's limit of 45 minutes: with the sparse
solver and eight runs at a time they take 47 to 80 minutes (ff_hot at 0.9 V the longest, 4,431 and 4,782 s in two
whole runs). Fix: the pattern bench's limit is 110 minutes, and the README's table of run times gives each bench's
time in a whole run.

With every cell started from a stored word, the runs below 1 V take KLU again (see the note on timestep failures). A
whole pattern run at ss_cold, 0.9 V and 100 ns then took 1,430 s of CPU at reltol 5e-4 and 1,210 s at 1e-3, so the
pattern bench's limit is back at 45 minutes, and reltol is 1e-3 (doc/notes/reltol.md).
