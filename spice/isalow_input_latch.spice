* isalow input latch: one address or data bit, transparent while OPEN is high

.subckt isalow_input_latch D OPEN Q VDD VSS
* gate complement, local so the latch closes one inverter after OPEN falls
XOPB_P OPENB OPEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOPB_N OPENB OPEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input path while OPEN is high, minimum, since it has the whole low phase
XIN_PD PIN D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XIN_PE STORE OPENB PIN VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XIN_NE STORE OPEN NIN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.026p ps=0.98u pd=0.49u
XIN_ND NIN D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u

* output inverter into up to 30 fF of wire and the columns' data inputs
XOUT_P Q STORE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOUT_N Q STORE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold feedback while OPEN is low, minimum so the input path overrides it
XHOLD_PQ PHOLD Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.026p ps=0.98u pd=0.49u
XHOLD_PE STORE OPEN PHOLD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u
XHOLD_NE STORE OPENB NHOLD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.026p ps=0.98u pd=0.49u
XHOLD_NQ NHOLD Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u
.ends isalow_input_latch
