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
     A[3:0] D[15:0]   RE WE CLK RST_N
        |                |
   +----v-----------+  +-v-----------------------------+<-- LAT_FB, RWL_FB, WWL_FB (BUSY)
   | input latches  |<-| sequencer: request and run    |
   | (address, data)|  | latches, PRE_R_B, PRE_W_B,    |<-- PRE_R_FB, PRE_W_FB (far ends)
   +--+---------+---+  | RD_PH, WR_PH, LAT_EN, gates   |
      | A_Q     | D_Q  +---+----------+---------+------+
      v         |          | RD_PH    | PRE_W_B | WR_PH
  +-----------+ |          | WR_PH    v         v
  | predecode |<-----------+     +--------------------------+
  | 2x 2-to-4 | +--------------->| write columns x16        |
  +-----+-----+                  | precharge, NMOS pull-down|
        |                        +------------+-------------+
  +-----v---------+  WWL, RWL   +-------------v------------+
  | row drivers   |------------>| array 16 x 16, 2 x 8     |
  | x32 + replicas|  (centre)   | columns, centre feed     |
  +---------------+             +------------+-------------+
                                             | RBL
              PRE_R_B, LAT_EN   +------------v-------------+  +---------+
                   ------------>| read columns x16: keeper,|  | replica |
                                | sense, latch, buffer     |  | column  |
                                +------------+-------------+  +----+----+
                                             |                     |
                                          Q[15:0]    LAT_EN gated by the replica
```

## Results

Every macro figure below comes from the transistors with the C-only extraction of the drawn array in place of its
schematic, and the rest of the macro (sequencer, input latches, decoder, row drivers, read, replica and write columns)
as schematic SPICE with wire sections at the drawn lengths. The bit cell figures (SNM and write margin) come from the
cell's schematic, the model's from the real-number model, and the logic's from Icarus and OpenROAD. All of them come
from `signoff run signoff/isalow.toml` on commit f40626e, which ended SIGNOFF PASS with every row met, the four planted
faults caught and nothing in `signoff/pending`. `signoff run` writes the whole set over every corner to build/signoff/NAME/spec/table.md.
The tool labels the macro's rows "met on the schematic" because the periphery is schematic; the run folders show the
extracted array (`isalow_array, extracted by Magic`) in every macro run. The datasheet (doc/datasheet.md) gives the
access budget at every corner, the energy of each block group and the figures a user of the macro needs.

| Row | Limit | Figure | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Read SNM against hold SNM | within 10 mV | 0.09 mV at most | every corner at 0.9, 1.08 and 1.32 V | cell schematic | snm |
| Checkerboard and inverse, 16 words | 0 bit errors | 0 | tt 1.2 V 50 MHz; every corner at 1.08 V 50 MHz | extracted array | pattern |
| The same at 0.9 V, 10 MHz | 0 bit errors | 0 | every corner | extracted array | pattern |
| Stretch: 0.8 V, 5 MHz | 0 bit errors | 0 | tt | extracted array | pattern |
| Read access, clock to Q | 5 ns at most | 3.07 ns | ss_cold 1.08 V, the worst of five corners (tt 2.28 ns, ff_hot 1.73 ns) | extracted array | read |
| Write margin, mean minus 4 sigma | 100 mV at least | 188.9 mV | worst mean 235.7 mV (sf_cold), worst sigma 11.7 mV, 0.9 V, 30 samples a corner | cell schematic | write_margin |
| Hold SNM, mean minus 4 sigma | 100 mV at least | 303.0 mV | worst mean 337.5 mV (ff_hot), worst sigma 8.6 mV, 0.9 V, 30 samples a corner | cell schematic | snm |
| Held one above the sense trip | 150 mV at least | 569.6 mV (trip 750 mV) | ff_hot 1.32 V 50 MHz | extracted array | rbl_leak |
| Array standby current | 1.5 uA at most | 1.05 uA | ff_hot 1.32 V, every word holding zeros | extracted array | standby |
| Average supply current, worst data | 100 uA at most (our aim 90 uA) | 86.5 uA (checkerboard 81.7 uA) | tt 1.2 V 50 MHz | extracted array | supply |
| Model access against the transistors | within 10% | 2.1% at most | ss_cold (tt 1.6%, ff_hot 1.3%, sf_cold 1.8%, fs_hot 1.0%), each corner's supply, laws fitted off it; model bench runs on 92dd989 | model and extracted array | model |
| Sequencer testbench around the model | 0 failed checks | 0 of 12,301 | random reads, writes, idles, double requests and resets | RTL in the model | sequencer |
| Reset test of the mapped netlist | 0 unknown outputs | 0 | every output bit after reset, kit cell models | mapped netlist | sequencer |
| Stock OpenROAD flow: routing | 0 violations | 0 | | routed sequencer | flow |
| Setup and hold slack, 5% derate | 0 ns at least | setup 0.048 ns, hold 0.086 ns (slow); setup 0.135 ns, hold 0.046 ns (fast) | 50 MHz | routed sequencer | flow |
| Interlock: wordline down to inputs moving | 0 ns at least | 0.27 ns (0.42 ns at 0.9 V) | ff_hot 1.08 V | extracted array | pattern |
| Interlock: open wordline to its port's precharge | 0 ns at least | 0.09 ns (0.16 ns at 0.9 V) | ff_hot 1.08 V, write port, at VDD - abs(Vtp) | extracted array | pattern |
| Reset released in a high phase | 0 bits changed | 0 | tt 1.2 V 50 MHz, four release points | extracted array | reset |
| Inputs from kit flip-flops on CLK, no hold buffer | 0 bit errors | 0 | every corner at 1.08 V, ff_hot at 1.32 V | extracted array | hold |
| RST_N pulses in a write and in a low phase: other words changed, extra wordlines | 0 | 0 and 0 | every corner at 1.08 V 50 MHz and 0.9 V 10 MHz | extracted array | reset_pulse |
| The same: open wordline to its port's precharge | 0 ns at least | 0.11 ns (0.16 ns at 0.9 V) | ff_hot 1.08 V | extracted array | reset_pulse |
| Read bitline fall to the sense trip, far cells | 1.0 ns at most | 0.47 ns | ss_cold 1.08 V (tt 0.25 ns) | extracted array | array_rbl |
| DRC and LVS of the drawn array | 0 errors, match | 0 errors, match (2,048 devices) | | layout | isalow_array.toml |

The planted faults and what catches them: `pullup_gate_on_output` (a storage pull-up's gate on its own output) takes
the mean hold SNM under 100 mV; `write_precharge_oversized` (both write bitline precharge devices 5.0 by 0.50 um in
place of 0.50 by 0.13 um) takes the supply current to 111.7 uA; `read_precharge_oversized` (the read bitline precharge
6.0 by 1.30 um in place of 0.60 by 0.13 um) slows the model's sequencer segment and takes the supply current to
124.7 uA; `busy_dropped` (the precharge lines without their replicas) fails 1,644 of 12,301 checks of the sequencer
testbench; and in the drawn array `wwl_via2_missing` fails LVS.

The hold bench also prints the hold margin, the flip-flop's clock-to-output at the macro pins less the delay from CLK
to the input latch gates closing. In the run above it is least at ff_hot and 1.32 V, 0.083 ns (0.139 ns against
0.057 ns), and 0.231 ns at ss_cold 1.08 V. It leaves out the latch's own hold, about an inverter delay
(doc/notes/input-hold.md). The setup and hold measured at the pins, with the flip-flop's clock-to-output beside them,
are in doc/setup_hold.rst; they were measured on 018697f, with the kit's latches, and have not been run again for the
input latch block.

The worst-data repair (doc/notes/supply-worst-data.md) took the supply on the zeros from 108.0 uA to 86.5 uA, and the
wires at their drawn lengths with the replica-timed latch enable took the access at ss_cold and 1.08 V from 2.64 ns
to 3.07 ns. The crossings of process, temperature, supply and passives that the locked corners leave out are in
doc/crossings.rst; they were run on an earlier design and have not been run again for the replica column, the input
latch block and the wire sections.

### Run time

`signoff run signoff/isalow.toml` on f40626e took 2,652 s for the rows and 397 s for the four planted faults, eight
one-thread runs at a time on 8 cores, with other runs on the machine during its first 20 minutes. Each time below is
the span of one run folder, from its deck to its last output, which for a one-thread run is about its CPU time. The
spans add up to 20,738 s, 346 CPU minutes before the faults. Every ngspice run uses KLU and starts every cell from a
stored word. The macro benches run at reltol 1e-3, except read and the model bench's own read, which keep 5e-4
(doc/notes/reltol.md).

| Bench | Runs | Seconds a run |
|---|---|---|
| pattern, 0.9 V, 100 ns | 5 | 1,237 to 1,494 (ss_cold the longest) |
| pattern, 0.8 V, 200 ns | 1 | 1,642 |
| pattern, 1.08 V and 1.2 V, 20 ns | 6 | 916 to 1,215 (tt 1.2 V 1,015) |
| model: block runs at three supplies, fit, Icarus, transistor read | 5 | 365 to 402 |
| model on 92dd989: blocks at five fit supplies, the front at four, by `signoff sim`, CPU seconds | 5 | 1,052 to 1,196 |
| read, 1.08 V | 5 | 137 to 161 |
| hold, 1.08 V and 1.32 V | 6 | 166 to 205 |
| reset_pulse, 1.08 V and 0.9 V | 10 | 80 to 112 |
| reset, 1.2 V | 1 | 404 |
| supply, 1.2 V, checkerboard and zeros | 1 | 366 |
| rbl_leak, ff_hot | 1 | 114 |
| standby, ff_hot | 1 | 78 |
| snm and write_margin, every corner and sample | 315 | under 2 (233 s in all) |
| flow, the stock OpenROAD flow and OpenSTA at two corners | 1 | 46 |
| sequencer, Icarus testbench and reset test | 1 | 1 |
| planted faults: supply row twice, hold SNM row (150 runs), sequencer bench | 4 | 397 s of wall time in parallel |

The pattern, read and reset_pulse runs each sweep a spare PMOS of each precharge size for abs(Vtp), 141 points of
the whole macro, about 5 s a run (doc/notes/vtp-sweep-cost.md). The supply bench runs 22 cycles for its two patterns,
and the model bench's front block is a read through the macro top, each about half again their earlier cost.
The model bench at the fit supplies of DR23 was timed by itself with other runs on the machine: at tt it took 1,052 CPU
seconds against 779 s for the three-supply bench in the same conditions. Of the 1,052 s the read through the macro
top took 500 s at four supplies, the bitline block 219 s and the standby block 95 s at five, and the transistor read
207 s.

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

The address and data pins go to a block of small input latches beside the sequencer, and RE and WE to the sequencer's
own request latches. The address and request latches are transparent only while CLK is low and every line of the last
access is down. They close at the rising edge of CLK through a single NOR of CLK and the sequencer's internal PRE_B
(CLK and RST_N, or BUSY), so a register clocked by the same edge can drive A, RE, WE and D with no hold buffer. The
data latches have two gates of their own that also stay shut unless WE is high, so D_Q moves only in a cycle that
requests a write. The hold time is the delay from CLK to the latch gates less the delay from the pin to the latch data
input, and the hold bench prints both sides of it.

Each port has its own bitline precharge line. At the rising edge of a read the sequencer releases the read precharge
(PRE_R_B high), and when the released line is seen at its far end (PRE_R_FB) RD_PH rises. A write releases the write
precharge (PRE_W_B) and raises WR_PH on PRE_W_FB. The other port's bitlines stay precharged, and an idle cycle moves
neither line. The phase line gates the predecoded address, so exactly one read or write wordline rises. In a read, the
selected cells pull down the read bitlines of their zeros, and a replica read column, whose two reading cells always
read a zero on a bitline loaded like a real one, times the latch enable: LAT_EN is the sequencer's LAT_EN gated by the
replica's sense output, so the sense latches open once the bitlines have resolved and Q moves only to its new value.
In a write, WR_PH turns on one pull-down of each write bitline pair according to the data.

Every phase line and the sequencer's LAT_EN fall with CLK. Each precharge line returns only when its own port's lines
are down: the read precharge when the far end of LAT_EN and the read replica wordline are low, the write precharge when
the write replica wordline is low (a replica row driver for each port with a dummy wordline load):

    PRE_R_B = (RST_N and CLK and RE_Q and not WE_Q) or RWL_FB or LAT_FB
    PRE_W_B = (RST_N and CLK and WE_Q) or WWL_FB

The input latches open again only when all three are low. Reset ends an access the way the falling clock does. RST_N
enters every phase line and LAT_EN beside CLK, so they fall at once, and the precharge lines and the input latches wait
for their replicas. A precharge line formed from the request alone would come on under an open wordline, because
reset clears the requests at once. Reset clears the request latches (RE_Q, WE_Q) but not the address and data latches,
which the closing wordline still uses. The word under a write that reset interrupts is undefined, and every other word
keeps its value.

A run latch, cleared by reset and set only while CLK is low, holds off every access after reset until CLK has been low,
so reset released in a high phase never starts a partial write.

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
model is compiled (`-DISALOW_PARAMS='"model/params/tt.svh"'`). It then runs the model in Icarus at the corner's
supply and reads the farthest word on the transistors with the extracted array. The row `model_access_agreement`
holds the two within 10% at every corner.

The fit supplies stay off the compared ones (1.08, 1.2 and 1.32 V) and span them, so the row tests the laws between
their points. The read through the macro top, which gives the sequencer, decoder, replica and latch segments, runs at
0.8, 0.98, 1.14 and 1.4 V, and the bitline, cell and standby blocks at those and 1.26 V, one supply more than each
law's parameters at least. The bench prints each law's worst relative residual (`fit_residual_*_pct`) and the worst
of them all (`fit_residual_worst_pct`). The datasheet (doc/datasheet.md) opens with the
segments at every corner.

## Sequencer views

`benches/sequencer_tb.sv` is a self-checking Icarus testbench around the model: a thousand random reads, writes, idle
cycles and double requests with a scoreboard on Q, reset asserted and released in every phase, and the wordline,
replica and LAT_FB delays drawn with a fixed seed over the range that the model's block runs show. On every cycle it
checks the wordlines themselves: no read wordline open while PRE_R_B is low and no write wordline while PRE_W_B is low,
each precharge line off only in its own port's access, A_Q and D_Q still while any wordline is open, D_Q moving only in
the low phase of a cycle whose WE is high, LAT_EN only in reads, WE winning over RE, and no access in the high phase in
which reset is released. `benches/sequencer_reset_tb.sv`
runs the mapped netlist with the kit's cell models from an unknown power-up through reset and counts every output bit
that is still unknown, the three latch gates and small latches that they open in the testbench included. `scripts/flow_sequencer.sh` takes the mapped netlist, the one that the macro simulates, through
the kit's stock OpenROAD flow with the slow and fast corners, a 50 MHz clock, the inputs' minimum delay at the kit
flip-flop's clock-to-output, and a 5% derate. Every cell and net is held, so the routed netlist is the simulated one
cell for cell, and the script prints the cells that repair inserted, resized or removed (none).

## Design review

The plan and the first circuit were reviewed by working concrete cases through them, and every finding is kept in
doc/design_review.rst with its failing case, its fix and what covers it. In short:

| ID | Finding | Covered by |
|---|---|---|
| DR1 | Input latches reopened while the last access's wordline was open | pattern, `order_margin_*` |
| DR2 | Interlock watched phase lines, not wordlines | replica rows, `precharge_clearance_*` |
| DR3 | Precharge polarity and a latch-up of RD_PH and PRE_B | pattern, read, standby, sequencer testbench |
| DR4 | Reset released in a high phase wrote half a word | reset bench, sequencer testbench |
| DR5 | Pattern runs under-budgeted, step tied to the period | run-time table |
| DR6 | Planted faults rerun their row at every corner | faults aimed at one-run rows, run-time table |
| DR7 | Write margin short with a weak pass gate | `write_margin_*` and its goal |
| DR8 | Cell leakage over the standby budget | `standby_current` |
| DR9 | Energy breakdown left out the input latches | `supply_current` |
| R1 | Reset release let WE_Q through before PRE_B closed it | run latch, reset bench |
| R2 | A decoder aliasing eight words passes a checkerboard | pattern order, tests/test_sequence.py |
| DR10 | Input hold failed with latches closing on PRE_B | `hold_*`, setup and hold bench |
| DR11 | Reset in a write moved A_Q under an open wordline | `reset_pulse_*` |
| DR12 | CI past its bound, cells starting metastable | `.ic` and KLU everywhere, run-time table |
| DR13 | Driven write bitline above the plan's 10 mV | `wbl_low_mv` stated |
| DR14 | The 60-minute bound counted bench by bench | run-time table |
| DR15 | Probes of nodes that the C-only extraction lacks | plain-array probes, doc/wire_rc.rst |
| DR16 | A model with instant wordlines hides interlock faults | model's delayed lines, `sequencer_bench`, fault `busy_dropped` |
| DR17 | The stock flow re-synthesises and repairs another netlist | flow from the mapped netlist, inserted-cell count |
| DR18 | Replica wordlines fell before the real ones | extracted dummy load, `precharge_clearance_*`, model bench |
| DR19 | Reset before the replica rises drops PRE_B in the model | reset_pulse run in that window, outside CI |
| DR20 | Latch gates over the kit's fanout limit | three gates, flow timing, `hold_*` |
| DR21 | Supply over the limit on the worst data | supply bench on the zeros pattern, `supply_current`, `supply_current_aim` |
| DR22 | Periphery wires estimated for a smaller array | wire sections at the drawn lengths in every macro bench |
| DR23 | Model compared at its own fit points | fits at 0.8 to 1.4 V off the compared supplies, residuals printed, `model_access_agreement` |
| DR24 | Precharge clearance taken at VDD/2 | clearance per port at VDD - abs(Vtp), `precharge_clearance_*`, `reset_pulse_clearance_*` |
| DR26 | The plan's three levers left no supply margin | energy split, small input latches, datasheet energy table |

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
fresh runs. After a sign-off run of the macro, `make model-records` fits the model at every corner into model/params
(or takes the fits of the model bench runs named in MODEL_RUNS), runs it from 0.8 to 1.4 V into doc/model_sweep.csv
and draws doc/plot_access.png with the model bench's block runs and transistor reads in SIGNOFF_RESULTS,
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
