# What a short input window does

These are the failures of the setup and hold bench just below the least passing window (make setup-hold on
b0deb25, extracted array, 50 MHz, each corner at its own supply). That netlist had two latch gates and the kit's
latches for the address and data. The failures are the expected ones of a window that is too short, not design
faults, but they show which latch sets each figure.

A short hold lets a falling pin through first. At tt, ss_cold, sf_cold and ff_hot (hold at the pins 0.01 to 0.09 ns) the
request latches (sg13g2_dlhrq_1) took the falling pin of the following request and kept the rising one, so the
write and the read both became idle cycles: word 4 was not written and Q kept the word of the read before. At
fs_hot (0.089 ns) the address and data latches (sg13g2_dlhq_1) went first. Every falling address and data bit
was taken and every rising one kept, so the write landed in word 0 with 0x0000 and the read returned word 0.

A short setup shows the same asymmetry from the other side. At ff_hot (setup at the pins -0.015 ns) neither setup
cycle ran, because the rising request pin came too late. At tt (-0.011 ns) the write landed in word 0 with 0x005A,
a mix of both requests' address and data bits.

Each case is caught by the bench, because every pin differs between the two requests and the bench checks Q and
every stored word. The hold figures of that run were therefore set by a falling pin, and its least passing hold at
the pins (0.065 to 0.139 ns) stayed below the flip-flop's clock-to-output at every corner. The setup and hold table
now holds the runs of 018697f, with three latch gates and still the kit's latches, and has not been run on the
hand-written latch block.
