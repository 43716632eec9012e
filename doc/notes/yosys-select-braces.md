# Synthesis checks that could not fail

The first clock checks of the march engine's synthesis script failed on a netlist that was right: `select
-assert-count 2 {w:CLK %x:+[CLK] w:CLK %d}` found no object. In a Tcl script run by `yosys -c`, a braced selection
with spaces reaches `select` as one argument, which Yosys takes as a single name pattern, and no object has that name.
The same form with `-assert-none` therefore always passes: on the engine's netlist, `select -count {t:* t:sg13g2_inv_1
%d}` gave 0 objects and `select -count {*}{t:* t:sg13g2_inv_1 %d}` gave 231.

Fix: scripts/synth_march.tcl passes every selection of several terms as separate arguments with `{*}`, and a check
with a wrong count was seen to stop the script. The sequencer's script had the one-argument form in `select
-assert-none {t:* t:sg13g2_* %d}`, so that check had never been able to fail. It now takes `{*}` too, passes, and the
sequencer's mapped netlist is the same file as before.
