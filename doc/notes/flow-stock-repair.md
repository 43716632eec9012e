# Stock flow rebuilding the sequencer

Given the mapped netlist (SYNTH_NETLIST_FILES) and left to its defaults, the stock flow routed the sequencer cleanly
but handed back a different circuit. Against the 38 cells of the mapped netlist, the routed one had 100 more: 51
sg13g2_buf_1 and 4 sg13g2_buf_2 on the ports (replacing the four output buffers of the synthesis), 22 sg13g2_buf_4 in
clock trees on CLK and on both latch gates, an sg13g2_inv_1 clock load and 22 sg13g2_dlygate4sd3_1 hold cells. It
also upsized the CLK and RST_N gate to sg13g2_nand2_2. The tree after each NOR latch gate delays the closing edge
that the input hold rests on, and the hold cells then repair misses that the tree made, so the flow's slack described
a netlist that the macro never simulates.

Fix: `flow/isalow_sequencer/freeze.tcl` sets every cell and net of the mapped netlist dont_touch before the
floorplan, DONT_BUFFER_PORTS is 1, and the clock tree is left out (see "Clock tree builder on a frozen netlist").
Repair can then only report. The routed netlist has the same instances with the same masters as the mapped one, and
the timing script lists any cell that a step adds, resizes or drops. The mapped netlist has 25 cells since the
address and data latches moved into the latch block.
