# Clock tree builder on a frozen netlist

With every cell and net of the mapped netlist set dont_touch, the flow stopped in CTS with ODB-0370 (disconnect term
GATE_N of dont_touch instance `_39_`, the run latch). Freezing only the clock net gave ODB-0372 instead. TritonCTS
rewires every clock net that it finds, even one of four pins that needs no buffer, and `-clk_nets` narrows the nets
but still builds on CLK. Released for CTS, CLK got ten buffers (a root, two branches and three delay buffers to
balance the run latch against the gates). That is clock latency that the macro does not have, and the flow's final
report counted 27 hold violations (with an SDC from before the fix in "Latch closing timed through PRE_B").

Fix: `flow/isalow_sequencer/cts_skip.tcl` deletes the clock before the tree builder runs, which then finds no clock
net (CTS-0082, a warning), and `cts_restore.tcl` reads the whole SDC back right after it. Timing is taken later with
the clock propagated through the routed CLK net, so the wire from the pin to the gates is still counted. In the
current netlist CLK reaches five pins (the gate of CLK and RST_N, the run latch and the three latch gates).
