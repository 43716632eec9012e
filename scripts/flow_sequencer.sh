#!/bin/bash
# The sequencer, or the design named as the argument, through the stock OpenROAD flow, timed at the slow and fast
# corners (run from the project root)
set -euo pipefail

: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

design=${1:-isalow_sequencer}
root=$(pwd)
netlist=$root/build/rtl/$design.v
config=$root/flow/$design/config.mk
sdc=$root/flow/$design/constraint.sdc
case $design in
    isalow_sequencer) work=$root/build/flow ;;
    *) work=$root/build/flow_$design ;;
esac
platform=ihp-sg13g2
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
reports=${SIGNOFF_DIR:-$work}

if [ ! -s "$netlist" ]; then
    echo "flow_sequencer: $netlist is missing, run make first" >&2
    exit 1
fi

# Flow
# Every run starts clean, so that no figure below can come from an earlier run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work" "$reports"
start=$(date +%s)
if ! /usr/bin/time -f '%U %S' -o "$work/flow.cpu" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow_sequencer: the flow failed, see $work/flow.log" >&2
    exit 1
fi
flow_seconds=$(( $(date +%s) - start ))

for file in 6_final.v 6_final.spef 6_final.odb; do
    if [ ! -s "$results/$file" ]; then
        echo "flow_sequencer: the flow left no $file" >&2
        exit 1
    fi
done

# Routing
python3 scripts/flow_figures.py route "$logs/5_2_route.json"

# Timing, one corner at a time
# The inputs' minimum delay is the clock to Q of sg13g2_dfrbp_1 at the same corner, the least entry of its CLK to Q
# tables (CLK slew 18.6 ps, 1 fF). A design that drives the macro's inputs takes the macro's hold time from the
# model's corner of the same speed.
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib; model_corner=ss_cold ;;
        fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib; model_corner=ff_hot ;;
    esac
    ISALOW_FLOP_CLOCK_TO_Q_NS=$(python3 scripts/flow_figures.py clock-to-q "$lib")
    ISALOW_MACRO_HOLD_NS=$(sed -n 's/^localparam real hold_ns = \([0-9.e+-]*\);$/\1/p' "model/params/$model_corner.svh")
    if [ -z "$ISALOW_MACRO_HOLD_NS" ]; then
        echo "flow_sequencer: no hold time in model/params/$model_corner.svh" >&2
        exit 1
    fi
    export ISALOW_FLOP_CLOCK_TO_Q_NS ISALOW_MACRO_HOLD_NS
    cat > "$reports/sta_$corner.tcl" <<EOF
read_liberty $lib
read_verilog $results/6_final.v
link_design $design
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -slack_max 0 -group_path_count 10 -fields {slew cap input_pins}
report_checks -path_delay min -slack_max 0 -group_path_count 10 -fields {slew cap input_pins}
report_check_types -max_fanout -max_slew -max_capacitance -violators
EOF
    sta -no_init -exit "$reports/sta_$corner.tcl" > "$reports/sta_$corner.log" 2>&1
    if grep -q -E '^(Error|Warning)' "$reports/sta_$corner.log"; then
        grep -E '^(Error|Warning)' "$reports/sta_$corner.log" >&2
        echo "flow_sequencer: OpenSTA did not read the routed design cleanly at $corner" >&2
        exit 1
    fi
    echo "flop_clock_to_q_${corner}_ns = $ISALOW_FLOP_CLOCK_TO_Q_NS"
    if [ "$design" != isalow_sequencer ]; then
        echo "macro_hold_${corner}_ns = $ISALOW_MACRO_HOLD_NS"
    fi
    python3 scripts/flow_figures.py slack "$reports/sta_$corner.log" "$corner"

    # Failing paths in full
    sed -n '/^Startpoint:/,/slack (VIOLATED)/p' "$reports/sta_$corner.log"
    sed -n '/^max fanout/,$p' "$reports/sta_$corner.log"
done

# Routed netlist against the mapped one
# Fill cells carry no logic and are left out. Every other instance that the mapped netlist lacks was inserted.
python3 scripts/flow_figures.py compare "$netlist" "$results/6_final.v"

read -r user system < "$work/flow.cpu"
echo "flow_wall_s = $flow_seconds"
echo "flow_cpu_s = $(python3 -c "print(round($user + $system, 1))")"
