# Inputs taken after the clock edge

With the inputs driven from a register on the same clock edge, every access at ss_cold 1.08 V and ff_hot 1.32 V
took the next request. The input latches closed on the buffered PRE_B, which comes 0.49 to 0.51 ns after CLK at
ss_cold and 0.23 ns at ff_hot, far longer than a flip-flop's clock-to-output.

Fix: the latches are transparent while NOR(CLK, PRE_B) is high, so they close at the rising CLK edge through one gate
and still open only once the precharge is back (after BUSY_FB). The hold time is the delay from CLK to the latch gate
pins less the delay from the pin to the latch's data input.

Two synthesis traps came with it. Left to ABC, the enable became NOR(CLK, BUSY) and was copied once for every latch
(22 sg13g2_nor2b_1), and the request latches took sg13g2_dllrq_1 with an inverter ahead of GATE_N. The synthesis
script now keeps the gate as a module of its own until it is mapped, maps the input latches to the active-high cells
(sg13g2_dlhq_1, sg13g2_dlhrq_1) and upsizes the gate to sg13g2_nor2_2.

One sg13g2_nor2_2 into all 22 latch gates closed them 0.108 ns after CLK at ff_hot 1.32 V against a flip-flop
clock-to-output of 0.152 ns (hold bench, with the plain array of cells and nets and no wire load), a margin of
44 ps. The latches are therefore split over two
such gates of 11 latches each.

With two gates the hold bench measured, in the clean-clone CI run of commit de14c15 (extracted array, 1.08 V unless
given, 50 MHz):

| Corner | Flip-flop clock to pin | CLK to latch gates closed | Hold margin | Bit errors |
|---|---|---|---|---|
| tt | 0.296 ns | 0.143 ns | 0.153 ns | 0 |
| ss_cold | 0.394 ns | 0.179 ns | 0.215 ns | 0 |
| ff_hot | 0.219 ns | 0.112 ns | 0.108 ns | 0 |
| sf_cold | 0.303 ns | 0.149 ns | 0.154 ns | 0 |
| fs_hot | 0.279 ns | 0.135 ns | 0.145 ns | 0 |
| ff_hot, 1.32 V | 0.152 ns | 0.078 ns | 0.075 ns | 0 |

The flow's timing then showed each gate over the Liberty fanout limit of 8, so the latches are now split over three
gates of 8, 8 and 6 (flow-latch-gate-fanout.md), which closes them slightly sooner.

The margin leaves out the latch's own hold. Inside the latch the input stage turns off one or two inverters after GATE
falls, while the data passes one inverter, so the true margin is smaller by up to about one inverter delay.

The same bench on the earlier netlist, whose latches closed on the buffered PRE_B, read 16 bits wrong at ss_cold
1.08 V, so it sees the failure.
