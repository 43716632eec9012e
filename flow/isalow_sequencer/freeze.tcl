# Freeze the mapped netlist
# Every cell and net is kept as synthesised, because the macro simulates this netlist and its hold margin rests on
# CLK reaching the latch gates through one NOR. Repair can then only report, and any cell that a step still adds
# shows in the comparison with the mapped netlist.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
