// Access sequencer of the isalow macro.
//
// The input latches are open only while CLK is low and the precharge is on (PRE_B low), so they close at the rising
// CLK edge through one gate and open again only once the array reports the latch enable and both replica wordlines
// down (BUSY). A phase line and LAT_EN rise when the released precharge is seen at the far end (PRE_FB), and fall with
// CLK or RST_N. Reset ends an access as the falling clock does, so the precharge and the input latches wait for BUSY,
// and it clears only the requests, never the address or data that an open wordline uses.
module isalow_sequencer (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        RE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        LAT_FB,
  input  logic        RWL_FB,
  input  logic        WWL_FB,
  input  logic        PRE_FB,
  output logic        PRE_B,
  output logic        RD_PH,
  output logic        WR_PH,
  output logic        LAT_EN,
  output logic [3:0]  A_Q,
  output logic [15:0] D_Q
);

  logic busy;
  logic clocked;
  logic open_low;
  logic open_mid;
  logic open_high;
  logic run;
  logic re_q;
  logic we_q;
  logic access;
  logic read;

  // Precharge interlock
  assign busy    = LAT_FB | RWL_FB | WWL_FB;
  assign clocked = CLK & RST_N;
  assign PRE_B   = clocked | busy;

  // Input latches
  // Each gate is a module of its own so that synthesis keeps it as one NOR of CLK and PRE_B. Three gates share the
  // 22 latches, at most eight each (the kit's fanout limit), because the delay from CLK into their gate pins is the
  // hold time of the inputs.
  isalow_latch_gate gate_low (.CLK(CLK), .PRE_B(PRE_B), .OPEN(open_low));
  isalow_latch_gate gate_mid (.CLK(CLK), .PRE_B(PRE_B), .OPEN(open_mid));
  isalow_latch_gate gate_high (.CLK(CLK), .PRE_B(PRE_B), .OPEN(open_high));

  always_latch begin
    if (!RST_N) begin
      re_q <= 1'b0;
      we_q <= 1'b0;
    end else if (open_low) begin
      re_q <= RE;
      we_q <= WE;
    end
  end

  always_latch begin
    if (open_low) begin
      A_Q      <= A;
      D_Q[1:0] <= D[1:0];
    end
  end

  always_latch begin
    if (open_mid)
      D_Q[9:2] <= D[9:2];
  end

  always_latch begin
    if (open_high)
      D_Q[15:10] <= D[15:10];
  end

  // Start after reset
  // RUN sets only while CLK is low, so a reset released in a high phase starts no access in that phase. RUN loads
  // RST_N rather than a constant because synthesis otherwise folds the clear into the enable, which races when reset
  // is released.
  always_latch begin
    if (!RST_N)
      run <= 1'b0;
    else if (!CLK)
      run <= RST_N;
  end

  // Phase lines
  assign access = clocked & PRE_FB & run;
  assign read   = re_q & ~we_q;
  assign RD_PH  = access & read;
  assign LAT_EN = access & read;
  assign WR_PH  = access & we_q;

endmodule

module isalow_latch_gate (
  input  logic CLK,
  input  logic PRE_B,
  output logic OPEN
);

  assign OPEN = ~(CLK | PRE_B);

endmodule
