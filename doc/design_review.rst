Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the specification added
two cases (R1 and R2). A second round at the first circuit's review ran sequences on its transistors that its benches
did not contain, measured its run times and read the plan's new sections, and added DR10 to DR17. A third round came
with the model, the sequencer's views and the flow, and added DR18 to DR20. A fourth round, at the review of the built
specification, ran worst-case data and sequences on the landed macro. Its findings on the supply current, the
periphery's wires, the model's fit points, the precharge clearance, the read path under mismatch and CI's CPU time
are DR21 to DR26 and DR31, and its reading of the 64-word bank's plan gave DR27 to DR30. A fifth round ran a march
and mismatch samples through the repaired macro and gave DR37 to DR39. Each finding below is kept with its failing case, its severity, the fix, and the test
or run that covers it. "In place" means the covering test or run exists and runs in CI now; "pending" means it
waits for a part that is not built yet and stands in ``signoff/pending``.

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
     - In place: ``precharge_clearance_ns`` (minus the longest overlap of an open wordline and its own port's
       precharge gate below VDD - abs(Vtp), DR24), printed by pattern and read and held at 0 or more by
       ``precharge_clearance_1v08`` and ``precharge_clearance_0v9``.
   * - DR3
     - blocks
     - PRE_B = CLK or IDLE_FB turned the precharge off when idle, so a read of 1 after a read of 0 returned 0, and
       reset could not start the precharge in a high phase.
     - PRE_B = RST_N and (CLK or BUSY_FB). Every phase line and LAT_EN includes CLK and PRE_FB. Since DR21 each port
       has its own line, PRE_R_B and PRE_W_B, each held by its own port's replica.
     - In place: pattern and read (reads of 1 after 0 in every column), standby (clock stopped low, precharge on) and
       the sequencer bench, which checks each precharge line in every state.
   * - DR4
     - loses data
     - RST_N released in a high phase while the request latches held WE = 1 gave a 0.2 ns wordline pulse and a half
       written word.
     - RST_N clears RE_Q and WE_Q, and the run latch (R1) holds off any access until CLK has been low.
     - In place: the reset bench, a transistor run that releases RST_N at four points of a high phase with a write of
       inverted data requested and reads every word back (row ``reset_release``), and the sequencer bench, which
       releases reset in every phase.
   * - DR5
     - blocks CI
     - A pattern run of 64 cycles was under-budgeted, and a ``.tran`` step tied to the period made a 0.9 V run 80
       minutes long.
     - Every macro deck gives ``.tran`` a maximum step that never shrinks with the period, now a tenth of the period
       and at least 1 ns (DR31). Every run uses the KLU solver and starts every cell from a stored word (DR12).
     - In place: the run time of each bench and of the whole CI run, in the datasheet's run-time table.
   * - DR6
     - risks CI
     - Planted faults rerun their row at every corner, which the CI budget left out.
     - Circuit faults are aimed at short rows (write_margin, snm, access_1v08 or the model).
     - In place: the circuit fault ``pullup_gate_on_output`` reruns the hold SNM row (150 DC runs, 20 s in CI), and
       the layout fault ``wwl_via2_missing`` rebuilds the GDS and reruns LVS. The fault that moves a figure of the
       model, ``write_precharge_oversized``, reruns the one supply current run at tt rather than the model's five
       runs, and the logic fault ``busy_dropped`` reruns the sequencer bench, about a second.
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
     - The input latches open only while CLK is low and PRE_B is low, and close at the rising CLK edge through NOR
       gates of CLK and PRE_B, now three gates of 8, 8 and 6 latches of the hand-written latch block (DR20, DR26).
     - In place: the hold bench, whose inputs come from sg13g2_dfrbp_1 flip-flops on the macro's CLK with no hold
       buffer, in rows ``hold_1v08`` (every corner) and ``hold_1v32`` (ff_hot). It also prints the flip-flop's
       clock-to-output, the latch gates' closing delay and their difference.
   * - DR11
     - risks data
     - A 2 ns RST_N pulse in the high phase of a write cleared the address and data latches under the open write
       wordline, and the precharge came on 241 ps (ff_hot, 1.32 V) and 565 ps (fs_hot, 0.9 V) before that wordline
       was down.
     - RST_N enters every phase line and LAT_EN beside CLK, each precharge line is (RST_N and CLK and its request) or
       its own port's replica, and reset clears only RE_Q and WE_Q. The word under an interrupted write is
       undefined.
     - In place: the reset pulse bench (a pulse in the high phase of a write and one in a low phase, every cell's
       storage nodes checked at the end) in rows ``reset_pulse_words_*``, ``reset_pulse_wordlines_*`` and
       ``reset_pulse_clearance_*`` at every corner, at 1.08 V and 50 MHz and at 0.9 V and 10 MHz.
   * - DR12
     - risks CI
     - The first circuit's CI took 93 and 100 minutes of the 120 that a landing allows. The pattern runs below 1 V
       took the sparse solver, because the pattern deck gave the cells no initial state: the operating point left them
       at their metastable point at some corners (1.41 mA from VDDA at ff_hot and 0.9 V), they resolved in the
       transient with a time constant near 1.4 ns, and KLU stopped there with "Timestep too small".
     - Every macro bench starts every cell from a stated word (``.ic`` on Q and QB), and every run uses KLU. The
       locked rows list the longest runs first. The macro benches run at reltol 1e-3, after the comparison with
       5e-4 in ``doc/notes/reltol.md``. The read bench keeps 5e-4, because its precharge clearance moved by 3.9%
       there, past the 3% stated before the runs.
     - In place: the datasheet's run-time table, from the clean-clone CI run.
   * - DR13
     - minor
     - The write pull-downs were to leave at most 10 mV on the write bitline at 0.9 V, ss_cold. At sf_cold and 0.9 V
       the write_margin bench prints 13.5 to 19.0 mV over 30 samples.
     - The measured level is stated in place of the plan's 10 mV. With the stacked pull-downs at 2.0 um the
       driven bitline sits at 8.7 to 17.5 mV at 0.9 V over the five corners (ss_cold lowest, ff_hot highest) and at
       21.0 mV in the worst of 30 samples. It lifts the flipping wordline by the same few millivolts, and the write
       margin row closes with over 80 mV to spare, so wider pull-downs would only load WR_PH.
     - In place: ``wbl_low_mv``, printed by write_margin at every corner and sample.
   * - DR14
     - risks CI
     - Counted bench by bench, the pattern runs, the other benches and the new ones (model, hold, reset, faults) came
       to about 62 minutes on 8 perfectly packed cores, past the bound, and a reset bench that writes and reads back all
       sixteen words would be 20 to 34 cycles long.
     - ``.ic`` and KLU below 1 V, reltol 1e-3, and short new benches: the reset benches load the words with ``.ic``
       and read the storage nodes.
     - In place: the datasheet's run-time table and the CI wall time.
   * - DR15
     - risks a check
     - The C-only extraction has no RC ladder, so a probe of the estimate's far-end nodes (``rwl3_far_l``) finds no
       node, which would void every macro run and both interlock figures. With no extracted resistance, an Elmore
       ratio taken from the extraction's capacitance and the estimate's resistance is the capacitance ratio again.
     - The benches probe the wordline nets of the plain array at the row drivers (``xdut.rwl3``, ``xdut.wwl3``). A
       probe that finds no node fails its bench. The Elmore ratio takes the drawn length, width and vias of each line
       with the kit's sheet and via resistance.
     - In place: pattern and read on the extracted array, and the ratio table in ``doc/wire_rc.rst``, which CI
       writes again from the extraction.
   * - DR16
     - risks a check
     - A sequencer bench around a model with instant wordlines cannot see an interlock fault. With BUSY_FB dropped,
       the phase lines and PRE_B fall together, every check on the phase lines passes and the stored words survive,
       while on transistors the precharge overlaps the write wordline by about 0.6 ns.
     - The model runs the sequencer's RTL with each wordline and replica line delayed after its phase line, and a word
       whose wordline is open under the precharge, or under a moving latched address or data, becomes unknown.
     - In place: the sequencer bench (``sequencer.failures``, 0 of 12,301 checks on the RTL), with the replica and
       wordline delays drawn over the range of the model's block runs, and the planted fault ``busy_dropped``.
   * - DR17
     - risks a check
     - The stock flow synthesises the RTL again with its own mapping (stacks of three that our synthesis bars) and
       repairs hold with buffers, so its slack describes a netlist that the macro never simulates. With default input
       delays hold passes trivially.
     - The flow starts from our mapped netlist (SYNTH_NETLIST_FILES), the inputs' minimum delay is the kit
       flip-flop's clock-to-output time, and the script prints the cells that repair inserted.
     - In place: the flow rows at slow and fast. The flow places and routes the mapped netlist with every cell and
       net held, so it inserts, resizes and removes nothing and the routed netlist is the simulated one, cell for
       cell; the script prints the three counts.
   * - DR18
     - risks a row
     - The model's block runs time the read replica's far end against the far read wordline. The dummy wordlines still
       carried the wire estimate made before the array was drawn, a third of the extracted capacitance, so the replica
       fell 0.04 to 0.11 ns before the wordline was below 10% of VDD (tt, 1.32 to 0.9 V). BUSY dropped early, and the
       precharge clearance held only through the delay of the PRE_B path.
     - Each dummy section carries a sixteenth of the drawn strap's resistance and of the extracted capacitance. The
       replica then falls 4 to 35 ps before the wordline over the five corners and three supplies, a residue of the
       lighter predecode line that drives it, and the precharge clearance at ff_hot and 1.08 V rose from 0.16 to 0.23 ns.
     - In place: ``precharge_clearance_*`` and ``reset_pulse_clearance_*`` on transistors at every corner, and the
       model bench, which prints the replica's lead and lag at each corner and supply.
   * - DR19
     - minor
     - The sequencer bench found that a reset arriving after WR_PH rises but before the write replica rises drops PRE_B
       at once, so in the model the wordline already launched opens under the precharge. The word at risk is the one
       that reset leaves undefined, and the input latches stay shut while CLK is high.
     - None needed on transistors: the cut phase line pulse reaches the replica as it reaches the wordline, and the
       precharge gate lags BUSY. The model's testbench keeps the replicas no later than their wordlines on the rise, as
       the block runs show (10 to 57 ps early).
     - Run outside CI: the reset_pulse bench with its high-phase pulse moved into that window (0.85 ns after the edge
       at ff_hot, 1.48 ns at ss_cold, 1.08 V), which gave 0.19 and 0.43 ns of precharge clearance, no extra wordline
       and no other word changed.
   * - DR20
     - minor
     - Each latch-gate NOR drove 11 input latches against the Liberty fanout limit of 8, which the flow's timing
       reported at both corners.
     - Three gates drive 8, 8 and 6 latches. The hold margin at ff_hot and 1.32 V rose from 0.075 to 0.086 ns.
     - In place: the synthesis script checks the count on each gate, the flow prints no fanout violation, and the hold
       rows measure the margin at every corner.
   * - DR21
     - risks a row
     - Supply on the worst data. Reads of words of zeros between writes that flip every cell drew 106.9 uA at tt,
       1.2 V and 50 MHz (108.0 uA with every data bit flipping too) against the 100 uA limit, where the checkerboard
       gave 95.3 uA. The transparent sense latches opened with RD_PH while the read bitlines were still precharged, so
       Q went to one and back in every read of a zero after a zero.
     - The latch enable is timed by a replica read column, so the latches open once the bitlines have resolved, the
       data latches open only in cycles that request a write, and each port has its own precharge line, held by its
       own replica. The address and data latches are a small latch block of our own in place of the kit's latches
       (DR26).
     - In place: the supply bench runs the checkerboard and the zeros pattern and ``supply.supply_avg_ua`` is the worse
       of the two, judged by ``supply_current`` (86.5 uA on the zeros, 81.7 uA on the checkerboard) and by the
       project's row ``supply_current_aim`` at 90 uA. The datasheet gives the energy of each block group in both
       patterns.
   * - DR22
     - risks a row
     - The periphery's wires were estimated for a 3.4 um column and a 36 um array side, while the drawn column is
       6.71 um and the array 112.4 by 41.6 um, and the array's own lines extracted at two to three and a half times
       their estimate.
     - Every periphery line is a chain of one wire-section subcircuit (``isalow_wire``) at the lengths of a floorplan
       around the drawn array, with the extracted capacitance per micrometre of the array's own lines, the larger
       figure of each layer (Metal3 0.274 fF/um, Metal2 0.324 fF/um).
     - In place: every macro bench. With the wires at the drawn lengths and the three levers of DR21 the zeros drew
       100.56 uA; the read access at ss_cold and 1.08 V is 3.07 ns against 2.64 ns before, of which the replica-timed
       latch enable is most (doc/notes/replica-latch-enable.md).
   * - DR23
     - risks a check
     - Each access law had three parameters fitted at 0.9, 1.08 and 1.32 V, so it passed exactly through its block
       runs, and ss_cold, sf_cold and fs_hot (1.08 V) and ff_hot (1.32 V) were compared at those supplies. The 0.5 to
       3.8% errors measured the segmentation, not the laws. The latch enable's return, a wire of under a picosecond,
       fitted a threshold of 0.81 to 0.88 V and stopped ``make model-records`` at 0.8 V.
     - Every law is fitted by least squares at supplies that no comparison uses, with more supplies than parameters:
       the read through the macro top at 0.8, 0.98, 1.14 and 1.4 V, the other blocks at those and 1.26 V. The bench
       prints each law's worst residual, the threshold search fails at the end of its grid, the latch enable's
       return is a straight line in the supply, and the model is compiled with the fitted parameters as an include
       (doc/notes/model-fit-points.md).
     - In place: ``model_access_agreement`` at every corner. The model bench on 92dd989 gave 1.6% at tt, 2.1% at
       ss_cold, 1.3% at ff_hot, 1.8% at sf_cold and 1.0% at fs_hot. The worst residual of an access law was 4.4%
       (the bitline segment at sf_cold), and 6.9% of the latch enable's return (fs_hot), which is not in the access.
   * - DR24
     - minor
     - The precharge clearance counted a precharge gate as off until VDD/2, but the PMOS conducts from VDD - abs(Vtp).
     - Each port's clearance takes its own precharge gate's crossing of VDD - abs(Vtp), with abs(Vtp) the
       constant-current threshold (100 nA times W/L) of a spare kit PMOS of each precharge size, swept in the same
       run at the run's corner, and against its own port's wordlines only.
     - In place: ``precharge_clearance_*`` and ``reset_pulse_clearance_*``, which print the threshold of each port
       (``vtp_read_mv``, ``vtp_write_mv``, 262 mV at ff_hot to 520 mV at ss_cold, 1.08 V) and the clearance of each
       port.
   * - DR25
     - risks a check
     - No bench sampled mismatch on the read path (read stack, keeper, sense inverter, latch, row driver), while the
       sense NMOS alone has about 28 mV of sigma in Vt. Eight whole-macro samples had read with no error and held a
       one 548.9 to 595.2 mV over the trip, but no row showed the margin.
     - A short read-path bench with 30 samples a case: one read column with its sixteen cells, the read word's row
       driver and the extracted bitline and wordline loads, each margin taken against the trip of the column's own
       sense inverter in the same sample.
     - In place: the read_path bench and the project's rows ``read_zero_margin_*`` and ``read_zero_bit_errors``
       (ss_cold and sf_cold, 0.9 V, 10 MHz), ``held_one_margin_*`` and ``held_one_bit_errors`` (ff_hot, 1.32 V,
       50 MHz), with the goals ``read_zero_m4s_mv`` and ``held_one_m4s_mv`` above 0 mV. On e3a4214 mean minus four
       sigma was 421.2 mV for the read of zero (ss_cold) and 519.6 mV for the held one, with no bit error in 90
       samples (schematic periphery, extracted loads).
   * - DR26
     - risks a row
     - The three levers of DR21 save about 21 uA on the zeros, and the replica column and the heavier wires add 3 to
       5 uA back, so 10% margin was at the edge. Measured, the levers and the wires gave 100.56 uA, and one enable
       device shared by both sides of each write column 100.20 uA.
     - The energy split goes in before each change. A rail on each of the sequencer's cells put a third of the
       macro's charge in its kit latches (about 33 fC a data latch a write, 30 fC an address or request latch a
       cycle), so the address and data latches became a hand-written latch block with devices of 0.15 to 0.60 um.
     - In place: the supply bench's energy split (``energy_*_pj``), the datasheet's energy table, and
       doc/notes/supply-worst-data.md with each attempt. The hold rows and the sequencer's flow cover the new latch
       gates.
   * - DR27
     - risks a row
     - The bank's energy counted one core's access and nothing that switches every cycle outside it: free-running
       engine flip-flops (about 24 uA), the input mux (about 6 uA) and the D_Q and A_Q buses to four sub-banks, so
       the bank would draw 135 to 145 uA against its 100 uA row.
     - The engine behind one kit clock gate that runs only during a march, data latches open only in writes, the
       sequencer at the centre, and the bank's energy counted line by line before its benches.
     - Pending: the bank's supply row waits for its transistor netlist. The engine has 26 of its 27 flip-flops behind
       one sg13g2_lgcp_1 and one on the free clock (doc/march.md). doc/bank.md counts the bank line by line on a
       floorplan of four cores around a central block and, with those fixes, still estimates 134.6 uA, the D_Q and
       A_Q buses being 30 uA of it, so the levers it lists are chosen before the bank's netlist is written.
   * - DR28
     - risks CI
     - Five corners of a 19-cycle bank sequence at 1.08 V, the 0.9 V corners, supply and standby come to about 236
       CPU minutes, a CI of about 77 minutes.
     - CI runs the bank sequence at tt 1.2 V and at ss_cold and ff_hot 1.08 V with supply and standby; the rest is a
       recorded make target; one bank cycle is measured first.
     - Pending: the bank's netlist is not built. A stand-in of four macro instances (three idle) ran 6 cycles of the
       pattern at ff_hot, 1.08 V at 65 CPU s a cycle against 18.3 s for one macro (doc/bank.md). Scaled to the
       16-word pattern's 23 to 35 s a cycle in the CI run of f097a22, the three corners with supply and standby come
       to about 130 to 190 CPU minutes, which would take this machine's CI from about 90 to 105 to 115 minutes. The bank's engine benches and flow
       add about 14 CPU minutes and run in CI (signoff/isalow_bank.toml).
   * - DR29
     - blocks
     - A CPU that holds BIST_RUN high from a control bit and polls BIST_DONE would see the still-high BIST_RUN start
       the march again at its end, clear DONE, FAIL and the failing address, and lock the user out again.
     - The march starts on a rise of BIST_RUN, and DONE and FAIL hold until the next rise.
     - In place: the march bench holds BIST_RUN high across the end of a march and reads the result 400 cycles
       later, rows ``march_held_run`` (changes of DONE, FAIL or the address) and ``march_held_restart`` (requests
       from the engine), both 0 on the RTL, and the same bench on the mapped netlist (``march_netlist_checks``).
   * - DR30
     - risks a row
     - Word-wide March C- never changes one bit of a word while its neighbour holds, so of the idempotent and
       inversion coupling faults between neighbouring bits of a word it detects 1 of 8 and 1 of 4.
     - Two more elements with 0x5555 and 0xAAAA over 0x0000 and 0xFFFF, 2,432 operations in all.
     - In place: the march bench's coupling classes within a word. March C- alone flags 2 of the 8 inversion and 2
       of the 16 idempotent faults injected between neighbouring bits, and the two elements the other 6 and 14, so
       every one of the 174 injected faults is flagged (row ``march_faults_missed``, RTL and mapped netlist). The
       planted fault ``march_descending_ascends`` leaves 16 idempotent couplings between words unflagged and fails
       that row.
   * - DR31
     - risks CI
     - The built macro's CI spent about 340 CPU minutes in its run folders, 2,817 to 3,679 s of wall time on 8
       cores, and the 64-word bank adds about 80 more. A 0.9 V pattern run at 100 ns took a quarter longer than a
       20 ns one, because the 1 ns maximum step set at least 100 time points a cycle between the edges.
     - The maximum step is a tenth of the period, at least 1 ns. Looser truncation, trapezoidal integration, looser
       vntol and abstol and merged wire sections were tried and left out (doc/notes/run-time-cut.md).
     - Not met. The clean-clone CI run of f097a22 spent 644 CPU minutes in its run folders and took 5,396 s on a
       machine on which unchanged benches ran 1.6 to 1.9 times slower than in the run of f40626e. Scaled by that
       factor the pattern runs cost about 15% less and the model bench, fitted at five supplies for DR23, about 50%
       more, so the total is about where it was. The datasheet's run-time table gives every bench, and the note gives
       the trials and the before and after comparison of every macro bench.
   * - DR37
     - risks a check
     - A March C- of 160 accesses through the macro top at ss_cold, 1.08 V and 20 ns stopped with "Timestep too
       small" as the read precharge came back after a read of zeros, naming the NAND output inside the sequencer's
       sg13g2_and2_1 of CLK and RST_N. The sparse solver ran the same sequence to its end, so the stop is numerical.
     - The lines along the columns (PRE_R, LAT_EN, PRE_W, WR_EN), 66 wire sections of 1.3 to 2.0 ohm with an RC
       under a picosecond, are one net each with their Metal3 capacitance; the returns stay wire sections
       (doc/notes/timestep-too-small.md).
     - In place: the march bench (``make march``) at every corner at 1.08 V and at ss_cold and sf_cold at 0.9 V,
       and the 0.8 V pattern at the four corners beside tt (``make pattern-0v8``), both recorded in the
       datasheet's long runs. The march at ss_cold, 1.08 V stopped at 442.4 ns before the fix, and after it every
       march and every 0.8 V pattern ran to its end with no bit error. Listed miss in ``signoff/pending``: the
       planted fault ``write_precharge_oversized`` stops its supply run at tt on the merged lines and gives no
       figure. With PRE_W back as its 17 sections the fault ran and drew 111.7 uA, but the fault-free 0.8 V pattern
       at sf_cold then stopped at 504.8 ns, so the merged line stays.
   * - DR38
     - risks a row
     - The setup and hold table was measured on kit latches. The hand-written data latches open only while WE is
       high in the low phase, so a late WE shortens their window.
     - The setup and hold bench gains a write in which WE alone moves late, with its own candidates, and the
       candidates of all pins start higher, where the WE path sets the setup.
     - In place: ``make setup-hold`` on b6b0a98 and the datasheet's setup and hold table with the WE column. At the
       pins the setup is 0.34 to 0.57 ns (018697f's kit latches needed 0.01 to 0.05 ns), WE alone 0.34 to 0.51 ns,
       and the hold 0.03 to 0.13 ns, at least 0.10 ns below the kit flip-flop's clock to output. The hold rows run
       in sign-off. ``make crossings`` on 6480663 (doc/crossings.rst) met every row that applies at all seven
       crossings, the thinnest figure being the precharge clearance of 0.090 ns at ff with worst-case passives,
       85 C and 1.32 V.
   * - DR39
     - minor
     - The write port's precharge clearance is the interlock's thinnest figure, and under mismatch it moved by
       about 18 ps of sigma at ff_hot, 1.08 V.
     - None in the design. The figure under mismatch is recorded beside the nominal.
     - In place: ``make read-mismatch``, eight samples of the read bench at ff_hot, 1.08 V and at sf_cold, 0.9 V,
       in the datasheet's long runs. On 8cf58ff the write port's clearance at ff_hot was 0.122 ns nominal and
       0.129 ns mean with 14.9 ps of sigma (least 0.102 ns), and at sf_cold 0.389 ns nominal and 0.409 ns mean with
       76.5 ps of sigma (least 0.268 ns), with no bit error in 16 samples.

6T read SNM and the interlock
-----------------------------

The pass gate (0.80 um) is stronger than the pull-down (0.50 um), a beta ratio of 0.63 chosen for write margin. A
write wordline that opens while both write bitlines sit at VDDA (the precharge overlapping an open wordline, DR2 and
DR11) reads the cell the 6T way, so the snm bench also prints that butterfly as ``read_snm_6t_mv``, with no row. At
0.9 V it is 96 to 190 mV at the five corners, lowest at fs_hot, where the least of 30 samples is 67.5 mV and mean minus
four sigma is 52 mV. Across the crossings the least sample is 52.8 mV (ff 85 C with worst-case passives, 1.32 V). So
a cell survives a wordline opened under the precharge at DC, but with no more margin than a small disturbance takes.
The interlock therefore stays a hard requirement: the rows ``precharge_clearance_*`` and ``reset_pulse_clearance_*``
hold every overlap of an open wordline and its own port's precharge gate below VDD - abs(Vtp) at zero.
