# No clock tree
# CLK is one net to four pins, as in the macro, and the tree builder rewires every clock net it finds, frozen or not
# (ODB-0370). The clock is taken away while it runs and put back with the whole SDC after it.
delete_clock [all_clocks]
