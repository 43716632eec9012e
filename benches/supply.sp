isalow supply bench: alternating writes and reads of the checkerboard and of the worst data, each block group on its own supplies
.include ../spice/isalow.spice
.include ../build/stim/isalow_split.spice
.include ../build/stim/supply.inc
.param vdd=1.2 period_ns=20

VDD_SEQUENCER VDD_SEQUENCER 0 {vdd}
VDDA_SEQUENCER VDDA_SEQUENCER 0 {vdd}
VDD_ROW VDD_ROW 0 {vdd}
VDDA_ROW VDDA_ROW 0 {vdd}
VDD_WRITE_COLUMNS VDD_WRITE_COLUMNS 0 {vdd}
VDDA_WRITE_COLUMNS VDDA_WRITE_COLUMNS 0 {vdd}
VDD_READ_COLUMNS VDD_READ_COLUMNS 0 {vdd}
VDDA_READ_COLUMNS VDDA_READ_COLUMNS 0 {vdd}
VDD_ARRAY VDD_ARRAY 0 {vdd}
VDDA_ARRAY VDDA_ARRAY 0 {vdd}
VBENCH VBENCH 0 {vdd}

XDUT CLK RST_N RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD_SEQUENCER VDDA_SEQUENCER VDD_ROW VDDA_ROW VDD_WRITE_COLUMNS VDDA_WRITE_COLUMNS
+ VDD_READ_COLUMNS VDDA_READ_COLUMNS VDD_ARRAY VDDA_ARRAY 0 isalow_split
.include outputs.inc

* maximum step a tenth of the period, at least 1 ns
* Between the edges nothing moves, so a long period costs no more time points than a short one.
.tran 0.1n {stop_periods*period_ns*1e-9} 0 {max(1, period_ns/10)*1e-9}

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(clk) v(vdd_sequencer) i(vdd_sequencer) i(vdda_sequencer) i(vdd_row) i(vdda_row)
+ i(vdd_write_columns) i(vdda_write_columns) i(vdd_read_columns) i(vdda_read_columns) i(vdd_array) i(vdda_array) )
save $probes
run
wrdata supply.txt $probes
.endc
