# isalow

isalow is a 256-bit static RAM macro, 16 words of 16 bits, for the always-on register bank of a low-power
microcontroller on IHP SG13G2. It is built from 8T cells: a 6T latch written through a write wordline and a
differential write bitline pair, and a two-transistor stack that reads the latch onto a single-ended read bitline.
Because the read current never passes through the storage nodes, the cell keeps its hold noise margin while it is
read, and it is sized for write margin and leakage alone.

Every analog block is hand-written SPICE from the kit's sg13_lv transistors, one block a file under `spice/`. The
sequencer is SystemVerilog, synthesised by Yosys to the kit's standard cells, and the macro benches simulate it
through the kit's transistor netlists of those cells, so no ideal logic sits in the macro. The bit cell array is drawn
from the kit's PCells by a KLayout script, and every macro run simulates its extraction.

## Block diagram

```
     A[3:0] RE WE D[15:0]  CLK RST_N
              |              |
   +----------v--------------v----------+<-- LAT_FB, RWL_FB, WWL_FB (BUSY)
   | sequencer: input latches, run      |
   | latch, PRE_B, RD_PH, WR_PH, LAT_EN |<-- PRE_FB (far end of PRE_B)
   +---+----------+----------+-------+--+
       | A_Q      | RD_PH    | PRE_B | D_Q, WR_PH
       v          | WR_PH    |       v
  +-----------+   |          |  +--------------------------+
  | predecode |<--+          +->| write columns x16        |
  | 2x 2-to-4 |                 | precharge, NMOS pull-down|
  +-----+-----+                 +------------+-------------+
        |                                    | WBL, WBLB
  +-----v---------+  WWL, RWL   +------------v-------------+
  | row drivers   |------------>| array 16 x 16, 2 x 8     |
  | x32 + replicas|  (centre)   | columns, centre feed     |
  +---------------+             +------------+-------------+
                                             | RBL
                                +------------v-------------+
                    LAT_EN ---->| read columns x16: keeper,|--> Q[15:0]
                                | sense, latch, buffer     |
                                +--------------------------+
```

## Results

Every macro figure below comes from the transistors with the C-only extraction of the drawn array in place of its
schematic, and the rest of the macro (sequencer, decoder, row drivers, read and write columns) as schematic SPICE.
The bit cell figures (SNM and write margin) come from the cell's schematic. All of them come from the `.ci/run` on a
clean clone of commit fd6955e, which ended SIGNOFF PASS for the drawn array and SIGNOFF OPEN for the macro, with every
row met and only the items of `signoff/pending` open. An earlier run of de14c15 gave the same figures to the last
digit. `signoff run` writes the whole set over every corner to
build/signoff/NAME/spec/table.md. The tool labels the macro's rows "met on the schematic" because the periphery is
schematic; the run folders show the extracted array (`isalow_array, extracted by Magic`) in all 37 macro runs.

| Row | Limit | Figure | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Read SNM against hold SNM | within 10 mV | 0.09 mV at most | every corner at 0.9, 1.08 and 1.32 V | cell schematic | snm |
| Checkerboard and inverse, 16 words | 0 bit errors | 0 | tt 1.2 V 50 MHz; every corner at 1.08 V 50 MHz | extracted array | pattern |
| The same at 0.9 V, 10 MHz | 0 bit errors | 0 | every corner | extracted array | pattern |
| Stretch: 0.8 V, 5 MHz | 0 bit errors | 0 | tt | extracted array | pattern |
| Read access, clock to Q | 5 ns at most | 2.59 ns | ss_cold 1.08 V, the worst of five corners (tt 1.93 ns, ff_hot 1.51 ns) | extracted array | read |
| Write margin, mean minus 4 sigma | 100 mV at least | 188.9 mV | worst mean 235.7 mV (sf_cold), worst sigma 11.7 mV, 0.9 V, 30 samples a corner | cell schematic | write_margin |
| Hold SNM, mean minus 4 sigma | 100 mV at least | 303.0 mV | worst mean 337.5 mV (ff_hot), worst sigma 8.6 mV, 0.9 V, 30 samples a corner | cell schematic | snm |
| Held one above the sense trip | 150 mV at least | 569 mV (trip 750 mV) | ff_hot 1.32 V 50 MHz | extracted array | rbl_leak |
| Array standby current | 1.5 uA at most | 1.04 uA | ff_hot 1.32 V, every word holding zeros | extracted array | standby |
| Average supply current | 100 uA at most | 93.8 uA | tt 1.2 V 50 MHz | extracted array | supply |
| Interlock: wordline down to inputs moving | 0 ns at least | 0.37 ns (0.55 ns at 0.9 V) | ff_hot 1.08 V | extracted array | pattern |
| Interlock: open wordline to precharge | 0 ns at least | 0.16 ns (0.26 ns at 0.9 V) | ff_hot 1.08 V | extracted array | pattern |
| Reset released in a high phase | 0 bits changed | 0 | tt 1.2 V 50 MHz, four release points | extracted array | reset |
| Inputs from kit flip-flops on CLK, no hold buffer | 0 bit errors | 0 | every corner at 1.08 V, ff_hot at 1.32 V | extracted array | hold |
| RST_N pulses in a write and in a low phase: other words changed, extra wordlines | 0 | 0 and 0 | every corner at 1.08 V 50 MHz and 0.9 V 10 MHz | extracted array | reset_pulse |
| The same: open wordline to precharge | 0 ns at least | 0.16 ns (0.25 ns at 0.9 V) | ff_hot 1.08 V | extracted array | reset_pulse |
| Read bitline fall to the sense trip, far cells | 1.0 ns at most | 0.47 ns | ss_cold 1.08 V (tt 0.25 ns) | extracted array | array_rbl |
| DRC and LVS of the drawn array | 0 errors, match | 0 errors, match (2,048 devices) | | layout | isalow_array.toml |

The hold bench also prints the hold margin, the flip-flop's clock-to-output at the macro pins less the delay from CLK
to the input latch gates closing. It is least at ff_hot and 1.32 V, 0.075 ns (0.152 ns against 0.078 ns), and 0.215 ns
at ss_cold 1.08 V. It leaves out the latch's own hold, about an inverter delay (doc/notes/input-hold.md).

The extraction made the access at ss_cold 0.3 to 0.4 ns slower (2.27 ns on the estimated RC array with the first
sequencer, 2.21 ns on the plain array with no wire load and the repaired sequencer), and the average supply current
grew from 84.1 uA (estimated RC array) to 93.8 uA, 6% under its limit. Both follow from the extracted line capacitance, two to three and a half times the estimate
(doc/wire_rc.rst). The crossings of process, temperature, supply and passives that the locked corners leave out are in
doc/crossings.rst.

### Run time

The `.ci/run` of the figures above took 2,343 s on 8 cores, eight one-thread ngspice runs at a time: 80 s for the
drawn array's sign-off (DRC 11 s, LVS 4 s, extraction 4 s, its five bench runs 57 to 70 s each), and 2,252 s for the
macro's. The earlier run of de14c15 took 2,487 s. Each time below is the span of one run folder, from its deck to its last output, which for a one-thread run
is about its CPU time. Every run uses KLU and starts every cell from a stored word. The macro benches run at reltol
1e-3, except read, which keeps 5e-4 (doc/notes/reltol.md).

| Bench | Runs | Seconds a run | Time points a run |
|---|---|---|---|
| pattern, 0.9 V, 100 ns | 5 | 1,094 to 1,349 (ss_cold the longest) | 12,540 to 12,910 |
| pattern, 0.8 V, 200 ns | 1 | 1,460 | 18,810 |
| pattern, 1.08 V and 1.2 V, 20 ns | 6 | 894 to 1,064 (tt 1.2 V 989) | 7,720 to 8,200 |
| read, 1.08 V | 5 | 144 to 187 | 1,120 to 1,210 |
| hold, 1.08 V and 1.32 V | 6 | 168 to 198 | 990 to 1,040 |
| reset_pulse, 1.08 V and 0.9 V | 10 | 102 to 145 | 650 to 1,120 |
| reset, 1.2 V | 1 | 395 | 3,360 |
| supply, 1.2 V | 1 | 200 | 1,420 |
| rbl_leak, ff_hot | 1 | 107 | 420 |
| standby, ff_hot | 1 | 57 | 440 |
| snm and write_margin, every corner and sample | 315 | under 1 (213 s in all) | |
| planted fault (hold SNM row, 150 runs) | 1 | 20 s in all | |

The twelve pattern runs start first, because the locked rows list them first. Eight run at once, and the last four
start as the 1.08 V runs of the first wave end, about 16 to 18 minutes in, so the pattern runs set the end of the
run. The macro's runs add up to about 17,400 CPU seconds, 36 minutes on 8 perfectly packed cores, against the 37.5
minutes that the run took.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | Clock. The high phase is the access, the low phase the precharge. 50% duty, 50 MHz at most at 1.08 V. |
| RST_N | in | Asynchronous reset, active low. Phase lines off at once, then precharge on once every wordline is down, requests cleared. |
| RE, WE | in | Read and write requests for the next access. WE wins when both are high, and Q then holds. |
| A[3:0] | in | Word address. |
| D[15:0] | in | Write data. |
| Q[15:0] | out | Read data, valid one access time after CLK rises in a read, held until the next read. Drives 10 fF. |
| VDD | supply | Periphery and sequencer, 1.08 to 1.32 V, with a low-voltage point at 0.9 V. |
| VDDA | supply | Array and bitline precharge, tied to VDD outside the macro. The array standby current is read here. |
| VSS | ground | Common ground. |

## Operation

The input latches are transparent only while CLK is low and the precharge is on (PRE_B low). They close at the rising
edge of CLK through a single NOR of CLK and PRE_B, so a register clocked by the same edge can drive A, RE, WE and D
with no hold buffer. The hold time is the delay from CLK to the latch gates less the delay from the pin to the latch
data input, and the hold bench prints both sides of it. At the rising edge the sequencer also releases the precharge,
and when the released PRE_B is seen at its far end one phase line rises, RD_PH for a read or WR_PH for a write. The
phase line gates the predecoded address, so exactly one read or write wordline rises. In a read, LAT_EN opens the
sense latches and the selected cells pull down the read bitlines of their zeros. In a write, WR_PH turns on one
pull-down of each write bitline pair according to the data.

Every phase line and LAT_EN falls with CLK. The precharge returns, and the input latches open again, only when the
far end of LAT_EN and both replica wordlines (a replica row driver for each port with a dummy wordline load) are low:

    PRE_B = (RST_N and CLK) or BUSY_FB

Reset ends an access the way the falling clock does. RST_N enters every phase line and LAT_EN beside CLK, so they fall
at once, and the precharge and the input latches wait for BUSY_FB. Reset clears the request latches (RE_Q, WE_Q) but
not the address and data latches, which the closing wordline still uses. The word under a write that reset interrupts
is undefined, and every other word keeps its value.

A run latch, cleared by reset and set only while CLK is low, holds off every access after reset until CLK has been low,
so reset released in a high phase never starts a partial write.

Q is a transparent latch during the read phase. It shows the precharged bitline (a one) as LAT_EN opens, so a read of
zero after a zero pulses Q high for a fraction of the access time before it settles.

## Drawn array

The 16 x 16 cell array is drawn by one KLayout script (`scripts/array_layout.py`) from the kit's PCells under the
ordinary logic rules, and `make` writes it to build/gds. Every bit is the same 6.71 x 2.60 um tile, mirrored about
shared VSS and VDDA rails and n-well bands, with every gate vertical. The block is two halves of eight columns with a
2 um channel between them, where each wordline's Metal3 strap has its pin for the row drivers. The write bitlines
leave on Metal2 at the row 15 edge, the read bitlines at the row 0 edge. The block is 112.4 x 41.6 um.
doc/array_layout.rst describes the tile.

![isalow_array](doc/isalow_array.png)

`signoff/isalow_array.toml` judges the drawn block alone: DRC, LVS against the plain array that
`scripts/gen_array.py` writes, the C-only extraction, and one row of our own, the read bitline's fall from VDDA to the
sense trip in the farthest cell (the bitline-discharge segment of the access budget, 1.0 ns at most). The macro
configuration names the same layout, so every macro bench simulates the extraction in place of the schematic array.
doc/wire_rc.rst compares the wire estimate that the schematic array carried with the extraction, line by line.

## Model

model/isalow.sv is a real-number SystemVerilog model of the whole macro, with the macro's ports and a real supply
input. It runs the sequencer's own RTL, stores the words, and gives the access time, the write margin and the array's
standby current at any supply and corner. Every line that the sequencer waits for (PRE_FB, the 32 wordlines, the two
replicas and LAT_FB) follows its driving line after a delay of its own, so a word whose wordline opens under the
precharge, or under a moving latched address or data, becomes unknown. Q is unknown from the latch enable's opening
until the access time, and setup and hold of A, D, RE and WE are checked against the figures measured on transistors
(doc/setup_hold.rst).

The access time is the sum of the budget's segments: the sequencer (CLK to the phase line, through the PRE_B release
and its return), the decoder and wordline driver, the wordline's RC, the read bitline's fall to the sense trip, and the
sense, latch and output buffer. Each segment is a law t = k V / (V - Vt)^a, and the bitline segment is
C_RBL (VDD - trip) / I_read. The model bench (`measure/model_bench.py`, decks in `benches/model/`) simulates the blocks
through sign-off's netlist at the corner, at 0.9, 1.08 and 1.32 V, fits the laws, writes the parameter file, runs the
model in Icarus at the corner's supply, and reads the farthest word on the transistors with the extracted array. The
row `model_access_agreement` holds the two within 10% at every corner. The datasheet (doc/datasheet.md) opens with the
segments at every corner.

## Sequencer views

`benches/sequencer_tb.sv` is a self-checking Icarus testbench around the model: a thousand random reads, writes, idle
cycles and double requests with a scoreboard on Q, reset asserted and released in every phase, and the wordline,
replica and LAT_FB delays drawn with a fixed seed over the range that the model's block runs show. On every cycle it
checks the wordlines themselves: none open while PRE_B is low, A_Q and D_Q still while any is open, LAT_EN only in
reads, WE winning over RE, and no access in the high phase in which reset is released. `benches/sequencer_reset_tb.sv`
runs the mapped netlist with the kit's cell models from an unknown power-up through reset and counts every output bit
that is still unknown. `scripts/flow_sequencer.sh` takes the mapped netlist, the one that the macro simulates, through
the kit's stock OpenROAD flow with the slow and fast corners, a 50 MHz clock, the inputs' minimum delay at the kit
flip-flop's clock-to-output, and a 5% derate. Every cell and net is held, so the routed netlist is the simulated one
cell for cell, and the script prints the cells that repair inserted, resized or removed (none).

## Use

The tools are ngspice 45, Yosys with the kit's standard cells, KLayout with its Python module, Magic and netgen
(which sign the drawn array off), Icarus Verilog 13, OpenROAD with OpenSTA and the OpenROAD flow scripts in
`FLOW_HOME`, Python 3 with NumPy, and `signoff`, the sign-off tool that the project needs. `PDK_ROOT` must hold
`ihp-sg13g2`. Two commands do everything on a fresh machine. The first
builds the sequencer netlist and the bench inputs and runs the pattern test at the typical corner (1.2 V, 50 MHz); the
second passes the tests of the project's own measurements and generators:

    make && signoff sim signoff/isalow.toml pattern --corner tt --at vdd=1.2 --at period_ns=20
    make test

`signoff run signoff/isalow_array.toml` judges the drawn array and `signoff run signoff/isalow.toml` the whole macro
over every corner and mismatch, as CI does (`.ci/run`). Only the last line SIGNOFF PASS is a sign-off. What is not met
yet, or not built yet, stands in `signoff/pending` with its reason, and is still run and printed.

Several targets are run by hand and their results committed. `make crossings` runs each block's shortest benches at
the crossings of process, temperature, supply and passives that the locked corners leave out
(crossings/isalow_crossings.toml) and writes doc/crossings.rst, `make layout-png` draws the layout pictures, and
`python3 scripts/wire_ratio.py build/extracted/isalow_array.spice build/gds/isalow_array.gds --write doc/wire_rc.rst`
writes the table of estimate against extraction after `signoff extract signoff/isalow_array.toml`.
`make setup-hold` runs the setup and hold bench (records/isalow_records.toml, outside sign-off) at every corner for
a fixed list of windows and writes model/setup_hold.csv and doc/setup_hold.rst. `make cell-plots` draws the bit
cell's hold butterfly and write margin spread at 0.9 V (doc/plot_butterfly.png, doc/plot_write_margin.png) from
fresh runs. After a sign-off run of the macro, `make model-records` fits the model at every corner into model/params,
runs it from 0.8 to 1.32 V into doc/model_sweep.csv and draws doc/plot_access.png with that run's transistor reads,
and `python3 scripts/datasheet_tables.py build/signoff/isalow` writes the datasheet's access tables from the run.

## Files

| Path | Contents |
|---|---|
| spice/ | One block a file, and the macro top `isalow.spice` |
| rtl/ | The sequencer |
| model/ | The real-number model, its fitted parameters at every corner, and the measured setup and hold |
| flow/ | The sequencer's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, one a bench, the model bench's block decks (benches/model), and the Icarus testbenches |
| measure/ | Figures taken from the bench outputs, and the bench cycle sequences |
| scripts/ | Array layout, array netlist and bench input generators, sequencer synthesis and flow, tables and plots |
| signoff/ | Sign-off configurations of the macro and the drawn array, the locked limits and the pending list |
| crossings/ | The crossing corners, outside sign-off |
| records/ | Benches run by hand for records, outside sign-off |
| doc/ | Datasheet, design review, array layout, wire RC, crossings, setup and hold, design notes |
| tests/ | Tests of the measurements and generators, and the planted faults (tests/faults) |
