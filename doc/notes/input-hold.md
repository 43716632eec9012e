# Inputs taken after the clock edge

With the inputs driven from a register on the same clock edge, every access at ss_cold 1.08 V and ff_hot 1.32 V
took the next request. The input latches closed on the buffered PRE_B, which comes 0.49 to 0.51 ns after CLK at
ss_cold and 0.23 ns at ff_hot, far longer than a flip-flop's clock-to-output. The hold bench on that netlist read
16 bits wrong at ss_cold 1.08 V, so it sees the failure.

Fix: the latches are transparent while a NOR of CLK and a shut term is high, so they close at the rising CLK edge
through one gate and still open only once every line of the last access is down. Three sg13g2_nor2_2 gates in the
sequencer do this, each driving its port with nothing between:

| Port | Shut term | Opens |
|---|---|---|
| ADDRESS_OPEN | PRE_B, that is (CLK and RST_N) or BUSY | the request latches RE_Q and WE_Q, and A_Q[3:0] |
| DATA_OPEN_LOW | PRE_B or a low WE | D_Q[7:0] |
| DATA_OPEN_HIGH | PRE_B or a low WE | D_Q[15:8] |

The request latches are kit cells (sg13g2_dlhrq_1) inside the sequencer. The address and data latches are the
hand-written latch block beside it, reached over 10 um of wire, and the data gates share one sg13g2_nand2b_1 for
their shut term. The hold time is the delay from CLK to the latch gate pins less the delay from the pin to the
latch's data input.

Synthesis first undid the gate. Left to ABC, the enable became NOR(CLK, BUSY) and was copied once for every latch
(22 sg13g2_nor2b_1), and the request latches took sg13g2_dllrq_1 with an inverter ahead of GATE_N. The synthesis
script therefore keeps the latch gate and the data gates' shut term as modules of their own until they are mapped,
keeps the GATE_N latches out of the request latches' mapping, upsizes each gate to sg13g2_nor2_2, and stops unless
each port is driven by its own NOR of CLK alone.

The count of gates grew twice. One sg13g2_nor2_2 into all 22 kit latches closed them 0.108 ns after CLK at ff_hot
1.32 V against a flip-flop clock-to-output of 0.152 ns (hold bench, plain array of cells and nets with no wire load),
a margin of 44 ps, so the latches were split over two gates of 11 each. With two gates the hold bench measured, in
the clean-clone CI run of commit de14c15 (extracted array, 1.08 V unless given, 50 MHz):

| Corner | Flip-flop clock to pin | CLK to latch gates closed | Hold margin | Bit errors |
|---|---|---|---|---|
| tt | 0.296 ns | 0.143 ns | 0.153 ns | 0 |
| ss_cold | 0.394 ns | 0.179 ns | 0.215 ns | 0 |
| ff_hot | 0.219 ns | 0.112 ns | 0.108 ns | 0 |
| sf_cold | 0.303 ns | 0.149 ns | 0.154 ns | 0 |
| fs_hot | 0.279 ns | 0.135 ns | 0.145 ns | 0 |
| ff_hot, 1.32 V | 0.152 ns | 0.078 ns | 0.075 ns | 0 |

The flow's timing then showed each gate over the Liberty fanout limit of 8, which gave the third gate (see "Latch
gates over the kit's fanout limit"). In the sign-off run of f40626e, with three gates and the latch block, the hold
margin was least at ff_hot and 1.32 V, 0.083 ns (0.139 ns against 0.057 ns), and 0.231 ns at ss_cold and 1.08 V.

The margin leaves out the latch's own hold. In the latch block the input stage's NMOS turns off as OPEN falls, but its
PMOS turns off only one inverter later, on the local complement, while the data passes one inverter. The true margin
is therefore smaller by up to about one inverter delay.
