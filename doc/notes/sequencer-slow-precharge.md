# Slow precharge release from the latch gates

With the 22 input latch gates on the raw PRE_B gate output, PRE_B rose in 941 ps and was 0.86 ns late from CLK at tt,
which alone is the whole 0.9 ns share of the sequencer at ss_cold.

Fix: PRE_B leaves through its own buffer, and the latches take a second buffer (latch_gate) driven by the same gate.
CLK to PRE_B was then 237 ps at tt, with a nor4 and nor2b pair for the interlock. That pair has since become two
nor2 gates into an a21oi (see the note on timestep failures).

The latch_gate buffer has since gone. The latches close on CLK through two sg13g2_nor2_2 gates of CLK and PRE_B
(input-hold.md), which load the PRE_B gate output with two inputs in place of one buffer.
