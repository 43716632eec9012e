# Sequencer synthesis to the kit's standard cells (yosys -c synth_sequencer.tcl -- RTL LIBERTY OUTPUT_PREFIX)
yosys -import

lassign $argv rtl liberty output

# The built-in SystemVerilog frontend turns a latch's asynchronous clear into enable logic, which races when reset is
# released. read_verilog keeps it as a clear, so the latches map to cells with RESET_B.
read_verilog -sv $rtl
read_liberty -lib $liberty

# The latch gate stays a module of its own until it is mapped, so that logic optimisation cannot fold it into the
# interlock or copy it for every latch.
setattr -mod -set keep_hierarchy 1 isalow_latch_gate
synth -top isalow_sequencer -flatten

# Latches
# The run latch opens on CLK low (GATE_N). The input latches open on the latch gate, active high, and must not take a
# GATE_N cell, which would put an inverter between the gate and the latches.
dfflibmap -liberty $liberty isalow_sequencer/w:run %ci1
dfflibmap -liberty $liberty -dont_use sg13g2_dll*

# Logic
# No gate with three or more devices in series: with every input off, the middle nodes of such a stack float a
# fraction of a millivolt apart, and ngspice stops on them with "Timestep too small".
abc -liberty $liberty -dont_use *_4 -dont_use *_8 -dont_use *_16 -dont_use sg13g2_dlygate* \
    -dont_use sg13g2_and3* -dont_use sg13g2_and4* -dont_use sg13g2_nand3* -dont_use sg13g2_nand4* \
    -dont_use sg13g2_or3* -dont_use sg13g2_or4* -dont_use sg13g2_nor3* -dont_use sg13g2_nor4* \
    -dont_use sg13g2_a221oi* -dont_use sg13g2_mux4*
opt_clean

# Latch gates
# Three nor2 of CLK and PRE_B drive 8, 8 and 6 input latches, within the Liberty fanout limit of 8. They take the
# double-width cell, whose NMOS close the latches at the rising CLK edge.
set gate_cells [tee -q -s result.string select -list isalow_latch_gate/t:*]
if {[llength $gate_cells] != 1 || [llength [tee -q -s result.string select -list isalow_latch_gate/t:sg13g2_nor2_1]] != 1} {
    error "the latch gate is not one sg13g2_nor2_1: $gate_cells"
}
chtype -set sg13g2_nor2_2 isalow_latch_gate/t:sg13g2_nor2_1
setattr -mod -unset keep_hierarchy isalow_latch_gate
flatten -noscopeinfo
hierarchy -top isalow_sequencer
opt_clean

# Flattening leaves each gate output with two names, its own and the RTL's.
foreach {gate net count} {gate_low open_low 8 gate_mid open_mid 8 gate_high open_high 6} {
    set latches [tee -q -s result.string select -list isalow_sequencer/w:$net isalow_sequencer/w:$gate.OPEN %u \
        %co1:+\[GATE\] isalow_sequencer/t:sg13g2_dlh* %i]
    if {[llength $latches] != $count} {
        error "expected $count input latches on $net, found [llength $latches]"
    }
}
if {[llength [tee -q -s result.string select -list isalow_sequencer/t:sg13g2_dlh*]] != 22} {
    error "expected 22 input latches"
}

# Output drivers
# RD_PH and LAT_EN are the same function and would share one net, so each output gets a buffer of its own.
iopadmap -bits -outpad sg13g2_buf_2 A:X isalow_sequencer/w:PRE_B isalow_sequencer/w:RD_PH \
    isalow_sequencer/w:WR_PH isalow_sequencer/w:LAT_EN

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean

# Checks
check -assert
select -assert-none {t:$*}
select -assert-none {t:* t:sg13g2_* %d}

tee -q -o $output.stat stat -liberty $liberty
write_json $output.json
write_verilog -noattr $output.v
