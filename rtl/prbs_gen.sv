// PRBS generator

module prbs_gen
  import farpel_pkg::*;
#(
  parameter int LANE = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pattern,
  input  logic        load,
  output logic [15:0] word_next
);

  logic [15:0] word;

  assign word_next = prbs_next(pattern, word);

  // Hold at the seed while loading
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word <= seed_word(PATTERN_PRBS7, LANE);
    else if (load) word <= seed_word(pattern, LANE);
    else word <= word_next;
  end

endmodule
