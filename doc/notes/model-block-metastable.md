# Model block runs started cells at their metastable point

At fs_hot the model bench stopped twice in its block runs. The write margin sweep, sharing a deck with the read
current and the sense trip, found its cell holding zero at WWL = 0 (0.9 V). At 1.08 V the read current cell sat with
QB at 0.45 V, and the standby block drew 1.4 mA from VDDA. In each case the operating point needed gmin stepping, which
drops the nodesets, and the cells settled at their metastable point, as the macro decks did before they carried .ic.

Fix: the write margin sweep has a deck of its own, the same circuit as the write margin bench, whose nodeset holds at
every corner and sample there. The read current cell holds its zero through its own write port (WWL high, WBL low),
which does not touch the read stack. The standby current is averaged over the second half of a 20 ns transient that
starts every cell from a stored zero with .ic. At fs_hot 1.08 V the block then gave 0.32 uA and a read current of
40.7 uA.
