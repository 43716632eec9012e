#!/bin/sh
# Icarus reset test of the synthesised sequencer (run from the project root)
set -eu

: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

netlist=build/rtl/isalow_sequencer.v
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

if [ ! -s "$netlist" ]; then
    echo "sequencer_reset: $netlist is missing, run make first" >&2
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
iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -s sequencer_reset_tb -o "$work/sequencer_reset.vvp" \
    benches/sequencer_reset_tb.sv "$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" \
    > "$work/sequencer_reset.compile.log" 2>&1 || {
    cat "$work/sequencer_reset.compile.log" >&2
    exit 1
}

vvp -n "$work/sequencer_reset.vvp" > "$work/sequencer_reset.log"
cat "$work/sequencer_reset.log"

# A run that stopped before its summary is a failure, not a pass
grep -q '^reset_unknown_outputs = [0-9][0-9]*$' "$work/sequencer_reset.log"
