isalow reset pulse bench: RST_N pulsed in the high phase of a write and in a low phase
.include macro.inc
.include ../build/stim/reset_pulse.inc
.param vdd=1.2 period_ns=20

.include spares.inc

* maximum step a tenth of the period, at least 1 ns
* Between the edges nothing moves, so a long period costs no more time points than a short one.
.tran 0.1n {stop_periods*period_ns*1e-9} 0 {max(1, period_ns/10)*1e-9}

* the stimulus names every cell's storage nodes in $storage
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(clk) v(vdd) v(rst_n) v(xdut.pre_r) v(xdut.pre_r_fb) v(xdut.pre_w) v(xdut.pre_w_fb) v(xdut.a_q0)
+ v(xdut.a_q1) v(xdut.a_q2) v(xdut.a_q3) v(xdut.d_q0) v(xdut.d_q1) v(xdut.d_q2) v(xdut.d_q3) v(xdut.d_q4)
+ v(xdut.d_q5) v(xdut.d_q6) v(xdut.d_q7) v(xdut.d_q8) v(xdut.d_q9) v(xdut.d_q10) v(xdut.d_q11) v(xdut.d_q12)
+ v(xdut.d_q13) v(xdut.d_q14) v(xdut.d_q15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4)
+ v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12)
+ v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4)
+ v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12)
+ v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15) )
set sweep = ( i(vspare_read) i(vspare_write) )
save $probes $sweep
run
wrdata reset_pulse.txt $probes
wrdata reset_pulse_cells.txt $storage
setplot dc1
wrdata precharge_vtp.txt $sweep
.endc
