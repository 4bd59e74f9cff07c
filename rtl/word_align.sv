// Word alignment

module word_align
  import farpel_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word_in,
  input  logic        clear,
  input  logic        search,
  input  logic        deskew,
  input  logic [1:0]  skew,
  output logic [15:0] word_out,
  output logic [3:0]  offset,
  output logic        locked
);

  localparam int LOCK_WORDS = 8;

  logic [15:0] previous;
  logic [31:0] stream;
  logic [15:0] hit;
  logic found;
  logic [3:0] found_offset;
  logic [3:0] candidate;
  logic [3:0] repeats;
  logic [15:0] delayed [4];
  logic [1:0] delay;

  assign stream = {word_in, previous};

  // Find the marker at any of the 16 offsets
  for (genvar k = 0; k < 16; k++) begin : compare
    assign hit[k] = stream[k +: 16] == MARKER;
  end

  assign found = |hit;

  always_comb begin
    found_offset = '0;
    for (int k = 0; k < 16; k++)
      if (hit[k]) found_offset = 4'(k);
  end

  // Select 16 consecutive bits of the previous and current words
  // These data registers have no reset. word_in is zero in reset, so five clocks in reset
  // clear them.
  always_ff @(posedge clk) begin
    previous <= word_in;
    delayed[0] <= stream[{1'b0, offset} +: 16];
    for (int i = 1; i < 4; i++) delayed[i] <= delayed[i - 1];
  end

  // Delay early lanes to the latest one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay <= '0;
      word_out <= '0;
    end else begin
      if (clear) delay <= '0;
      else if (deskew) delay <= skew;
      word_out <= delayed[delay];
    end
  end

  // Lock after the marker repeats at one offset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset <= '0;
      locked <= 1'b0;
      candidate <= '0;
      repeats <= '0;
    end else if (clear) begin
      locked <= 1'b0;
      repeats <= '0;
    end else if (search && !locked) begin
      if (!found) begin
        repeats <= '0;
      end else if (repeats == 0 || found_offset != candidate) begin
        candidate <= found_offset;
        repeats <= 4'd1;
      end else if (repeats == 4'(LOCK_WORDS - 1)) begin
        offset <= candidate;
        locked <= 1'b1;
      end else begin
        repeats <= repeats + 4'd1;
      end
    end
  end

endmodule
