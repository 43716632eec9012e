# isalow

isalow is a 256-bit static RAM macro, 16 words of 16 bits, for the always-on register bank of a low-power
microcontroller on IHP SG13G2. It is built from 8T cells: a 6T latch written through a write wordline and a
differential write bitline pair, and a two-transistor stack that reads the latch onto a single-ended read bitline.
Because the read current never passes through the storage nodes, the cell keeps its hold noise margin while it is
read, and it is sized for write margin and leakage alone.

Every analog block is hand-written SPICE from the kit's sg13_lv transistors, one block a file under `spice/`. The
sequencer is SystemVerilog, synthesised by Yosys to the kit's standard cells, and the macro benches simulate it
through the kit's transistor netlists of those cells, so no ideal logic sits in the macro.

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

The array is not drawn yet, so every figure comes from the schematic of every block with estimated wire RC
(doc/wire_rc.rst). `signoff run` writes the whole set over every corner to build/signoff/isalow/spec/table.md.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| Read SNM against hold SNM | within 10 mV | 0.073 mV at most | every corner at 0.9, 1.08 and 1.32 V | snm |
| Checkerboard and inverse, 16 words | 0 bit errors | 0 | tt 1.2 V 50 MHz; every corner at 1.08 V 50 MHz | pattern |
| The same at 0.9 V, 10 MHz | 0 bit errors | 0 | every corner | pattern |
| Stretch: 0.8 V, 5 MHz | 0 bit errors | 0 | tt | pattern |
| Read access, clock to Q | 5 ns at most | 2.27 ns | ss_cold 1.08 V, the worst of five corners (tt 1.72 ns) | read |
| Write margin, mean minus 4 sigma | 100 mV at least | 188.9 mV | worst mean 235.7 mV (sf_cold), worst sigma 11.7 mV, 0.9 V, 30 samples a corner | write_margin |
| Hold SNM, mean minus 4 sigma | 100 mV at least | 303.0 mV | worst mean 337.5 mV (ff_hot), worst sigma 8.6 mV, 0.9 V, 30 samples a corner | snm |
| Held one above the sense trip | 150 mV at least | 569 mV (trip 750 mV) | ff_hot 1.32 V 50 MHz | rbl_leak |
| Array standby current | 1.5 uA at most | 1.05 uA | ff_hot 1.32 V, every word holding zeros | standby |
| Average supply current | 100 uA at most | 84.1 uA | tt 1.2 V 50 MHz | supply |
| Interlock: wordline down to inputs moving | 0 ns at least | 0.47 ns | ff_hot 1.08 V | pattern |
| Interlock: open wordline to precharge | 0 ns at least | 0.25 ns | ff_hot 1.08 V | pattern |
| Reset released in a high phase | 0 bits changed | 0 | tt 1.2 V 50 MHz, four release points | reset |

Every figure above comes from the schematic, from one `.ci/run` on a clean clone: a whole `signoff run` of this
design, which ended SIGNOFF OPEN with every row met and only the items of `signoff/pending` open. The model, its
agreement with the transistors, the sequencer's own bench and flow, and the drawn array are not built yet and are
listed in `signoff/pending`.

### Run time

Two such runs of the same design, each on 8 cores with eight one-thread ngspice runs at a time, gave the same figures.
Each time below is the span of one run folder, from its deck to its last output, which for a one-thread run is about
its CPU time; where the two runs differ, both are given. The whole `.ci/run` took 5,583 s and 5,990 s, of which
`signoff run` took 5,575 s and 5,984 s.

| Bench | Runs | Seconds a run | Time points a run | Solver |
|---|---|---|---|---|
| pattern, 1.2 V and 1.08 V, 20 ns | 6 | 1,141 to 1,541 (tt 1.2 V: 1,274 and 1,375) | 9,733 to 10,697 | KLU |
| pattern, 0.9 V, 100 ns | 5 | 2,791 to 4,782 (tt: 3,504 and 3,611; ff_hot: 4,431 and 4,782) | 14,645 to 15,307 | sparse |
| pattern, 0.8 V, 200 ns | 1 | 4,113 and 4,084 | 21,040 | sparse |
| read, 1.08 V | 5 | 164 to 261 (tt: 188 and 244) | | KLU |
| reset, 1.2 V | 1 | 548 and 538 | | KLU |
| supply, 1.2 V | 1 | 232 and 253 | | KLU |
| rbl_leak, ff_hot | 1 | 142 and 144 | | KLU |
| standby, ff_hot | 1 | 76 | | KLU |
| snm and write_margin, every corner and sample | 315 | about 1 | | KLU |

A 66-cycle pattern run at 20 ns takes about 157 time points a cycle at 0.12 to 0.13 s a point. At 0.9 V and 100 ns
it takes about 227 points a cycle at 0.23 to 0.24 s a point (0.30 to 0.33 s at ff_hot), because the sparse solver
costs about twice as much a point as KLU, which fails below 1 V (doc/notes/timestep-too-small.md). The runs below
1 V start only when the 1.08 V runs free their cores, about 20 minutes in, so the longest of them sets the end of the
run.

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

## Use

The tools are ngspice 45, Yosys with the kit's standard cells, Python 3 with NumPy, and `signoff`, the sign-off tool
that the project needs. `PDK_ROOT` must hold `ihp-sg13g2`. Two commands do everything on a fresh machine. The first
builds the sequencer netlist and the bench inputs and runs the pattern test at the typical corner (1.2 V, 50 MHz); the
second passes the tests of the project's own measurements and generators:

    make && signoff sim signoff/isalow.toml pattern --corner tt --at vdd=1.2 --at period_ns=20
    make test

`signoff run signoff/isalow.toml` judges the whole macro over every corner and mismatch, as CI does (`.ci/run`). Only
its last line SIGNOFF PASS is a sign-off. What is not met yet, or not built yet, stands in `signoff/pending` with its
reason, and is still run and printed.

## Files

| Path | Contents |
|---|---|
| spice/ | One block a file, and the macro top `isalow.spice` |
| rtl/ | The sequencer |
| benches/ | ngspice decks, one a bench |
| measure/ | Figures taken from the bench outputs, and the bench cycle sequences |
| scripts/ | Array netlist and bench input generators, sequencer synthesis |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, wire RC estimate, design notes |
| tests/ | Tests of the measurements and generators |
