isalow hold bench: inputs from kit flip-flops clocked by the macro's own CLK
.include macro.inc
.include ../build/stim/hold.inc
.param vdd=1.2 period_ns=20

* maximum step a tenth of the period, at least 1 ns
* Between the edges nothing moves, so a long period costs no more time points than a short one.
.tran 0.1n {stop_periods*period_ns*1e-9} 0 {max(1, period_ns/10)*1e-9}

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15) v(re) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
+ v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(xdut.address_gate) v(xdut.data_gate_low)
+ v(xdut.data_gate_high) )
save $probes
run
wrdata hold.txt $probes
.endc
