# Reset in an access broke the interlock

A 2 ns RST_N pulse in the high phase of a write cleared the address and data latches while the write wordline was
still open, and the precharge came on 241 ps (ff_hot, 1.32 V, 20 ns) and 565 ps (fs_hot, 0.9 V, 100 ns) before that
wordline fell below 10% of VDD. Reset acted on PRE_B and on every input latch at once, so it bypassed the wait for
BUSY_FB that the falling clock obeys.

Fix: reset ends an access the way the falling clock does. RST_N enters every phase line and LAT_EN beside CLK, so they
fall at once, and each precharge line waits for its own port's replica:

    PRE_R_B = (CLK and RST_N and RE_Q and not WE_Q) or RWL_FB or LAT_FB
    PRE_W_B = (CLK and RST_N and WE_Q) or WWL_FB

Reset clears only the request latches (RE_Q, WE_Q), and the address and data latches have no clear. A precharge line
formed from the request alone would therefore come on under the open wordline, which is why each line is held by its
replica. The input latches stay shut while PRE_B = (CLK and RST_N) or BUSY is high, so they too wait for every
replica.

The first version of the fix had one precharge line, PRE_B = (RST_N and CLK) or BUSY_FB. In the reset pulse bench at
tt 1.08 V (plain array with no wire load, one latch gate) the interrupted write wordline crossed VDD/2 0.71 ns after
RST_N fell, and the precharge gate 0.45 ns after that. The same bench at ff_hot 1.08 V gave a precharge clearance of
-0.364 ns and an order margin of -0.483 ns on the earlier netlist, and 0.248 ns and 0.447 ns with the fix, no other
word changed, and the second highest wordline peaked at 5.3% of VDD (both runs with the plain array and no wire load).
In the clean-clone CI run of commit de14c15, on the extracted array, the least clearance of the ten reset pulse runs
was 0.161 ns (ff_hot 1.08 V), and no other word changed and no extra wordline opened in any of them.

With a precharge line for each port, the sign-off run of f40626e gave a least clearance of 0.11 ns at ff_hot 1.08 V
in the reset pulse runs (0.16 ns at 0.9 V), and no other word changed and no extra wordline opened at any corner.
