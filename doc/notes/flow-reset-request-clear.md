# Reset test blind to the request clear

The request latches (RE_Q, WE_Q) losing their clear, resynthesised with `make`, left every output known after reset,
and the reset test counted 0. The run latch holds every phase line off after reset until CLK has been low, and the
input latches open in that low phase and load RE and WE again, so a stale request never reaches an output. The clear
is redundant at the outputs, and an output check alone cannot see it go.

Fix: the test also checks that `re_q` and `we_q` are 0 while reset is asserted in a write and in a read, and counts
a miss in `reset_failures`. With the slip it reported 2 failures. A slip that does leave outputs unknown, reset also
holding the precharge off (`PRE_B = clocked | busy | ~RST_N`), keeps the input latches shut through reset and gave
`reset_unknown_outputs = 20` (A_Q and D_Q) with 14 failures. Both figures come from the netlist of that time, which
still held the address and data latches. The test now models those latches behind the three latch gate outputs and
counts their bits with the outputs.
