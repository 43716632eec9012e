# The model was compared at its own fit points

Each access law of the model has three parameters and was fitted to block runs at 0.9, 1.08 and 1.32 V, so it passed
exactly through them. Four of the five corners are compared at 1.08 or 1.32 V, so model_access_agreement measured
only how well the segments add up to the read, not how well the laws follow the supply. The 0.8 V end of
`make model-records` was an extrapolation as well, and it stopped there: the latch enable's return from the far
column is a wire delay of about half a picosecond with no threshold behaviour, and a threshold law fitted it a
threshold of 0.81 to 0.88 V.

Fix: every law is fitted by least squares at supplies that no comparison uses, with more supplies than parameters.
The cell, bitline and standby blocks run at 0.8, 0.98, 1.14, 1.26 and 1.4 V, and the read through the macro top at
0.8, 0.98, 1.14 and 1.4 V, so 1.08 to 1.32 V lies between fit points. The read through the macro top runs a 40 ns
clock at 0.8 V, because at ss_cold its access is about 11 ns. The bench prints each law's worst relative residual.
The threshold search now fails when its best threshold lies at the end of its grid, and the latch enable's return is
a straight line in the supply. The sg13_lv models give 1.5 V as their largest drain-source voltage, so 1.4 V is
inside them.
