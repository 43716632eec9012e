read path stub: ideal waves under the read path bench's own control block
* The bitline sits at open_rbl while the latch opens and at close_rbl when it closes (at close_ns), Q ends at q_end, and the
* stand-in sense inverter crosses VDD/2 exactly at trip.
.param vdd=1.0 stored=0 trip=0.55 open_rbl=0.9 close_rbl=0.1 q_end=0 close_ns=30

VHALF HALF 0 {vdd/2}
VSTORED STORED 0 {stored}
VLAT LAT_EN 0 PWL(0 0 10n 0 10.1n {vdd} {close_ns*1n} {vdd} {close_ns*1n+0.1n} 0)
VQ Q 0 PWL(0 {vdd-q_end} 20n {vdd-q_end} 21n {q_end})

* the bitline's own driver is weak, so the sweep's forcing resistor takes it over once closed
VBL BL_SRC 0 PWL(0 {open_rbl} 15n {open_rbl} 25n {close_rbl})
RBL BL_SRC RBL 1e6

.subckt stub_column RBL
BSNS SNS 0 V={vdd/2}*(1-tanh((V(RBL)-{trip})/0.02))
.ends stub_column
XCOL RBL stub_column

VSWEEP SWEEP 0 0
BFORCE FORCE 0 V={vdd}*V(SWEEP)
RFORCE FORCE RBL 1e15

.tran 0.1n 40n 0 0.1n
