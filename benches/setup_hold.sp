isalow setup and hold bench: requests held in windows around the rising CLK edges
.include macro.inc
.include ../build/stim/setup_hold.inc
.param vdd=1.2 period_ns=20 setup_ns=0.3 hold_ns=0.3 we_setup_ns=1

* kit flip-flop on CLK for its clock-to-output, its Q loaded by the input latch that each macro pin drives
VFLOP_D FLOP_D_SRC 0 PULSE(0 {vdd} {0.25*period_ns*1e-9} 1e-10 1e-10 {period_ns*1e-9} {2*period_ns*1e-9})
XBFLOP_D FLOP_D FLOP_D_SRC VBENCH 0 sg13g2_buf_1
XFLOP FLOP_Q FLOP_QN CLK FLOP_D RST_N VBENCH 0 sg13g2_dfrbp_1
XFLOP_LOAD FLOP_LOAD FLOP_Q 0 VDD 0 sg13g2_dlhq_1

* maximum step a tenth of the period, at least 1 ns
* Between the edges nothing moves, so a long period costs no more time points than a short one.
.tran 0.1n {stop_periods*period_ns*1e-9} 0 {max(1, period_ns/10)*1e-9}

* the stimulus names every cell's storage nodes in $storage
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(clk) v(vdd) v(flop_q) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(re) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(xdut.address_gate) v(xdut.data_gate_low)
+ v(xdut.data_gate_high) )
save $probes
run
wrdata setup_hold.txt $probes
wrdata setup_hold_cells.txt $storage
.endc
