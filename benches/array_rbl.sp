isalow array bench: the read bitline's fall from the far cell under an open read wordline
.param vdd=1.2

* The row driver and read columns stay schematic, because the array is the one drawn block.
.include ../spice/isalow_row_driver.spice
.include ../spice/isalow_read_column.spice

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VBENCH VBENCH 0 {vdd}

* array, write side idle with its bitlines precharged
XARRAY VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL15
+ VDDA 0 isalow_array

* row 15 is the farthest from the read columns, and columns 0 and 15 the farthest from the centre feed
XRWL VDD ROW_SELECT RWL15 VDD 0 isalow_row_driver

* a kit buffer on the bench supply gives the row driver a real edge
VSELECT SELECT_SRC 0 PULSE(0 {vdd} 0.2n 0.1n 0.1n 5n 10n)
XBSELECT ROW_SELECT SELECT_SRC VBENCH 0 sg13g2_buf_1

* every read column, precharge off and latch closed
XRCOL0 RBL0 VDD 0 Q0 VDD VDDA 0 isalow_read_column
XRCOL1 RBL1 VDD 0 Q1 VDD VDDA 0 isalow_read_column
XRCOL2 RBL2 VDD 0 Q2 VDD VDDA 0 isalow_read_column
XRCOL3 RBL3 VDD 0 Q3 VDD VDDA 0 isalow_read_column
XRCOL4 RBL4 VDD 0 Q4 VDD VDDA 0 isalow_read_column
XRCOL5 RBL5 VDD 0 Q5 VDD VDDA 0 isalow_read_column
XRCOL6 RBL6 VDD 0 Q6 VDD VDDA 0 isalow_read_column
XRCOL7 RBL7 VDD 0 Q7 VDD VDDA 0 isalow_read_column
XRCOL8 RBL8 VDD 0 Q8 VDD VDDA 0 isalow_read_column
XRCOL9 RBL9 VDD 0 Q9 VDD VDDA 0 isalow_read_column
XRCOL10 RBL10 VDD 0 Q10 VDD VDDA 0 isalow_read_column
XRCOL11 RBL11 VDD 0 Q11 VDD VDDA 0 isalow_read_column
XRCOL12 RBL12 VDD 0 Q12 VDD VDDA 0 isalow_read_column
XRCOL13 RBL13 VDD 0 Q13 VDD VDDA 0 isalow_read_column
XRCOL14 RBL14 VDD 0 Q14 VDD VDDA 0 isalow_read_column
XRCOL15 RBL15 VDD 0 Q15 VDD VDDA 0 isalow_read_column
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

* row 15 holds zeros, which pull every read bitline down; every other row holds ones
.ic v(xarray.xc0_0.q)={vdd} v(xarray.xc0_1.q)={vdd} v(xarray.xc0_2.q)={vdd} v(xarray.xc0_3.q)={vdd} v(xarray.xc0_4.q)={vdd} v(xarray.xc0_5.q)={vdd} v(xarray.xc0_6.q)={vdd} v(xarray.xc0_7.q)={vdd} v(xarray.xc0_8.q)={vdd} v(xarray.xc0_9.q)={vdd} v(xarray.xc0_10.q)={vdd} v(xarray.xc0_11.q)={vdd} v(xarray.xc0_12.q)={vdd} v(xarray.xc0_13.q)={vdd} v(xarray.xc0_14.q)={vdd} v(xarray.xc0_15.q)={vdd}
.ic v(xarray.xc0_0.qb)=0 v(xarray.xc0_1.qb)=0 v(xarray.xc0_2.qb)=0 v(xarray.xc0_3.qb)=0 v(xarray.xc0_4.qb)=0 v(xarray.xc0_5.qb)=0 v(xarray.xc0_6.qb)=0 v(xarray.xc0_7.qb)=0 v(xarray.xc0_8.qb)=0 v(xarray.xc0_9.qb)=0 v(xarray.xc0_10.qb)=0 v(xarray.xc0_11.qb)=0 v(xarray.xc0_12.qb)=0 v(xarray.xc0_13.qb)=0 v(xarray.xc0_14.qb)=0 v(xarray.xc0_15.qb)=0
.ic v(xarray.xc1_0.q)={vdd} v(xarray.xc1_1.q)={vdd} v(xarray.xc1_2.q)={vdd} v(xarray.xc1_3.q)={vdd} v(xarray.xc1_4.q)={vdd} v(xarray.xc1_5.q)={vdd} v(xarray.xc1_6.q)={vdd} v(xarray.xc1_7.q)={vdd} v(xarray.xc1_8.q)={vdd} v(xarray.xc1_9.q)={vdd} v(xarray.xc1_10.q)={vdd} v(xarray.xc1_11.q)={vdd} v(xarray.xc1_12.q)={vdd} v(xarray.xc1_13.q)={vdd} v(xarray.xc1_14.q)={vdd} v(xarray.xc1_15.q)={vdd}
.ic v(xarray.xc1_0.qb)=0 v(xarray.xc1_1.qb)=0 v(xarray.xc1_2.qb)=0 v(xarray.xc1_3.qb)=0 v(xarray.xc1_4.qb)=0 v(xarray.xc1_5.qb)=0 v(xarray.xc1_6.qb)=0 v(xarray.xc1_7.qb)=0 v(xarray.xc1_8.qb)=0 v(xarray.xc1_9.qb)=0 v(xarray.xc1_10.qb)=0 v(xarray.xc1_11.qb)=0 v(xarray.xc1_12.qb)=0 v(xarray.xc1_13.qb)=0 v(xarray.xc1_14.qb)=0 v(xarray.xc1_15.qb)=0
.ic v(xarray.xc2_0.q)={vdd} v(xarray.xc2_1.q)={vdd} v(xarray.xc2_2.q)={vdd} v(xarray.xc2_3.q)={vdd} v(xarray.xc2_4.q)={vdd} v(xarray.xc2_5.q)={vdd} v(xarray.xc2_6.q)={vdd} v(xarray.xc2_7.q)={vdd} v(xarray.xc2_8.q)={vdd} v(xarray.xc2_9.q)={vdd} v(xarray.xc2_10.q)={vdd} v(xarray.xc2_11.q)={vdd} v(xarray.xc2_12.q)={vdd} v(xarray.xc2_13.q)={vdd} v(xarray.xc2_14.q)={vdd} v(xarray.xc2_15.q)={vdd}
.ic v(xarray.xc2_0.qb)=0 v(xarray.xc2_1.qb)=0 v(xarray.xc2_2.qb)=0 v(xarray.xc2_3.qb)=0 v(xarray.xc2_4.qb)=0 v(xarray.xc2_5.qb)=0 v(xarray.xc2_6.qb)=0 v(xarray.xc2_7.qb)=0 v(xarray.xc2_8.qb)=0 v(xarray.xc2_9.qb)=0 v(xarray.xc2_10.qb)=0 v(xarray.xc2_11.qb)=0 v(xarray.xc2_12.qb)=0 v(xarray.xc2_13.qb)=0 v(xarray.xc2_14.qb)=0 v(xarray.xc2_15.qb)=0
.ic v(xarray.xc3_0.q)={vdd} v(xarray.xc3_1.q)={vdd} v(xarray.xc3_2.q)={vdd} v(xarray.xc3_3.q)={vdd} v(xarray.xc3_4.q)={vdd} v(xarray.xc3_5.q)={vdd} v(xarray.xc3_6.q)={vdd} v(xarray.xc3_7.q)={vdd} v(xarray.xc3_8.q)={vdd} v(xarray.xc3_9.q)={vdd} v(xarray.xc3_10.q)={vdd} v(xarray.xc3_11.q)={vdd} v(xarray.xc3_12.q)={vdd} v(xarray.xc3_13.q)={vdd} v(xarray.xc3_14.q)={vdd} v(xarray.xc3_15.q)={vdd}
.ic v(xarray.xc3_0.qb)=0 v(xarray.xc3_1.qb)=0 v(xarray.xc3_2.qb)=0 v(xarray.xc3_3.qb)=0 v(xarray.xc3_4.qb)=0 v(xarray.xc3_5.qb)=0 v(xarray.xc3_6.qb)=0 v(xarray.xc3_7.qb)=0 v(xarray.xc3_8.qb)=0 v(xarray.xc3_9.qb)=0 v(xarray.xc3_10.qb)=0 v(xarray.xc3_11.qb)=0 v(xarray.xc3_12.qb)=0 v(xarray.xc3_13.qb)=0 v(xarray.xc3_14.qb)=0 v(xarray.xc3_15.qb)=0
.ic v(xarray.xc4_0.q)={vdd} v(xarray.xc4_1.q)={vdd} v(xarray.xc4_2.q)={vdd} v(xarray.xc4_3.q)={vdd} v(xarray.xc4_4.q)={vdd} v(xarray.xc4_5.q)={vdd} v(xarray.xc4_6.q)={vdd} v(xarray.xc4_7.q)={vdd} v(xarray.xc4_8.q)={vdd} v(xarray.xc4_9.q)={vdd} v(xarray.xc4_10.q)={vdd} v(xarray.xc4_11.q)={vdd} v(xarray.xc4_12.q)={vdd} v(xarray.xc4_13.q)={vdd} v(xarray.xc4_14.q)={vdd} v(xarray.xc4_15.q)={vdd}
.ic v(xarray.xc4_0.qb)=0 v(xarray.xc4_1.qb)=0 v(xarray.xc4_2.qb)=0 v(xarray.xc4_3.qb)=0 v(xarray.xc4_4.qb)=0 v(xarray.xc4_5.qb)=0 v(xarray.xc4_6.qb)=0 v(xarray.xc4_7.qb)=0 v(xarray.xc4_8.qb)=0 v(xarray.xc4_9.qb)=0 v(xarray.xc4_10.qb)=0 v(xarray.xc4_11.qb)=0 v(xarray.xc4_12.qb)=0 v(xarray.xc4_13.qb)=0 v(xarray.xc4_14.qb)=0 v(xarray.xc4_15.qb)=0
.ic v(xarray.xc5_0.q)={vdd} v(xarray.xc5_1.q)={vdd} v(xarray.xc5_2.q)={vdd} v(xarray.xc5_3.q)={vdd} v(xarray.xc5_4.q)={vdd} v(xarray.xc5_5.q)={vdd} v(xarray.xc5_6.q)={vdd} v(xarray.xc5_7.q)={vdd} v(xarray.xc5_8.q)={vdd} v(xarray.xc5_9.q)={vdd} v(xarray.xc5_10.q)={vdd} v(xarray.xc5_11.q)={vdd} v(xarray.xc5_12.q)={vdd} v(xarray.xc5_13.q)={vdd} v(xarray.xc5_14.q)={vdd} v(xarray.xc5_15.q)={vdd}
.ic v(xarray.xc5_0.qb)=0 v(xarray.xc5_1.qb)=0 v(xarray.xc5_2.qb)=0 v(xarray.xc5_3.qb)=0 v(xarray.xc5_4.qb)=0 v(xarray.xc5_5.qb)=0 v(xarray.xc5_6.qb)=0 v(xarray.xc5_7.qb)=0 v(xarray.xc5_8.qb)=0 v(xarray.xc5_9.qb)=0 v(xarray.xc5_10.qb)=0 v(xarray.xc5_11.qb)=0 v(xarray.xc5_12.qb)=0 v(xarray.xc5_13.qb)=0 v(xarray.xc5_14.qb)=0 v(xarray.xc5_15.qb)=0
.ic v(xarray.xc6_0.q)={vdd} v(xarray.xc6_1.q)={vdd} v(xarray.xc6_2.q)={vdd} v(xarray.xc6_3.q)={vdd} v(xarray.xc6_4.q)={vdd} v(xarray.xc6_5.q)={vdd} v(xarray.xc6_6.q)={vdd} v(xarray.xc6_7.q)={vdd} v(xarray.xc6_8.q)={vdd} v(xarray.xc6_9.q)={vdd} v(xarray.xc6_10.q)={vdd} v(xarray.xc6_11.q)={vdd} v(xarray.xc6_12.q)={vdd} v(xarray.xc6_13.q)={vdd} v(xarray.xc6_14.q)={vdd} v(xarray.xc6_15.q)={vdd}
.ic v(xarray.xc6_0.qb)=0 v(xarray.xc6_1.qb)=0 v(xarray.xc6_2.qb)=0 v(xarray.xc6_3.qb)=0 v(xarray.xc6_4.qb)=0 v(xarray.xc6_5.qb)=0 v(xarray.xc6_6.qb)=0 v(xarray.xc6_7.qb)=0 v(xarray.xc6_8.qb)=0 v(xarray.xc6_9.qb)=0 v(xarray.xc6_10.qb)=0 v(xarray.xc6_11.qb)=0 v(xarray.xc6_12.qb)=0 v(xarray.xc6_13.qb)=0 v(xarray.xc6_14.qb)=0 v(xarray.xc6_15.qb)=0
.ic v(xarray.xc7_0.q)={vdd} v(xarray.xc7_1.q)={vdd} v(xarray.xc7_2.q)={vdd} v(xarray.xc7_3.q)={vdd} v(xarray.xc7_4.q)={vdd} v(xarray.xc7_5.q)={vdd} v(xarray.xc7_6.q)={vdd} v(xarray.xc7_7.q)={vdd} v(xarray.xc7_8.q)={vdd} v(xarray.xc7_9.q)={vdd} v(xarray.xc7_10.q)={vdd} v(xarray.xc7_11.q)={vdd} v(xarray.xc7_12.q)={vdd} v(xarray.xc7_13.q)={vdd} v(xarray.xc7_14.q)={vdd} v(xarray.xc7_15.q)={vdd}
.ic v(xarray.xc7_0.qb)=0 v(xarray.xc7_1.qb)=0 v(xarray.xc7_2.qb)=0 v(xarray.xc7_3.qb)=0 v(xarray.xc7_4.qb)=0 v(xarray.xc7_5.qb)=0 v(xarray.xc7_6.qb)=0 v(xarray.xc7_7.qb)=0 v(xarray.xc7_8.qb)=0 v(xarray.xc7_9.qb)=0 v(xarray.xc7_10.qb)=0 v(xarray.xc7_11.qb)=0 v(xarray.xc7_12.qb)=0 v(xarray.xc7_13.qb)=0 v(xarray.xc7_14.qb)=0 v(xarray.xc7_15.qb)=0
.ic v(xarray.xc8_0.q)={vdd} v(xarray.xc8_1.q)={vdd} v(xarray.xc8_2.q)={vdd} v(xarray.xc8_3.q)={vdd} v(xarray.xc8_4.q)={vdd} v(xarray.xc8_5.q)={vdd} v(xarray.xc8_6.q)={vdd} v(xarray.xc8_7.q)={vdd} v(xarray.xc8_8.q)={vdd} v(xarray.xc8_9.q)={vdd} v(xarray.xc8_10.q)={vdd} v(xarray.xc8_11.q)={vdd} v(xarray.xc8_12.q)={vdd} v(xarray.xc8_13.q)={vdd} v(xarray.xc8_14.q)={vdd} v(xarray.xc8_15.q)={vdd}
.ic v(xarray.xc8_0.qb)=0 v(xarray.xc8_1.qb)=0 v(xarray.xc8_2.qb)=0 v(xarray.xc8_3.qb)=0 v(xarray.xc8_4.qb)=0 v(xarray.xc8_5.qb)=0 v(xarray.xc8_6.qb)=0 v(xarray.xc8_7.qb)=0 v(xarray.xc8_8.qb)=0 v(xarray.xc8_9.qb)=0 v(xarray.xc8_10.qb)=0 v(xarray.xc8_11.qb)=0 v(xarray.xc8_12.qb)=0 v(xarray.xc8_13.qb)=0 v(xarray.xc8_14.qb)=0 v(xarray.xc8_15.qb)=0
.ic v(xarray.xc9_0.q)={vdd} v(xarray.xc9_1.q)={vdd} v(xarray.xc9_2.q)={vdd} v(xarray.xc9_3.q)={vdd} v(xarray.xc9_4.q)={vdd} v(xarray.xc9_5.q)={vdd} v(xarray.xc9_6.q)={vdd} v(xarray.xc9_7.q)={vdd} v(xarray.xc9_8.q)={vdd} v(xarray.xc9_9.q)={vdd} v(xarray.xc9_10.q)={vdd} v(xarray.xc9_11.q)={vdd} v(xarray.xc9_12.q)={vdd} v(xarray.xc9_13.q)={vdd} v(xarray.xc9_14.q)={vdd} v(xarray.xc9_15.q)={vdd}
.ic v(xarray.xc9_0.qb)=0 v(xarray.xc9_1.qb)=0 v(xarray.xc9_2.qb)=0 v(xarray.xc9_3.qb)=0 v(xarray.xc9_4.qb)=0 v(xarray.xc9_5.qb)=0 v(xarray.xc9_6.qb)=0 v(xarray.xc9_7.qb)=0 v(xarray.xc9_8.qb)=0 v(xarray.xc9_9.qb)=0 v(xarray.xc9_10.qb)=0 v(xarray.xc9_11.qb)=0 v(xarray.xc9_12.qb)=0 v(xarray.xc9_13.qb)=0 v(xarray.xc9_14.qb)=0 v(xarray.xc9_15.qb)=0
.ic v(xarray.xc10_0.q)={vdd} v(xarray.xc10_1.q)={vdd} v(xarray.xc10_2.q)={vdd} v(xarray.xc10_3.q)={vdd} v(xarray.xc10_4.q)={vdd} v(xarray.xc10_5.q)={vdd} v(xarray.xc10_6.q)={vdd} v(xarray.xc10_7.q)={vdd} v(xarray.xc10_8.q)={vdd} v(xarray.xc10_9.q)={vdd} v(xarray.xc10_10.q)={vdd} v(xarray.xc10_11.q)={vdd} v(xarray.xc10_12.q)={vdd} v(xarray.xc10_13.q)={vdd} v(xarray.xc10_14.q)={vdd} v(xarray.xc10_15.q)={vdd}
.ic v(xarray.xc10_0.qb)=0 v(xarray.xc10_1.qb)=0 v(xarray.xc10_2.qb)=0 v(xarray.xc10_3.qb)=0 v(xarray.xc10_4.qb)=0 v(xarray.xc10_5.qb)=0 v(xarray.xc10_6.qb)=0 v(xarray.xc10_7.qb)=0 v(xarray.xc10_8.qb)=0 v(xarray.xc10_9.qb)=0 v(xarray.xc10_10.qb)=0 v(xarray.xc10_11.qb)=0 v(xarray.xc10_12.qb)=0 v(xarray.xc10_13.qb)=0 v(xarray.xc10_14.qb)=0 v(xarray.xc10_15.qb)=0
.ic v(xarray.xc11_0.q)={vdd} v(xarray.xc11_1.q)={vdd} v(xarray.xc11_2.q)={vdd} v(xarray.xc11_3.q)={vdd} v(xarray.xc11_4.q)={vdd} v(xarray.xc11_5.q)={vdd} v(xarray.xc11_6.q)={vdd} v(xarray.xc11_7.q)={vdd} v(xarray.xc11_8.q)={vdd} v(xarray.xc11_9.q)={vdd} v(xarray.xc11_10.q)={vdd} v(xarray.xc11_11.q)={vdd} v(xarray.xc11_12.q)={vdd} v(xarray.xc11_13.q)={vdd} v(xarray.xc11_14.q)={vdd} v(xarray.xc11_15.q)={vdd}
.ic v(xarray.xc11_0.qb)=0 v(xarray.xc11_1.qb)=0 v(xarray.xc11_2.qb)=0 v(xarray.xc11_3.qb)=0 v(xarray.xc11_4.qb)=0 v(xarray.xc11_5.qb)=0 v(xarray.xc11_6.qb)=0 v(xarray.xc11_7.qb)=0 v(xarray.xc11_8.qb)=0 v(xarray.xc11_9.qb)=0 v(xarray.xc11_10.qb)=0 v(xarray.xc11_11.qb)=0 v(xarray.xc11_12.qb)=0 v(xarray.xc11_13.qb)=0 v(xarray.xc11_14.qb)=0 v(xarray.xc11_15.qb)=0
.ic v(xarray.xc12_0.q)={vdd} v(xarray.xc12_1.q)={vdd} v(xarray.xc12_2.q)={vdd} v(xarray.xc12_3.q)={vdd} v(xarray.xc12_4.q)={vdd} v(xarray.xc12_5.q)={vdd} v(xarray.xc12_6.q)={vdd} v(xarray.xc12_7.q)={vdd} v(xarray.xc12_8.q)={vdd} v(xarray.xc12_9.q)={vdd} v(xarray.xc12_10.q)={vdd} v(xarray.xc12_11.q)={vdd} v(xarray.xc12_12.q)={vdd} v(xarray.xc12_13.q)={vdd} v(xarray.xc12_14.q)={vdd} v(xarray.xc12_15.q)={vdd}
.ic v(xarray.xc12_0.qb)=0 v(xarray.xc12_1.qb)=0 v(xarray.xc12_2.qb)=0 v(xarray.xc12_3.qb)=0 v(xarray.xc12_4.qb)=0 v(xarray.xc12_5.qb)=0 v(xarray.xc12_6.qb)=0 v(xarray.xc12_7.qb)=0 v(xarray.xc12_8.qb)=0 v(xarray.xc12_9.qb)=0 v(xarray.xc12_10.qb)=0 v(xarray.xc12_11.qb)=0 v(xarray.xc12_12.qb)=0 v(xarray.xc12_13.qb)=0 v(xarray.xc12_14.qb)=0 v(xarray.xc12_15.qb)=0
.ic v(xarray.xc13_0.q)={vdd} v(xarray.xc13_1.q)={vdd} v(xarray.xc13_2.q)={vdd} v(xarray.xc13_3.q)={vdd} v(xarray.xc13_4.q)={vdd} v(xarray.xc13_5.q)={vdd} v(xarray.xc13_6.q)={vdd} v(xarray.xc13_7.q)={vdd} v(xarray.xc13_8.q)={vdd} v(xarray.xc13_9.q)={vdd} v(xarray.xc13_10.q)={vdd} v(xarray.xc13_11.q)={vdd} v(xarray.xc13_12.q)={vdd} v(xarray.xc13_13.q)={vdd} v(xarray.xc13_14.q)={vdd} v(xarray.xc13_15.q)={vdd}
.ic v(xarray.xc13_0.qb)=0 v(xarray.xc13_1.qb)=0 v(xarray.xc13_2.qb)=0 v(xarray.xc13_3.qb)=0 v(xarray.xc13_4.qb)=0 v(xarray.xc13_5.qb)=0 v(xarray.xc13_6.qb)=0 v(xarray.xc13_7.qb)=0 v(xarray.xc13_8.qb)=0 v(xarray.xc13_9.qb)=0 v(xarray.xc13_10.qb)=0 v(xarray.xc13_11.qb)=0 v(xarray.xc13_12.qb)=0 v(xarray.xc13_13.qb)=0 v(xarray.xc13_14.qb)=0 v(xarray.xc13_15.qb)=0
.ic v(xarray.xc14_0.q)={vdd} v(xarray.xc14_1.q)={vdd} v(xarray.xc14_2.q)={vdd} v(xarray.xc14_3.q)={vdd} v(xarray.xc14_4.q)={vdd} v(xarray.xc14_5.q)={vdd} v(xarray.xc14_6.q)={vdd} v(xarray.xc14_7.q)={vdd} v(xarray.xc14_8.q)={vdd} v(xarray.xc14_9.q)={vdd} v(xarray.xc14_10.q)={vdd} v(xarray.xc14_11.q)={vdd} v(xarray.xc14_12.q)={vdd} v(xarray.xc14_13.q)={vdd} v(xarray.xc14_14.q)={vdd} v(xarray.xc14_15.q)={vdd}
.ic v(xarray.xc14_0.qb)=0 v(xarray.xc14_1.qb)=0 v(xarray.xc14_2.qb)=0 v(xarray.xc14_3.qb)=0 v(xarray.xc14_4.qb)=0 v(xarray.xc14_5.qb)=0 v(xarray.xc14_6.qb)=0 v(xarray.xc14_7.qb)=0 v(xarray.xc14_8.qb)=0 v(xarray.xc14_9.qb)=0 v(xarray.xc14_10.qb)=0 v(xarray.xc14_11.qb)=0 v(xarray.xc14_12.qb)=0 v(xarray.xc14_13.qb)=0 v(xarray.xc14_14.qb)=0 v(xarray.xc14_15.qb)=0
.ic v(xarray.xc15_0.q)=0 v(xarray.xc15_1.q)=0 v(xarray.xc15_2.q)=0 v(xarray.xc15_3.q)=0 v(xarray.xc15_4.q)=0 v(xarray.xc15_5.q)=0 v(xarray.xc15_6.q)=0 v(xarray.xc15_7.q)=0 v(xarray.xc15_8.q)=0 v(xarray.xc15_9.q)=0 v(xarray.xc15_10.q)=0 v(xarray.xc15_11.q)=0 v(xarray.xc15_12.q)=0 v(xarray.xc15_13.q)=0 v(xarray.xc15_14.q)=0 v(xarray.xc15_15.q)=0
.ic v(xarray.xc15_0.qb)={vdd} v(xarray.xc15_1.qb)={vdd} v(xarray.xc15_2.qb)={vdd} v(xarray.xc15_3.qb)={vdd} v(xarray.xc15_4.qb)={vdd} v(xarray.xc15_5.qb)={vdd} v(xarray.xc15_6.qb)={vdd} v(xarray.xc15_7.qb)={vdd} v(xarray.xc15_8.qb)={vdd} v(xarray.xc15_9.qb)={vdd} v(xarray.xc15_10.qb)={vdd} v(xarray.xc15_11.qb)={vdd} v(xarray.xc15_12.qb)={vdd} v(xarray.xc15_13.qb)={vdd} v(xarray.xc15_14.qb)={vdd} v(xarray.xc15_15.qb)={vdd}
.ic v(rbl0)={vdd} v(rbl1)={vdd} v(rbl2)={vdd} v(rbl3)={vdd} v(rbl4)={vdd} v(rbl5)={vdd} v(rbl6)={vdd} v(rbl7)={vdd} v(rbl8)={vdd} v(rbl9)={vdd} v(rbl10)={vdd} v(rbl11)={vdd} v(rbl12)={vdd} v(rbl13)={vdd} v(rbl14)={vdd} v(rbl15)={vdd}

* a spare read column swept for the sense trip
VTRIP RBL_TRIP 0 {vdd}
XTRIP RBL_TRIP VDD 0 SNS_OUT VDD VDDA 0 isalow_read_column
XCTRIP SNS_OUT 0 cparasitic c=10f
.dc VTRIP 0 {vdd} 1m

.tran 5p 3n

.control
set wr_singlescale
set wr_vecnames
run
wrdata array_rbl.txt v(vdd) v(rwl15) v(rbl0) v(rbl15)
setplot dc1
wrdata rbl_trip.txt v(xtrip.sns)
.endc
.end
