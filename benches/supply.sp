isalow supply bench: alternating writes and reads of the checkerboard and of the worst data
.include macro.inc
.include ../build/stim/supply.inc
.param vdd=1.2 period_ns=20

* the maximum step stays at 1 ns whatever the period
.tran 0.1n {stop_periods*period_ns*1e-9} 0 1n
.save v(clk) v(vdd) i(vdd) i(vdda) @r.xdut.rsup_seq[i] @r.xdut.rsup_row[i] @r.xdut.rsup_wcol[i]
+ @r.xdut.rsupa_wcol[i] @r.xdut.rsup_rcol[i] @r.xdut.rsupa_rcol[i] @r.xdut.rsupa_array[i]

.control
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(clk) v(vdd) i(vdd) i(vdda) @r.xdut.rsup_seq[i] @r.xdut.rsup_row[i] @r.xdut.rsup_wcol[i]
+ @r.xdut.rsupa_wcol[i] @r.xdut.rsup_rcol[i] @r.xdut.rsupa_rcol[i] @r.xdut.rsupa_array[i]
.endc
