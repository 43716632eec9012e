# reltol 1e-3 for the macro benches

The macro benches took too long for the CI bound at reltol 5e-4. We ran each macro bench once at its worst corner at
5e-4 and at 1e-3, with every cell started from a stored word (`.ic`) and KLU. The two runs of a pair used the same
netlist. The pattern pair used the first circuit's sequencer, the rbl_leak, standby, supply and reset pairs the
sequencer of commit 0070cd6, all of them with the plain array (cells and nets, no wire load), which stood between the
estimated array and the extracted one. The read pair (and a third read run at 2e-4) used the sequencer of commit
2d43efc and the extracted array. Each run was one thread, with two to eight other ngspice runs on the
machine. The decks of that time had a maximum step of 1 ns. The macro benches now take a tenth of the period, at least
1 ns (the standby bench 10 ns), and the comparison was made before that change.

We stated these tolerances before the runs: 3% for times, 3 mV for margins, 2% for currents and no change in any bit.

| Bench | Condition | Figure | 5e-4 | 1e-3 | Change | Tolerance |
|---|---|---|---|---|---|---|
| pattern | ss_cold, 0.9 V, 100 ns | bit_errors | 0 | 0 | none | 0 |
| | | order_margin_ns | 1.6740 | 1.6784 | +0.3% | 3% |
| | | precharge_clearance_ns | 0.9955 | 0.9718 | -2.4% | 3% |
| read | ss_cold, 1.08 V, 20 ns | bit_errors | 0 | 0 | none | 0 |
| | | access_ns | 2.5895 | 2.5899 | +0.02% | 3% |
| | | order_margin_ns | 0.7118 | 0.7071 | -0.7% | 3% |
| | | precharge_clearance_ns | 0.3650 | 0.3506 | -3.9% (14 ps) | 3%, missed |
| rbl_leak | ff_hot, 1.32 V, 20 ns | sense_trip_mv | 749.85 | 749.85 | 0 | 3 mV |
| | | rbl_margin_mv | 569.18 | 569.36 | +0.18 mV | 3 mV |
| | | bit_errors | 0 | 0 | none | 0 |
| standby | ff_hot, 1.32 V | array_standby_ua | 1.0462 | 1.0462 | 0 | 2% |
| supply | tt, 1.2 V, 20 ns | supply_avg_ua | 82.997 | 82.901 | -0.12% | 2% |
| reset | tt, 1.2 V, 20 ns | reset_bit_errors | 0 | 0 | none | 0 |

The cost of each run, with the time points counted as the rows of its transient output:

| Bench | Time points at 5e-4 | at 1e-3 | CPU s at 5e-4 | at 1e-3 |
|---|---|---|---|---|
| pattern | 15,190 | 12,871 | 1,430 | 1,210 |
| read | 1,205 | 929 | 185 | 162 |
| rbl_leak | 523 | 413 | 119 | 114 |
| standby | 480 | 441 | 62 | 62 |
| supply | 1,817 | 1,382 | 242 | 211 |
| reset | 4,268 | 3,316 | 469 | 385 |

One figure moved more than we allowed: the read bench's precharge clearance, by 14 ps. A third run at reltol 2e-4
gave 2.5449 ns, 0.7118 ns and 0.3664 ns (access, order margin, clearance) in 249 s, so against that reference the
clearance is 1 ps low at 5e-4 and 16 ps low at 1e-3, while the access time is 1.8% high at both settings. So the read
bench keeps 5e-4 with an `.options` line of its own, which costs about 23 s a run, and so does the model bench's
transistor read. Every other macro bench runs at 1e-3 from the configuration. Run at ss_cold on the extracted array,
with and without that line, the read bench gave the two read rows of the table above to the last digit, so the deck's
own line takes effect. A clearance that comes
within about 50 ps of zero in a 1e-3 run should be run again at 2e-4 before it is trusted.

The spice options reach every run, so the DC benches (snm and write_margin) run at 1e-3 too. At 0.9 V at the five
locked corners, nominal and 30 samples, write_margin printed the same write margin at both settings, and wbl_low_mv
moved by 0.001 mV at most. snm printed the same 6T read SNM, and hold and read SNM within 0.09 mV.
