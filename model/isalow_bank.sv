`timescale 1ns / 1fs

// Real-number model of the 64-word bank on the 16-word model's fitted laws; its own access segments (sub-bank decode,
// output mux) take no time here and come from the bank's block runs once the transistor bank exists
module isalow_bank (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        RE,
  input  logic        WE,
  input  logic [5:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  real         VDD
);

  logic [3:0]       selected;
  logic [3:0][15:0] sub_q;
  logic [3:0]       latch_enables;

  // Sub-bank select
  // Only the selected sub-bank sees a request. Every sub-bank takes the address and data, as the shared buses do.
  for (genvar bank = 0; bank < 4; bank++) begin : sub
    assign selected[bank] = A[5:4] == bank;

    isalow core (
      .CLK(CLK), .RST_N(RST_N), .RE(RE & selected[bank]), .WE(WE & selected[bank]), .A(A[3:0]), .D(D),
      .Q(sub_q[bank]), .VDD(VDD)
    );

    assign latch_enables[bank] = core.LAT_EN;
  end

  // Read select
  // The latch follows the sub-bank whose LAT_EN is high, so it loads only in reads, and Q keeps the last read
  // sub-bank's word through writes and idle cycles.
  logic [1:0] read_select;

  always @(latch_enables)
    case (latch_enables)
      4'b0001: read_select = 2'd0;
      4'b0010: read_select = 2'd1;
      4'b0100: read_select = 2'd2;
      4'b1000: read_select = 2'd3;
      4'b0000: ;
      default: read_select = 2'bxx;
    endcase

  assign Q = sub_q[read_select];

endmodule
