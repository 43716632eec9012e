`timescale 1ns / 1fs

// Real-number model of the isalow macro.
//
// The sequencer's own RTL runs inside, and every line that it waits for (both precharge returns, the 32 wordlines,
// both replica wordlines and LAT_FB) follows its driving line after a delay of its own, taken from the fitted laws at
// VDD unless the testbench sets it. The column latch enable is LAT_EN gated by the replica read column's sense. A
// word whose write wordline is open under the write precharge or under a moving A_Q or D_Q becomes X, and so does a
// read under the read precharge, under a moving A_Q, or under a read precharge that returns before LAT_FB falls. That
// is how an interlock fault reaches the stored data and Q.
module isalow (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        RE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  real         VDD
);

  localparam int WORDS = 16;
  localparam int WRITE_LINE = 16;
  localparam int READ_REPLICA = 32;
  localparam int WRITE_REPLICA = 33;
  localparam int LATCH_RETURN = 34;
  localparam int READ_PRECHARGE_RETURN = 35;
  localparam int WRITE_PRECHARGE_RETURN = 36;
  localparam int REPLICA_SENSE = 37;
  localparam int LATCH_GATE = 38;
  localparam int LINES = 39;

  // Fitted parameters
  // The corner is chosen at compile time: -DISALOW_PARAMS='"model/params/tt.svh"' names one corner's include.
`ifdef ISALOW_PARAMS
`include `ISALOW_PARAMS
`else
  $fatal(1, "isalow model: no parameter include (-DISALOW_PARAMS)");
`endif

  // Figures at VDD
  real t_seq_ns, t_dec_ns, t_fall_ns, t_lat_ns, t_bl_ns, t_sense_ns, t_lgate_ns;
  real trip_v, iread_ua;
  real access_ns, write_margin_mv, standby_ua;
  bit  laws_ready;

  // Sequencer
  logic        PRE_R_B, PRE_W_B, RD_PH, WR_PH, LAT_EN;
  logic        PRE_R_FB, PRE_W_FB, LAT_FB, RWL_FB, WWL_FB;
  logic        ADDRESS_OPEN, DATA_OPEN_LOW, DATA_OPEN_HIGH;

  isalow_sequencer sequencer (
    .CLK(CLK), .RST_N(RST_N), .RE(RE), .WE(WE),
    .LAT_FB(LAT_FB), .RWL_FB(RWL_FB), .WWL_FB(WWL_FB), .PRE_R_FB(PRE_R_FB), .PRE_W_FB(PRE_W_FB),
    .PRE_R_B(PRE_R_B), .PRE_W_B(PRE_W_B), .RD_PH(RD_PH), .WR_PH(WR_PH), .LAT_EN(LAT_EN),
    .ADDRESS_OPEN(ADDRESS_OPEN), .DATA_OPEN_LOW(DATA_OPEN_LOW), .DATA_OPEN_HIGH(DATA_OPEN_HIGH)
  );

  // Address and data latches
  // Behavioural stand-ins for the macro's SPICE input latch block, transparent while the sequencer's latch gate for
  // them is high. They take no delay of their own, so the sequencer's gates alone set when they close.
  logic [3:0]  A_Q;
  logic [15:0] D_Q;

  always_latch
    if (ADDRESS_OPEN)
      A_Q <= A;

  always_latch
    if (DATA_OPEN_LOW)
      D_Q[7:0] <= D[7:0];

  always_latch
    if (DATA_OPEN_HIGH)
      D_Q[15:8] <= D[15:8];

  // Delayed lines
  logic [LINES-1:0] line_in;
  logic [LINES-1:0] line_out = '0;
  real  rise_ns [0:LINES-1];
  real  fall_ns [0:LINES-1];
  bit   line_set [0:LINES-1];
  int   line_ticket [0:LINES-1];
  int   line_delivered [0:LINES-1];
  real  line_launched [0:LINES-1][0:15];

  logic [WORDS-1:0] RWL, WWL;
  logic replica_sensed, column_lat_en;

  for (genvar word = 0; word < WORDS; word++) begin : decode
    assign line_in[word] = RD_PH & (A_Q == word);
    assign line_in[WRITE_LINE + word] = WR_PH & (A_Q == word);
  end
  assign line_in[READ_REPLICA] = RD_PH;
  assign line_in[WRITE_REPLICA] = WR_PH;
  assign line_in[LATCH_RETURN] = column_lat_en;
  assign line_in[READ_PRECHARGE_RETURN] = PRE_R_B;
  assign line_in[WRITE_PRECHARGE_RETURN] = PRE_W_B;
  assign line_in[REPLICA_SENSE] = RWL_FB;
  assign line_in[LATCH_GATE] = LAT_EN & replica_sensed;

  assign RWL = line_out[WORDS-1:0];
  assign WWL = line_out[WRITE_LINE +: WORDS];
  assign RWL_FB = line_out[READ_REPLICA];
  assign WWL_FB = line_out[WRITE_REPLICA];
  assign LAT_FB = line_out[LATCH_RETURN];
  assign PRE_R_FB = line_out[READ_PRECHARGE_RETURN];
  assign PRE_W_FB = line_out[WRITE_PRECHARGE_RETURN];
  assign replica_sensed = line_out[REPLICA_SENSE];
  assign column_lat_en = line_out[LATCH_GATE];

  // A line edge reaches the output after the rise or fall delay, and an edge that a later one overtakes is lost, so
  // a pulse shorter than the difference of the two delays never arrives. Two edges in one time step are a zero-width
  // glitch of the RTL and the first of them is dropped.
  task automatic launch(input int line, input logic value);
    int  ticket;
    real delay_ns;
    line_ticket[line] += 1;
    ticket = line_ticket[line];
    line_launched[line][ticket % 16] = $realtime;
    if (value === 1'b1)
      delay_ns = rise_ns[line];
    else if (value === 1'b0)
      delay_ns = fall_ns[line];
    else
      delay_ns = rise_ns[line] < fall_ns[line] ? rise_ns[line] : fall_ns[line];
    fork
      deliver(line, ticket, value, delay_ns);
    join_none
  endtask

  task automatic deliver(input int line, input int ticket, input logic value, input real delay_ns);
    #(delay_ns);
    if (line_ticket[line] > ticket && line_launched[line][(ticket + 1) % 16] == line_launched[line][ticket % 16])
      return;
    if (ticket > line_delivered[line]) begin
      line_delivered[line] = ticket;
      line_out[line] = value;
    end
  endtask

  for (genvar line = 0; line < LINES; line++) begin : delay_line
    always @(line_in[line])
      launch(line, line_in[line]);
  end

  // Delay overrides
  task automatic set_line(input int line, input real rise, input real fall);
    if (!(rise >= 0.0 && fall >= 0.0))
      $fatal(1, "isalow model: negative delay %g, %g for line %0d", rise, fall, line);
    rise_ns[line] = rise;
    fall_ns[line] = fall;
    line_set[line] = 1;
  endtask

  task automatic set_read_wordline(input int word, input real rise, input real fall);
    set_line(word, rise, fall);
  endtask

  task automatic set_write_wordline(input int word, input real rise, input real fall);
    set_line(WRITE_LINE + word, rise, fall);
  endtask

  task automatic set_read_replica(input real rise, input real fall);
    set_line(READ_REPLICA, rise, fall);
  endtask

  task automatic set_write_replica(input real rise, input real fall);
    set_line(WRITE_REPLICA, rise, fall);
  endtask

  task automatic set_latch_return(input real rise, input real fall);
    set_line(LATCH_RETURN, rise, fall);
  endtask

  task automatic set_read_precharge_return(input real rise, input real fall);
    set_line(READ_PRECHARGE_RETURN, rise, fall);
  endtask

  task automatic set_write_precharge_return(input real rise, input real fall);
    set_line(WRITE_PRECHARGE_RETURN, rise, fall);
  endtask

  task automatic set_replica_sense(input real rise, input real fall);
    set_line(REPLICA_SENSE, rise, fall);
  endtask

  task automatic set_latch_gate(input real rise, input real fall);
    set_line(LATCH_GATE, rise, fall);
  endtask

  // Laws
  function automatic real alpha_law(input real k, input real vt, input real a, input real volts);
    if (volts <= vt)
      $fatal(1, "isalow model: VDD %g V is not above the law's threshold %g V", volts, vt);
    return k * volts / (volts - vt) ** a;
  endfunction

  task automatic update_laws();
    real volts;
    volts = VDD;
    t_seq_ns = alpha_law(seq_k, seq_vt, seq_a, volts);
    t_dec_ns = alpha_law(dec_k, dec_vt, dec_a, volts);
    t_fall_ns = alpha_law(fall_k, fall_vt, fall_a, volts);
    t_lat_ns = lat_0 + lat_1 * volts;
    if (!(t_lat_ns >= 0.0))
      $fatal(1, "isalow model: the latch enable's return is %g ns at VDD %g V", t_lat_ns, volts);
    t_sense_ns = alpha_law(sense_k, sense_vt, sense_a, volts);
    t_lgate_ns = alpha_law(lgate_k, lgate_vt, lgate_a, volts);
    trip_v = trip_0 + trip_1 * volts;
    if (volts <= iread_vt)
      $fatal(1, "isalow model: VDD %g V is not above the read current's threshold %g V", volts, iread_vt);
    iread_ua = iread_k * (volts - iread_vt) ** iread_a;
    if (!(iread_ua > 0.0) || !(trip_v < volts))
      $fatal(1, "isalow model: no read at VDD %g V (trip %g V, read current %g uA)", volts, trip_v, iread_ua);
    t_bl_ns = rbl_c_ff * (volts - trip_v) / iread_ua;
    access_ns = t_seq_ns + t_dec_ns + wl_ns + t_bl_ns + t_sense_ns + t_lgate_ns;
    write_margin_mv = wm_0 + wm_1 * volts + wm_2 * volts ** 2;
    standby_ua = $exp(leak_0 + leak_1 * volts + leak_2 * volts ** 2);

    for (int word = 0; word < WORDS; word++) begin
      if (!line_set[word]) begin
        rise_ns[word] = t_dec_ns + wl_ns;
        fall_ns[word] = t_fall_ns;
      end
      if (!line_set[WRITE_LINE + word]) begin
        rise_ns[WRITE_LINE + word] = t_dec_ns + wl_ns;
        fall_ns[WRITE_LINE + word] = t_fall_ns;
      end
    end
    for (int line = READ_REPLICA; line <= WRITE_REPLICA; line++)
      if (!line_set[line]) begin
        rise_ns[line] = t_dec_ns + wl_ns;
        fall_ns[line] = t_fall_ns;
      end
    if (!line_set[LATCH_RETURN]) begin
      rise_ns[LATCH_RETURN] = t_lat_ns;
      fall_ns[LATCH_RETURN] = t_lat_ns;
    end
    for (int line = READ_PRECHARGE_RETURN; line <= WRITE_PRECHARGE_RETURN; line++)
      if (!line_set[line]) begin
        rise_ns[line] = t_seq_ns;
        fall_ns[line] = t_seq_ns;
      end
    // The replica column senses a bitline fall after its wordline opens. Its sense drops once the read precharge is
    // back, for which the precharge line's delay stands in.
    if (!line_set[REPLICA_SENSE]) begin
      rise_ns[REPLICA_SENSE] = t_bl_ns;
      fall_ns[REPLICA_SENSE] = t_seq_ns;
    end
    if (!line_set[LATCH_GATE]) begin
      rise_ns[LATCH_GATE] = t_lgate_ns;
      fall_ns[LATCH_GATE] = t_lgate_ns;
    end
    laws_ready = 1;
  endtask

  initial begin
    laws_ready = 0;
    wait (VDD > 0.0);
    update_laws();
  end

  always @(VDD)
    if (VDD > 0.0)
      update_laws();

  always @(posedge CLK)
    if (!laws_ready)
      $fatal(1, "isalow model: clock before the laws are set (VDD)");

  // Storage
  logic [15:0] memory [0:WORDS-1];
  logic [WORDS-1:0] wwl_seen, rwl_seen;
  bit   address_moved;
  int   settle_count;
  int   read_ticket;
  bit   read_spoilt;
  int   read_word;
  real  bitline_ready_at, column_opened_at;

  initial begin
    for (int word = 0; word < WORDS; word++)
      memory[word] = 'x;
    Q = 'x;
    wwl_seen = '0;
    rwl_seen = '0;
    address_moved = 0;
    settle_count = 0;
    read_ticket = 0;
    read_spoilt = 0;
    read_word = -1;
    column_opened_at = -1.0;
  end

  function automatic int open_lines(input logic [WORDS-1:0] lines);
    int count = 0;
    for (int word = 0; word < WORDS; word++)
      if (lines[word] !== 1'b0)
        count += 1;
    return count;
  endfunction

  task automatic spoil_read();
    read_spoilt = 1;
    Q = 'x;
  endtask

  task automatic read_arrives(input int ticket, input int word, input real delay_ns);
    #(delay_ns);
    if (ticket == read_ticket && !read_spoilt && column_lat_en === 1'b1 && RWL[word] === 1'b1)
      Q = memory[word];
  endtask

  // Q follows a sense time after both the column latch enable is open and the word's bitline has fallen, whichever
  // comes later. Each of the two events calls this, and only the later one finds both.
  task automatic schedule_read();
    real ready_at;
    if (read_word < 0 || column_opened_at < 0.0)
      return;
    ready_at = bitline_ready_at > column_opened_at ? bitline_ready_at : column_opened_at;
    fork
      read_arrives(read_ticket, read_word, ready_at - $realtime + t_sense_ns);
    join_none
  endtask

  task automatic start_read(input int word);
    read_word = word;
    bitline_ready_at = $realtime + t_bl_ns;
    schedule_read();
  endtask

  // Lines that change together in one time step are judged once, after the step's last blocking update, so that a
  // replica and its wordline falling at the same instant are not seen as an overlap.
  always @(WWL or RWL or PRE_R_B or PRE_W_B or LAT_FB)
    settle_count <= settle_count + 1;

  always @(settle_count) begin
    for (int word = 0; word < WORDS; word++) begin
      if (WWL[word] !== 1'b0 && wwl_seen[word] === 1'b0) begin
        if (WWL[word] === 1'b1 && WR_PH === 1'b1 && PRE_W_B === 1'b1 && !address_moved && open_lines(WWL) == 1)
          memory[word] = D_Q;
        else
          memory[word] = 'x;
      end
      if (WWL[word] !== 1'b0 && (PRE_W_B !== 1'b1 || open_lines(WWL) > 1))
        memory[word] = 'x;

      if (RWL[word] !== 1'b0 && rwl_seen[word] === 1'b0) begin
        if (RWL[word] === 1'b1 && PRE_R_B === 1'b1 && !address_moved && open_lines(RWL) == 1)
          start_read(word);
        else
          spoil_read();
      end
      if (RWL[word] !== 1'b0 && (PRE_R_B !== 1'b1 || open_lines(RWL) > 1))
        spoil_read();
    end
    // The sense latches close at the far end of the column latch enable, so a read precharge that returns before
    // LAT_FB falls reaches Q.
    if (LAT_FB !== 1'b0 && PRE_R_B !== 1'b1)
      spoil_read();
    wwl_seen = WWL;
    rwl_seen = RWL;
  end

  always @(A_Q) begin
    if (RD_PH !== 1'b0 || WR_PH !== 1'b0)
      address_moved = 1;
    for (int word = 0; word < WORDS; word++) begin
      if (WWL[word] !== 1'b0)
        memory[word] = 'x;
      if (RWL[word] !== 1'b0)
        spoil_read();
    end
  end

  always @(D_Q)
    for (int word = 0; word < WORDS; word++)
      if (WWL[word] !== 1'b0)
        memory[word] = 'x;

  always @(posedge RD_PH or posedge WR_PH)
    address_moved = 0;

  // A write phase that reset ends leaves its word undefined.
  always @(negedge WR_PH)
    if (RST_N !== 1'b1)
      for (int word = 0; word < WORDS; word++)
        if (WWL[word] !== 1'b0)
          memory[word] = 'x;

  // Read data
  // A read starts with LAT_EN, and Q is unknown from the opening of the column latch enable until it is read.
  always @(LAT_EN)
    if (LAT_EN !== 1'b0) begin
      read_ticket += 1;
      read_spoilt = 0;
      read_word = -1;
      column_opened_at = -1.0;
    end

  always @(column_lat_en)
    if (column_lat_en !== 1'b0) begin
      Q = 'x;
      column_opened_at = $realtime;
      schedule_read();
    end

  // Setup and hold
  int  violations;
  real clock_rose_at;
  real address_moved_at, read_moved_at, write_moved_at;
  real data_moved_at [0:15];
  logic [15:0] data_before;

  initial begin
    violations = 0;
    clock_rose_at = -1.0e9;
    address_moved_at = -1.0e9;
    read_moved_at = -1.0e9;
    write_moved_at = -1.0e9;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      data_moved_at[bit_index] = -1.0e9;
    data_before = D;
  end

  task automatic violation(input string what);
    violations += 1;
    $display("isalow model: %0s violation at %.4f ns (CLK rose at %.4f ns)", what, $realtime, clock_rose_at);
  endtask

  // The input latches closed with the RTL's zero-delay edge, so a violation is written into the latched value
  // afterwards. The latches hold it until they next open.
  task automatic spoil_latched(input bit address, input bit read, input bit write, input logic [15:0] data);
    if (address)
      A_Q = 'x;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (data[bit_index])
        D_Q[bit_index] = 1'bx;
    if (RST_N === 1'b1) begin
      if (read)
        sequencer.re_q = 1'bx;
      if (write)
        sequencer.we_q = 1'bx;
    end
  endtask

  task automatic spoil_after_edge(input bit address, input bit read, input bit write, input logic [15:0] data);
    #(1.0e-6);
    spoil_latched(address, read, write, data);
  endtask

  always @(posedge CLK) begin : setup_check
    bit address, read, write;
    logic [15:0] data;
    clock_rose_at = $realtime;
    address = $realtime - address_moved_at < setup_ns;
    read = $realtime - read_moved_at < setup_ns;
    write = $realtime - write_moved_at < setup_ns;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      data[bit_index] = $realtime - data_moved_at[bit_index] < setup_ns;
    if (address) violation("A setup");
    if (read) violation("RE setup");
    if (write) violation("WE setup");
    if (data != 0) violation("D setup");
    if (address || read || write || data != 0)
      fork
        spoil_after_edge(address, read, write, data);
      join_none
  end

  always @(A) begin
    address_moved_at = $realtime;
    if ($realtime - clock_rose_at < hold_ns) begin
      violation("A hold");
      spoil_latched(1, 0, 0, '0);
    end
  end

  always @(RE) begin
    read_moved_at = $realtime;
    if ($realtime - clock_rose_at < hold_ns) begin
      violation("RE hold");
      spoil_latched(0, 1, 0, '0);
    end
  end

  always @(WE) begin
    write_moved_at = $realtime;
    if ($realtime - clock_rose_at < hold_ns) begin
      violation("WE hold");
      spoil_latched(0, 0, 1, '0);
    end
  end

  always @(D) begin : data_check
    logic [15:0] moved;
    moved = D ^ data_before;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      moved[bit_index] = moved[bit_index] !== 1'b0;
      if (moved[bit_index])
        data_moved_at[bit_index] = $realtime;
    end
    data_before = D;
    if ($realtime - clock_rose_at < hold_ns) begin
      violation("D hold");
      spoil_latched(0, 0, 0, moved);
    end
  end

endmodule
