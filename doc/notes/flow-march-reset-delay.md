# Engine timing stopped on RST_N

The first flow run of the march engine routed with no violation, but the timing script stopped at the slow corner on
"There is 1 input port missing set_input_delay". The SDC declared RST_N a false path and gave it no input delay, and
the script stops on any warning from OpenSTA.

Fix: RST_N takes the same input delays as the other inputs from kit flip-flops, and keeps its false path (the reasons
are in flow/isalow_march/constraint.sdc).
