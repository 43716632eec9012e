# Sequencer latches lost their asynchronous clear

Yosys's built-in SystemVerilog frontend (read_slang) turned every `if (!RST_N) ... else if (en)` latch into a plain
latch with the clear folded into its enable. A reset released in a high phase then races the enable.

Fix: the synthesis script reads the RTL with `read_verilog -sv`, which keeps the clear, so every request, address and
data latch maps to sg13g2_dllrq_1 with RESET_B on RST_N.

The address and data latches have since lost their clear and, with the request latches, open on the latch gates of
the input hold fix (input-hold.md), so they map to sg13g2_dlhq_1 and sg13g2_dlhrq_1.
