# Sequencer latches lost their asynchronous clear

Yosys's built-in SystemVerilog frontend (read_slang) turned every `if (!RST_N) ... else if (en)` latch into a plain
latch with the clear folded into its enable. A reset released in a high phase then races the enable.

Fix: the synthesis script reads the RTL with `read_verilog -sv`, which keeps the clear. The latches with a clear are
now the two request latches (sg13g2_dlhrq_1 with RESET_B on RST_N) and the run latch (sg13g2_dllrq_1, see "The run
latch lost its clear"). The address and data latches have no clear, because reset must leave them alone under a
closing wordline (see "Reset in an access broke the interlock"), and they sit in the hand-written latch block.
