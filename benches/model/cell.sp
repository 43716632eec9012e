isalow model block: sense trip and read current of one column
.include model_run.inc
.csparam vdd_value={vdd}

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* sense trip of a spare read column
VTRIP RBL_TRIP 0 {vdd}
XTRIP RBL_TRIP VDD VDD TRIP_Q VDD VDDA 0 isalow_read_column
XCTRIP TRIP_Q 0 cparasitic c=10f

* read current: a cell holding 0 under an open RWL, against its column's keeper, precharge off
* Its write port holds the zero, so no operating point can leave it at its metastable point.
VRBL RBL 0 {vdd}
XREAD 0 VDDA RBL VDD VDD VDDA 0 isalow_bitcell
XRCOL RBL VDD VDD READ_Q VDD VDDA 0 isalow_read_column
XCREAD READ_Q 0 cparasitic c=10f

.control
set wr_singlescale
set wr_vecnames
dc VTRIP 0 $&vdd_value 1m
wrdata trip.txt v(xtrip.sns)
dc VRBL 0 $&vdd_value 1m
wrdata read.txt i(vrbl) v(xread.qb)
.endc

.end
