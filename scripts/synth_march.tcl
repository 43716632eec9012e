# March engine synthesis to the kit's standard cells (yosys -c synth_march.tcl -- RTL LIBERTY OUTPUT_PREFIX)
yosys -import

lassign $argv rtl liberty output

read_verilog -sv $rtl
read_liberty -lib $liberty
synth -top isalow_march -flatten

# Flip-flops
# The register that reset sets maps to a flip-flop with RESET_B between two inverters.
dfflibmap -liberty $liberty

# Logic
# The same cell choice as the sequencer's, so that the netlist can join it in a transistor deck: no gate with three
# or more devices in series.
abc -liberty $liberty -dont_use *_4 -dont_use *_8 -dont_use *_16 -dont_use sg13g2_dlygate* \
    -dont_use sg13g2_and3* -dont_use sg13g2_and4* -dont_use sg13g2_nand3* -dont_use sg13g2_nand4* \
    -dont_use sg13g2_or3* -dont_use sg13g2_or4* -dont_use sg13g2_nor3* -dont_use sg13g2_nor4* \
    -dont_use sg13g2_a221oi* -dont_use sg13g2_mux4*
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean

# Checks
# A selection of several terms goes in as separate arguments ({*}), because one braced argument with spaces is a single
# pattern that matches nothing, and an assertion of none on it always passes.
check -assert
select -assert-none {t:$*}
select -assert-none {*}{t:* t:sg13g2_* %d}

tee -q -o $output.stat stat -liberty $liberty
write_json $output.json
write_verilog -noattr $output.v

# Clocks, on the netlist as written
# One clock gate, and every flip-flop behind it but one, run_before, which is on CLK itself.
design -reset
read_verilog $output.v
read_liberty -lib $liberty
hierarchy -top isalow_march
select -assert-count 1 t:sg13g2_lgcp_1
select -assert-none t:sg13g2_dl*
select -assert-count 2 {*}{w:CLK %x:+[CLK] w:CLK %d}
select -assert-count 1 {*}{w:CLK %x:+[CLK] t:sg13g2_lgcp_1 %i}
select -assert-count 1 {*}{w:CLK %x:+[CLK] t:sg13g2_dfrbp* %i}
select -assert-none {*}{t:sg13g2_dfrbp* w:CLK %x:+[CLK] w:gated_clock %x:+[CLK] %u %d}
