# CI's CPU time and the maximum step

The whole sign-off run of f40626e spent about 346 CPU minutes in its run folders before the planted faults, and the
pattern runs alone took 71% of it. A pattern run at 0.9 V and 100 ns took a quarter longer than one at 1.08 V and
20 ns, although both run the same 66 accesses, because the decks held the maximum step at 1 ns whatever the period.
Between the edges of a 100 ns cycle nothing moves, yet the solver had to take a point at least every nanosecond.

Fix: the macro benches take a maximum step of a tenth of the period, at least 1 ns (2 ns at 20 ns, 10 ns at 100 ns,
20 ns at 200 ns), and the standby bench, whose clock stops after two cycles, takes 10 ns. We looked at four other
levers and kept none of them, because each either moved a figure past its tolerance or stopped a run.

## Trials on a short sequence

Each trial ran the first 16 of the pattern's 66 cycles at ss_cold, one thread, with the netlist of 5d67da0 and the
extracted array. The tolerances are those of the reltol comparison: 3% for times, 3 mV for margins, 2% for currents
and no change in any bit. Eight to eleven runs shared the machine's eight cores, so the CPU seconds are rough, while
the time points are exact.

| Condition | Change | Time points | CPU s | Order margin (ns) | Clearance (ns) |
|---|---|---|---|---|---|
| 0.9 V, 100 ns | none (1 ns step) | 2,920 | 567 | 1.1418 | 0.6612 |
| | 5 ns step | 1,892 | 476 | 1.1417 | 0.6612 |
| | 10 ns step | 1,802 | 474 | 1.1417 | 0.6612 |
| | vntol 1e-5, abstol 1e-10 | 2,919 | 551 | 1.1418 | 0.6611 |
| | trapezoidal, 10 ns step | stopped | | | |
| 1.08 V, 20 ns | none (1 ns step) | 1,785 | 466 | 0.5729 | 0.3069 |
| | 2 ns step | 1,685 | 467 | 0.5729 | 0.3056 |
| | trtol 14 | 1,369 | 400 | 0.5460 | 0.2597 |
| | reltol 2e-3 | 1,369 | 410 | 0.5459 | 0.2596 |
| | trtol 30 | stopped | | | |
| | trapezoidal | 1,288 | 399 | 0.6743 | 0.3657 |
| | wire sections merged | 1,918 | 491 | 0.5483 | 0.2981 |

- Looser truncation (trtol 14, or reltol 2e-3, which gave the same points) took 23% of the points off but moved the
  write port's clearance by 15%, far past 3%.
- Trapezoidal integration took 28% of the points off and moved both interlock figures by about 18% the other way.
  At 0.9 V it stopped with "Timestep too small" at 1,550.75 ns, and trtol 30 stopped at 31.19 ns, both on
  xdut.xseq.xn0.net4, the inner node of the sg13g2_and2_1 of CLK and RST_N. A 160-access march at ss_cold and
  1.08 V stops at the same node with the options that sign-off uses, so these options wait for that cause.
- vntol and abstol ten times looser changed neither the points nor a figure, so with nothing to gain we did not run
  the standby and held-one benches with them.
- A netlist with each line's wire sections merged into one net carrying their capacitance (written for this trial
  only) took more points, not fewer, and moved the margins by 3 to 4% because each far-end return becomes the driven
  net itself. So the wire loads' nodes cost nothing that shows.

The per-point cost is set by device evaluation, about 28 ms a Newton iteration (measured on a one-cycle copy of the
0.9 V deck), with 2,048 of the devices in the array. The time therefore goes into the edges, about 110 points a cycle
at either period once the step is free, and the step between edges was the only lever that kept every figure.

## Comparison of whole runs

Each macro bench ran once at its worst corner before (5d67da0, in an unchanged tree) and after (6c9129d), one thread
each, with 8 to 11 runs on the machine. Every figure is the same to its printed digit except those shown.

| Bench | Condition | Figure | Before | After | Time points | CPU s |
|---|---|---|---|---|---|---|
| read | ss_cold, 1.08 V, 20 ns | access_ns | 3.0676 | 3.0677 | 1,181 to 1,145 | 323 to 312 |
| rbl_leak | ff_hot, 1.32 V, 20 ns | rbl_margin_mv | 569.61 | 569.61 | 403 to 382 | 255 to 224 |
| standby | ff_hot, 1.32 V | array_standby_ua | 1.0503 | 1.0503 | 408 to 160 | 253 to 173 |
| hold | ff_hot, 1.32 V, 20 ns | hold_margin_ns | 0.0825 | 0.0825 | 1,018 to 967 | 526 to 485 |
| reset_pulse | ff_hot, 0.9 V, 100 ns | order_margin_ns | 0.4249 | 0.4247 | 1,027 to 579 | 172 to 149 |
| | | second_wordline_peak | 0.0304 | 0.0303 | | |
| supply | tt, 1.2 V, 20 ns | supply_avg_ua | 86.466 | 86.471 | 2,655 to 2,542 | 665 to 655 |
| reset | tt, 1.2 V, 20 ns | reset_bit_errors | 0 | 0 | 3,140 after, not counted before | 747 to 809 |

The pattern runs at ss_cold, 0.9 V and 100 ns and at tt, 0.8 V and 200 ns did not finish within the bench's
45 minutes before the change with 10 to 11 runs on the machine (2,170 and 2,154 CPU s when they were stopped). After
it they finished in 1,972 and 1,742 CPU s with 8,362 and 7,909 points, no bit error, an order margin of 1.1417 and
0.9837 ns and a write port clearance of 0.6547 and 0.5326 ns. The 16-cycle trials above are their comparison. The
figures of every corner in the sign-off run are in the datasheet and the README's results.

## The whole sign-off run

The clean-clone CI run of f097a22 spent 644 CPU minutes in its run folders, 375 of them in the twelve pattern runs
and 86 in the model bench, and took 5,396 s. Benches whose work did not change ran 1.6 to 1.9 times as long as in the
run of f40626e, so the machine, not the design, sets most of that. Scaled by about 1.8, the pattern runs cost about
15% less than before, while the model bench's fit at five supplies costs about 50% more and the read path bench adds
5 CPU minutes, so the total is about where it was. The cut of a quarter is not reached. What is left to try is the
cause of the stop on the inner node of the and2 gate, which would let trapezoidal integration and a looser truncation
be judged on their accuracy alone, and fewer block runs in the model bench.

## After the lines along the columns became one net

Merging the 66 column-line sections (doc/notes/timestep-too-small.md) took points away from nothing: the read bench
at ss_cold, 1.08 V took 1,186 time points against 1,145 before, and the march took 2,529 points to 442 ns where the
old netlist had taken 2,390 before it stopped. With the stop gone, a higher order of the gear method was tried on that
read run, `.options maxord=3` and `maxord=4` beside the sign-off's options. Both runs took the same 1,186 points and
printed the same figures to the last digit as the plain run, so ngspice's gear stayed at its second order and the
option buys nothing. Trapezoidal integration and looser truncation stay out for the reasons above: they moved the
interlock figures by 15 to 18%, which is a matter of accuracy and not of the stop.

## Where a run's time goes

To see what is left to cut, the first 6 of the pattern's 66 cycles at ff_hot, 1.08 V and 20 ns ran on a quiet
machine with `rusage all` after the run (one thread, the sign-off's options, on the trial netlist with PRE_W as its
17 sections, which differs from the landed one by 16 nodes). It took 143 CPU s:

| Part | Figure |
|---|---|
| Circuit equations | 11,784 (73,131 non-zeros, 25,623 fill-ins) |
| Operating point | 684 Newton iterations, about 24 s, with gmin stepping after a singular matrix at a read-stack node |
| Transient | 682 time points (582 accepted, 100 rejected), 3,118 Newton iterations, 109.6 s |
| Device load in the transient | 93.2 s of the 109.6 s, 30 ms an iteration |
| KLU factor and solve in the transient | 13.2 s |

So 85% of the transient is the evaluation of the PSP devices, and the matrix work is a tenth of it. ngspice has no
device bypass for models loaded through OSDI, so every one of the 2,048 array devices and the periphery's is
evaluated at every Newton iteration, whether its row moves or not, and any device whose voltages were limited calls
for one more iteration. The time is set by the number of time points and the 4.6 iterations each, and the only
lever that kept every figure, the maximum step between edges, is already taken. The operating point costs about 24 s
a run, about 20 CPU minutes over the 48 macro runs of a sign-off, which is 3% of it.
