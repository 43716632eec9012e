# Replica wordlines fell before the real ones

The model's block runs time the read replica's far end (RWL_FB) against the far read wordline. With the dummy
wordlines still carrying the wire estimate made before the array was drawn (0.546 fF and 1.50 ohms a section, 8.7 fF
a line), the replica fell 0.04 to 0.11 ns before RWL15 was below 10% of VDD (tt, 1.32 to 0.9 V). The extracted read
wordline carries 20.9 fF and the write wordline 30.0 fF, two and a half to three and a half times the estimate, so the
replica no longer saw a real wordline's load. BUSY dropped early, and the precharge clearance held only through the
delay of the PRE_B path.

Fix: each dummy section now carries a sixteenth of the drawn strap's resistance and of the extracted capacitance. In
the model bench's block runs of the CI run of f94e303 the replica falls 4 to 35 ps before the wordline and rises 10 to
57 ps before it, over the five corners and 0.9, 1.08 and 1.32 V. The precharge clearance at ff_hot and 1.08 V rose from
0.163 to 0.227 ns, and the average supply current from 93.8 to 95.3 uA (with the third latch gate of the same run).
The lead that was left in that run came from the predecode, because the replica's predecode line drives one row
driver and a real one drives four. The read replica row has since moved above row 15, and at tt its far end now falls
31 to 39 ps after the far read wordline (see "Latch enable from the replica column came late").

The model's testbench still keeps each replica no earlier than its wordlines on the fall, because the model switches
the precharge lines at once, and the precharge clearance rows measure the real outcome on transistors.
