# Latch enable from the replica column came late

The first replica read column was one reading cell on a bitline loaded like a real one, its sense inverter driving
58 um of wire to a sg13g2_nand2_1 and an sg13g2_inv_4 onto the latch enable line. In the read bench at ss_cold,
1.08 V and 20 ns (extracted array) the access grew from 2.64 ns to 3.63 ns. Measured from the clock edge, the real
read bitlines reached 0.55 VDD at 2.18 ns, the replica's at 2.39 ns, the replica's sense output at the end of its wire
at 2.89 ns and the latch enable at the columns at 3.27 ns, so the latches opened 1.1 ns after the bitlines had
resolved.

There were three causes. The sense inverter, sized like a real column's, was driving 16 fF of wire, and the weak NAND
was driving the inverter's large input. The reading cell sat on the far end of the dummy read wordline below row 0,
so it saw the wordline later than the real cells. And the read replica wordline's return ran 96 um from below row 0
to the sequencer and loaded the dummy's far end, so the replica rose 40 to 140 ps after the far real wordline at tt
and ss_cold in the model bench.

Fix: the replica column has two reading cells in parallel, and a two-stage buffer (0.60/0.30 um, then 2.40/1.20 um)
after its sense inverter drives the wire, so the sense inverter carries about a real column's load and trips at the
same level. The NAND is an sg13g2_nand2_2. The read replica row sits above row 15 beside the write replica and the
sequencer, with a 5 um predecode wire and a 51 um return, and its far end reaches the replica column through 45 um of
Metal2 down the array's right side.

With the column alone repaired, the access at ss_cold and 1.08 V fell to 3.17 ns, with the replica's bitline reaching
0.55 VDD within 5 ps of the real ones and the latch enable 0.6 ns after them. With the row moved as well, at tt the
replica rises 9 to 34 ps before the far wordline and falls 31 to 39 ps after it (0.9 to 1.32 V), and the access at
ss_cold and 1.08 V is 3.06 ns. The sign-off run of f40626e gave 3.07 ns there.
