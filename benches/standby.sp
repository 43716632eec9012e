isalow standby bench: clock stopped low, array current from VDDA and periphery current from VDD
.include macro.inc
.include ../build/stim/standby.inc
.param vdd=1.2 period_ns=20

* 10 ns maximum step, because the clock stops after two cycles and the current is then steady
.tran 0.1n {300e-9} 0 10n

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(clk) v(vdd) i(vdda) i(vdd) )
save $probes
run
wrdata standby.txt $probes
.endc
