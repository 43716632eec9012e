`timescale 1ns / 1fs

// Model read access: write 0x5555 and 0xAAAA, read both back, time the second read
module model_read_tb;

  // 50 MHz unless +period_ns= asks for a slower clock, as the sweep down to 0.8 V does
  real PERIOD_NS = 20.0;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        RE = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;
  real         VDD = 0.0;

  isalow macro (.CLK(CLK), .RST_N(RST_N), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(VDD));

  initial begin
    if ($value$plusargs("period_ns=%f", PERIOD_NS) && !(PERIOD_NS > 0.0))
      $fatal(1, "model_read_tb: the period must be positive");
    forever #(PERIOD_NS / 2.0) CLK = ~CLK;
  end

  // Q events
  logic [15:0] q_before = 'x;
  real         bit_moved_at [0:15];

  always @(Q) begin
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (Q[bit_index] !== q_before[bit_index])
        bit_moved_at[bit_index] = $realtime;
    q_before = Q;
  end

  // The access is the last bit's last move inside the read's own cycle, and every bit must move, because the word
  // read before it is its complement.
  function automatic real settled_ns(input real clock_rose_at, input logic [15:0] expected);
    real last_ns = -1.0;
    if (Q !== expected)
      $fatal(1, "model_read_tb: Q = %h at the end of the read, %h expected", Q, expected);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (bit_moved_at[bit_index] <= clock_rose_at)
        $fatal(1, "model_read_tb: Q[%0d] never moved in the read of %h", bit_index, expected);
      if (bit_moved_at[bit_index] > last_ns)
        last_ns = bit_moved_at[bit_index];
    end
    return last_ns - clock_rose_at;
  endfunction

  task automatic cycle(input logic read, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge CLK);
    RE = read;
    WE = write;
    A = address;
    D = data;
    @(posedge CLK);
  endtask

  real vdd_volts;
  real read_rose_at;
  real access;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd_volts))
      $fatal(1, "model_read_tb: no supply (+vdd=V)");
    VDD = vdd_volts;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      bit_moved_at[bit_index] = -1.0;

    // Reset, released in a low phase
    #(PERIOD_NS / 4.0);
    RST_N = 1'b1;

    // Writes
    cycle(1'b0, 1'b1, 4'd14, 16'h5555);
    cycle(1'b0, 1'b1, 4'd15, 16'hAAAA);

    // Reads
    cycle(1'b1, 1'b0, 4'd14, 16'h0000);
    cycle(1'b1, 1'b0, 4'd15, 16'h0000);
    read_rose_at = $realtime;
    if (Q !== 16'h5555)
      $fatal(1, "model_read_tb: word 14 read %h, 5555 expected", Q);
    cycle(1'b0, 1'b0, 4'd0, 16'h0000);
    access = settled_ns(read_rose_at, 16'hAAAA);

    $display("model_access_ns = %.6f", access);
    $display("model_write_margin_mv = %.6f", macro.write_margin_mv);
    $display("model_standby_ua = %.6f", macro.standby_ua);
    $display("model_violations = %0d", macro.violations);
    if (macro.violations != 0)
      $fatal(1, "model_read_tb: %0d setup or hold violations", macro.violations);
    $finish(0);
  end

endmodule
