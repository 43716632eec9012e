* isalow replica read column: a column that always reads zero, whose sense output times the latch enable

.subckt isalow_replica_column RWL PRE_B OUT VDD VDDA VSS
* precharge, keeper and sense inverter, each as in the read column so the replica trips with a real zero
XPRE RBL PRE_B VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XKEEP RBL SNS VDDA VDDA sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSNS_P SNS RBL VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSNS_N SNS RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* two reading cells, lower devices held on as under a stored zero
* Two stacks make up for the later wordline at the dummy's far end and for the buffer below, so the latch enable
* still arrives just after the real bitlines have tripped.
XRDLOW1 RDN1 VDDA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XRDACC1 RBL RWL RDN1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XRDLOW2 RDN2 VDDA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XRDACC2 RBL RWL RDN2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u

* fourteen idle cells, the drain and wire load of a real read bitline with the two above
XIDLE1 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE2 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE3 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE4 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE5 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE6 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE7 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE8 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE9 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE10 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE11 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE12 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE13 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIDLE14 RBL VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
* the drawn read bitline's extracted capacitance, 13.6 fF over 42 um of Metal2
XWIRE RBL RBL_FAR VSS isalow_wire length=42 width=0.2 cap_per_um=0.324

* buffer into 16 fF of wire to the latch enable gate, so the sense inverter sees about a real column's load
* first stage about the load of a real column's latch
XBUF1_P SNSB SNS VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBUF1_N SNSB SNS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second stage four times the first, for the wire
XBUF2_P OUT SNSB VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XBUF2_N OUT SNSB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.28u pd=3.28u
.ends isalow_replica_column
