# Sequencer synthesis to the kit's standard cells (yosys -c synth_sequencer.tcl -- RTL LIBERTY OUTPUT_PREFIX)
yosys -import

lassign $argv rtl liberty output

# The built-in SystemVerilog frontend turns a latch's asynchronous clear into enable logic, which races when reset is
# released. read_verilog keeps it as a clear, so the latches map to cells with RESET_B.
read_verilog -sv $rtl
read_liberty -lib $liberty

# The latch gate and the data gates' shut term stay modules of their own until they are mapped, so that logic
# optimisation cannot fold them into the interlock or copy them for every latch.
setattr -mod -set keep_hierarchy 1 isalow_latch_gate isalow_write_shut
synth -top isalow_sequencer -flatten

# Latches
# The run latch opens on CLK low (GATE_N). The request latches open on the latch gate, active high, and must not take a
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
# Three nor2 of CLK and a shut term drive the ports that open the address and data latches beside the block, eight at
# most on each (the kit's fanout limit), and the first of them also the two request latches. They take the
# double-width cell, whose NMOS close the latches at the rising CLK edge. The data gates' shut term, PRE_B or a low WE,
# is one nand2b.
proc picked {expression} {
    return [split [string trim [tee -q -s result.string select -list {*}$expression]] "\n"]
}
set gate_cells [picked isalow_latch_gate/t:*]
if {[llength $gate_cells] != 1 || [llength [picked isalow_latch_gate/t:sg13g2_nor2_1]] != 1} {
    error "the latch gate is not one sg13g2_nor2_1: $gate_cells"
}
set shut_cells [picked isalow_write_shut/t:*]
if {[llength $shut_cells] != 1 || [llength [picked isalow_write_shut/t:sg13g2_nand2b_1]] != 1} {
    error "the data gates' shut term is not one sg13g2_nand2b_1: $shut_cells"
}
chtype -set sg13g2_nor2_2 isalow_latch_gate/t:sg13g2_nor2_1
setattr -mod -unset keep_hierarchy isalow_latch_gate isalow_write_shut
flatten -noscopeinfo
hierarchy -top isalow_sequencer
opt_clean

# Output drivers
# RD_PH and LAT_EN are the same function and would share one net, so each output gets a buffer of its own.
iopadmap -bits -outpad sg13g2_buf_2 A:X isalow_sequencer/w:PRE_R_B isalow_sequencer/w:PRE_W_B \
    isalow_sequencer/w:RD_PH isalow_sequencer/w:WR_PH isalow_sequencer/w:LAT_EN

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean

# Latch gate ports
# Each gate drives its port with nothing between, because the delay from CLK to the port is the inputs' hold time.
# Flattening leaves the port, the RTL's net and the gate's output as aliases of one net, which may reach the gate's
# output and, for ADDRESS_OPEN, the request latches, and no other pin or port. The data gates must take their shut term
# from the nand2b, and the nand2b must take PRE_B from the net that shuts the request latches.
set top isalow_sequencer
set shut_of {}
foreach {gate net port count} {
    gate_low open_low ADDRESS_OPEN 2 gate_mid open_mid DATA_OPEN_LOW 0 gate_high open_high DATA_OPEN_HIGH 0
} {
    set opening [list $top/w:$port %a]
    if {[llength [picked [list {*}$opening $top/w:$net %i]]] != 1
        || [llength [picked [list {*}$opening $top/w:$gate.OPEN %i]]] != 1
        || [picked [list {*}$opening $top/x:* %i]] ne "$top/$port"} {
        error "$port is not the output of $gate alone: [picked $opening]"
    }
    set latches [picked [list {*}$opening {%co1:+[GATE]} $top/t:sg13g2_dlh* %i]]
    if {[llength $latches] != $count} {
        error "expected $count request latches on $port, found [llength $latches]"
    }
    set loads [picked [list {*}$opening %co1 $top/t:* %i]]
    if {[llength $loads] != $count} {
        error "$port reaches cells other than the request latches: $loads"
    }
    set nor [list {*}$opening %ci1 $top/t:* %i]
    if {[llength [picked $nor]] != 1 || [llength [picked [list {*}$nor $top/t:sg13g2_nor2_2 %i]]] != 1} {
        error "$port is not driven by one sg13g2_nor2_2: [picked $nor]"
    }
    set clock [picked [list {*}$nor {%ci1:+[A,B]} $top/w:CLK %i]]
    set shut [list {*}$nor {%ci1:+[A,B]} $top/w:* %i $top/w:CLK %d]
    if {[llength $clock] != 1 || [llength [picked $shut]] != 1} {
        error "the gate of $port is not a NOR of CLK and one other net"
    }
    dict set shut_of $net $shut
}
foreach net {open_mid open_high} {
    set term [list {*}[dict get $shut_of $net] {%ci1:+[Y]} $top/t:sg13g2_nand2b_1 %i]
    if {[llength [picked $term]] != 1
        || [picked [list {*}$term {%ci1:+[A_N]} $top/w:* %i]] ne [picked [dict get $shut_of open_low]]
        || [picked [list {*}$term {%ci1:+[B]} $top/w:* %i]] ne "$top/WE"} {
        error "the gate of $net is not shut by PRE_B or a low WE through one sg13g2_nand2b_1"
    }
}
if {[llength [picked $top/t:sg13g2_dlh*]] != 2} {
    error "expected 2 request latches"
}

# Checks
check -assert
select -assert-none {t:$*}
select -assert-none {*}{t:* t:sg13g2_* %d}

tee -q -o $output.stat stat -liberty $liberty
write_json $output.json
write_verilog -noattr $output.v
