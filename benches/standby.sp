isalow standby bench: clock stopped low, array current from VDDA
.include macro.inc
.include ../build/stim/standby.inc
.param vdd=1.2 period_ns=20

* 10 ns maximum step, because the clock stops after two cycles and the current is then steady
.tran 0.1n {300e-9} 0 10n
.save v(clk) v(vdd) i(vdda) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
wrdata standby.txt v(clk) v(vdd) i(vdda) i(vdd)
.endc
