* isalow macro: 16 words of 16 bits, 8T cells, wordlines fed at the array centre

.include isalow_bitcell_half.spice
.include isalow_bitcell.spice
.include isalow_array.spice
.include isalow_wire.spice
.include isalow_input_latch.spice
.include isalow_predecode.spice
.include isalow_row_driver.spice
.include isalow_dummy_wordline.spice
.include isalow_read_column.spice
.include isalow_replica_column.spice
.include isalow_write_column.spice
.include ../build/rtl/isalow_sequencer.spice

.subckt isalow CLK RST_N RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3
+ Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDA VSS

* Floorplan: the drawn array (112.4 x 41.6 um, columns at a 6.71 um pitch with a 2 um centre channel), the write
* columns along its top edge and the read columns along its bottom edge. The sequencer, the predecoder and the write
* line drivers sit above the channel, beside the D pins, and the read line drivers below it, so every column line is
* fed at the centre and returns its far end from column 15. The replica read column stands beside column 15.
* Capacitance per um from the array's extraction, the larger figure of each layer: Metal3 0.274 fF/um (a write
* wordline strap, 30.0 fF over 109.4 um), Metal2 0.324 fF/um (an inner read bitline, 13.6 fF over 42 um).
.param m2_cap=0.324 m3_cap=0.274

* sequencer, kit cells
XSEQ CLK RST_N RE WE LAT_FB RWL_FB WWL_FB PRE_R_FB PRE_W_FB PRE_RBS PRE_WBS RD_PH WR_PH LAT_ENS ADDRESS_OPEN
+ DATA_OPEN_LOW DATA_OPEN_HIGH VDD VSS isalow_sequencer

* address and data latches beside the sequencer, opened by its three latch gates
XWAG ADDRESS_OPEN ADDRESS_GATE VSS isalow_wire length=10 width=0.2 cap_per_um={m2_cap}
XWDGL DATA_OPEN_LOW DATA_GATE_LOW VSS isalow_wire length=10 width=0.2 cap_per_um={m2_cap}
XWDGH DATA_OPEN_HIGH DATA_GATE_HIGH VSS isalow_wire length=10 width=0.2 cap_per_um={m2_cap}
XALAT0 A0 ADDRESS_GATE A_Q0 VDD VSS isalow_input_latch
XALAT1 A1 ADDRESS_GATE A_Q1 VDD VSS isalow_input_latch
XALAT2 A2 ADDRESS_GATE A_Q2 VDD VSS isalow_input_latch
XALAT3 A3 ADDRESS_GATE A_Q3 VDD VSS isalow_input_latch
XDLAT0 D0 DATA_GATE_LOW D_Q0 VDD VSS isalow_input_latch
XDLAT1 D1 DATA_GATE_LOW D_Q1 VDD VSS isalow_input_latch
XDLAT2 D2 DATA_GATE_LOW D_Q2 VDD VSS isalow_input_latch
XDLAT3 D3 DATA_GATE_LOW D_Q3 VDD VSS isalow_input_latch
XDLAT4 D4 DATA_GATE_LOW D_Q4 VDD VSS isalow_input_latch
XDLAT5 D5 DATA_GATE_LOW D_Q5 VDD VSS isalow_input_latch
XDLAT6 D6 DATA_GATE_LOW D_Q6 VDD VSS isalow_input_latch
XDLAT7 D7 DATA_GATE_LOW D_Q7 VDD VSS isalow_input_latch
XDLAT8 D8 DATA_GATE_HIGH D_Q8 VDD VSS isalow_input_latch
XDLAT9 D9 DATA_GATE_HIGH D_Q9 VDD VSS isalow_input_latch
XDLAT10 D10 DATA_GATE_HIGH D_Q10 VDD VSS isalow_input_latch
XDLAT11 D11 DATA_GATE_HIGH D_Q11 VDD VSS isalow_input_latch
XDLAT12 D12 DATA_GATE_HIGH D_Q12 VDD VSS isalow_input_latch
XDLAT13 D13 DATA_GATE_HIGH D_Q13 VDD VSS isalow_input_latch
XDLAT14 D14 DATA_GATE_HIGH D_Q14 VDD VSS isalow_input_latch
XDLAT15 D15 DATA_GATE_HIGH D_Q15 VDD VSS isalow_input_latch

* write line drivers above the channel
XBUF_PREW PRE_W PRE_WBS VDD VSS sg13g2_buf_4
XBUF_WR WR_EN WR_PH VDD VSS sg13g2_buf_4

* read line drivers below the channel, their inputs carried down from the sequencer
* LAT_EN opens only once the replica column has seen its zero, so Q never shows the precharged bitline first
XWPRE_DOWN PRE_RBS PRE_RBT VSS isalow_wire length=45 width=0.2 cap_per_um={m2_cap}
XWLAT_DOWN LAT_ENS LAT_ENT VSS isalow_wire length=45 width=0.2 cap_per_um={m2_cap}
XBUF_PRER PRE_R PRE_RBT VDD VSS sg13g2_buf_4
XLAT_NAND LAT_ENB LAT_ENT REP_SNS_C VDD VSS sg13g2_nand2_2
XLAT_INV LAT_EN LAT_ENB VDD VSS sg13g2_inv_4

* predecode above the channel, its lines down the row driver column
XWAQ0 A_Q0 A_QP0 VSS isalow_wire length=10 width=0.2 cap_per_um={m2_cap}
XWAQ1 A_Q1 A_QP1 VSS isalow_wire length=10 width=0.2 cap_per_um={m2_cap}
XWAQ2 A_Q2 A_QP2 VSS isalow_wire length=10 width=0.2 cap_per_um={m2_cap}
XWAQ3 A_Q3 A_QP3 VSS isalow_wire length=10 width=0.2 cap_per_um={m2_cap}
XPRED A_QP0 A_QP1 A_QP2 A_QP3 RD_PH WR_PH RPS0 RPS1 RPS2 RPS3 WPS0 WPS1 WPS2 WPS3 PBS0 PBS1 PBS2 PBS3 RPRS WPRS
+ VDD VSS isalow_predecode
* each predecode line as one section to the farthest row that it serves, 5 um above row 15
XWRPA0 RPS0 RPA0 VSS isalow_wire length=45.30 width=0.2 cap_per_um={m2_cap}
XWWPA0 WPS0 WPA0 VSS isalow_wire length=45.30 width=0.2 cap_per_um={m2_cap}
XWRPA1 RPS1 RPA1 VSS isalow_wire length=42.70 width=0.2 cap_per_um={m2_cap}
XWWPA1 WPS1 WPA1 VSS isalow_wire length=42.70 width=0.2 cap_per_um={m2_cap}
XWRPA2 RPS2 RPA2 VSS isalow_wire length=40.10 width=0.2 cap_per_um={m2_cap}
XWWPA2 WPS2 WPA2 VSS isalow_wire length=40.10 width=0.2 cap_per_um={m2_cap}
XWRPA3 RPS3 RPA3 VSS isalow_wire length=37.50 width=0.2 cap_per_um={m2_cap}
XWWPA3 WPS3 WPA3 VSS isalow_wire length=37.50 width=0.2 cap_per_um={m2_cap}
XWPB0 PBS0 PB0 VSS isalow_wire length=45.30 width=0.2 cap_per_um={m2_cap}
XWPB1 PBS1 PB1 VSS isalow_wire length=34.90 width=0.2 cap_per_um={m2_cap}
XWPB2 PBS2 PB2 VSS isalow_wire length=24.50 width=0.2 cap_per_um={m2_cap}
XWPB3 PBS3 PB3 VSS isalow_wire length=14.10 width=0.2 cap_per_um={m2_cap}
XWRPR RPRS RPR VSS isalow_wire length=5 width=0.2 cap_per_um={m2_cap}
XWWPR WPRS WPR VSS isalow_wire length=5 width=0.2 cap_per_um={m2_cap}

* row drivers at the array centre
XRDRV0 RPA0 PB0 RWL0 VDD VSS isalow_row_driver
XWDRV0 WPA0 PB0 WWL0 VDD VSS isalow_row_driver
XRDRV1 RPA1 PB0 RWL1 VDD VSS isalow_row_driver
XWDRV1 WPA1 PB0 WWL1 VDD VSS isalow_row_driver
XRDRV2 RPA2 PB0 RWL2 VDD VSS isalow_row_driver
XWDRV2 WPA2 PB0 WWL2 VDD VSS isalow_row_driver
XRDRV3 RPA3 PB0 RWL3 VDD VSS isalow_row_driver
XWDRV3 WPA3 PB0 WWL3 VDD VSS isalow_row_driver
XRDRV4 RPA0 PB1 RWL4 VDD VSS isalow_row_driver
XWDRV4 WPA0 PB1 WWL4 VDD VSS isalow_row_driver
XRDRV5 RPA1 PB1 RWL5 VDD VSS isalow_row_driver
XWDRV5 WPA1 PB1 WWL5 VDD VSS isalow_row_driver
XRDRV6 RPA2 PB1 RWL6 VDD VSS isalow_row_driver
XWDRV6 WPA2 PB1 WWL6 VDD VSS isalow_row_driver
XRDRV7 RPA3 PB1 RWL7 VDD VSS isalow_row_driver
XWDRV7 WPA3 PB1 WWL7 VDD VSS isalow_row_driver
XRDRV8 RPA0 PB2 RWL8 VDD VSS isalow_row_driver
XWDRV8 WPA0 PB2 WWL8 VDD VSS isalow_row_driver
XRDRV9 RPA1 PB2 RWL9 VDD VSS isalow_row_driver
XWDRV9 WPA1 PB2 WWL9 VDD VSS isalow_row_driver
XRDRV10 RPA2 PB2 RWL10 VDD VSS isalow_row_driver
XWDRV10 WPA2 PB2 WWL10 VDD VSS isalow_row_driver
XRDRV11 RPA3 PB2 RWL11 VDD VSS isalow_row_driver
XWDRV11 WPA3 PB2 WWL11 VDD VSS isalow_row_driver
XRDRV12 RPA0 PB3 RWL12 VDD VSS isalow_row_driver
XWDRV12 WPA0 PB3 WWL12 VDD VSS isalow_row_driver
XRDRV13 RPA1 PB3 RWL13 VDD VSS isalow_row_driver
XWDRV13 WPA1 PB3 WWL13 VDD VSS isalow_row_driver
XRDRV14 RPA2 PB3 RWL14 VDD VSS isalow_row_driver
XWDRV14 WPA2 PB3 WWL14 VDD VSS isalow_row_driver
XRDRV15 RPA3 PB3 RWL15 VDD VSS isalow_row_driver
XWDRV15 WPA3 PB3 WWL15 VDD VSS isalow_row_driver

* replica rows, one for each port, both above row 15 beside the sequencer, each returning the far end of a dummy
* wordline. The read replica's far end also drives the replica column's reading cells, down the array's right side.
XRREP RPR VDD RWL_REP VDD VSS isalow_row_driver
XWREP WPR VDD WWL_REP VDD VSS isalow_row_driver
XRDUM RWL_REP RWL_FAR VSS isalow_dummy_rwl
XWDUM WWL_REP WWL_FAR VSS isalow_dummy_wwl
XWRFB RWL_FAR RWL_FB VSS isalow_wire length=51.3 width=0.3 cap_per_um={m3_cap}
XWRCOL RWL_FAR RWL_REPCOL VSS isalow_wire length=45 width=0.2 cap_per_um={m2_cap}
XWWFB WWL_FAR WWL_FB VSS isalow_wire length=51.3 width=0.3 cap_per_um={m3_cap}

* array
XARRAY WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2
+ WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4
+ RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8
+ WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 VDDA VSS isalow_array

* write columns, their data carried out along the columns
XWCOL0 WBL0 WBLB0 D_QW0 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL1 WBL1 WBLB1 D_QW1 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL2 WBL2 WBLB2 D_QW2 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL3 WBL3 WBLB3 D_QW3 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL4 WBL4 WBLB4 D_QW4 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL5 WBL5 WBLB5 D_QW5 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL6 WBL6 WBLB6 D_QW6 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL7 WBL7 WBLB7 D_QW7 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL8 WBL8 WBLB8 D_QW8 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL9 WBL9 WBLB9 D_QW9 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL10 WBL10 WBLB10 D_QW10 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL11 WBL11 WBLB11 D_QW11 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL12 WBL12 WBLB12 D_QW12 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL13 WBL13 WBLB13 D_QW13 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL14 WBL14 WBLB14 D_QW14 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWCOL15 WBL15 WBLB15 D_QW15 WR_EN PRE_W VDD VDDA VSS isalow_write_column
XWDQ0 D_Q0 D_QW0 VSS isalow_wire length=56.33 width=0.3 cap_per_um={m3_cap}
XWDQ1 D_Q1 D_QW1 VSS isalow_wire length=49.61 width=0.3 cap_per_um={m3_cap}
XWDQ2 D_Q2 D_QW2 VSS isalow_wire length=42.91 width=0.3 cap_per_um={m3_cap}
XWDQ3 D_Q3 D_QW3 VSS isalow_wire length=36.20 width=0.3 cap_per_um={m3_cap}
XWDQ4 D_Q4 D_QW4 VSS isalow_wire length=29.48 width=0.3 cap_per_um={m3_cap}
XWDQ5 D_Q5 D_QW5 VSS isalow_wire length=22.77 width=0.3 cap_per_um={m3_cap}
XWDQ6 D_Q6 D_QW6 VSS isalow_wire length=16.07 width=0.3 cap_per_um={m3_cap}
XWDQ7 D_Q7 D_QW7 VSS isalow_wire length=9.36 width=0.3 cap_per_um={m3_cap}
XWDQ8 D_Q8 D_QW8 VSS isalow_wire length=9.36 width=0.3 cap_per_um={m3_cap}
XWDQ9 D_Q9 D_QW9 VSS isalow_wire length=16.07 width=0.3 cap_per_um={m3_cap}
XWDQ10 D_Q10 D_QW10 VSS isalow_wire length=22.77 width=0.3 cap_per_um={m3_cap}
XWDQ11 D_Q11 D_QW11 VSS isalow_wire length=29.48 width=0.3 cap_per_um={m3_cap}
XWDQ12 D_Q12 D_QW12 VSS isalow_wire length=36.20 width=0.3 cap_per_um={m3_cap}
XWDQ13 D_Q13 D_QW13 VSS isalow_wire length=42.91 width=0.3 cap_per_um={m3_cap}
XWDQ14 D_Q14 D_QW14 VSS isalow_wire length=49.61 width=0.3 cap_per_um={m3_cap}
XWDQ15 D_Q15 D_QW15 VSS isalow_wire length=56.33 width=0.3 cap_per_um={m3_cap}

* read columns and the replica column beside column 15
XRCOL0 RBL0 PRE_R LAT_EN Q0 VDD VDDA VSS isalow_read_column
XRCOL1 RBL1 PRE_R LAT_EN Q1 VDD VDDA VSS isalow_read_column
XRCOL2 RBL2 PRE_R LAT_EN Q2 VDD VDDA VSS isalow_read_column
XRCOL3 RBL3 PRE_R LAT_EN Q3 VDD VDDA VSS isalow_read_column
XRCOL4 RBL4 PRE_R LAT_EN Q4 VDD VDDA VSS isalow_read_column
XRCOL5 RBL5 PRE_R LAT_EN Q5 VDD VDDA VSS isalow_read_column
XRCOL6 RBL6 PRE_R LAT_EN Q6 VDD VDDA VSS isalow_read_column
XRCOL7 RBL7 PRE_R LAT_EN Q7 VDD VDDA VSS isalow_read_column
XRCOL8 RBL8 PRE_R LAT_EN Q8 VDD VDDA VSS isalow_read_column
XRCOL9 RBL9 PRE_R LAT_EN Q9 VDD VDDA VSS isalow_read_column
XRCOL10 RBL10 PRE_R LAT_EN Q10 VDD VDDA VSS isalow_read_column
XRCOL11 RBL11 PRE_R LAT_EN Q11 VDD VDDA VSS isalow_read_column
XRCOL12 RBL12 PRE_R LAT_EN Q12 VDD VDDA VSS isalow_read_column
XRCOL13 RBL13 PRE_R LAT_EN Q13 VDD VDDA VSS isalow_read_column
XRCOL14 RBL14 PRE_R LAT_EN Q14 VDD VDDA VSS isalow_read_column
XRCOL15 RBL15 PRE_R LAT_EN Q15 VDD VDDA VSS isalow_read_column
XRREPCOL RWL_REPCOL PRE_R REP_SNS VDD VDDA VSS isalow_replica_column
XWREPSNS REP_SNS REP_SNS_C VSS isalow_wire length=58.0 width=0.3 cap_per_um={m3_cap}

* Lines along the columns, fed at the centre channel. Each is one net with the capacitance of its Metal3 run, 2 x 4.355
* um to the first columns and 14 pitches of 6.71 um (PRE_R one pitch more, to the replica column). Drawn as 2-ohm
* sections they stopped KLU in long runs, and their RC is under a picosecond (doc/notes/timestep-too-small.md).
* The returns to the sequencer stay wire sections from the line's far end.
XCPRE_R PRE_R VSS cparasitic c={m3_cap*109.36e-15}
XWPRF PRE_R PRE_R_FB VSS isalow_wire length=103.0 width=0.3 cap_per_um={m3_cap}
XCLAT_EN LAT_EN VSS cparasitic c={m3_cap*102.65e-15}
XWLEF LAT_EN LAT_FB VSS isalow_wire length=96.3 width=0.3 cap_per_um={m3_cap}
XCPRE_W PRE_W VSS cparasitic c={m3_cap*102.65e-15}
XWPWF PRE_W PRE_W_FB VSS isalow_wire length=51.3 width=0.3 cap_per_um={m3_cap}
XCWR_EN WR_EN VSS cparasitic c={m3_cap*102.65e-15}
.ends isalow
