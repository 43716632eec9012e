`timescale 1ns / 1fs

// Stand-in for the macro model with set read accesses, for testing the read harness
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

  real write_margin_mv = 250.0;
  real standby_ua = 0.3;
  int  violations = 0;

  real first_access_ns, second_access_ns;
  bit  wrong_word, unsettled;
  logic [15:0] memory [0:15];
  int  reads = 0;

  initial begin
    Q = 'x;
    if (!$value$plusargs("first_access=%f", first_access_ns)) first_access_ns = 2.0;
    if (!$value$plusargs("second_access=%f", second_access_ns)) second_access_ns = 2.0;
    if (!$value$plusargs("violations=%d", violations)) violations = 0;
    wrong_word = $test$plusargs("wrong_word");
    unsettled = $test$plusargs("unsettled");
  end

  // Bit 7 settles last, the others 0.25 ns earlier.
  task automatic read(input logic [15:0] word, input real access_ns, input bit last_read);
    #0.3 Q = 'x;
    #(access_ns - 0.55);
    Q = word;
    Q[7] = 1'bx;
    #0.25;
    Q[7] = word[7];
    if (last_read && wrong_word)
      Q = word ^ 16'h0100;
    if (last_read && unsettled)
      Q[3] = 1'bx;
  endtask

  always @(posedge CLK)
    if (RST_N && WE)
      memory[A] = D;
    else if (RST_N && RE) begin
      reads += 1;
      fork
        read(memory[A], reads == 1 ? first_access_ns : second_access_ns, reads == 2);
      join_none
    end

endmodule
