// Access sequencer of the isalow macro.
//
// Each port has its own bitline precharge line, turned off only in that port's access and held off until the port's
// replica (and LAT_FB for reads) is down. A phase line rises when its port's released precharge is seen at the far end
// and falls with CLK or RST_N. Three latch gates open the request latches and the address and data latches beside the
// block in every low phase once the array is idle, the data gates only when WE asks for a write. Reset ends an access
// as the falling clock does and clears only the requests.
module isalow_sequencer (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        RE,
  input  logic        WE,
  input  logic        LAT_FB,
  input  logic        RWL_FB,
  input  logic        WWL_FB,
  input  logic        PRE_R_FB,
  input  logic        PRE_W_FB,
  output logic        PRE_R_B,
  output logic        PRE_W_B,
  output logic        RD_PH,
  output logic        WR_PH,
  output logic        LAT_EN,
  output logic        ADDRESS_OPEN,
  output logic        DATA_OPEN_LOW,
  output logic        DATA_OPEN_HIGH
);

  logic busy;
  logic clocked;
  logic PRE_B;
  logic write_shut;
  logic open_low;
  logic open_mid;
  logic open_high;
  logic run;
  logic re_q;
  logic we_q;
  logic read;

  // Precharge interlock
  // Each precharge line is held off by its own port's replica rather than formed from PRE_B and the request, because
  // reset clears the requests at once while a wordline may still be open.
  assign busy    = LAT_FB | RWL_FB | WWL_FB;
  assign clocked = CLK & RST_N;
  assign read    = re_q & ~we_q;
  assign PRE_B   = clocked | busy;
  assign PRE_R_B = (clocked & read) | RWL_FB | LAT_FB;
  assign PRE_W_B = (clocked & we_q) | WWL_FB;

  // Latch gates
  // Each latch gate is one NOR of CLK and a shut term, kept as a module of its own and driving its port directly, so
  // that CLK reaches the latches through that gate alone, because its delay sets the hold time of the inputs. The
  // request latches and the four address latches share the first gate. The data gates, eight data latches each, also
  // stay shut while WE is low.
  isalow_write_shut write_term (.PRE_B(PRE_B), .WE(WE), .SHUT(write_shut));
  isalow_latch_gate gate_low (.CLK(CLK), .SHUT(PRE_B), .OPEN(open_low));
  isalow_latch_gate gate_mid (.CLK(CLK), .SHUT(write_shut), .OPEN(open_mid));
  isalow_latch_gate gate_high (.CLK(CLK), .SHUT(write_shut), .OPEN(open_high));

  assign ADDRESS_OPEN   = open_low;
  assign DATA_OPEN_LOW  = open_mid;
  assign DATA_OPEN_HIGH = open_high;

  // Request latches
  always_latch begin
    if (!RST_N) begin
      re_q <= 1'b0;
      we_q <= 1'b0;
    end else if (open_low) begin
      re_q <= RE;
      we_q <= WE;
    end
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
  assign RD_PH  = clocked & run & read & PRE_R_FB;
  assign LAT_EN = clocked & run & read & PRE_R_FB;
  assign WR_PH  = clocked & run & we_q & PRE_W_FB;

endmodule

module isalow_latch_gate (
  input  logic CLK,
  input  logic SHUT,
  output logic OPEN
);

  assign OPEN = ~(CLK | SHUT);

endmodule

module isalow_write_shut (
  input  logic PRE_B,
  input  logic WE,
  output logic SHUT
);

  assign SHUT = PRE_B | ~WE;

endmodule
