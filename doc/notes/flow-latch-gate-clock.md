# Latch closing timed through PRE_B

The first timing of the routed sequencer gave a hold slack of -0.40 ns at every input latch at the slow corner. With
the clock propagated, OpenSTA reaches the latch gate NOR(CLK, PRE_B) through both pins, and PRE_B is CLK delayed by
three gates and a buffer. For hold it takes the later arrival, so the latch closed 0.56 ns after CLK in the report.
In the circuit the NOR output falls as soon as CLK rises, and PRE_B rises later onto an output that is already low.

Fix: the SDC stops CLK as a clock at the shut pin of each of the three latch gates (`set_sense -type clock
-stop_propagation`), which is PRE_B on the address gate and the shared shut term on the two data gates. It finds the
gates from the fanin of the three latch gate ports and stops unless it finds exactly three shut pins. The closing edge
is then CLK through the routed wire and one NOR, 0.175 ns at the slow corner in the first timing with the fix. The
clock sense is set only in the final OpenSTA runs of scripts/flow_sequencer.sh, because inside the flow it crashed
OpenROAD (see "OpenROAD crash after the tree builder step").

A second, smaller miss came from the input's minimum delay. With the fast corner's sg13g2_dfrbp_1 clock to Q (0.119
ns) held against the slow corner's latch gate, hold was -0.02 ns. A flip-flop on the same die is at the same corner,
so the timing script reads the figure from each corner's Liberty (0.270 ns slow, 0.119 ns fast) and the SDC takes the
fast one when the flow loads both corners at once.
