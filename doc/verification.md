# isalow verification views

Beside the transistor benches, the macro has a real-number model and three views of its sequencer logic. This page
describes what each one runs and checks.

## Real-number model

model/isalow.sv is a real-number SystemVerilog model of the whole macro, with the macro's ports and a real supply
input. It runs the sequencer's own RTL, stores the words, and gives the access time, the write margin and the array's
standby current at any supply and corner. It holds the address and data latches itself, in place of the SPICE latch
block. Every line that the sequencer waits for (PRE_R_FB, PRE_W_FB, the 32 wordlines, the two replicas, the replica
column's sense and LAT_FB) follows its driving line after a delay of its own, so a word whose wordline opens under its
port's precharge, or under a moving latched address or data, becomes unknown. Q is unknown from the gated latch
enable's opening until the access time, and setup and hold of A, D, RE and WE are checked against the figures measured
on transistors (doc/setup_hold.rst).

The access time is the sum of the budget's segments: the sequencer (CLK to RD_PH, through the read precharge's release
and its return), the decoder and wordline driver, the wordline's RC, the read bitline's fall to the sense trip, the
replica column's sense, gate and line to the latch enable at the far column, and the latch and output buffer. Each
segment is a law t = k V / (V - Vt)^a, and the bitline segment is C_RBL (VDD - trip) / I_read. The model bench
(`measure/model_bench.py`, decks in `benches/model/`) simulates the blocks through sign-off's netlist at the corner,
fits the laws by least squares, and writes them as a SystemVerilog include (`localparam real` lines) with which the
model is compiled (`-DISALOW_PARAMS='"model/params/tt.svh"'`). It then runs the model in Icarus at the corner's supply
and reads the farthest word on the transistors with the extracted array. The row `model_access_agreement` holds the
two within 10% at every corner.

The fit supplies stay off the compared ones (1.08, 1.2 and 1.32 V) and span them, so the row tests the laws between
their points. The read through the macro top, which gives the sequencer, decoder, replica and latch segments, runs at
0.8, 0.98, 1.14 and 1.4 V, and the bitline, cell and standby blocks at those and 1.26 V, one supply more than each
law's parameters at least. The bench prints each law's worst relative residual (`fit_residual_*_pct`) and the worst of
them all (`fit_residual_worst_pct`). The datasheet (doc/datasheet.md) opens with the segments at every corner.

## Sequencer views

`benches/sequencer_tb.sv` is a self-checking Icarus testbench around the model: a thousand random reads, writes, idle
cycles and double requests with a scoreboard on Q, reset asserted and released in every phase, and the wordline,
replica and LAT_FB delays drawn with a fixed seed over the range that the model's block runs show. On every cycle it
checks the wordlines themselves: no read wordline open while PRE_R_B is low and no write wordline while PRE_W_B is
low, each precharge line off only in its own port's access, A_Q and D_Q still while any wordline is open, D_Q moving
only in the low phase of a cycle whose WE is high, LAT_EN only in reads, WE winning over RE, and no access in the high
phase in which reset is released. `benches/sequencer_reset_tb.sv` runs the mapped netlist with the kit's cell models
from an unknown power-up through reset and counts every output bit that is still unknown, the three latch gates and
small latches that they open in the testbench included. `scripts/flow_sequencer.sh` takes the mapped netlist, the one
that the macro simulates, through the kit's stock OpenROAD flow with the slow and fast corners, a 50 MHz clock, the
inputs' minimum delay at the kit flip-flop's clock-to-output, and a 5% derate. Every cell and net is held, so the
routed netlist is the simulated one cell for cell, and the script prints the cells that repair inserted, resized or
removed (none).

## The bank's march engine

rtl/isalow_march.sv is the 64-word bank's march self-test, and signoff/isalow_bank.toml judges it (doc/march.md).
`benches/march_tb.sv` puts the engine in front of the bank's real-number model (model/isalow_bank.sv, four unchanged
16-word models behind a sub-bank select, a read-select latch and a 4:1 output mux) and runs the fault-free march, a
fixed list of 174 faults injected by the testbench into the sub-bank models' words (stuck-at, transition, address,
and inversion, idempotent and state coupling inside a word, to the next word and to the same row of the next sub-bank),
BIST_RUN held high for 400 cycles past the end of a march, and RST_N in the middle of one. The same bench runs on the
mapped engine with the kit's cell models, `benches/march_reset_tb.sv` counts the mapped engine's unknown outputs after
reset, and `scripts/flow_march.sh` takes the mapped engine through the stock flow by the sequencer's flow script. The
planted fault `march_descending_ascends` runs the descending elements upward and leaves 16 couplings between words
unflagged.

## Records run by hand

Several targets are run by hand and their results committed. `make crossings` runs each block's shortest benches at
the crossings of process, temperature, supply and passives that the locked corners leave out
(crossings/isalow_crossings.toml) and writes doc/crossings.rst, `make layout-png` draws the layout pictures, and
`python3 scripts/wire_ratio.py build/extracted/isalow_array.spice build/gds/isalow_array.gds --write doc/wire_rc.rst`
writes the table of estimate against extraction after `signoff extract signoff/isalow_array.toml`. `make setup-hold`
runs the setup and hold bench (records/isalow_records.toml, outside sign-off) at every corner for a fixed list of
windows, with further runs in which WE alone arrives late, and writes model/setup_hold.csv and doc/setup_hold.rst.
`make march`, `make pattern-0v8` and `make read-mismatch` run the long macro runs (the march bench at every corner,
the 0.8 V pattern beside tt and the read bench with eight mismatch samples) and write their tables into the
datasheet's long runs, failed runs included. `make cell-plots` draws the bit cell's hold butterfly
and write margin spread at 0.9 V (doc/plot_butterfly.png, doc/plot_write_margin.png) from fresh runs. After a sign-off
run of the macro, `make model-records` fits the model at every corner into model/params (or takes the fits of the
model bench runs named in MODEL_RUNS), runs it from 0.8 to 1.4 V into doc/model_sweep.csv and draws
doc/plot_access.png with the model bench's block runs and transistor reads in SIGNOFF_RESULTS, and `python3
scripts/datasheet_tables.py build/signoff/isalow` writes the datasheet's generated tables (access, setup and hold,
energy and run time) from the run.
