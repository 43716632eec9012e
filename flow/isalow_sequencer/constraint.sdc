# isalow_sequencer timing at 50 MHz

set period 20.0
create_clock -name CLK -period $period [get_ports CLK]

# Every input but the feedback comes from a kit flip-flop clocked by the same rising edge.
# Minimum delay: clock to Q of sg13g2_dfrbp_1, the least entry of its CLK to Q tables (CLK slew 18.6 ps, 1 fF). The
# timing script reads it from the Liberty of the corner that it loads. The flow loads both corners at once and takes
# the fast one, 0.119 ns (cell_fall in sg13g2_stdcell_fast_1p32V_m40C.lib). Maximum delay: the slow corner's clock to
# Q with the wire to the macro.
if {[info exists ::env(ISALOW_FLOP_CLOCK_TO_Q_NS)]} {
  set flop_clock_to_q_min $::env(ISALOW_FLOP_CLOCK_TO_Q_NS)
} else {
  set flop_clock_to_q_min 0.119
}
set flop_clock_to_q_max 1.0

set requests [get_ports {RE WE RST_N}]
set_input_delay -clock CLK -min $flop_clock_to_q_min $requests
set_input_delay -clock CLK -max $flop_clock_to_q_max $requests
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RE WE RST_N}]

# Array feedback
# PRE_R_FB and PRE_W_FB are the precharge lines seen at their far ends, so each rises after CLK rises and falls after
# its port's replica falls. The replica wordlines and the far end of LAT_EN rise within the high phase and fall after
# CLK falls.
set replicas [get_ports {LAT_FB RWL_FB WWL_FB}]
set returns [get_ports {PRE_R_FB PRE_W_FB}]
set_input_delay -clock CLK -rise -min 0.1 $returns
set_input_delay -clock CLK -rise -max 1.0 $returns
set_input_delay -clock CLK -clock_fall -fall -min 0.2 -add_delay $returns
set_input_delay -clock CLK -clock_fall -fall -max 3.0 -add_delay $returns
set_input_delay -clock CLK -rise -min 0.2 $replicas
set_input_delay -clock CLK -rise -max 5.0 $replicas
set_input_delay -clock CLK -clock_fall -fall -min 0.2 -add_delay $replicas
set_input_delay -clock CLK -clock_fall -fall -max 2.0 -add_delay $replicas

# Phase lines
# They must be up 2.75 ns after CLK rises, which is the 5 ns access limit less the later segments of the access
# budget (row driver, wordline, bitline, sense and output). They must be down 1 ns after CLK falls, so that the
# replica wordlines behind them are down within the 2 ns that the feedback inputs allow.
set phases [get_ports {RD_PH WR_PH LAT_EN}]
set_output_delay -clock CLK -rise -min 0.0 $phases
set_output_delay -clock CLK -rise -max [expr {$period - 2.75}] $phases
set_output_delay -clock CLK -fall -min 0.0 -add_delay $phases
set_output_delay -clock CLK -fall -max [expr {$period / 2 - 1.0}] -add_delay $phases

# Precharge
# PRE_R_B and PRE_W_B rise on the clock itself. Each falls after its port's replica and must come 5 ns before the
# next rising edge at the latest, which leaves that time for the bitline precharge.
set precharges [get_ports {PRE_R_B PRE_W_B}]
set_output_delay -clock CLK -fall -min 0.0 $precharges
set_output_delay -clock CLK -fall -max 5.0 $precharges

# Latch gates
# ADDRESS_OPEN, DATA_OPEN_LOW and DATA_OPEN_HIGH open the address and data latches beside the block. Each must fall
# within 0.2 ns of the rising CLK, because that delay sets the hold time of A and D, which must stay below the clock to
# output of the kit flip-flops that drive them in the hold bench. Each must rise once the replicas are down and 5 ns
# before the next rising edge at the latest, as the precharge lines must, so that the latches pass A and D on to the
# predecoder and the write columns in time. An early edge harms nothing, so there is no minimum.
set gates [get_ports {ADDRESS_OPEN DATA_OPEN_LOW DATA_OPEN_HIGH}]
set_output_delay -clock CLK -fall -max [expr {$period - 0.2}] $gates
set_output_delay -clock CLK -rise -max 5.0 -add_delay $gates

set_load 0.01 [all_outputs]

# Exceptions
# CLK shuts each latch gate through one NOR, and the shut term on the NOR's other pin (PRE_B, or for the data gates
# PRE_B or a low WE), which is CLK delayed, only holds the gate shut until BUSY falls. CLK therefore stops as a clock
# at the NOR's shut pin, or the closing edge would be timed late by the PRE_B path. WE then reaches the data gates as
# data, and their rise limit times it. The netlist may keep each port's net under the gate's name, so the gates are
# found from the ports' fanin.
set shut_pins {}
foreach driver [get_fanin -to $gates -flat -pin_levels 1] {
  if {[get_property $driver is_port] || [get_property $driver direction] ne "output"} {
    continue
  }
  foreach pin [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"] {
    if {[get_full_name [get_nets -of_objects $pin]] ne "CLK"} {
      lappend shut_pins $pin
    }
  }
}
if {[llength $shut_pins] != 3} {
  error "expected three latch gates with a shut pin each, found [llength $shut_pins] shut pins"
}
# Only in the final timing runs, which set the flip-flop figure: the flow repairs nothing in this frozen netlist, and
# a clock sense left behind when the clock is taken away for the tree builder crashed OpenROAD's SDC writer.
if {[info exists ::env(ISALOW_FLOP_CLOCK_TO_Q_NS)]} {
  set_sense -type clock -stop_propagation -clocks [get_clocks CLK] $shut_pins
}

# A gate's fall needs the 0.2 ns limit only when CLK rises. Its shut term rises otherwise only with the replicas or
# with reset released, while CLK already holds the gate low, or with a falling WE, which leaves the data latches no
# write to hold.
set_false_path -through $shut_pins -fall_to $gates

# Reset may fall and rise at any time: it ends an access at once, like the falling clock, and the run latch holds
# off the next one, so the clock gating check on the gate of CLK and RST_N does not apply.
set reset_gates {}
foreach pin [get_pins -of_objects [get_nets RST_N] -filter "direction == input"] {
  if {[lsearch -exact [all_registers -async_pins] $pin] < 0} {
    lappend reset_gates [get_cells -of_objects $pin]
  }
}
if {[llength $reset_gates] == 0} {
  error "no gate of RST_N found"
}
set_disable_inferred_clock_gating $reset_gates

# The run and request latches move only while CLK is low, and reach the phase lines only through the gate that CLK
# holds shut. The clock gating checks on that gate time them against the rising edge.
set_false_path -from [all_registers -level_sensitive] -to $phases

# PRE_R_FB and PRE_W_FB fall only after CLK, which has taken the phase lines down already.
set_false_path -fall_from $returns -to $phases

set_timing_derate -early 0.95
set_timing_derate -late 1.05
