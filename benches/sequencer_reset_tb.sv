// Reset test of the synthesised sequencer netlist on the kit's cell models
`timescale 1ns/10ps

module sequencer_reset_tb;

  localparam real PERIOD = 20.0;

  // Every input starts unknown, as at power-up
  logic        CLK;
  logic        RST_N;
  logic        RE;
  logic        WE;
  logic [3:0]  A;
  logic [15:0] D;
  logic        lat_fb_drive;
  logic        rwl_fb_drive;
  logic        wwl_fb_drive;
  logic        pre_r_fb_drive;
  logic        pre_w_fb_drive;
  logic        follow;

  wire         LAT_FB;
  wire         RWL_FB;
  wire         WWL_FB;
  wire         PRE_R_FB;
  wire         PRE_W_FB;
  wire         PRE_R_B;
  wire         PRE_W_B;
  wire         RD_PH;
  wire         WR_PH;
  wire         LAT_EN;
  wire         ADDRESS_OPEN;
  wire         DATA_OPEN_LOW;
  wire         DATA_OPEN_HIGH;

  isalow_sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .RE(RE), .WE(WE),
    .LAT_FB(LAT_FB), .RWL_FB(RWL_FB), .WWL_FB(WWL_FB), .PRE_R_FB(PRE_R_FB), .PRE_W_FB(PRE_W_FB),
    .PRE_R_B(PRE_R_B), .PRE_W_B(PRE_W_B), .RD_PH(RD_PH), .WR_PH(WR_PH), .LAT_EN(LAT_EN),
    .ADDRESS_OPEN(ADDRESS_OPEN), .DATA_OPEN_LOW(DATA_OPEN_LOW), .DATA_OPEN_HIGH(DATA_OPEN_HIGH)
  );

  // Address and data latches
  // Small latches on the three gate outputs stand in for the latch block beside the sequencer. A gate output that is
  // neither high nor low leaves its latches unknown.
  logic [3:0]  A_Q;
  logic [15:0] D_Q;

  always @(ADDRESS_OPEN or A)
    if (ADDRESS_OPEN === 1'b1)
      A_Q = A;
    else if (ADDRESS_OPEN !== 1'b0)
      A_Q = 'x;

  always @(DATA_OPEN_LOW or D)
    if (DATA_OPEN_LOW === 1'b1)
      D_Q[7:0] = D[7:0];
    else if (DATA_OPEN_LOW !== 1'b0)
      D_Q[7:0] = 'x;

  always @(DATA_OPEN_HIGH or D)
    if (DATA_OPEN_HIGH === 1'b1)
      D_Q[15:8] = D[15:8];
    else if (DATA_OPEN_HIGH !== 1'b0)
      D_Q[15:8] = 'x;

  // Array stand-in
  // Once follow is set, each feedback line repeats its output after the delay of its line in the array. Until then
  // the bench drives the lines itself.
  wire pre_r_far;
  wire pre_w_far;
  wire lat_far;
  wire rwl_far;
  wire wwl_far;

  assign #0.3 pre_r_far = PRE_R_B;
  assign #0.3 pre_w_far = PRE_W_B;
  assign #0.5 lat_far = LAT_EN;
  assign #0.8 rwl_far = RD_PH;
  assign #0.8 wwl_far = WR_PH;

  assign PRE_R_FB = follow ? pre_r_far : pre_r_fb_drive;
  assign PRE_W_FB = follow ? pre_w_far : pre_w_fb_drive;
  assign LAT_FB = follow ? lat_far : lat_fb_drive;
  assign RWL_FB = follow ? rwl_far : rwl_fb_drive;
  assign WWL_FB = follow ? wwl_far : wwl_fb_drive;

  // Checks
  // Each output bit, or latch bit behind a gate output, that is ever unknown at a check point counts once.
  logic [27:0] unknown_bits = '0;
  int          failures = 0;
  int          checks = 0;

  function automatic logic [27:0] outputs();
    return {PRE_R_B, PRE_W_B, RD_PH, WR_PH, LAT_EN, ADDRESS_OPEN, DATA_OPEN_LOW, DATA_OPEN_HIGH, A_Q, D_Q};
  endfunction

  task automatic check_known(input string point);
    logic [27:0] sample;
    logic [27:0] unknown;
    sample = outputs();
    for (int bit_index = 0; bit_index < 28; bit_index++)
      unknown[bit_index] = (sample[bit_index] !== 1'b0) && (sample[bit_index] !== 1'b1);
    checks++;
    if (unknown != '0) begin
      $display("%8.2f ns  %s: unknown outputs PRE_R_B PRE_W_B RD_PH WR_PH LAT_EN=%b%b%b%b%b gates=%b%b%b A_Q=%b D_Q=%b",
               $realtime, point, PRE_R_B, PRE_W_B, RD_PH, WR_PH, LAT_EN, ADDRESS_OPEN, DATA_OPEN_LOW, DATA_OPEN_HIGH,
               A_Q, D_Q);
      unknown_bits |= unknown;
    end
  endtask

  task automatic expect_level(input string point, input string name, input logic [15:0] actual,
                              input logic [15:0] expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      $display("%8.2f ns  %s: %s = %h, expected %h", $realtime, point, name, actual, expected);
    end
  endtask

  task automatic expect_precharge(input string point, input logic pre_r_b, input logic pre_w_b);
    expect_level(point, "PRE_R_B", PRE_R_B, pre_r_b);
    expect_level(point, "PRE_W_B", PRE_W_B, pre_w_b);
  endtask

  task automatic expect_idle(input string point);
    check_known(point);
    expect_level(point, "RD_PH", RD_PH, 0);
    expect_level(point, "WR_PH", WR_PH, 0);
    expect_level(point, "LAT_EN", LAT_EN, 0);
    expect_precharge(point, 1'b0, 1'b0);
  endtask

  task automatic expect_held(input string point, input logic [3:0] address, input logic [15:0] data);
    expect_level(point, "A_Q", A_Q, address);
    expect_level(point, "D_Q", D_Q, data);
  endtask

  // Stimulus
  // Inputs move in the middle of the low phase, and every check point sits between edges.
  task automatic request(input logic read, input logic write, input logic [3:0] address, input logic [15:0] data);
    RE = read;
    WE = write;
    A  = address;
    D  = data;
  endtask

  initial begin
    follow = 1'b0;

    // Power-up reset
    // The data latches open only for a write request, so the first request is a write, which reset keeps from
    // starting.
    #5 RST_N = 1'b0;
    #5;
    request(1'b0, 1'b1, 4'h5, 16'hA5C3);
    lat_fb_drive = 1'b0;
    rwl_fb_drive = 1'b0;
    wwl_fb_drive = 1'b0;
    pre_r_fb_drive = 1'b0;
    pre_w_fb_drive = 1'b0;
    CLK = 1'b0;
    #10;
    expect_idle("after reset, CLK low");
    expect_held("after reset, CLK low", 4'h5, 16'hA5C3);

    // Clock running under reset
    follow = 1'b1;
    #(PERIOD / 2) CLK = 1'b1;
    #1 expect_idle("reset held, high phase");
    expect_held("reset held, high phase", 4'h5, 16'hA5C3);
    #(PERIOD / 2 - 1) CLK = 1'b0;
    #(PERIOD / 4) RST_N = 1'b1;

    // Write, reset asserted in its high phase
    request(1'b0, 1'b1, 4'h3, 16'h1234);
    #(PERIOD / 4) CLK = 1'b1;
    #2;
    check_known("write, high phase");
    expect_level("write, high phase", "WR_PH", WR_PH, 1);
    expect_precharge("write, high phase", 1'b0, 1'b1);
    RST_N = 1'b0;
    request(1'b1, 1'b0, 4'hC, 16'hFFFF);
    #0.1 check_known("reset in write, wordline still open");
    expect_level("reset in write, wordline still open", "RD_PH", RD_PH, 0);
    expect_level("reset in write, wordline still open", "WR_PH", WR_PH, 0);
    expect_level("reset in write, wordline still open", "LAT_EN", LAT_EN, 0);
    expect_precharge("reset in write, wordline still open", 1'b0, 1'b1);
    expect_held("reset in write, wordline still open", 4'h3, 16'h1234);
    expect_level("reset in write, wordline still open", "request latches", {dut.re_q, dut.we_q}, 0);
    #2 expect_idle("reset in write, wordline down");
    expect_held("reset in write, wordline down", 4'h3, 16'h1234);

    // Release in the same high phase: no access until CLK has been low, and the data latches hold through the read
    // request
    #1 RST_N = 1'b1;
    #1 expect_idle("released in a high phase");
    expect_held("released in a high phase", 4'h3, 16'h1234);
    #(PERIOD / 2 - 6.1) CLK = 1'b0;
    #(PERIOD / 4) expect_idle("low phase after release");
    expect_held("low phase after release", 4'hC, 16'h1234);

    // Read, reset asserted in its high phase and held through the next rising edge
    #(PERIOD / 4) CLK = 1'b1;
    #2;
    check_known("read, high phase");
    expect_level("read, high phase", "RD_PH", RD_PH, 1);
    expect_level("read, high phase", "LAT_EN", LAT_EN, 1);
    expect_precharge("read, high phase", 1'b1, 1'b0);
    RST_N = 1'b0;
    request(1'b0, 1'b1, 4'h9, 16'h0F0F);
    #0.1 check_known("reset in read, wordline still open");
    expect_level("reset in read, wordline still open", "RD_PH", RD_PH, 0);
    expect_level("reset in read, wordline still open", "LAT_EN", LAT_EN, 0);
    expect_precharge("reset in read, wordline still open", 1'b1, 1'b0);
    expect_held("reset in read, wordline still open", 4'hC, 16'h1234);
    expect_level("reset in read, wordline still open", "request latches", {dut.re_q, dut.we_q}, 0);
    #2 expect_idle("reset in read, wordline down");
    expect_held("reset in read, wordline down", 4'hC, 16'h1234);
    #(PERIOD / 2 - 4.1) CLK = 1'b0;
    #(PERIOD / 4) expect_idle("reset held, low phase");
    expect_held("reset held, low phase", 4'h9, 16'h0F0F);
    #(PERIOD / 4) CLK = 1'b1;
    #1 expect_idle("reset held, next high phase");
    expect_held("reset held, next high phase", 4'h9, 16'h0F0F);

    // Release late in that high phase, then one ordinary write
    #3 RST_N = 1'b1;
    #1 expect_idle("released late in a high phase");
    #(PERIOD / 2 - 5) CLK = 1'b0;
    #(PERIOD / 2) CLK = 1'b1;
    #2 check_known("write after reset");
    expect_level("write after reset", "WR_PH", WR_PH, 1);
    expect_level("write after reset", "RD_PH", RD_PH, 0);
    expect_precharge("write after reset", 1'b0, 1'b1);
    expect_held("write after reset", 4'h9, 16'h0F0F);
    #(PERIOD / 2 - 2) CLK = 1'b0;
    #(PERIOD / 4) expect_idle("after the write");

    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", $countones(unknown_bits));
    $finish(0);
  end

endmodule
