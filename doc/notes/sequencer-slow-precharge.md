# Slow precharge release from the latch gates

With the 22 input latch gates on the raw PRE_B gate output, PRE_B rose in 941 ps and was 0.86 ns late from CLK at tt,
which alone is the whole 0.9 ns share of the sequencer at ss_cold.

Fix: no latch hangs on a precharge line. Each port's precharge line (PRE_R_B, PRE_W_B) leaves the sequencer through
an sg13g2_buf_2 of its own, and the internal PRE_B that shuts the input latches loads only one input of the address
latch gate and the data gates' sg13g2_nand2b_1. The latches close on their own NOR gates of CLK (see "Inputs taken
after the clock edge"). The first fix, a second buffer from the same gate into the latches, gave 237 ps from CLK to
PRE_B at tt and went when the latches moved to the NOR gates.
