// Reset test of the synthesised march engine on the kit's cell models
`timescale 1ns/10ps

module march_reset_tb;

  localparam real PERIOD = 20.0;

  // Every input starts unknown, as at power-up
  logic        CLK;
  logic        RST_N;
  logic        BIST_RUN;
  logic        RE;
  logic        WE;
  logic [5:0]  A;
  logic [15:0] D;
  logic [15:0] BANK_Q;

  wire         BANK_RE;
  wire         BANK_WE;
  wire  [5:0]  BANK_A;
  wire  [15:0] BANK_D;
  wire         BIST_DONE;
  wire         BIST_FAIL;
  wire  [5:0]  BIST_FAIL_ADDR;

  isalow_march dut (
    .CLK(CLK), .RST_N(RST_N), .BIST_RUN(BIST_RUN), .RE(RE), .WE(WE), .A(A), .D(D),
    .BANK_RE(BANK_RE), .BANK_WE(BANK_WE), .BANK_A(BANK_A), .BANK_D(BANK_D), .BANK_Q(BANK_Q),
    .BIST_DONE(BIST_DONE), .BIST_FAIL(BIST_FAIL), .BIST_FAIL_ADDR(BIST_FAIL_ADDR)
  );

  // Checks
  // Each output bit that is ever unknown at a check point counts once.
  logic [31:0] unknown_bits = '0;
  int          failures = 0;
  int          checks = 0;

  function automatic logic [31:0] outputs();
    return {BANK_RE, BANK_WE, BANK_A, BANK_D, BIST_DONE, BIST_FAIL, BIST_FAIL_ADDR};
  endfunction

  task automatic check_known(input string point);
    logic [31:0] sample;
    logic [31:0] unknown;
    sample = outputs();
    for (int bit_index = 0; bit_index < 32; bit_index++)
      unknown[bit_index] = (sample[bit_index] !== 1'b0) && (sample[bit_index] !== 1'b1);
    checks++;
    if (unknown != '0) begin
      $display("%8.2f ns  %s: unknown outputs RE WE=%b%b A=%b D=%b DONE FAIL=%b%b FAIL_ADDR=%b", $realtime, point,
               BANK_RE, BANK_WE, BANK_A, BANK_D, BIST_DONE, BIST_FAIL, BIST_FAIL_ADDR);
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

  // The user's side idles with a known word, which the engine passes on while no march runs.
  task automatic expect_idle(input string point);
    check_known(point);
    expect_level(point, "BANK_RE", BANK_RE, 0);
    expect_level(point, "BANK_WE", BANK_WE, 0);
    expect_level(point, "BANK_A", BANK_A, 6'h2A);
    expect_level(point, "BANK_D", BANK_D, 16'h1234);
    expect_level(point, "BIST_DONE", BIST_DONE, 0);
    expect_level(point, "BIST_FAIL", BIST_FAIL, 0);
    expect_level(point, "BIST_FAIL_ADDR", BIST_FAIL_ADDR, 0);
  endtask

  initial begin
    // Power-up reset with the clock stopped and BIST_RUN still unknown
    #5 RST_N = 1'b0;
    #5;
    CLK = 1'b0;
    RE = 1'b0;
    WE = 1'b0;
    A = 6'h2A;
    D = 16'h1234;
    #10 expect_idle("reset, CLK low");

    // Clock running under reset, BIST_RUN high before release
    repeat (2) begin
      #(PERIOD / 2) CLK = 1'b1;
      #1 expect_idle("reset held, high phase");
      #(PERIOD / 2 - 1) CLK = 1'b0;
    end
    BIST_RUN = 1'b1;
    #(PERIOD / 4) RST_N = 1'b1;
    #1 expect_idle("released in a low phase");

    // BIST_RUN held high through reset starts no march
    repeat (4) begin
      #(PERIOD / 4 - 1) CLK = 1'b1;
      #1 expect_idle("BIST_RUN held through reset");
      #(PERIOD / 2 - 1) CLK = 1'b0;
      #(PERIOD / 4);
    end

    // A rise starts the march. The bank reads back zeros, so the first read fails.
    BIST_RUN = 1'b0;
    BANK_Q = 16'h0000;
    #(PERIOD / 4) CLK = 1'b1;
    #(PERIOD / 2) CLK = 1'b0;
    #(PERIOD / 4) BIST_RUN = 1'b1;
    repeat (200) begin
      #(PERIOD / 4) CLK = 1'b1;
      #1 check_known("march");
      #(PERIOD / 2 - 1) CLK = 1'b0;
      #(PERIOD / 4);
    end
    expect_level("march", "BIST_FAIL", BIST_FAIL, 1);

    // Reset in the middle of the march, in a high phase
    #(PERIOD / 4) CLK = 1'b1;
    #2 RST_N = 1'b0;
    #0.1 expect_idle("reset in the march");
    #(PERIOD / 2 - 2.1) CLK = 1'b0;
    #(PERIOD / 2) CLK = 1'b1;
    #1 expect_idle("reset held after the march");
    #(PERIOD / 2 - 1) CLK = 1'b0;
    #(PERIOD / 4) RST_N = 1'b1;
    repeat (4) begin
      #(PERIOD / 4) CLK = 1'b1;
      #1 expect_idle("after the reset in the march");
      #(PERIOD / 2 - 1) CLK = 1'b0;
      #(PERIOD / 4);
    end

    $display("march_reset_checks = %0d", checks);
    $display("march_reset_failures = %0d", failures);
    $display("march_reset_unknown_outputs = %0d", $countones(unknown_bits));
    $finish(0);
  end

endmodule
