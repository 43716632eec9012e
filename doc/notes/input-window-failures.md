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

## WE late on the hand-written latches

The data latches open only while WE is high in the low phase, and WE reaches their gates through the sequencer's
write shut term and the two data gates. At tt the data gates rose through VDD/2 about 0.20 ns after WE did at the
pin, and they close 0.09 ns after CLK rises. So WE needs about 0.3 ns of setup at the pins, several times what the
other pins need. We ran the setup and hold bench at tt (1.2 V, 50 MHz, extracted array) with WE alone moved late
and every other pin a quarter period ahead of the edge:

| Run | WE setup at the pins (ns) | Data gates | Late WE write |
|---|---|---|---|
| tt-we0.35 | 0.396 | open 0.28 ns | right |
| tt-we0.3 | 0.347 | open 0.24 ns | right |
| tt-we0.25 | 0.295 | open 0.17 ns, peak 1.04 V | 6 ones that should have become zeros kept |
| tt-we0.2 | 0.249 | runt pulse, peak 0.77 V | 16 bits wrong |
| tt-we0.15 | 0.203 | runt pulse, peak 0.52 V | 16 bits wrong |
| tt-we0.05 | 0.101 | stay shut (19 mV) | 16 bits wrong |

The first three rows were run on the sequence of commit 8ef6e28. The last three were run on the same netlist with
an earlier version of it, in which the latches held the old word itself, so the words alone do not tell an idle
cycle from a write of the old data there. The runt pulses are why the failure sets in sharply. In the partial failure only ones
failed to become zeros, which is the direction in which a latch's store node rises through its two series PMOS.

The same path now limits the setup of all the pins together, because WE moves with them. At tt with every pin
0.098 ns ahead of the edge (tt-s0.05-h0.15 on 8ef6e28) the data gates stayed shut and all 16 bits of the setup
write were wrong, where 018697f, with the kit latches, passed at 0.105 ns. The setup figures of the table will
follow the WE path once it is run on the current netlist.
