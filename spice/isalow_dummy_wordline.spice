* isalow dummy wordlines: the wire and gate load of a real wordline, for the replica rows
* A section is a sixteenth of the drawn strap: its resistance from the drawn length and width (32.1 ohms a line) and
* its capacitance from the array's extraction (20.9 fF a read wordline, 30.0 fF a write wordline, doc/wire_rc.rst).

.subckt isalow_dummy_rwl WL FAR VSS
* one read access gate a cell, as RD_ACC (0.30 um)
.param section_r=2.005 section_c=1.306f
RL0 WL L0 {section_r} tc1=3.53e-3
XCL0 L0 VSS cparasitic c={section_c}
XGL0_0 VSS L0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RL1 L0 L1 {section_r} tc1=3.53e-3
XCL1 L1 VSS cparasitic c={section_c}
XGL1_0 VSS L1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RL2 L1 L2 {section_r} tc1=3.53e-3
XCL2 L2 VSS cparasitic c={section_c}
XGL2_0 VSS L2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RL3 L2 L3 {section_r} tc1=3.53e-3
XCL3 L3 VSS cparasitic c={section_c}
XGL3_0 VSS L3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RL4 L3 L4 {section_r} tc1=3.53e-3
XCL4 L4 VSS cparasitic c={section_c}
XGL4_0 VSS L4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RL5 L4 L5 {section_r} tc1=3.53e-3
XCL5 L5 VSS cparasitic c={section_c}
XGL5_0 VSS L5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RL6 L5 L6 {section_r} tc1=3.53e-3
XCL6 L6 VSS cparasitic c={section_c}
XGL6_0 VSS L6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RL7 L6 FAR {section_r} tc1=3.53e-3
XCL7 FAR VSS cparasitic c={section_c}
XGL7_0 VSS FAR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RR0 WL R0 {section_r} tc1=3.53e-3
XCR0 R0 VSS cparasitic c={section_c}
XGR0_0 VSS R0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RR1 R0 R1 {section_r} tc1=3.53e-3
XCR1 R1 VSS cparasitic c={section_c}
XGR1_0 VSS R1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RR2 R1 R2 {section_r} tc1=3.53e-3
XCR2 R2 VSS cparasitic c={section_c}
XGR2_0 VSS R2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RR3 R2 R3 {section_r} tc1=3.53e-3
XCR3 R3 VSS cparasitic c={section_c}
XGR3_0 VSS R3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RR4 R3 R4 {section_r} tc1=3.53e-3
XCR4 R4 VSS cparasitic c={section_c}
XGR4_0 VSS R4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RR5 R4 R5 {section_r} tc1=3.53e-3
XCR5 R5 VSS cparasitic c={section_c}
XGR5_0 VSS R5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RR6 R5 R6 {section_r} tc1=3.53e-3
XCR6 R6 VSS cparasitic c={section_c}
XGR6_0 VSS R6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
RR7 R6 R7 {section_r} tc1=3.53e-3
XCR7 R7 VSS cparasitic c={section_c}
XGR7_0 VSS R7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends isalow_dummy_rwl

.subckt isalow_dummy_wwl WL FAR VSS
* two pass gates a cell, as PG (0.80 um)
.param section_r=2.005 section_c=1.875f
RL0 WL L0 {section_r} tc1=3.53e-3
XCL0 L0 VSS cparasitic c={section_c}
XGL0_0 VSS L0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGL0_1 VSS L0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RL1 L0 L1 {section_r} tc1=3.53e-3
XCL1 L1 VSS cparasitic c={section_c}
XGL1_0 VSS L1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGL1_1 VSS L1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RL2 L1 L2 {section_r} tc1=3.53e-3
XCL2 L2 VSS cparasitic c={section_c}
XGL2_0 VSS L2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGL2_1 VSS L2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RL3 L2 L3 {section_r} tc1=3.53e-3
XCL3 L3 VSS cparasitic c={section_c}
XGL3_0 VSS L3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGL3_1 VSS L3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RL4 L3 L4 {section_r} tc1=3.53e-3
XCL4 L4 VSS cparasitic c={section_c}
XGL4_0 VSS L4 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGL4_1 VSS L4 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RL5 L4 L5 {section_r} tc1=3.53e-3
XCL5 L5 VSS cparasitic c={section_c}
XGL5_0 VSS L5 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGL5_1 VSS L5 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RL6 L5 L6 {section_r} tc1=3.53e-3
XCL6 L6 VSS cparasitic c={section_c}
XGL6_0 VSS L6 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGL6_1 VSS L6 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RL7 L6 FAR {section_r} tc1=3.53e-3
XCL7 FAR VSS cparasitic c={section_c}
XGL7_0 VSS FAR VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGL7_1 VSS FAR VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RR0 WL R0 {section_r} tc1=3.53e-3
XCR0 R0 VSS cparasitic c={section_c}
XGR0_0 VSS R0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGR0_1 VSS R0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RR1 R0 R1 {section_r} tc1=3.53e-3
XCR1 R1 VSS cparasitic c={section_c}
XGR1_0 VSS R1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGR1_1 VSS R1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RR2 R1 R2 {section_r} tc1=3.53e-3
XCR2 R2 VSS cparasitic c={section_c}
XGR2_0 VSS R2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGR2_1 VSS R2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RR3 R2 R3 {section_r} tc1=3.53e-3
XCR3 R3 VSS cparasitic c={section_c}
XGR3_0 VSS R3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGR3_1 VSS R3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RR4 R3 R4 {section_r} tc1=3.53e-3
XCR4 R4 VSS cparasitic c={section_c}
XGR4_0 VSS R4 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGR4_1 VSS R4 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RR5 R4 R5 {section_r} tc1=3.53e-3
XCR5 R5 VSS cparasitic c={section_c}
XGR5_0 VSS R5 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGR5_1 VSS R5 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RR6 R5 R6 {section_r} tc1=3.53e-3
XCR6 R6 VSS cparasitic c={section_c}
XGR6_0 VSS R6 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGR6_1 VSS R6 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
RR7 R6 R7 {section_r} tc1=3.53e-3
XCR7 R7 VSS cparasitic c={section_c}
XGR7_0 VSS R7 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XGR7_1 VSS R7 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends isalow_dummy_wwl
