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

Every figure below comes from `signoff run signoff/isalow.toml` in the clean-clone CI run of 8fe5652, which met
every row and goal and caught three of the four planted faults. It ended SIGNOFF OPEN, not a sign-off, because the
fourth, `write_precharge_oversized`, stands in `signoff/pending` as a listed miss: its faulted supply run stops with
"Timestep too small" since the lines along the columns became one net each (doc/notes/timestep-too-small.md). The
bank's configuration ended SIGNOFF PASS and the drawn array's SIGNOFF PASS in the same run. The macro
runs use the C-only extraction of the drawn array in place of its schematic, and the rest of the macro as schematic
SPICE with wire sections at the drawn lengths. The tool labels those rows "met on the schematic" for that reason. The
bit cell figures come from the cell's schematic, the model's from the real-number model, and the logic's from Icarus
and OpenROAD. The datasheet (doc/datasheet.md) gives every corner, the access budget, the energy split and the run
times.

| Row | Limit | Figure | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Read SNM against hold SNM | within 10 mV | 0.09 mV at most | every corner at 0.9, 1.08 and 1.32 V | cell schematic | snm |
| Checkerboard and inverse, 16 words | 0 bit errors | 0 | tt 1.2 V 50 MHz; every corner at 1.08 V 50 MHz | extracted array | pattern |
| The same at 0.9 V, 10 MHz | 0 bit errors | 0 | every corner | extracted array | pattern |
| Stretch: 0.8 V, 5 MHz | 0 bit errors | 0 | tt | extracted array | pattern |
| Read access, clock to Q | 5 ns at most | 3.05 ns | ss_cold 1.08 V, the worst of five corners (tt 2.28 ns, ff_hot 1.73 ns) | extracted array | read |
| Write margin, mean minus 4 sigma | 100 mV at least | 188.9 mV | worst mean 235.7 mV (sf_cold), worst sigma 11.7 mV, 0.9 V, 30 samples a corner | cell schematic | write_margin |
| Hold SNM, mean minus 4 sigma | 100 mV at least | 303.0 mV | worst mean 337.5 mV (ff_hot), worst sigma 8.6 mV, 0.9 V, 30 samples a corner | cell schematic | snm |
| Held one above the sense trip | 150 mV at least | 569.6 mV | ff_hot 1.32 V 50 MHz | extracted array | rbl_leak |
| Array standby current (VDDA) | 1.5 uA at most | 1.05 uA (VDD 1.04 uA, total 2.09 uA) | ff_hot 1.32 V, every word holding zeros | extracted array | standby |
| Average supply current, worst data | 100 uA at most (our aim 90 uA) | 86.3 uA (checkerboard 81.5 uA) | tt 1.2 V 50 MHz | extracted array | supply |
| Model access against the transistors | within 10% | 3.3% at most | ss_cold (tt 1.4%, ff_hot 1.3%, sf_cold 2.1%, fs_hot 1.4%), laws fitted off the compared supplies | model and extracted array | model |
| Sequencer testbench around the model | 0 failed checks | 0 of 12,301 | random reads, writes, idles, double requests and resets | RTL in the model | sequencer |
| Reset test of the mapped netlist | 0 unknown outputs | 0 | every output bit after reset, kit cell models | mapped netlist | sequencer |
| Stock OpenROAD flow: routing | 0 violations | 0 | | routed sequencer | flow |
| Setup and hold slack, 5% derate | 0 ns at least | setup 0.048 ns, hold 0.086 ns (slow); setup 0.135 ns, hold 0.046 ns (fast) | 50 MHz | routed sequencer | flow |
| Interlock: wordline down to inputs moving | 0 ns at least | 0.28 ns (0.41 ns at 0.9 V) | ff_hot 1.08 V | extracted array | pattern |
| Interlock: open wordline to its port's precharge | 0 ns at least | 0.11 ns (0.18 ns at 0.9 V) | ff_hot 1.08 V, write port, at VDD - abs(Vtp) | extracted array | pattern |
| Reset released in a high phase | 0 bits changed | 0 | tt 1.2 V 50 MHz, four release points | extracted array | reset |
| Inputs from kit flip-flops on CLK, no hold buffer | 0 bit errors | 0 | every corner at 1.08 V, ff_hot at 1.32 V | extracted array | hold |
| RST_N pulses in a write and in a low phase: other words changed, extra wordlines | 0 | 0 and 0 | every corner at 1.08 V 50 MHz and 0.9 V 10 MHz | extracted array | reset_pulse |
| The same: open wordline to its port's precharge | 0 ns at least | 0.11 ns (0.18 ns at 0.9 V) | ff_hot 1.08 V | extracted array | reset_pulse |
| Read of zero under mismatch, below the column's own trip | mean minus 4 sigma above 0 mV | 421.2 mV | worst mean 483.4 mV, worst sigma 15.5 mV (ss_cold), sf_cold too, 0.9 V 10 MHz, 30 samples | schematic column, extracted bitline load | read_path |
| Held one under mismatch, above the column's own trip | mean minus 4 sigma above 0 mV | 519.6 mV | mean 567.9 mV, sigma 12.1 mV, ff_hot 1.32 V 50 MHz, 30 samples | schematic column, extracted bitline load | read_path |
| Read bitline fall to the sense trip, far cells | 1.0 ns at most | 0.47 ns | ss_cold 1.08 V (tt 0.25 ns) | extracted array | array_rbl |
| DRC and LVS of the drawn array | 0 errors, match | 0 errors, match (2,048 devices) | | layout | isalow_array.toml |

The planted faults and what catches them: `pullup_gate_on_output` (a storage pull-up's gate on its own output) takes
the mean hold SNM under 100 mV, `write_precharge_oversized` (the write bitline precharge at 5.0 by 0.50 um) and
`read_precharge_oversized` (the read bitline precharge at 6.0 by 1.30 um) take the supply current over 100 uA,
`busy_dropped` (the precharge lines without their replicas) fails the sequencer testbench, and in the drawn array
`wwl_via2_missing` fails LVS.

### Run time

The clean-clone CI run of 87086f1 on 8 cores (doc/datasheet.md gives every bench's CPU minutes):

| Part | Wall time |
|---|---|
| Build | about 5 minutes |
| Drawn array, `signoff run signoff/isalow_array.toml` | 117 s |
| Macro, `signoff run signoff/isalow.toml` | 5,177 s |
| Bank's march engine, `signoff run signoff/isalow_bank.toml`, beside the macro | 394 s |
| Whole `.ci/run` | 5,362 s (89 minutes), over the 60 minutes that CI is allowed |

## The 64-word bank

The same cell goes next into a 64-word bank of four 16-word cores with a march self-test. Its march engine
(rtl/isalow_march.sv) is built. Synthesised to kit cells behind one clock gate, it runs March C- on solid and
checkerboard words and two elements for coupling inside a word, 2,432 operations (48.66 us at 50 MHz), and flags all
174 faults injected into the bank's real-number model, on the RTL and on the mapped netlist, and its routed netlist
has no violation and positive slack at both corners (signoff/isalow_bank.toml, doc/march.md). The bank's transistor
netlist is not built yet. doc/bank.md gives its floorplan and counts its energy line by line, which comes to an
estimated 134.6 uA on the worst data against the bank's 100 uA, so the levers listed there come first.

## Use

The tools are ngspice 45, Yosys with the kit's standard cells, KLayout with its Python module (`PYTHON_EXE` or
`KLAYOUT_PYTHON`), Magic and netgen, Icarus Verilog 13, OpenROAD with OpenSTA and the OpenROAD flow scripts in
`FLOW_HOME`, Python 3.11 with NumPy and pytest, and `signoff`, the sign-off tool that the project needs. `PDK_ROOT`
must hold `ihp-sg13g2`. The first command builds the sequencer netlist, the bench inputs and the drawn array and runs
the pattern test at the typical corner (1.2 V, 50 MHz); the second runs the tests of the project's own measurements
and generators:

    make && signoff sim signoff/isalow.toml pattern --corner tt --at vdd=1.2 --at period_ns=20
    make test

`signoff run signoff/isalow_array.toml` judges the drawn array, `signoff run signoff/isalow.toml` the whole macro
over every corner and mismatch, and `signoff run signoff/isalow_bank.toml` the 64-word bank's march engine, as CI
does (`.ci/run`). Only a last line of SIGNOFF PASS is a sign-off. Anything not
met or not built yet stands in `signoff/pending` with its reason, and is still run and printed. The records that are
run by hand (`make crossings`, `make setup-hold`, `make march`, `make pattern-0v8`, `make read-mismatch`,
`make cell-plots`, `make model-records`, `make layout-png` and the datasheet's tables) are described in
doc/verification.md.

The march engine of the 64-word bank has its own targets: `make engine-bench` runs its testbench on the bank model,
`make engine-netlist-bench` the same bench and a reset test on the mapped netlist, and `make engine-flow` the stock
OpenROAD flow. doc/march.md describes the engine and gives their figures.

## Ports and timing

| Port | Direction | Description |
|---|---|---|
| CLK | in | Clock, 50% duty. The high phase is the access, the low phase the precharge. 50 MHz at 1.08 to 1.32 V, 10 MHz at 0.9 V. |
| RST_N | in | Asynchronous reset, active low. Ends an access as the falling clock does, then clears the requests. |
| RE, WE | in | Read and write requests, sampled at the rising edge. WE wins when both are high. |
| A[3:0] | in | Word address, sampled at the rising edge. |
| D[15:0] | in | Write data, sampled at the rising edge. |
| Q[15:0] | out | Read data, valid one access time after CLK rises in a read and held until the next read. Drives 10 fF. |
| VDD | supply | Periphery and sequencer, 1.08 to 1.32 V, with a low-voltage point at 0.9 V. |
| VDDA | supply | Array and bitline precharge, tied to VDD outside the macro. The array standby current is read here. |
| VSS | ground | Common ground. |

The address, data and request latches close at the rising edge of CLK itself, so a register clocked by the same
edge can drive the macro with no hold buffer. Each port has its own precharge line, released at the rising edge and
returned only once that port's replica wordline (and for reads the far end of the latch enable) is down, and a
replica read column opens the sense latches once the bitlines have resolved, so Q moves only to its new value. The
datasheet's operation and timing sections give the sequence and the setup and hold times.

## Design review

The plan and each built stage were reviewed by working concrete cases through them. Every finding is kept in
doc/design_review.rst with its failing case, its fix and the test or run that covers it:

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
| DR25 | No bench sampled mismatch on the read path | read_path bench, `read_zero_*`, `held_one_*` and their goals |
| DR26 | The plan's three levers left no supply margin | energy split, small input latches, datasheet energy table |
| DR27 | The bank's energy counted one core's access alone | engine behind one clock gate, doc/bank.md's line-by-line count; the bank's supply row waits for its netlist |
| DR28 | The bank's transistor runs against CI's time | doc/bank.md: a stand-in of four cores at 65 s a cycle, CI arithmetic; the bank's own netlist not yet |
| DR29 | BIST_RUN held high restarted the march | start on a rise, `march_held_run`, `march_held_restart` |
| DR30 | Word-wide March C- blind to coupling inside a word | two more elements, the march bench's coupling classes, `march_faults_missed` |
| DR31 | CI's CPU time at the edge once the bank is added | maximum step a tenth of the period, run-time table; not met yet |
| DR37 | A long march stopped on 'Timestep too small' | lines along the columns as one net, `make march` and `make pattern-0v8`; one planted fault listed as a miss |
| DR38 | Setup and hold measured on the old kit latches | `make setup-hold` with WE late, `make crossings` |
| DR39 | The write port's clearance under mismatch | `make read-mismatch` |

## Files

| Path | Contents |
|---|---|
| spice/ | One block a file, and the macro top `isalow.spice` |
| rtl/ | The sequencer, and the march engine of the 64-word bank |
| model/ | The real-number model, its fitted parameters at every corner, the measured setup and hold, and the 64-word bank's model |
| flow/ | The sequencer's and the march engine's configurations and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, one a bench, the model bench's block decks (benches/model), and the Icarus testbenches |
| measure/ | Figures taken from the bench outputs, and the bench cycle sequences |
| scripts/ | Array layout, array netlist and bench input generators, sequencer synthesis and flow, tables and plots |
| signoff/ | Sign-off configurations of the macro, the drawn array and the 64-word bank, the locked limits and the pending list |
| crossings/ | The crossing corners, outside sign-off |
| records/ | Benches run by hand for records, outside sign-off |
| doc/ | Datasheet, verification views, design review, array layout, wire RC, crossings, setup and hold, the bank and its march engine, design notes |
| tests/ | Tests of the measurements and generators, and the planted faults (tests/faults) |
