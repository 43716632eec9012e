isalow read-bitline bench: a held one against fifteen leaking cells
.include macro.inc
.include ../build/stim/rbl_leak.inc
.param vdd=1.2 period_ns=20

* a spare read column swept for the sense trip
VTRIP RBL_TRIP 0 {vdd}
XTRIP RBL_TRIP VDD 0 SNS_OUT VDD VDDA 0 isalow_read_column
XCTRIP SNS_OUT 0 cparasitic c=10f
.dc VTRIP 0 {vdd} 1m

* maximum step a tenth of the period, at least 1 ns
* Between the edges nothing moves, so a long period costs no more time points than a short one.
.tran 0.1n {stop_periods*period_ns*1e-9} 0 {max(1, period_ns/10)*1e-9}

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6)
+ v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14)
+ v(xdut.rbl15) v(xdut.lat_en) )
set sweep = ( v(xtrip.sns) )
save $probes $sweep
run
wrdata rbl_leak.txt $probes
setplot dc1
wrdata rbl_trip.txt $sweep
.endc
