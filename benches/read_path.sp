isalow read path bench: one read column, its sixteen cells and the read word's row driver under mismatch
.param vdd=1.2 period_ns=20 stored=0

.include ../spice/isalow_bitcell_half.spice
.include ../spice/isalow_bitcell.spice
.include ../spice/isalow_row_driver.spice
.include ../spice/isalow_read_column.spice

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VBENCH VBENCH 0 {vdd}
VHALF HALF 0 {vdd/2}
VSTORED STORED 0 {stored}

* bench clock
* The macro's sequencer releases the read precharge at the rising edge of CLK and raises the read phase line once
* the released line is seen at its far end. At ss_cold and 0.9 V the read wordline then reaches VDD/2 3.6 ns after
* the edge (the sequencer and decoder segments of the model's block runs), and the replica column opens the latch at
* about 5.6 ns. LAT_EN and the phase line are ANDs of CLK, so the latch closes and the wordline falls when CLK falls,
* and the precharge returns only once both are down. We keep these slow-corner delays at every corner, because the
* wordline then opens late for a read of zero and the precharge leaves early for a held one.
.param rise_ns=2 fall_ns={rise_ns+period_ns/2} select_ns={rise_ns+3.0} open_ns={rise_ns+5.6}
+ return_ns={fall_ns+2} stop_ns={fall_ns+4}
VPRE PRE_SRC 0 PWL(0 0 {rise_ns*1n} 0 {rise_ns*1n+0.1n} {vdd} {return_ns*1n} {vdd} {return_ns*1n+0.1n} 0)
VSEL SELECT_SRC 0 PWL(0 0 {select_ns*1n} 0 {select_ns*1n+0.1n} {vdd} {fall_ns*1n} {vdd} {fall_ns*1n+0.1n} 0)
VLAT LAT_SRC 0 PWL(0 0 {open_ns*1n} 0 {open_ns*1n+0.1n} {vdd} {fall_ns*1n} {vdd} {fall_ns*1n+0.1n} 0)

* kit buffers on the bench supply give every line a real edge
XBPRE PRE_B PRE_SRC VBENCH 0 sg13g2_buf_1
XBSEL SELECT SELECT_SRC VBENCH 0 sg13g2_buf_1
XBLAT LAT_EN LAT_SRC VBENCH 0 sg13g2_buf_1

* read word's row driver and its wordline
* The wordline carries its extracted wire (20.94 fF on RWL15, Array wire RC) and the read stacks of the word's
* other fifteen bits, each reading a zero into a bitline held at VDDA, which loads the line the most.
XRWL VDD SELECT RWL VDD 0 isalow_row_driver
XCRWL RWL 0 cparasitic c=20.94f
XLA1 LOAD_RBL RWL LN1 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL1 LN1 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA2 LOAD_RBL RWL LN2 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL2 LN2 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA3 LOAD_RBL RWL LN3 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL3 LN3 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA4 LOAD_RBL RWL LN4 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL4 LN4 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA5 LOAD_RBL RWL LN5 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL5 LN5 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA6 LOAD_RBL RWL LN6 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL6 LN6 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA7 LOAD_RBL RWL LN7 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL7 LN7 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA8 LOAD_RBL RWL LN8 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL8 LN8 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA9 LOAD_RBL RWL LN9 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL9 LN9 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA10 LOAD_RBL RWL LN10 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL10 LN10 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA11 LOAD_RBL RWL LN11 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL11 LN11 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA12 LOAD_RBL RWL LN12 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL12 LN12 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA13 LOAD_RBL RWL LN13 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL13 LN13 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA14 LOAD_RBL RWL LN14 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL14 LN14 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XLA15 LOAD_RBL RWL LN15 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XLL15 LN15 VDDA 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
VLOAD_RBL LOAD_RBL 0 {vdd}

* read column under test, 10 fF on Q
XCOL RBL PRE_B LAT_EN Q VDD VDDA 0 isalow_read_column
XCQ Q 0 cparasitic c=10f

* read bitline wire from the array's extraction
* Inner columns carry 13.59 fF and RBL7, the lightest, 8.43 fF (Array wire RC, the extracted table). A read of zero
* takes the heavier and a held one the lighter, the load that hurts each.
.param rbl_wire={stored > 0.5 ? 8.43e-15 : 13.59e-15}
XCRBL RBL 0 cparasitic c={rbl_wire}

* sixteen cells on the bitline, word 15 read, write side idle with its bitlines precharged
XC0 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC1 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC2 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC3 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC4 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC5 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC6 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC7 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC8 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC9 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC10 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC11 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC12 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC13 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC14 VDDA VDDA RBL 0 0 VDDA 0 isalow_bitcell
XC15 VDDA VDDA RBL 0 RWL VDDA 0 isalow_bitcell

* word 15 holds the stored value and the other fifteen its opposite
.ic v(xc15.q)={stored*vdd} v(xc15.qb)={(1-stored)*vdd} v(rbl)={vdd}
.ic v(xc0.q)={(1-stored)*vdd} v(xc1.q)={(1-stored)*vdd} v(xc2.q)={(1-stored)*vdd} v(xc3.q)={(1-stored)*vdd}
.ic v(xc4.q)={(1-stored)*vdd} v(xc5.q)={(1-stored)*vdd} v(xc6.q)={(1-stored)*vdd} v(xc7.q)={(1-stored)*vdd}
.ic v(xc8.q)={(1-stored)*vdd} v(xc9.q)={(1-stored)*vdd} v(xc10.q)={(1-stored)*vdd} v(xc11.q)={(1-stored)*vdd}
.ic v(xc12.q)={(1-stored)*vdd} v(xc13.q)={(1-stored)*vdd} v(xc14.q)={(1-stored)*vdd}
.ic v(xc0.qb)={stored*vdd} v(xc1.qb)={stored*vdd} v(xc2.qb)={stored*vdd} v(xc3.qb)={stored*vdd}
.ic v(xc4.qb)={stored*vdd} v(xc5.qb)={stored*vdd} v(xc6.qb)={stored*vdd} v(xc7.qb)={stored*vdd}
.ic v(xc8.qb)={stored*vdd} v(xc9.qb)={stored*vdd} v(xc10.qb)={stored*vdd} v(xc11.qb)={stored*vdd}
.ic v(xc12.qb)={stored*vdd} v(xc13.qb)={stored*vdd} v(xc14.qb)={stored*vdd}

* the latch starts on the opposite value, so a good read must move Q
.ic v(xcol.lat)={(1-stored)*vdd} v(xcol.latb)={stored*vdd}

* sense trip sweep of the column's own input
* The forcing resistor is open in the transient and closed to 1 ohm for the DC sweep, so the trip is that of the
* very devices that sense the bitline, with this sample's mismatch.
VSWEEP SWEEP 0 0
BFORCE FORCE 0 V={vdd}*V(SWEEP)
RFORCE FORCE RBL 1e15

* A maximum step of 0.5 ns stopped one ss_cold sample with 'Timestep too small', and 1 ns ran every sample.
.tran 0.1n {stop_ns*1n} 0 1n
.save v(rbl) v(lat_en) v(q) v(half) v(stored) v(xcol.sns)

.control
run
meas tran rbl_close_v find v(rbl) when v(lat_en)=v(half) fall=1
let q_end = v(q)[length(v(q)) - 1]
let half_v = v(half)[0]

* the trip lies between 0.3 and 0.8 VDD at every corner
alter rforce = 1
dc vsweep 0.3 0.8 0.004
meas dc sense_trip_v find v(rbl) when v(xcol.sns)=v(half)
let held = v(stored)[0]

if held
  let held_one_margin_mv = (tran1.rbl_close_v - sense_trip_v) * 1e3
  let held_one_bit_errors = tran1.q_end lt tran1.half_v
  print held_one_margin_mv
  print held_one_bit_errors
else
  let read_zero_margin_mv = (sense_trip_v - tran1.rbl_close_v) * 1e3
  let read_zero_bit_errors = tran1.q_end gt tran1.half_v
  print read_zero_margin_mv
  print read_zero_bit_errors
end
.endc

.end
