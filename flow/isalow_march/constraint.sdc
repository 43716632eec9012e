# isalow_march timing at 50 MHz

set period 20.0
create_clock -name CLK -period $period [get_ports CLK]

# Inputs
# BIST_RUN and the user's requests come from kit flip-flops clocked by the same rising edge. Minimum delay: clock to Q
# of sg13g2_dfrbp_1, read by the timing script from the Liberty of the corner that it loads (the fast corner's 0.119 ns
# while the flow loads both). Maximum delay: the slow corner's clock to Q with the wire.
if {[info exists ::env(ISALOW_FLOP_CLOCK_TO_Q_NS)]} {
  set flop_clock_to_q_min $::env(ISALOW_FLOP_CLOCK_TO_Q_NS)
} else {
  set flop_clock_to_q_min 0.119
}
set flop_clock_to_q_max 1.0

set requests [get_ports {BIST_RUN RE WE A[*] D[*]}]
set_input_delay -clock CLK -min $flop_clock_to_q_min $requests
set_input_delay -clock CLK -max $flop_clock_to_q_max $requests
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK BIST_RUN RE WE A[*] D[*] RST_N BANK_Q[*]}]

# Q of the bank moves only in a read, no earlier than the read precharge's return (0.55 ns at the fastest in the model's
# block runs), and is valid within the specification's 5 ns access time.
set_input_delay -clock CLK -min 0.55 [get_ports {BANK_Q[*]}]
set_input_delay -clock CLK -max 5.0 [get_ports {BANK_Q[*]}]

# Reset
# RST_N clears every register at once and is released with the clock gate shut, because busy is low, so only
# run_before sees a clock edge near the release, and either value it takes there is harmless: 1 holds the march off
# and 0 waits for BIST_RUN to rise.
set_input_delay -clock CLK -min $flop_clock_to_q_min [get_ports RST_N]
set_input_delay -clock CLK -max $flop_clock_to_q_max [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# Bank inputs
# The bank's input latches close at the rising CLK. Maximum delay: the macro's setup time with a margin. Minimum delay:
# the macro's hold time, from the model's corner of the same speed in the timing script (ff_hot's 0.054 ns while the
# flow loads both corners).
if {[info exists ::env(ISALOW_MACRO_HOLD_NS)]} {
  set macro_hold $::env(ISALOW_MACRO_HOLD_NS)
} else {
  set macro_hold 0.054
}
set bank_inputs [get_ports {BANK_RE BANK_WE BANK_A[*] BANK_D[*]}]
set_output_delay -clock CLK -max 0.5 $bank_inputs
set_output_delay -clock CLK -min [expr {-$macro_hold}] $bank_inputs

# Result
# BIST_DONE, BIST_FAIL and BIST_FAIL_ADDR are read by kit flip-flops on CLK.
set results [get_ports {BIST_DONE BIST_FAIL BIST_FAIL_ADDR[*]}]
set_output_delay -clock CLK -max 1.0 $results
set_output_delay -clock CLK -min 0.0 $results

set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
