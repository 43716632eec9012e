isalow model block: write margin, WWL swept up while the write driver pulls WBL low against a stored one
.include model_run.inc
.csparam vdd_value={vdd}

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

VWR WR_PH 0 {vdd}
VPREW PRE_W 0 {vdd}
XWCOL WBL WBLB 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
* During a write WBLB floats at VDDA on its own capacitance, so a source stands in for it here.
VWBLB WBLB 0 {vdd}
VWWL WWL 0 0
XWRITE WBL WBLB VDDA WWL 0 VDDA 0 isalow_bitcell

* Newton must start from the stored one, alone in its deck: with more circuit around it the operating point needed
* gmin stepping, which drops the nodeset, and at fs_hot 0.9 V the cell settled at zero.
.nodeset v(xwrite.q)={vdd} v(xwrite.qb)=0 v(wbl)=0

.control
set wr_singlescale
set wr_vecnames
dc VWWL 0 $&vdd_value 1m
wrdata write.txt v(xwrite.q) v(xwrite.qb) v(wbl) v(vdd)
.endc

.end
