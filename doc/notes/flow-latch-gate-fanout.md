# Latch gates over the kit's fanout limit

Each of the two sg13g2_nor2_2 latch gates drove 11 latch GATE pins, and the kit's Liberty limits every output to a
fanout of 8. The routed sequencer met setup and hold at both corners, but OpenSTA reported both gates with a fanout
slack of -3 at slow and fast. The stock flow, left to repair, split each gate's net with a clock tree of three
sg13g2_buf_4, which delays the closing edge that the input hold rests on.

Fix: three gates share the latches, six on the first (the two request latches and the four address latches) and
eight data latches on each of the other two. The flow then reports no fanout violation. With the kit's latches still
inside the sequencer, the hold bench at ff_hot and 1.32 V gave a hold margin of 0.086 ns (flip-flop 0.154 ns against
the latch gates closing at 0.069 ns), against 0.075 ns with two gates, and 0.229 ns at ss_cold and 1.08 V against
0.215 ns.

The address and data latches have since moved into the hand-written latch block, so only the two request latches
remain on a gate inside the sequencer, and the synthesis script checks that count and that each gate drives its port
alone. The macro top hangs the four address latches and each group of eight data latches on the ports.
