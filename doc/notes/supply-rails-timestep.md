# Supply rails stopped ngspice

To split the supply current by block group, the macro top first gave each group a rail of its own, a 0.352 ohm
resistor from VDD or VDDA (5 um of Metal3 over 20 um), and the supply bench read the current through each. The supply
runs at tt passed, but the pattern run at ss_cold, 0.9 V and 100 ns stopped at 5.15 us with "Timestep too small" on
the sequencer's rail node (xdut.vdd_seq), and so did both supply runs with the write precharge slip planted, at 32 ns
and 231 ns. Four sg13g2_decap_8 cells on that rail (about 90 fF) moved the stop to 151 ns, and with that rail removed
the run stopped on the row drivers' rail instead (xdut.vdd_row, 71 ns). A rail node has little capacitance of its own
and carries every current spike of its group through a fraction of an ohm, which the solver could not step through
when the spikes were large.

Fix: the macro top has no rails, and every block connects to VDD and VDDA as before. The supply bench alone powers each
group from a VDD and a VDDA source of its own: scripts/split_supplies.py writes a copy of the top (build/stim,
`make all`) in which only the supply connections of each instance are renamed by its group, and the bench's figure is
the sum of the ten sources.
