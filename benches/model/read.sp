isalow model bench: transistor read of the farthest word, every bit changing
.include model_run.inc
.include macro.inc
.include read_access.inc
.param period_ns=20

* the headline figure keeps the read bench's tighter tolerance
.options reltol=5e-4

* Only the first three cycles: the idle cycle, the read of word 14 and the timed read of word 15,
* sampled before the fourth rising edge.
.tran 0.1n {3.6*period_ns*1e-9} 0 1n
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set wr_singlescale
set wr_vecnames
run
wrdata read.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
.endc

.end
