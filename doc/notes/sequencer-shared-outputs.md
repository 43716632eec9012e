# RD_PH and LAT_EN merged into one net

RD_PH and LAT_EN are the same function of CLK, RST_N, the read precharge's return, RUN and the requests, so synthesis
drove both ports from one net and the netlist writer could not give them separate ports.

Fix: each of the five outputs to the line drivers (PRE_R_B, PRE_W_B, RD_PH, WR_PH and LAT_EN) gets its own
sg13g2_buf_2. The three latch gate ports take no buffer, because their delay from CLK is the inputs' hold time.
