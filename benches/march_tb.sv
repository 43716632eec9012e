`timescale 1ns / 1fs

// March engine testbench on the bank model, with faults injected into the sub-banks' storage
module march_tb;

  localparam real PERIOD_NS = 20.0;

  // The engine's requests reach the bank one flip-flop clock to Q after the edge: sg13g2_dfrbp_1 at the typical
  // corner, the least entry of its tables. The model's own hold check judges it against the macro's hold time.
  localparam real LAUNCH_NS = 0.17;

  // The fault hooks edit the storage just after a rising edge, before any wordline opens, and again at the falling
  // edge, once the access is over.
  localparam real PATCH_NS = 0.05;

  localparam int MARCH_OPERATIONS = 2432;
  localparam int MARCH_C_OPERATIONS = 1280;
  localparam int TIMEOUT_CYCLES = 3000;
  localparam int HOLD_CYCLES = 40;
  localparam int LONG_HOLD_CYCLES = 400;
  localparam int NOISE_CYCLES = 2400;
  localparam int REPORTED_FAILURES = 20;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        BIST_RUN = 1'b0;
  logic        RE = 1'b0;
  logic        WE = 1'b0;
  logic [5:0]  A = '0;
  logic [15:0] D = '0;
  real         VDD = 0.0;

  wire         engine_re, engine_we;
  wire  [5:0]  engine_a;
  wire  [15:0] engine_d;
  wire         bank_re, bank_we;
  wire  [5:0]  bank_a;
  wire  [15:0] bank_d;
  wire  [15:0] Q;
  wire         BIST_DONE, BIST_FAIL;
  wire  [5:0]  BIST_FAIL_ADDR;

  isalow_march engine (
    .CLK(CLK), .RST_N(RST_N), .BIST_RUN(BIST_RUN), .RE(RE), .WE(WE), .A(A), .D(D),
    .BANK_RE(engine_re), .BANK_WE(engine_we), .BANK_A(engine_a), .BANK_D(engine_d), .BANK_Q(Q),
    .BIST_DONE(BIST_DONE), .BIST_FAIL(BIST_FAIL), .BIST_FAIL_ADDR(BIST_FAIL_ADDR)
  );

  assign #(LAUNCH_NS) bank_re = engine_re;
  assign #(LAUNCH_NS) bank_we = engine_we;
  assign #(LAUNCH_NS) bank_a = engine_a;
  assign #(LAUNCH_NS) bank_d = engine_d;

  isalow_bank bank (.CLK(CLK), .RST_N(RST_N), .RE(bank_re), .WE(bank_we), .A(bank_a), .D(bank_d), .Q(Q), .VDD(VDD));

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  // Failed checks
  int failures = 0;

  task automatic judge(input bit failed, input string what);
    if (failed) begin
      failures += 1;
      if (failures <= REPORTED_FAILURES)
        $display("march_tb: failed at %.3f ns, %0s", $realtime, what);
    end
  endtask

  // Storage of the four sub-banks
  function automatic logic [15:0] stored(input int address);
    case (address / 16)
      0: return bank.sub[0].core.memory[address % 16];
      1: return bank.sub[1].core.memory[address % 16];
      2: return bank.sub[2].core.memory[address % 16];
      default: return bank.sub[3].core.memory[address % 16];
    endcase
  endfunction

  task automatic store(input int address, input logic [15:0] value);
    case (address / 16)
      0: bank.sub[0].core.memory[address % 16] = value;
      1: bank.sub[1].core.memory[address % 16] = value;
      2: bank.sub[2].core.memory[address % 16] = value;
      default: bank.sub[3].core.memory[address % 16] = value;
    endcase
  endtask

  task automatic store_bit(input int address, input int bit_index, input logic value);
    logic [15:0] word;
    word = stored(address);
    word[bit_index] = value;
    store(address, word);
  endtask

  function automatic int model_violations();
    return bank.sub[0].core.violations + bank.sub[1].core.violations + bank.sub[2].core.violations +
           bank.sub[3].core.violations;
  endfunction

  // Faults
  // A cell fault sits at (cell_address, cell_bit). A coupling fault's victim is that cell and its aggressor is
  // (aggressor_address, aggressor_bit). An address fault names the address in cell_address and, where there is one,
  // the word it reaches instead in aggressor_address. The write that flips a victim bit wins over a coupling in the
  // same word, and a write that leaves the victim as it was does not shield it.
  typedef enum int {NO_FAULT, STUCK, TRANSITION, ADDRESS_BIT, ADDRESS_SHARED, ADDRESS_NONE, INVERSION, IDEMPOTENT,
                    STATE} fault_t;

  fault_t fault = NO_FAULT;
  fault_t armed = NO_FAULT;
  int     cell_address, cell_bit, aggressor_address, aggressor_bit;
  logic   trigger;
  logic   forced;

  // The read bitlines stay precharged when no word opens, which the read columns give as ones.
  localparam logic [15:0] NO_WORD = 16'hFFFF;

  function automatic int decoded(input int address);
    case (fault)
      ADDRESS_BIT:    return forced ? address | (1 << cell_bit) : address & ~(1 << cell_bit);
      ADDRESS_SHARED: return address == cell_address ? aggressor_address : address;
      ADDRESS_NONE:   return address == cell_address ? -1 : address;
      default:        return address;
    endcase
  endfunction

  function automatic logic bit_of(input int address, input int bit_index);
    logic [15:0] word;
    word = stored(address);
    return word[bit_index];
  endfunction

  task automatic hold_state();
    if (fault == STUCK)
      store_bit(cell_address, cell_bit, forced);
    if (fault == STATE && bit_of(aggressor_address, aggressor_bit) === trigger)
      store_bit(cell_address, cell_bit, forced);
  endtask

  bit          access_read, access_write, read_patched;
  int          access_address;
  logic [15:0] word_before, read_saved;

  always @(posedge CLK) begin : before_access
    if (fault != NO_FAULT) begin
      access_read = RST_N === 1'b1 && bank_re === 1'b1 && bank_we === 1'b0;
      access_write = RST_N === 1'b1 && bank_we === 1'b1;
      access_address = bank_a;
      word_before = stored(access_address);
      #(PATCH_NS);
      if (access_read && decoded(access_address) != access_address) begin
        read_saved = stored(access_address);
        read_patched = 1;
        store(access_address, decoded(access_address) < 0 ? NO_WORD : stored(decoded(access_address)));
      end
    end
  end

  always @(negedge CLK) begin : after_access
    logic [15:0] written;
    int target;
    bit rose, fell;
    if (read_patched) begin
      store(access_address, read_saved);
      read_patched = 0;
    end
    if (fault != NO_FAULT && access_write) begin
      written = stored(access_address);
      target = decoded(access_address);
      if (target != access_address) begin
        store(access_address, word_before);
        if (target >= 0)
          store(target, written);
      end

      if (fault == TRANSITION && access_address == cell_address && word_before[cell_bit] === ~forced &&
          written[cell_bit] === forced)
        store_bit(cell_address, cell_bit, ~forced);

      if ((fault == INVERSION || fault == IDEMPOTENT) && access_address == aggressor_address) begin
        rose = word_before[aggressor_bit] === 1'b0 && written[aggressor_bit] === 1'b1;
        fell = word_before[aggressor_bit] === 1'b1 && written[aggressor_bit] === 1'b0;
        if (((trigger === 1'b1 && rose) || (trigger === 1'b0 && fell)) &&
            !(cell_address == access_address && word_before[cell_bit] !== written[cell_bit]))
          store_bit(cell_address, cell_bit, fault == INVERSION ? ~bit_of(cell_address, cell_bit) : forced);
      end

      hold_state();
    end
    access_read = 0;
    access_write = 0;
  end

  // User requests
  // While noise is set the user side requests random reads and writes in the middle of every low phase, and the
  // engine must keep them from the bank.
  bit noise = 0;
  int seed = 20264;

  always @(negedge CLK) begin
    #(PERIOD_NS / 4.0);
    if (noise) begin
      RE = $random(seed);
      WE = $random(seed);
      A = $random(seed);
      D = $random(seed);
    end
  end

  task automatic user_idle();
    RE = 1'b0;
    WE = 1'b0;
  endtask

  // One request a cycle, set in the low phase before its rising edge
  task automatic user_access(input bit read, input int address, input logic [15:0] data);
    @(negedge CLK);
    #(PERIOD_NS / 4.0);
    RE = read;
    WE = !read;
    A = address;
    D = data;
    @(negedge CLK);
    #(PERIOD_NS / 4.0);
    user_idle();
  endtask

  // Q of a read is checked at the rising edge after its access.
  task automatic user_read(input int address, input logic [15:0] expected, input string what);
    user_access(1, address, 16'h0000);
    @(posedge CLK);
    judge(Q !== expected, $sformatf("%0s: user read of word %0d gave %h, expected %h", what, address, Q, expected));
  endtask

  // Marches
  int  cycle = 0;
  int  requests_while_idle = 0;
  bit  watch_idle = 0;

  always @(posedge CLK) begin
    cycle += 1;
    if (watch_idle && (bank_re !== 1'b0 || bank_we !== 1'b0))
      requests_while_idle += 1;
  end

  int   march_cycles, fail_cycles, held_changes, restarts;
  logic march_fail;
  logic [5:0] march_fail_address;

  // A march from a rise of BIST_RUN, which is held high for hold_cycles after DONE and then dropped. The cycles count
  // the rising edges from the one that starts the march to the one that raises DONE. With stop_at_fail the bench
  // drops BIST_RUN at the first failing read and leaves the march running, and the next rise starts it again.
  task automatic run_march(input int hold_cycles, input bit stop_at_fail);
    int started, failed_at;
    bit saw_fail;
    @(negedge CLK);
    #(PERIOD_NS / 4.0);
    user_idle();
    BIST_RUN = 1'b1;
    @(posedge CLK);
    #(PATCH_NS);
    started = cycle;
    noise = 1;
    saw_fail = 0;
    failed_at = -1;

    // An armed fault starts from unknown words, as after power-up, once the write that the edge took from an earlier
    // march is over. Words left by that march would otherwise sensitise couplings in the first element by chance.
    if (armed != NO_FAULT) begin
      #(PERIOD_NS / 4.0);
      for (int address = 0; address < 64; address++)
        store(address, 'x);
      fault = armed;
      armed = NO_FAULT;
      hold_state();
    end
    while (BIST_DONE !== 1'b1 && cycle - started < TIMEOUT_CYCLES && !(stop_at_fail && saw_fail)) begin
      @(posedge CLK);
      #(PATCH_NS);
      if (!saw_fail && BIST_FAIL !== 1'b0) begin
        saw_fail = 1;
        failed_at = cycle - started;
      end
      if (cycle - started == NOISE_CYCLES) begin
        noise = 0;
        #(PERIOD_NS / 2.0);
        user_idle();
      end
    end
    noise = 0;
    user_idle();
    march_cycles = BIST_DONE === 1'b1 ? cycle - started : -1;
    fail_cycles = failed_at;
    march_fail = BIST_FAIL;
    march_fail_address = BIST_FAIL_ADDR;
    held_changes = 0;
    restarts = 0;
    if (stop_at_fail && saw_fail) begin
      @(negedge CLK);
      #(PERIOD_NS / 4.0);
      BIST_RUN = 1'b0;
      @(posedge CLK);
      return;
    end

    // BIST_RUN still high: no second march, and the result holds
    requests_while_idle = 0;
    watch_idle = 1;
    repeat (hold_cycles) begin
      @(posedge CLK);
      #(PATCH_NS);
      if (BIST_DONE !== 1'b1 || BIST_FAIL !== march_fail || BIST_FAIL_ADDR !== march_fail_address)
        held_changes += 1;
    end
    watch_idle = 0;
    restarts = requests_while_idle;
    @(negedge CLK);
    #(PERIOD_NS / 4.0);
    BIST_RUN = 1'b0;
    @(posedge CLK);
  endtask

  // Fault classes
  localparam int CLASSES = 16;
  string class_names [0:CLASSES-1] = '{
    "stuck_at_0", "stuck_at_1", "transition_up", "transition_down", "address_bit", "address_shared", "address_none",
    "inversion_in_word", "inversion_next_word", "inversion_next_sub_bank",
    "idempotent_in_word", "idempotent_next_word", "idempotent_next_sub_bank",
    "state_in_word", "state_next_word", "state_next_sub_bank"};
  int injected [0:CLASSES-1];
  int detected [0:CLASSES-1];
  int at_site [0:CLASSES-1];
  int by_march_c [0:CLASSES-1];
  int by_word_elements [0:CLASSES-1];

  initial
    for (int index = 0; index < CLASSES; index++) begin
      injected[index] = 0;
      detected[index] = 0;
      at_site[index] = 0;
      by_march_c[index] = 0;
      by_word_elements[index] = 0;
    end

  task automatic inject(input int class_index, input fault_t kind, input int address, input int bit_index,
                        input int other_address, input int other_bit, input logic trigger_value,
                        input logic forced_value);
    string site, first_address, failing_operation;
    bit found, site_hit, whole;
    int operation;
    armed = kind;
    cell_address = address;
    cell_bit = bit_index;
    aggressor_address = other_address;
    aggressor_bit = other_bit;
    trigger = trigger_value;
    forced = forced_value;

    // The first fault of each class runs the whole march and holds its result. The others stop at the first failing
    // read, or run to DONE when nothing fails.
    whole = injected[class_index] == 0;
    run_march(HOLD_CYCLES, !whole);
    fault = NO_FAULT;

    // Every address is either moved by a stuck address bit or reached by a moved one, so the first failing address of
    // that class is always at the fault.
    found = march_fail === 1'b1;
    case (kind)
      ADDRESS_BIT:  site_hit = 1;
      STUCK, TRANSITION, ADDRESS_NONE: site_hit = march_fail_address == address;
      default:      site_hit = march_fail_address == address || march_fail_address == other_address;
    endcase
    injected[class_index] += 1;
    if (found) begin
      detected[class_index] += 1;
      if (site_hit)
        at_site[class_index] += 1;
      // The read compared at the edge fail_cycles after the start is operation fail_cycles - 1, counted from 1.
      operation = fail_cycles - 1;
      if (operation <= MARCH_C_OPERATIONS)
        by_march_c[class_index] += 1;
      else
        by_word_elements[class_index] += 1;
    end

    case (kind)
      STUCK, TRANSITION: site = $sformatf("word %0d bit %0d", address, bit_index);
      ADDRESS_BIT:       site = $sformatf("address bit %0d", bit_index);
      ADDRESS_SHARED:    site = $sformatf("address %0d reaches word %0d", address, other_address);
      ADDRESS_NONE:      site = $sformatf("address %0d reaches no word", address);
      default:           site = $sformatf("aggressor word %0d bit %0d, victim word %0d bit %0d", other_address,
                                          other_bit, address, bit_index);
    endcase
    first_address = "-";
    failing_operation = "-";
    if (found) begin
      first_address = $sformatf("%0d", march_fail_address);
      failing_operation = $sformatf("%0d", fail_cycles - 1);
    end
    $display("fault: %0s, %0s, trigger %b, forced %b: %0s, first failing address %0s, failing operation %0s",
             class_names[class_index], site, trigger_value, forced_value, found ? "detected" : "MISSED",
             first_address, failing_operation);
    if (whole || !found) begin
      judge(march_cycles != MARCH_OPERATIONS + 1, $sformatf("fault march took %0d cycles", march_cycles));
      judge(held_changes != 0 || restarts != 0,
            $sformatf("fault march result moved %0d times and restarted with %0d requests", held_changes, restarts));
    end
  endtask

  // Coupling faults at one pair of cells, both ways round: inversion on a rise and a fall, idempotent on either
  // transition to either value, and state coupling from either state to either value.
  task automatic couple(input int class_offset, input int first_address, input int first_bit, input int second_address,
                        input int second_bit);
    for (int way = 0; way < 2; way++) begin : pair
      int victim_address, victim_bit, aggressor_word, aggressor_index;
      victim_address = way ? second_address : first_address;
      victim_bit = way ? second_bit : first_bit;
      aggressor_word = way ? first_address : second_address;
      aggressor_index = way ? first_bit : second_bit;
      for (int transition = 0; transition < 2; transition++)
        inject(7 + class_offset, INVERSION, victim_address, victim_bit, aggressor_word, aggressor_index, transition,
               1'bx);
      for (int transition = 0; transition < 2; transition++)
        for (int value = 0; value < 2; value++)
          inject(10 + class_offset, IDEMPOTENT, victim_address, victim_bit, aggressor_word, aggressor_index, transition,
                 value);
      for (int state = 0; state < 2; state++)
        for (int value = 0; value < 2; value++)
          inject(13 + class_offset, STATE, victim_address, victim_bit, aggressor_word, aggressor_index, state, value);
    end
  endtask

  // Fault sites
  // A fixed list: cells in every sub-bank, at both ends of the address range and of the word, and neighbour pairs with
  // the even bit low and with the odd bit low, since the in-word elements treat the two phases apart.
  int cell_addresses [0:7] = '{0, 9, 15, 16, 30, 41, 52, 63};
  int cell_bits [0:7] = '{0, 4, 15, 8, 1, 11, 6, 15};
  int shared_addresses [0:5] = '{5, 4, 3, 20, 63, 46};
  int shared_words [0:5] = '{4, 5, 12, 52, 0, 45};
  int none_sites [0:3] = '{0, 17, 34, 63};

  int   march_c_start;
  real  cpu_started;

  initial begin
    real vdd;
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.08;
    VDD = vdd;

    // Power-up reset, released in a low phase
    repeat (3) @(posedge CLK);
    @(negedge CLK);
    #(PERIOD_NS / 4.0);
    RST_N = 1'b1;
    judge(BIST_DONE !== 1'b0 || BIST_FAIL !== 1'b0, "result not clear after reset");

    // User access through the engine while idle, one word in each sub-bank
    user_access(0, 5, 16'h1234);
    user_access(0, 22, 16'hA5C3);
    user_access(0, 39, 16'h0F0F);
    user_access(0, 56, 16'hFEDC);
    user_read(39, 16'h0F0F, "before the march");
    user_read(5, 16'h1234, "before the march");
    user_read(56, 16'hFEDC, "before the march");
    user_read(22, 16'hA5C3, "before the march");

    // Fault-free march, BIST_RUN held high long after DONE
    run_march(LONG_HOLD_CYCLES, 0);
    $display("march_operations = %0d", MARCH_OPERATIONS);
    $display("march_cycles = %0d", march_cycles);
    $display("march_time_us = %.2f", march_cycles * PERIOD_NS / 1000.0);
    $display("fault_free_fail = %0d", march_fail === 1'b0 ? 0 : 1);
    $display("held_cycles = %0d", LONG_HOLD_CYCLES);
    $display("held_result_changes = %0d", held_changes);
    $display("held_restart_requests = %0d", restarts);
    judge(march_cycles != MARCH_OPERATIONS + 1, $sformatf("fault-free march took %0d cycles", march_cycles));
    judge(march_fail !== 1'b0, $sformatf("fault-free march failed at address %0d", march_fail_address));
    judge(held_changes != 0 || restarts != 0, "fault-free result moved or the march restarted");

    // The march leaves every word at 0xFFFF, and the user has the bank back
    user_read(0, 16'hFFFF, "after the march");
    user_read(63, 16'hFFFF, "after the march");
    user_access(0, 33, 16'h3C3C);
    user_read(33, 16'h3C3C, "after the march");
    user_read(48, 16'hFFFF, "after the march");

    // Reset in the middle of a march, in a high phase, with BIST_RUN kept high
    begin : reset_in_march
      int reset_requests, reset_results;
      @(negedge CLK);
      #(PERIOD_NS / 4.0);
      BIST_RUN = 1'b1;
      repeat (1000) @(posedge CLK);
      #(PERIOD_NS / 4.0);
      RST_N = 1'b0;
      #0.1;
      reset_requests = (engine_re !== 1'b0) + (engine_we !== 1'b0);
      repeat (2) @(posedge CLK);
      @(negedge CLK);
      #(PERIOD_NS / 4.0);
      RST_N = 1'b1;
      requests_while_idle = 0;
      watch_idle = 1;
      reset_results = 0;
      repeat (200) begin
        @(posedge CLK);
        #(PATCH_NS);
        if (BIST_DONE !== 1'b0 || BIST_FAIL !== 1'b0)
          reset_results += 1;
      end
      watch_idle = 0;
      reset_requests += requests_while_idle;
      $display("reset_requests = %0d", reset_requests);
      $display("reset_results = %0d", reset_results);
      judge(reset_requests != 0, $sformatf("%0d requests reached the bank after a reset in the march", reset_requests));
      judge(reset_results != 0, "a result showed after a reset in the march");
      @(negedge CLK);
      #(PERIOD_NS / 4.0);
      BIST_RUN = 1'b0;
      @(posedge CLK);
      run_march(HOLD_CYCLES, 0);
      $display("reset_rerun_cycles = %0d", march_cycles);
      $display("reset_rerun_fail = %0d", march_fail === 1'b0 ? 0 : 1);
      judge(march_cycles != MARCH_OPERATIONS + 1 || march_fail !== 1'b0, "the march after reset did not pass");
    end

    // Faults
    for (int site = 0; site < 8; site++)
      for (int value = 0; value < 2; value++)
        inject(value, STUCK, cell_addresses[site], cell_bits[site], 0, 0, 1'bx, value);
    for (int site = 0; site < 8; site++)
      for (int value = 0; value < 2; value++)
        inject(2 + value, TRANSITION, cell_addresses[site], cell_bits[site], 0, 0, 1'bx, !value);
    for (int bit_index = 0; bit_index < 6; bit_index++)
      for (int value = 0; value < 2; value++)
        inject(4, ADDRESS_BIT, 0, bit_index, 0, 0, 1'bx, value);
    for (int site = 0; site < 6; site++)
      inject(5, ADDRESS_SHARED, shared_addresses[site], 0, shared_words[site], 0, 1'bx, 1'bx);
    for (int site = 0; site < 4; site++)
      inject(6, ADDRESS_NONE, none_sites[site], 0, -1, 0, 1'bx, 1'bx);

    couple(0, 7, 4, 7, 5);
    couple(0, 42, 7, 42, 8);
    couple(1, 5, 3, 6, 3);
    couple(1, 46, 12, 47, 12);
    couple(2, 2, 9, 18, 9);
    couple(2, 45, 0, 61, 0);

    for (int index = 0; index < CLASSES; index++) begin
      $display("%0s_injected = %0d", class_names[index], injected[index]);
      $display("%0s_detected = %0d", class_names[index], detected[index]);
      $display("%0s_at_site = %0d", class_names[index], at_site[index]);
      $display("%0s_by_march_c = %0d", class_names[index], by_march_c[index]);
      $display("%0s_by_word_elements = %0d", class_names[index], by_word_elements[index]);
    end
    begin : totals
      int all_injected, all_detected;
      all_injected = 0;
      all_detected = 0;
      for (int index = 0; index < CLASSES; index++) begin
        all_injected += injected[index];
        all_detected += detected[index];
      end
      $display("faults_injected = %0d", all_injected);
      $display("faults_detected = %0d", all_detected);
      $display("faults_missed = %0d", all_injected - all_detected);
    end
    $display("model_violations = %0d", model_violations());
    judge(model_violations() != 0, "the model saw setup or hold violations");
    $display("march_failures = %0d", failures);
    $finish(0);
  end

endmodule
