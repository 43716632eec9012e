# Latch gates over the kit's fanout limit

Each of the two sg13g2_nor2_2 latch gates drives 11 latch GATE pins, and the kit's Liberty limits every output to a
fanout of 8. The routed sequencer meets setup and hold at both corners, but OpenSTA reports both gates with a fanout
slack of -3 at slow and fast. The stock flow, left to repair, split each gate's net with a clock tree of three
sg13g2_buf_4, which delays the closing edge that the input hold rests on.

This is open. Three gates of 8, 8 and 6 latches would meet the limit without a buffer after the NOR, and the hold
bench would then show whether the closing edge moves. The split is made by the synthesis script, which checks for
11 latches on each gate.
