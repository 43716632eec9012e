# KLayout's exit status after a failing script

`klayout -zz -r` exits 0 when the script raises, and an IHP PCell given bad parameters prints a traceback and still
returns a cell. The first build of the array passed the gate count as "1u", both transistor PCells raised inside
KLayout, and the script still wrote a GDS and exited 0.

Fix: the layout script checks that each PCell drew contacts and stops before writing the GDS if one did not, and the
make rule removes the old GDS first and tests that a new one was written.
