Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the specification added
two cases (R1 and R2). Each finding below is kept with its failing case, its severity, the fix, and the test or run that
covers it. "In place" means the covering test or run exists and runs in CI now; "pending" means it waits for a part that
is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - blocks
     - The input latches opened on the raw CLK fall while WR_PH, WWL and LAT_EN were still high. Writing word i and
       then word i+1 with opposite data let D_Q race the closing wordline, and a write of word 15 followed by a read of
       word 0 pulsed the new row while the old one was open.
     - The input latches are transparent only while PRE_B is low, which is after BUSY_FB shows every line down.
     - In place: the pattern bench (alternating data in consecutive words, a write of word 15 followed by a read of
       word 0) and ``order_margin_ns``, printed by pattern and read and held at 0 or more by the rows
       ``order_margin_1v08`` and ``order_margin_0v9``.
   * - DR2
     - risks a row
     - The interlock watched the phase lines, which lead the wordlines by three stages, so the precharge came on while
       WWL was still high (a 6T read of the row just written).
     - A replica row driver for each port, fed through the same phase gating and loaded by a dummy wordline, returns
       its far end into BUSY_FB.
     - In place: ``precharge_clearance_ns`` (minus the longest overlap of an open wordline and a precharge gate below
       VDD/2), printed by pattern and read and held at 0 or more by ``precharge_clearance_1v08`` and
       ``precharge_clearance_0v9``.
   * - DR3
     - blocks
     - PRE_B = CLK or IDLE_FB turned the precharge off when idle, so a read of 1 after a read of 0 returned 0, and
       reset could not start the precharge in a high phase.
     - PRE_B = RST_N and (CLK or BUSY_FB). Every phase line and LAT_EN includes CLK and PRE_FB.
     - In place: pattern and read (reads of 1 after 0 in every column) and standby (clock stopped low, precharge on).
       Pending: the sequencer's own bench, which checks PRE_B in every state.
   * - DR4
     - loses data
     - RST_N released in a high phase while the request latches held WE = 1 gave a 0.2 ns wordline pulse and a half
       written word.
     - RST_N clears RE_Q and WE_Q, and the run latch (R1) holds off any access until CLK has been low.
     - In place: the reset bench, a transistor run that releases RST_N at four points of a high phase with a write of
       inverted data requested and reads every word back (row ``reset_release``). Pending: the sequencer bench.
   * - DR5
     - blocks CI
     - A pattern run of 64 cycles was under-budgeted, and a ``.tran`` step tied to the period made a 0.9 V run 80
       minutes long.
     - Every macro deck gives ``.tran`` a maximum step of 1 ns. The runs at 1.08 V and above use the KLU solver,
       which took a cycle from about 85 s (sparse solver, reltol 1e-4) to under 20 s (KLU, reltol 5e-4) of CPU.
       The pattern runs below 1 V use the sparse solver, 42 to 72 s a cycle, because KLU stopped there
       (doc/notes/timestep-too-small.md).
     - In place: the run time of each bench and of the whole CI run, in the README's table of run times. A pattern
       run at 20 ns is inside the plan's 20 to 30 CPU minutes; the runs below 1 V (47 to 80 minutes) and the whole CI
       run (93 and 100 minutes in two runs, inside its 120) are not inside the plan's budgets.
   * - DR6
     - risks CI
     - Planted faults rerun their row at every corner, which the CI budget left out.
     - Circuit faults are aimed at short rows (write_margin, access_1v08 or the model).
     - Pending: the planted faults.
   * - DR7
     - risks a row
     - With PG at twice PU, write margin at sf_cold and 0.9 V came to -50 to +73 mV as mean minus four sigma.
     - PG at 0.80 um, four times PU in current at sf_cold and 0.9 V, and write pull-downs that leave under 10 mV on
       the bitline at ss_cold.
     - In place: ``write_margin_mean``, ``write_margin_sigma`` and the goal ``write_margin_m4s_mv``.
   * - DR8
     - minor
     - 256 cells at 5.9 nA exceed the 1.5 uA standby limit before the periphery on VDDA is counted.
     - The cell is held to 5.0 nA at ff_hot (3.74 nA measured) and the periphery on VDDA to 0.2 uA.
     - In place: ``standby_current``.
   * - DR9
     - minor
     - The energy breakdown left out the input latches and undercounted PRE_B.
     - Breakdown corrected to about 1.65 pJ a cycle (70 uA).
     - In place: ``supply_current``.
   * - R1
     - loses data
     - With RST_N low, CLK high and WE high, PRE_B is low and the WE_Q latch is transparent, held at 0 only by its
       clear. Releasing RST_N lets WE_Q follow WE before PRE_B rises and closes the latch, so WR_PH can open a WWL,
       and a release about 2 ns before CLK falls gives a runt pulse that writes part of a word.
     - A run latch, cleared by RST_N and able to set only while CLK is low, gates every phase line and LAT_EN.
     - In place: the reset bench releases RST_N at 0.55, 0.70, 0.85 and 0.95 of the cycle (CLK is high from 0.5 to
       1.0) with WE held high to the end of that high phase.
   * - R2
     - blocks
     - A decoder that reaches only eight words (A3 wired to A_Q1) passes a checkerboard, because every aliased pair of
       addresses has the same A0 and so the same data.
     - The pattern reads each word just before it writes the inverse into it. Two addresses that share a row then
       disagree, because the later one reads the inverse that the earlier one wrote. The run stays 64 accesses long.
     - In place: ``tests/test_sequence.py`` replays the pattern on a memory with each of the four possible aliased
       address bits and finds errors in every case, and on a sound decoder with none. The transistor pattern runs
       count every bit read back.
   * - DR10
     - loses data
     - With A, RE, WE and D moving 50 ps after CLK, as a register on the same edge drives them, every access at
       ss_cold 1.08 V and ff_hot 1.32 V took the request presented after the edge: a read of word 14 became a read of
       15, a read of 15 a write of 15, and an idle cycle a read. The input latches closed on the buffered PRE_B, 0.49
       to 0.51 ns after CLK at ss_cold.
     - The input latches open only while CLK is low and PRE_B is low, and close at the rising CLK edge through two
       sg13g2_nor2_2 gates of CLK and PRE_B, each driving 11 latch gates.
     - In place: the hold bench, whose inputs come from sg13g2_dfrbp_1 flip-flops on the macro's CLK with no hold
       buffer, in rows ``hold_1v08`` (every corner) and ``hold_1v32`` (ff_hot). It also prints the flip-flop's
       clock-to-output, the latch gates' closing delay and their difference.
   * - DR11
     - risks data
     - A 2 ns RST_N pulse in the high phase of a write cleared the address and data latches under the open write
       wordline, and the precharge came on 241 ps (ff_hot, 1.32 V) and 565 ps (fs_hot, 0.9 V) before that wordline
       was down.
     - RST_N enters every phase line and LAT_EN beside CLK, PRE_B = (RST_N and CLK) or BUSY_FB, and reset clears
       only RE_Q and WE_Q. The word under an interrupted write is undefined.
     - In place: the reset pulse bench (a pulse in the high phase of a write and one in a low phase, every cell's
       storage nodes checked at the end) in rows ``reset_pulse_words_*``, ``reset_pulse_wordlines_*`` and
       ``reset_pulse_clearance_*`` at every corner, at 1.08 V and 50 MHz and at 0.9 V and 10 MHz.
