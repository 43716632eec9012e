#!/bin/sh
# Icarus reset test of the synthesised march engine (run from the project root)
set -eu

: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

netlist=build/rtl/isalow_march.v
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

if [ ! -s "$netlist" ]; then
    echo "march_reset: $netlist is missing, run make march-netlist first" >&2
    exit 1
fi

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -s march_reset_tb -o "$work/march_reset.vvp" \
    benches/march_reset_tb.sv "$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" \
    > "$work/march_reset.compile.log" 2>&1 || {
    cat "$work/march_reset.compile.log" >&2
    exit 1
}

vvp -n "$work/march_reset.vvp" > "$work/march_reset.log"
cat "$work/march_reset.log"

# A run that stopped before its summary is a failure, not a pass
grep -q '^march_reset_unknown_outputs = [0-9][0-9]*$' "$work/march_reset.log"
