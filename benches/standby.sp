isalow standby bench: clock stopped low, array current from VDDA
.include macro.inc
.include ../build/stim/standby.inc
.param vdd=1.2 period_ns=20

* the maximum step stays at 1 ns whatever the period
.tran 0.1n {300e-9} 0 1n

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(clk) v(vdd) i(vdda) )
save $probes
run
wrdata standby.txt $probes
.endc
