#!/bin/sh
# Icarus reset test of a synthesised netlist, the sequencer's or the march engine's (run from the project root)
set -eu

: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

design=${1:?usage: netlist_reset.sh sequencer|march}
netlist=build/rtl/isalow_$design.v
bench=${design}_reset
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

if [ ! -s "$netlist" ]; then
    echo "$bench: $netlist is missing, run make first" >&2
    exit 1
fi

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# The cell models need no defines. Without -gspecify, Icarus ignores their timing checks and ties the delayed
# copies of D, GATE and RESET_B to the pins themselves.
iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -s "${bench}_tb" -o "$work/$bench.vvp" \
    "benches/${bench}_tb.sv" "$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" \
    > "$work/$bench.compile.log" 2>&1 || {
    cat "$work/$bench.compile.log" >&2
    exit 1
}

vvp -n "$work/$bench.vvp" > "$work/$bench.log"
cat "$work/$bench.log"

# A run that stopped before its summary is a failure, not a pass
grep -q '^[a-z_]*unknown_outputs = [0-9][0-9]*$' "$work/$bench.log"
