isalow model block: one read of word 15 through the macro top, the extracted array included
.include model_run.inc
.include macro.inc
.include model_ic.inc
* the clock period, which the bench sets for the supply
.include model_front.inc

* reset released in the low phase, one read of word 15 at the rising edge
VCLK CLK_SRC 0 PWL(0 0 {0.5*period_ns*1e-9} 0 {0.5*period_ns*1e-9+1e-10} {vdd} {period_ns*1e-9} {vdd}
+ {period_ns*1e-9+1e-10} 0)
VRST_N RST_N_SRC 0 PWL(0 0 {0.25*period_ns*1e-9} 0 {0.25*period_ns*1e-9+1e-10} {vdd})
XBCLK CLK CLK_SRC VBENCH 0 sg13g2_buf_1
XBRST_N RST_N RST_N_SRC VBENCH 0 sg13g2_buf_1

* requests held from the start: read, no write, address 15, data 0
VRE RE 0 {vdd}
VWE WE 0 0
VA0 A0 0 {vdd}
VA1 A1 0 {vdd}
VA2 A2 0 {vdd}
VA3 A3 0 {vdd}
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VD4 D4 0 0
VD5 D5 0 0
VD6 D6 0 0
VD7 D7 0 0
VD8 D8 0 0
VD9 D9 0 0
VD10 D10 0 0
VD11 D11 0 0
VD12 D12 0 0
VD13 D13 0 0
VD14 D14 0 0
VD15 D15 0 0

* The output latches start at ones, so that every zero of 0xAAAA moves its Q once the latch enable opens.
.ic v(xdut.xrcol0.lat)={vdd} v(xdut.xrcol1.lat)={vdd} v(xdut.xrcol2.lat)={vdd} v(xdut.xrcol3.lat)={vdd}
.ic v(xdut.xrcol4.lat)={vdd} v(xdut.xrcol5.lat)={vdd} v(xdut.xrcol6.lat)={vdd} v(xdut.xrcol7.lat)={vdd}
.ic v(xdut.xrcol8.lat)={vdd} v(xdut.xrcol9.lat)={vdd} v(xdut.xrcol10.lat)={vdd} v(xdut.xrcol11.lat)={vdd}
.ic v(xdut.xrcol12.lat)={vdd} v(xdut.xrcol13.lat)={vdd} v(xdut.xrcol14.lat)={vdd} v(xdut.xrcol15.lat)={vdd}

* the maximum step stays at 1 ns
.tran 5p {1.25*period_ns*1e-9} 0 1n
.save v(clk) v(xdut.rd_ph) v(xdut.rwl15) v(xdut.rwl_fb) v(xdut.lat_ens) v(xdut.lat_en)
+ v(xdut.lat_fb) v(xdut.xrrepcol.rbl) v(q0) v(q2) v(q4) v(q6) v(q8) v(q10) v(q12) v(q14) v(xdut.rbl0) v(xdut.rbl2)
+ v(xdut.rbl4) v(xdut.rbl6) v(xdut.rbl8) v(xdut.rbl10) v(xdut.rbl12) v(xdut.rbl14)

.control
set wr_singlescale
set wr_vecnames
run
wrdata front.txt v(clk) v(xdut.rd_ph) v(xdut.rwl15) v(xdut.rwl_fb) v(xdut.lat_ens) v(xdut.lat_en)
+ v(xdut.lat_fb) v(xdut.xrrepcol.rbl) v(q0) v(q2) v(q4) v(q6) v(q8) v(q10) v(q12) v(q14) v(xdut.rbl0) v(xdut.rbl2)
+ v(xdut.rbl4) v(xdut.rbl6) v(xdut.rbl8) v(xdut.rbl10) v(xdut.rbl12) v(xdut.rbl14)
.endc

.end
