isalow model block: write margin, sense trip and read current of one column
.include model_run.inc
.csparam vdd_value={vdd}

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* write margin: WWL swept up while the write driver pulls WBL low against a stored one
VWR WR_PH 0 {vdd}
VPRE PRE_B 0 {vdd}
XWCOL WBL WBLB 0 WR_PH PRE_B VDD VDDA 0 isalow_write_column
* During a write WBLB floats at VDDA on its own capacitance, so a source stands in for it here.
VWBLB WBLB 0 {vdd}
VWWL WWL 0 0
XWRITE WBL WBLB VDDA WWL 0 VDDA 0 isalow_bitcell

* sense trip of a spare read column
VTRIP RBL_TRIP 0 {vdd}
XTRIP RBL_TRIP VDD VDD TRIP_Q VDD VDDA 0 isalow_read_column
XCTRIP TRIP_Q 0 cparasitic c=10f

* read current: a cell holding 0 under an open RWL, against its column's keeper, precharge off
VRBL RBL 0 {vdd}
XREAD VDDA VDDA RBL 0 VDD VDDA 0 isalow_bitcell
XRCOL RBL VDD VDD READ_Q VDD VDDA 0 isalow_read_column
XCREAD READ_Q 0 cparasitic c=10f

* Newton must start from the stored words, or gmin stepping can drop the nodesets.
.nodeset v(xwrite.q)={vdd} v(xwrite.qb)=0 v(wbl)=0 v(xread.q)=0 v(xread.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
dc VWWL 0 $&vdd_value 1m
wrdata write.txt v(xwrite.q) v(xwrite.qb) v(wbl) v(vdd)
dc VTRIP 0 $&vdd_value 1m
wrdata trip.txt v(xtrip.sns)
dc VRBL 0 $&vdd_value 1m
wrdata read.txt i(vrbl) v(xread.qb)
.endc

.end
