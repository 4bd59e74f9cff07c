// PRBS checker

module prbs_chk
  import farpel_pkg::*;
#(
  parameter int LANE = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pattern,
  input  logic [15:0] word,
  input  logic        arm,
  input  logic        count_enable,
  input  logic        clear,
  output logic        word_error,
  output logic        started,
  output logic        order_error,
  output logic [31:0] error_count
);

  localparam logic [15:0] FIRST7 = prbs_next(PATTERN_PRBS7, seed_word(PATTERN_PRBS7, LANE));
  localparam logic [15:0] FIRST15 = prbs_next(PATTERN_PRBS15, seed_word(PATTERN_PRBS15, LANE));

  logic [15:1] previous;
  logic [15:0] mismatch;
  logic [4:0] pending;

  // Predict each bit from the bits before it
  assign mismatch = word ^ prbs_predict(pattern, {word[9:0], previous});

  always_ff @(posedge clk) previous <= word[15:1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word_error <= 1'b0;
    else word_error <= |mismatch;
  end

  // Count errors a clock later, saturating
  // The counter jumps to all ones once its top bits are all ones, so the carry out of the
  // adder never selects the result and the adder stays the only long path.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending <= '0;
      error_count <= '0;
    end else if (clear) begin
      pending <= '0;
      error_count <= '0;
    end else begin
      pending <= count_enable ? 5'($countones(mismatch)) : 5'd0;
      error_count <= &error_count[31:5] ? '1 : error_count + {27'd0, pending};
    end
  end

  // Compare the first word after the marker with this lane's own first PRBS word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started <= 1'b0;
      order_error <= 1'b0;
    end else if (!arm) begin
      started <= 1'b0;
      order_error <= 1'b0;
    end else if (!started && word != MARKER) begin
      started <= 1'b1;
      order_error <= word != (pattern ? FIRST15 : FIRST7);
    end
  end

endmodule
