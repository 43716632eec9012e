isalow model block: sequencer, predecode and row drivers into the far read wordline
.include model_run.inc
.include sequencer.inc
.param period_ns=20

* the macro's line estimates, lumped here: 0.546 fF a column pitch, 6.3 fF for the run along the array side
.param column_pitch_c=0.546f side_run_c=6.3f

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VBENCH VBENCH 0 {vdd}

* reset released in the low phase, one read of word 15 at the rising edge
VCLK CLK_SRC 0 PWL(0 0 {0.5*period_ns*1e-9} 0 {0.5*period_ns*1e-9+1e-10} {vdd} {period_ns*1e-9} {vdd}
+ {period_ns*1e-9+1e-10} 0)
VRST_N RST_N_SRC 0 PWL(0 0 {0.25*period_ns*1e-9} 0 {0.25*period_ns*1e-9+1e-10} {vdd})
XBCLK CLK CLK_SRC VBENCH 0 sg13g2_buf_1
XBRST_N RST_N RST_N_SRC VBENCH 0 sg13g2_buf_1

* sequencer and its line drivers
XSEQ CLK RST_N VDD 0 VDD VDD VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 LAT_EN0 RWL_FB WWL_FB PRE_B0
+ PRE_BS RD_PH WR_PH LAT_ENS A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11
+ D_Q12 D_Q13 D_Q14 D_Q15 VDD 0 isalow_sequencer
XBUF_PRE PRE_B0 PRE_BS VDD 0 sg13g2_buf_8
XBUF_LAT LAT_EN0 LAT_ENS VDD 0 sg13g2_buf_4
XBUF_WR WR_EN0 WR_PH VDD 0 sg13g2_buf_4

* lumped lines: PRE_B runs past 32 columns and the array side, LAT_EN past 16 and the side, WR_PH past 16
* The lines' resistance (about 65 ohms end to end) adds a few picoseconds, so the sequencer's PRE_FB and LAT_FB
* take the near nodes.
XCPRE PRE_B0 0 cparasitic c={33*column_pitch_c+side_run_c}
XCLAT LAT_EN0 0 cparasitic c={16*column_pitch_c+side_run_c}
XCWR WR_EN0 0 cparasitic c={16*column_pitch_c}
XCAQ0 A_Q0 0 cparasitic c={side_run_c}
XCAQ1 A_Q1 0 cparasitic c={side_run_c}
XCAQ2 A_Q2 0 cparasitic c={side_run_c}
XCAQ3 A_Q3 0 cparasitic c={side_run_c}

* write and read columns on the lines
XWCOL0 WBL0 WBLB0 D_Q0 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL1 WBL1 WBLB1 D_Q1 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL2 WBL2 WBLB2 D_Q2 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL3 WBL3 WBLB3 D_Q3 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL4 WBL4 WBLB4 D_Q4 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL5 WBL5 WBLB5 D_Q5 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL6 WBL6 WBLB6 D_Q6 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL7 WBL7 WBLB7 D_Q7 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL8 WBL8 WBLB8 D_Q8 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL9 WBL9 WBLB9 D_Q9 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL10 WBL10 WBLB10 D_Q10 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL11 WBL11 WBLB11 D_Q11 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL12 WBL12 WBLB12 D_Q12 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL13 WBL13 WBLB13 D_Q13 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL14 WBL14 WBLB14 D_Q14 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XWCOL15 WBL15 WBLB15 D_Q15 WR_EN0 PRE_B0 VDD VDDA 0 isalow_write_column
XRCOL0 RBL0 PRE_B0 LAT_EN0 Q0 VDD VDDA 0 isalow_read_column
XRCOL1 RBL1 PRE_B0 LAT_EN0 Q1 VDD VDDA 0 isalow_read_column
XRCOL2 RBL2 PRE_B0 LAT_EN0 Q2 VDD VDDA 0 isalow_read_column
XRCOL3 RBL3 PRE_B0 LAT_EN0 Q3 VDD VDDA 0 isalow_read_column
XRCOL4 RBL4 PRE_B0 LAT_EN0 Q4 VDD VDDA 0 isalow_read_column
XRCOL5 RBL5 PRE_B0 LAT_EN0 Q5 VDD VDDA 0 isalow_read_column
XRCOL6 RBL6 PRE_B0 LAT_EN0 Q6 VDD VDDA 0 isalow_read_column
XRCOL7 RBL7 PRE_B0 LAT_EN0 Q7 VDD VDDA 0 isalow_read_column
XRCOL8 RBL8 PRE_B0 LAT_EN0 Q8 VDD VDDA 0 isalow_read_column
XRCOL9 RBL9 PRE_B0 LAT_EN0 Q9 VDD VDDA 0 isalow_read_column
XRCOL10 RBL10 PRE_B0 LAT_EN0 Q10 VDD VDDA 0 isalow_read_column
XRCOL11 RBL11 PRE_B0 LAT_EN0 Q11 VDD VDDA 0 isalow_read_column
XRCOL12 RBL12 PRE_B0 LAT_EN0 Q12 VDD VDDA 0 isalow_read_column
XRCOL13 RBL13 PRE_B0 LAT_EN0 Q13 VDD VDDA 0 isalow_read_column
XRCOL14 RBL14 PRE_B0 LAT_EN0 Q14 VDD VDDA 0 isalow_read_column
XRCOL15 RBL15 PRE_B0 LAT_EN0 Q15 VDD VDDA 0 isalow_read_column

* predecode and every row driver, as in the macro
XPRED A_Q0 A_Q1 A_Q2 A_Q3 RD_PH WR_PH RPA0 RPA1 RPA2 RPA3 WPA0 WPA1 WPA2 WPA3 PB0 PB1 PB2 PB3 RPR WPR VDD 0
+ isalow_predecode
XRDRV0 RPA0 PB0 RWL0 VDD 0 isalow_row_driver
XWDRV0 WPA0 PB0 WWL0 VDD 0 isalow_row_driver
XRDRV1 RPA1 PB0 RWL1 VDD 0 isalow_row_driver
XWDRV1 WPA1 PB0 WWL1 VDD 0 isalow_row_driver
XRDRV2 RPA2 PB0 RWL2 VDD 0 isalow_row_driver
XWDRV2 WPA2 PB0 WWL2 VDD 0 isalow_row_driver
XRDRV3 RPA3 PB0 RWL3 VDD 0 isalow_row_driver
XWDRV3 WPA3 PB0 WWL3 VDD 0 isalow_row_driver
XRDRV4 RPA0 PB1 RWL4 VDD 0 isalow_row_driver
XWDRV4 WPA0 PB1 WWL4 VDD 0 isalow_row_driver
XRDRV5 RPA1 PB1 RWL5 VDD 0 isalow_row_driver
XWDRV5 WPA1 PB1 WWL5 VDD 0 isalow_row_driver
XRDRV6 RPA2 PB1 RWL6 VDD 0 isalow_row_driver
XWDRV6 WPA2 PB1 WWL6 VDD 0 isalow_row_driver
XRDRV7 RPA3 PB1 RWL7 VDD 0 isalow_row_driver
XWDRV7 WPA3 PB1 WWL7 VDD 0 isalow_row_driver
XRDRV8 RPA0 PB2 RWL8 VDD 0 isalow_row_driver
XWDRV8 WPA0 PB2 WWL8 VDD 0 isalow_row_driver
XRDRV9 RPA1 PB2 RWL9 VDD 0 isalow_row_driver
XWDRV9 WPA1 PB2 WWL9 VDD 0 isalow_row_driver
XRDRV10 RPA2 PB2 RWL10 VDD 0 isalow_row_driver
XWDRV10 WPA2 PB2 WWL10 VDD 0 isalow_row_driver
XRDRV11 RPA3 PB2 RWL11 VDD 0 isalow_row_driver
XWDRV11 WPA3 PB2 WWL11 VDD 0 isalow_row_driver
XRDRV12 RPA0 PB3 RWL12 VDD 0 isalow_row_driver
XWDRV12 WPA0 PB3 WWL12 VDD 0 isalow_row_driver
XRDRV13 RPA1 PB3 RWL13 VDD 0 isalow_row_driver
XWDRV13 WPA1 PB3 WWL13 VDD 0 isalow_row_driver
XRDRV14 RPA2 PB3 RWL14 VDD 0 isalow_row_driver
XWDRV14 WPA2 PB3 WWL14 VDD 0 isalow_row_driver
XRDRV15 RPA3 PB3 RWL15 VDD 0 isalow_row_driver
XWDRV15 WPA3 PB3 WWL15 VDD 0 isalow_row_driver
XRREP RPR VDD RWL_REP VDD 0 isalow_row_driver
XWREP WPR VDD WWL_REP VDD 0 isalow_row_driver
XRDUM RWL_REP RWL_FB 0 isalow_dummy_rwl
XWDUM WWL_REP WWL_FB 0 isalow_dummy_wwl

* word 15: the extracted wire of both its lines and the sixteen cells on them, storing 0xAAAA
XCRWL RWL15 0 cparasitic c={rwl_wire_c}
XCWWL WWL15 0 cparasitic c={wwl_wire_c}
XCELL0 WBL0 WBLB0 RBL0 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL1 WBL1 WBLB1 RBL1 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL2 WBL2 WBLB2 RBL2 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL3 WBL3 WBLB3 RBL3 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL4 WBL4 WBLB4 RBL4 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL5 WBL5 WBLB5 RBL5 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL6 WBL6 WBLB6 RBL6 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL7 WBL7 WBLB7 RBL7 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL8 WBL8 WBLB8 RBL8 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL9 WBL9 WBLB9 RBL9 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL10 WBL10 WBLB10 RBL10 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL11 WBL11 WBLB11 RBL11 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL12 WBL12 WBLB12 RBL12 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL13 WBL13 WBLB13 RBL13 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL14 WBL14 WBLB14 RBL14 WWL15 RWL15 VDDA 0 isalow_bitcell
XCELL15 WBL15 WBLB15 RBL15 WWL15 RWL15 VDDA 0 isalow_bitcell
.ic v(xcell0.q)={0} v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)={0}
.ic v(xcell2.q)={0} v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)={0}
.ic v(xcell4.q)={0} v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)={0}
.ic v(xcell6.q)={0} v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)={0}
.ic v(xcell8.q)={0} v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)={0}
.ic v(xcell10.q)={0} v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)={0}
.ic v(xcell12.q)={0} v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)={0}
.ic v(xcell14.q)={0} v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)={0}

* the maximum step stays at 1 ns
.tran 5p {1.25*period_ns*1e-9} 0 1n
.save v(clk) v(rd_ph) v(rwl15) v(rwl_fb) v(lat_ens) v(lat_en0) v(pre_b0)

.control
set wr_singlescale
set wr_vecnames
run
wrdata front.txt v(clk) v(rd_ph) v(rwl15) v(rwl_fb) v(lat_ens) v(lat_en0) v(pre_b0)
.endc

.end
