`timescale 1ns / 1fs

// Sequencer testbench around the macro model, with random requests, resets and line delays
module sequencer_tb;

  // Line delay range
  // From the model's block runs at the five corners and 0.9 to 1.32 V: RD_PH to the far wordline at half swing
  // takes 0.15 to 0.69 ns, and its fall to 10% of VDD 0.25 to 1.03 ns after RD_PH falls.
  localparam real RISE_MIN_NS = 0.14;
  localparam real RISE_MAX_NS = 0.70;
  localparam real FALL_MIN_NS = 0.25;
  localparam real FALL_MAX_NS = 1.05;

  // The precharge returns take the sequencer segment, 0.58 to 2.67 ns over the same runs, as the model's own lines
  // do. The replica column's sense rises within the bitline segment, 0.18 to 1.06 ns, and drops with the read
  // precharge's return.
  localparam real RETURN_MIN_NS = 0.55;
  localparam real RETURN_MAX_NS = 2.70;
  localparam real SENSE_MIN_NS = 0.17;
  localparam real SENSE_MAX_NS = 1.10;

  localparam real PERIOD_NS = 20.0;
  localparam int  RANDOM_CYCLES = 1000;
  localparam int  REDRAW_CYCLES = 8;
  localparam real EDGE_GAP_NS = 0.3;
  localparam int  REPORTED_FAILURES = 20;

  typedef enum int {NONE, IDLE, READ, WRITE, BOTH} operation_t;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        RE = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;
  real         VDD = 0.0;

  isalow dut (.CLK(CLK), .RST_N(RST_N), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(VDD));

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  // Random numbers
  int seed = 20261;

  function automatic real uniform(input real low, input real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * (draw % 1000000) / 1.0e6;
  endfunction

  function automatic int pick(input int count);
    int unsigned draw;
    draw = $random(seed);
    return draw % count;
  endfunction

  function automatic real later_of(input real first, input real second);
    return first > second ? first : second;
  endfunction

  function automatic real earlier_of(input real first, input real second);
    return first < second ? first : second;
  endfunction

  // A reset edge is kept clear of every CLK edge, where the zero-delay RTL would race the testbench.
  function automatic real clear_of_edges(input real time_ns);
    real phase;
    phase = time_ns - PERIOD_NS / 2.0 * $floor(time_ns / (PERIOD_NS / 2.0));
    if (phase < EDGE_GAP_NS)
      return time_ns + EDGE_GAP_NS - phase;
    if (phase > PERIOD_NS / 2.0 - EDGE_GAP_NS)
      return time_ns + PERIOD_NS / 2.0 - phase + EDGE_GAP_NS;
    return time_ns;
  endfunction

  // Line delays
  // Every wordline of a port is drawn inside one window, and the port's replica rises no later and falls no
  // earlier than any of them, because the replica is a row driver with a wordline's load.
  task automatic draw_port(input bit write);
    real rise_low, rise_high, fall_low, fall_high, first, second;
    first = uniform(RISE_MIN_NS, RISE_MAX_NS);
    second = uniform(RISE_MIN_NS, RISE_MAX_NS);
    rise_low = earlier_of(first, second);
    rise_high = later_of(first, second);
    first = uniform(FALL_MIN_NS, FALL_MAX_NS);
    second = uniform(FALL_MIN_NS, FALL_MAX_NS);
    fall_low = earlier_of(first, second);
    fall_high = later_of(first, second);
    for (int word = 0; word < 16; word++)
      if (write)
        dut.set_write_wordline(word, uniform(rise_low, rise_high), uniform(fall_low, fall_high));
      else
        dut.set_read_wordline(word, uniform(rise_low, rise_high), uniform(fall_low, fall_high));
    if (write)
      dut.set_write_replica(uniform(RISE_MIN_NS, rise_low), uniform(fall_high, FALL_MAX_NS));
    else
      dut.set_read_replica(uniform(RISE_MIN_NS, rise_low), uniform(fall_high, FALL_MAX_NS));
  endtask

  task automatic draw_delays();
    draw_port(0);
    draw_port(1);
    dut.set_latch_return(uniform(RISE_MIN_NS, RISE_MAX_NS), uniform(FALL_MIN_NS, FALL_MAX_NS));
    dut.set_read_precharge_return(uniform(RETURN_MIN_NS, RETURN_MAX_NS), uniform(RETURN_MIN_NS, RETURN_MAX_NS));
    dut.set_write_precharge_return(uniform(RETURN_MIN_NS, RETURN_MAX_NS), uniform(RETURN_MIN_NS, RETURN_MAX_NS));
    dut.set_replica_sense(uniform(SENSE_MIN_NS, SENSE_MAX_NS), uniform(RETURN_MIN_NS, RETURN_MAX_NS));
  endtask

  // Failures
  int  failures = 0;
  int  checks = 0;
  real cycle_started_at = 0.0;

  typedef enum int {READ_PRECHARGE, WRITE_PRECHARGE, PORTS, INPUTS, DATA_LATCHES, PHASES, WORDLINES, LATCH, ACCESS,
                    RESET, RELEASE, DATA, TIMING, COVERAGE, KINDS} check_t;
  string check_names [0:KINDS-1] = '{"read precharge", "write precharge", "precharge port", "inputs", "data latches",
                                     "phases", "wordlines", "latch", "access", "reset", "release", "data", "timing",
                                     "coverage"};
  int    kind_failures [0:KINDS-1];

  initial
    for (int kind = 0; kind < KINDS; kind++)
      kind_failures[kind] = 0;

  task automatic judge(input check_t kind, input bit failed, input string what);
    checks += 1;
    if (failed) begin
      failures += 1;
      kind_failures[kind] += 1;
      if (failures <= REPORTED_FAILURES)
        $display("sequencer_tb: failed in the cycle from %.3f ns, %0s", cycle_started_at, what);
    end
  endtask

  // Line monitors
  operation_t operation = NONE;
  bit read_overlap, write_overlap, inputs_moved, data_moved, phases_together, wordlines_together, new_access;
  bit reset_ignored, read_precharge_off, write_precharge_off;
  logic read_precharge_before = 1'b0, write_precharge_before = 1'b0;
  int settle_count = 0;
  int read_phases, write_phases, latch_enables;
  real released_high_at = -1.0;

  function automatic bit any_wordline();
    return (dut.RWL !== '0) || (dut.WWL !== '0);
  endfunction

  function automatic int open_wordlines();
    int count = 0;
    for (int word = 0; word < 16; word++) begin
      if (dut.RWL[word] !== 1'b0) count += 1;
      if (dut.WWL[word] !== 1'b0) count += 1;
    end
    return count;
  endfunction

  // Lines are judged once their time step has settled, as the model judges them. A precharge line that turns off with
  // the rising CLK is judged after the cycle's request has been taken, so it counts in the new cycle.
  always @(dut.PRE_R_B or dut.PRE_W_B or dut.RWL or dut.WWL or dut.RWL_FB or dut.WWL_FB or dut.LAT_FB or dut.RD_PH or
           dut.WR_PH or dut.LAT_EN or RST_N)
    settle_count <= settle_count + 1;

  always @(settle_count) begin
    if (dut.PRE_R_B !== 1'b1 && ((dut.RWL !== '0) || dut.RWL_FB !== 1'b0 || dut.LAT_FB !== 1'b0))
      read_overlap = 1;
    if (dut.PRE_W_B !== 1'b1 && ((dut.WWL !== '0) || dut.WWL_FB !== 1'b0))
      write_overlap = 1;
    if (dut.PRE_R_B !== 1'b0 && read_precharge_before !== 1'b1 && operation != READ)
      read_precharge_off = 1;
    if (dut.PRE_W_B !== 1'b0 && write_precharge_before !== 1'b1 && operation != WRITE && operation != BOTH)
      write_precharge_off = 1;
    read_precharge_before = dut.PRE_R_B;
    write_precharge_before = dut.PRE_W_B;
    if (RST_N !== 1'b1 && (dut.RD_PH !== 1'b0 || dut.WR_PH !== 1'b0 || dut.LAT_EN !== 1'b0))
      reset_ignored = 1;
    if (RST_N !== 1'b1 && dut.RWL_FB === 1'b0 && dut.LAT_FB === 1'b0 && dut.PRE_R_B !== 1'b0)
      reset_ignored = 1;
    if (RST_N !== 1'b1 && dut.WWL_FB === 1'b0 && dut.PRE_W_B !== 1'b0)
      reset_ignored = 1;
    if (dut.RD_PH !== 1'b0 && dut.WR_PH !== 1'b0)
      phases_together = 1;
    if (open_wordlines() > 1)
      wordlines_together = 1;
  end

  always @(dut.A_Q or dut.D_Q)
    if (any_wordline())
      inputs_moved = 1;

  // D and WE may change in one time step, and the data latches may then take the new D before WE has shut them.
  real write_request_moved_at = -1.0;

  always @(WE)
    write_request_moved_at = $realtime;

  always @(dut.D_Q)
    if (CLK !== 1'b0 || (WE !== 1'b1 && write_request_moved_at != $realtime))
      data_moved = 1;

  always @(posedge dut.RD_PH) read_phases += 1;
  always @(posedge dut.WR_PH) write_phases += 1;
  always @(posedge dut.LAT_EN) latch_enables += 1;

  // A wordline that opens later than the slowest rise after reset was released in a high phase belongs to an
  // access started after the release.
  always @(dut.RWL or dut.WWL)
    if (CLK === 1'b1 && released_high_at >= 0.0 && $realtime - released_high_at > RISE_MAX_NS)
      if (open_wordlines() > 0)
        new_access = 1;

  always @(negedge CLK)
    released_high_at = -1.0;

  // Reset bookkeeping
  bit run_expected = 0;
  bit reset_in_high;
  bit released_in_high;
  int resets_low = 0, resets_read = 0, resets_write = 0, resets_both = 0, resets_idle = 0;
  int releases_low = 0, releases_high = 0;

  always @(negedge RST_N) begin
    run_expected = 0;
    if (CLK === 1'b1) begin
      reset_in_high = 1;
      case (operation)
        READ: resets_read += 1;
        WRITE: resets_write += 1;
        BOTH: resets_both += 1;
        default: resets_idle += 1;
      endcase
    end else
      resets_low += 1;
  end

  always @(posedge RST_N)
    if (CLK === 1'b0) begin
      run_expected = 1;
      releases_low += 1;
    end else begin
      released_in_high = 1;
      released_high_at = $realtime;
      releases_high += 1;
    end

  always @(negedge CLK)
    if (RST_N === 1'b1)
      run_expected = 1;

  // Scoreboard
  logic [15:0] stored [0:15];
  bit          known [0:15];
  logic [15:0] q_expected;
  bit          q_known = 0;
  logic [3:0]  address;
  logic [15:0] data;
  bit          started = 0;

  task automatic close_cycle();
    bit interrupted;
    interrupted = reset_in_high;

    judge(READ_PRECHARGE, read_overlap, "a read wordline, the read replica or LAT_FB open under the read precharge");
    judge(WRITE_PRECHARGE, write_overlap, "a write wordline or the write replica open under the write precharge");
    judge(PORTS, read_precharge_off, "the read precharge off in a cycle that is not a read");
    judge(PORTS, write_precharge_off, "the write precharge off in a cycle that is not a write");
    judge(INPUTS, inputs_moved, "A_Q or D_Q moved under an open wordline");
    judge(DATA_LATCHES, data_moved, "D_Q moved outside the low phase of a write request");
    judge(PHASES, phases_together, "RD_PH and WR_PH together");
    judge(WORDLINES, wordlines_together, "two wordlines open");
    judge(LATCH, latch_enables != read_phases, "LAT_EN apart from RD_PH");

    case (operation)
      READ:
        judge(ACCESS, write_phases != 0 || read_phases > 1 || (!interrupted && read_phases != 1),
              $sformatf("read of word %0d took %0d read and %0d write phases", address, read_phases, write_phases));
      WRITE, BOTH:
        judge(ACCESS, read_phases != 0 || write_phases > 1 || (!interrupted && write_phases != 1),
              $sformatf("write of word %0d took %0d read and %0d write phases", address, read_phases, write_phases));
      default:
        judge(ACCESS, read_phases != 0 || write_phases != 0,
              $sformatf("cycle with no access took %0d read and %0d write phases", read_phases, write_phases));
    endcase
    judge(RESET, reset_ignored, "a phase line on, or a precharge off once its port's lines were down, under reset");
    if (released_in_high)
      judge(RELEASE, new_access, "access in the high phase that released reset");

    case (operation)
      READ:
        if (interrupted)
          q_known = 0;
        else begin
          q_known = known[address];
          q_expected = stored[address];
        end
      WRITE, BOTH: begin
        known[address] = !interrupted;
        stored[address] = data;
      end
      default: ;
    endcase
    if (q_known)
      judge(DATA, Q !== q_expected, $sformatf("Q = %h, %h expected", Q, q_expected));

    read_overlap = 0;
    write_overlap = 0;
    read_precharge_off = 0;
    write_precharge_off = 0;
    inputs_moved = 0;
    data_moved = 0;
    phases_together = 0;
    wordlines_together = 0;
    new_access = 0;
    reset_ignored = 0;
    reset_in_high = 0;
    released_in_high = 0;
    read_phases = 0;
    write_phases = 0;
    latch_enables = 0;
  endtask

  always @(posedge CLK) begin
    if (started)
      close_cycle();
    if (RST_N !== 1'b1 || !run_expected)
      operation = NONE;
    else if (WE && RE)
      operation = BOTH;
    else if (WE)
      operation = WRITE;
    else if (RE)
      operation = READ;
    else
      operation = IDLE;
    address = A;
    data = D;
    cycle_started_at = $realtime;
  end

  // Requests
  task automatic request(input operation_t next, input logic [3:0] next_address, input logic [15:0] next_data);
    @(posedge CLK);
    #(uniform(dut.hold_ns + EDGE_GAP_NS, PERIOD_NS - dut.setup_ns - EDGE_GAP_NS));
    RE = next == READ || next == BOTH;
    WE = next == WRITE || next == BOTH;
    A = next_address;
    D = next_data;
  endtask

  task automatic random_request();
    int draw;
    operation_t next;
    draw = pick(20);
    if (draw < 7)
      next = READ;
    else if (draw < 14)
      next = WRITE;
    else if (draw < 17)
      next = IDLE;
    else
      next = BOTH;
    request(next, pick(16), pick(65536));
  endtask

  // Resets
  bit resetting = 0;

  initial begin : resets
    real start_ns, release_ns;
    wait (resetting);
    while (resetting) begin
      #(uniform(3.0 * PERIOD_NS, 12.0 * PERIOD_NS));
      if (!resetting)
        break;
      start_ns = clear_of_edges($realtime);
      #(start_ns - $realtime);
      RST_N = 1'b0;
      release_ns = clear_of_edges($realtime + uniform(0.2, 1.5 * PERIOD_NS));
      #(release_ns - $realtime);
      RST_N = 1'b1;
    end
  end

  // Run
  real vdd_volts;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd_volts))
      vdd_volts = 1.08;
    VDD = vdd_volts;
    for (int word = 0; word < 16; word++) begin
      known[word] = 0;
      stored[word] = 'x;
    end
    read_phases = 0;
    write_phases = 0;
    latch_enables = 0;
    reset_in_high = 0;
    released_in_high = 0;

    #(PERIOD_NS / 4.0);
    RST_N = 1'b1;
    draw_delays();
    started = 1;

    // Fill
    for (int word = 0; word < 16; word++)
      request(WRITE, word, pick(65536));

    // Random traffic
    resetting = 1;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if (cycle % REDRAW_CYCLES == 0)
        draw_delays();
      random_request();
    end
    resetting = 0;

    // Read back
    wait (RST_N === 1'b1);
    for (int word = 0; word < 16; word++)
      request(READ, word, '0);
    request(IDLE, '0, '0);
    @(posedge CLK);
    @(posedge CLK);

    judge(TIMING, dut.violations != 0, $sformatf("%0d setup or hold violations", dut.violations));
    judge(COVERAGE, resets_low == 0, "no reset in a low phase");
    judge(COVERAGE, resets_read == 0, "no reset in the high phase of a read");
    judge(COVERAGE, resets_write == 0, "no reset in the high phase of a write");
    judge(COVERAGE, resets_both == 0, "no reset in the high phase of a read and write request");
    judge(COVERAGE, resets_idle == 0, "no reset in the high phase of an idle cycle");
    judge(COVERAGE, releases_low == 0, "no reset released in a low phase");
    judge(COVERAGE, releases_high == 0, "no reset released in a high phase");

    $display("resets in high phases: %0d of reads, %0d of writes, %0d of both requests, %0d idle", resets_read,
             resets_write, resets_both, resets_idle);
    for (int kind = 0; kind < KINDS; kind++)
      if (kind_failures[kind] != 0)
        $display("failed %0s checks: %0d", check_names[kind], kind_failures[kind]);
    $display("resets_low_phase = %0d", resets_low);
    $display("resets_high_phase = %0d", resets_read + resets_write + resets_both + resets_idle);
    $display("releases_low_phase = %0d", releases_low);
    $display("releases_high_phase = %0d", releases_high);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (checks == 0)
      $fatal(1, "sequencer_tb: nothing was checked");
    $finish(0);
  end

endmodule
