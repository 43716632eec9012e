#!/bin/sh
# Sequencer testbench in Icarus, around the macro model
set -eu

cd "$(dirname "$0")/.."
params=${1:-model/params/tt.svh}
dir=${SIGNOFF_DIR:-$(mktemp -d)}
log=$dir/sequencer_tb.log

iverilog -g2012 "-DISALOW_PARAMS=\"$params\"" -o "$dir/sequencer_tb.vvp" benches/sequencer_tb.sv model/isalow.sv \
  rtl/isalow_sequencer.sv
if ! vvp -n "$dir/sequencer_tb.vvp" +vdd=1.08 > "$log"; then
  cat "$log" >&2
  exit 1
fi

grep -v ' = ' "$log" >&2 || true
grep ' = ' "$log"
