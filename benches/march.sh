#!/bin/sh
# March engine testbench in Icarus, on the bank model (NETLIST=1 runs the mapped engine on the kit's cell models)
set -eu

: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

cd "$(dirname "$0")/.."
params=${1:-model/params/tt.svh}
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
dir=${SIGNOFF_DIR:-$(mktemp -d)}

if [ "${NETLIST:-0}" = 1 ]; then
    engine=build/rtl/isalow_march.v
    name=march_netlist
    if [ ! -s "$engine" ]; then
        echo "march: $engine is missing, run make first" >&2
        exit 1
    fi
else
    engine=rtl/isalow_march.sv
    name=march
fi
log=$dir/$name.log

# Both views take the clock gate, and the netlist every cell, from the kit's models. Without -gspecify Icarus ignores
# their timing checks.
iverilog -g2012 -Wno-timescale "-DISALOW_PARAMS=\"$params\"" -s march_tb -o "$dir/$name.vvp" benches/march_tb.sv \
    model/isalow_bank.sv model/isalow.sv rtl/isalow_sequencer.sv "$engine" "$models/sg13g2_stdcell.v" \
    "$models/sg13g2_udp.v" > "$dir/$name.compile.log" 2>&1 || {
    cat "$dir/$name.compile.log" >&2
    exit 1
}
if ! /usr/bin/time -f '%U %S' -o "$dir/$name.cpu" vvp -n "$dir/$name.vvp" +vdd=1.08 > "$log"; then
    cat "$log" >&2
    exit 1
fi

grep -v ' = ' "$log" >&2 || true
grep ' = ' "$log"
read -r user system < "$dir/$name.cpu"
echo "${name}_cpu_s = $(python3 -c "print(round($user + $system, 1))")"

# A run that stopped before its summary is a failure, not a pass. The figures themselves are judged by the
# sign-off's rows (and by the make targets), so that a missed fault shows as a figure rather than as a crash.
grep -q '^march_failures = ' "$log"
grep -q '^faults_missed = ' "$log"
