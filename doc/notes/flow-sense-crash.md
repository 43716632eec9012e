# OpenROAD crash after the tree builder step

Run through sign-off, the flow stopped in its clock tree step with a segmentation fault inside OpenROAD's SDC writer
(`sta::WriteSdc::writeClockSenses`). The same script had passed by hand just before, so the crash comes and goes.

Cause: the SDC stops CLK as a clock at the latch gates' shut pins with `set_sense -stop_propagation`. The flow
deletes the clock while the tree builder runs (the netlist is frozen, so there is no tree) and reads the SDC back
after it. The old clock sense still points at the deleted clock, and writing `4_cts.sdc` follows that pointer.

Fix: the clock sense is set only in the final OpenSTA runs of `scripts/flow_sequencer.sh`, which set
`ISALOW_FLOP_CLOCK_TO_Q_NS`. The flow repairs nothing in the frozen netlist, so its own timing never needed it. Three
runs in a row then gave the same figures as before.
