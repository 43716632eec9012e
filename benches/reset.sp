isalow reset bench: reset released in high phases with a write requested
.include macro.inc
.include ../build/stim/reset.inc
.param vdd=1.2 period_ns=20

* maximum step a tenth of the period, at least 1 ns
* Between the edges nothing moves, so a long period costs no more time points than a short one.
.tran 0.1n {stop_periods*period_ns*1e-9} 0 {max(1, period_ns/10)*1e-9}

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6)
+ v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14)
+ v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6)
+ v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14)
+ v(xdut.wwl15) )
save $probes
run
wrdata reset.txt $probes
.endc
