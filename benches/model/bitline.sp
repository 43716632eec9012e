isalow model block: read stack of word 15 into the extracted read bitlines
.include model_run.inc
.include model_array_ic.inc

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VBENCH VBENCH 0 {vdd}

* read precharge released, then the latches opened, then the row driver of word 15 selected
VPRE PRE_SRC 0 PWL(0 0 0.2n 0 0.3n {vdd})
VLAT LAT_SRC 0 PWL(0 0 0.4n 0 0.5n {vdd})
VPA PA_SRC 0 PWL(0 0 0.6n 0 0.7n {vdd})
XBPRE PRE_R PRE_SRC VBENCH 0 sg13g2_buf_8
XBLAT LAT_EN LAT_SRC VBENCH 0 sg13g2_buf_4
XBPA PA PA_SRC VBENCH 0 sg13g2_buf_1
XRDRV15 PA VDD RWL15 VDD 0 isalow_row_driver

* the extracted array, write bitlines held at their precharge level
XARRAY VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL15 VDDA 0 isalow_array

* read columns with 10 fF on every output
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
XCQ0 Q0 0 cparasitic c=10f
XCQ1 Q1 0 cparasitic c=10f
XCQ2 Q2 0 cparasitic c=10f
XCQ3 Q3 0 cparasitic c=10f
XCQ4 Q4 0 cparasitic c=10f
XCQ5 Q5 0 cparasitic c=10f
XCQ6 Q6 0 cparasitic c=10f
XCQ7 Q7 0 cparasitic c=10f
XCQ8 Q8 0 cparasitic c=10f
XCQ9 Q9 0 cparasitic c=10f
XCQ10 Q10 0 cparasitic c=10f
XCQ11 Q11 0 cparasitic c=10f
XCQ12 Q12 0 cparasitic c=10f
XCQ13 Q13 0 cparasitic c=10f
XCQ14 Q14 0 cparasitic c=10f
XCQ15 Q15 0 cparasitic c=10f

* the maximum step is 0.1 ns
.tran 2p 4n 0 0.1n
.save v(rwl15) v(rbl0) v(rbl2) v(rbl4) v(rbl6) v(rbl8) v(rbl10) v(rbl12) v(rbl14)

.control
set wr_singlescale
set wr_vecnames
run
wrdata bitline.txt v(rwl15) v(rbl0) v(rbl2) v(rbl4) v(rbl6) v(rbl8) v(rbl10) v(rbl12) v(rbl14)
.endc

.end
