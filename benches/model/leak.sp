isalow model block: standby current of the extracted array, its columns and the replica column, all words zero
.include model_run.inc
.include model_zeros.inc

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* clock stopped low: both precharges on, latches closed, no write, every wordline down
VPRER PRE_R 0 0
VPREW PRE_W 0 0
VLAT LAT_EN 0 0
VWR WR_PH 0 0
XARRAY WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDA 0 isalow_array
XWCOL0 WBL0 WBLB0 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL1 WBL1 WBLB1 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL2 WBL2 WBLB2 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL3 WBL3 WBLB3 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL4 WBL4 WBLB4 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL5 WBL5 WBLB5 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL6 WBL6 WBLB6 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL7 WBL7 WBLB7 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL8 WBL8 WBLB8 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL9 WBL9 WBLB9 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL10 WBL10 WBLB10 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL11 WBL11 WBLB11 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL12 WBL12 WBLB12 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL13 WBL13 WBLB13 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL14 WBL14 WBLB14 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XWCOL15 WBL15 WBLB15 0 WR_PH PRE_W VDD VDDA 0 isalow_write_column
XRCOL0 RBL0 PRE_R LAT_EN Q0 VDD VDDA 0 isalow_read_column
XRCOL1 RBL1 PRE_R LAT_EN Q1 VDD VDDA 0 isalow_read_column
XRCOL2 RBL2 PRE_R LAT_EN Q2 VDD VDDA 0 isalow_read_column
XRCOL3 RBL3 PRE_R LAT_EN Q3 VDD VDDA 0 isalow_read_column
XRCOL4 RBL4 PRE_R LAT_EN Q4 VDD VDDA 0 isalow_read_column
XRCOL5 RBL5 PRE_R LAT_EN Q5 VDD VDDA 0 isalow_read_column
XRCOL6 RBL6 PRE_R LAT_EN Q6 VDD VDDA 0 isalow_read_column
XRCOL7 RBL7 PRE_R LAT_EN Q7 VDD VDDA 0 isalow_read_column
XRCOL8 RBL8 PRE_R LAT_EN Q8 VDD VDDA 0 isalow_read_column
XRCOL9 RBL9 PRE_R LAT_EN Q9 VDD VDDA 0 isalow_read_column
XRCOL10 RBL10 PRE_R LAT_EN Q10 VDD VDDA 0 isalow_read_column
XRCOL11 RBL11 PRE_R LAT_EN Q11 VDD VDDA 0 isalow_read_column
XRCOL12 RBL12 PRE_R LAT_EN Q12 VDD VDDA 0 isalow_read_column
XRCOL13 RBL13 PRE_R LAT_EN Q13 VDD VDDA 0 isalow_read_column
XRCOL14 RBL14 PRE_R LAT_EN Q14 VDD VDDA 0 isalow_read_column
XRCOL15 RBL15 PRE_R LAT_EN Q15 VDD VDDA 0 isalow_read_column
XRREPCOL 0 PRE_R REP_SNS VDD VDDA 0 isalow_replica_column

* A transient from stored words, because an operating point on its own can leave cells at their metastable point.
.tran 1n 20n 0 1n

.control
run
meas tran standby_a avg i(vdda) from=10n to=20n
print standby_a
.endc

.end
