// March self-test engine of the 64-word bank.
//
// A rise of BIST_RUN starts word-wide March C- over all 64 words, first with solid words and then with the 0x5555
// checkerboard, followed by two elements that change every other bit of a word while its neighbours hold, 2,432
// operations in all. While the march runs the engine drives the bank's requests in place of the user's, and each
// read's Q is compared at the rising edge after its access. DONE, FAIL and the first failing address then hold until
// the next rise of BIST_RUN, and every register but the one that watches BIST_RUN stops behind a kit clock gate.
module isalow_march (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        BIST_RUN,
  input  logic        RE,
  input  logic        WE,
  input  logic [5:0]  A,
  input  logic [15:0] D,
  output logic        BANK_RE,
  output logic        BANK_WE,
  output logic [5:0]  BANK_A,
  output logic [15:0] BANK_D,
  input  logic [15:0] BANK_Q,
  output logic        BIST_DONE,
  output logic        BIST_FAIL,
  output logic [5:0]  BIST_FAIL_ADDR
);

  // Elements 0 to 5 are March C- on solid words, 6 to 11 the same on the checkerboard, 12 and 13 the two elements
  // within the word. The drain element issues nothing and waits for the last read's compare.
  localparam logic [3:0] CHECKER_FIRST = 4'd6;
  localparam logic [3:0] WORD_ZERO = 4'd12;
  localparam logic [3:0] WORD_ONES = 4'd13;
  localparam logic [3:0] DRAIN = 4'd14;

  logic       run_before;
  logic       busy;
  logic [3:0] element;
  logic [3:0] step;
  logic [5:0] address;
  logic       pending;
  logic [1:0] expected_code;
  logic [5:0] read_address;
  logic       done;
  logic       fail;

  // Start and clock gate
  logic start;
  logic enable;
  logic gated_clock;

  assign start  = BIST_RUN & ~run_before;
  assign enable = start | busy;

  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clock), .CLK(CLK), .GATE(enable));

  // Reset sets run_before, so a BIST_RUN held high through reset starts nothing until it falls and rises again.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      run_before <= 1'b1;
    else
      run_before <= BIST_RUN;

  // Operation table
  // A data code is {checkerboard, inverted}: 00 is 0x0000, 01 0xFFFF, 10 0x5555 and 11 0xAAAA.
  logic       op_read;
  logic       op_inverted;
  logic       op_last;
  logic [1:0] op_code;
  logic       descending;
  logic       next_descending;
  logic [3:0] march_element;

  assign march_element = element < CHECKER_FIRST ? element : element - CHECKER_FIRST;

  always_comb begin
    op_read = 1'b0;
    op_inverted = 1'b0;
    op_last = 1'b1;
    op_code = 2'b00;
    if (element < WORD_ZERO) begin
      case (march_element)
        4'd0: begin op_read = 1'b0; op_inverted = 1'b0; end
        4'd1: begin op_read = step == 4'd0; op_inverted = step != 4'd0; op_last = step != 4'd0; end
        4'd2: begin op_read = step == 4'd0; op_inverted = step == 4'd0; op_last = step != 4'd0; end
        4'd3: begin op_read = step == 4'd0; op_inverted = step != 4'd0; op_last = step != 4'd0; end
        4'd4: begin op_read = step == 4'd0; op_inverted = step == 4'd0; op_last = step != 4'd0; end
        default: begin op_read = 1'b1; op_inverted = 1'b0; end
      endcase
      op_code = {element >= CHECKER_FIRST, op_inverted};
    end else begin
      op_last = step == 4'd8;
      case (step)
        4'd2, 4'd4, 4'd6, 4'd8: op_read = 1'b1;
        default: op_read = 1'b0;
      endcase
      // w0000 w5555 r5555 w0000 r0000 wAAAA rAAAA w0000 r0000, and the same over 0xFFFF with the other phase first
      case (step)
        4'd1, 4'd2: op_code = element == WORD_ZERO ? 2'b10 : 2'b11;
        4'd5, 4'd6: op_code = element == WORD_ZERO ? 2'b11 : 2'b10;
        default:    op_code = element == WORD_ZERO ? 2'b00 : 2'b01;
      endcase
    end
  end

  function automatic logic [15:0] pattern(input logic [1:0] code);
    pattern = {16{code[0]}} ^ (code[1] ? 16'h5555 : 16'h0000);
  endfunction

  function automatic logic is_descending(input logic [3:0] index);
    is_descending = index == 4'd3 || index == 4'd4 || index == 4'd9 || index == 4'd10;
  endfunction

  assign descending = is_descending(element);
  assign next_descending = is_descending(element + 4'd1);

  // Compare
  // An unknown Q makes mismatch unknown, and the data-flow form below carries it into FAIL rather than dropping it.
  logic mismatch;
  logic failing;

  assign mismatch = pending & (|(BANK_Q ^ pattern(expected_code)));
  assign failing  = fail | mismatch;

  // March state
  logic issuing;
  logic last_address;

  assign issuing = busy & (element != DRAIN);
  assign last_address = descending ? address == 6'd0 : address == 6'd63;

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) begin
      busy <= 1'b0;
      element <= 4'd0;
      step <= 4'd0;
      address <= 6'd0;
      pending <= 1'b0;
      expected_code <= 2'b00;
      read_address <= 6'd0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (start) begin
      busy <= 1'b1;
      element <= 4'd0;
      step <= 4'd0;
      address <= 6'd0;
      pending <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      // The address of each access is kept until the first failing compare, which freezes it as the failing address.
      fail <= failing;
      read_address <= failing ? read_address : address;
      pending <= issuing & op_read;
      expected_code <= op_code;

      if (element == DRAIN) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else if (!op_last) begin
        step <= step + 4'd1;
      end else begin
        step <= 4'd0;
        if (last_address) begin
          element <= element + 4'd1;
          address <= next_descending ? 6'd63 : 6'd0;
        end else begin
          address <= descending ? address - 6'd1 : address + 6'd1;
        end
      end
    end

  // Bank inputs
  assign BANK_RE = busy ? issuing & op_read : RE;
  assign BANK_WE = busy ? issuing & ~op_read : WE;
  assign BANK_A  = busy ? address : A;
  assign BANK_D  = busy ? pattern(op_code) : D;

  // Result
  assign BIST_DONE = done;
  assign BIST_FAIL = fail;
  assign BIST_FAIL_ADDR = fail ? read_address : 6'd0;

endmodule
