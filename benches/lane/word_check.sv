// Received words through retime and the PRBS7 checker
`timescale 1ps / 1ps

module word_check
  import farpel_pkg::*;
;

  localparam int MAX_WORDS = 256;

  logic        clk = 1'b0;
  logic        lane_ck1 = 1'b0;
  logic        rst_n = 1'b0;
  logic        centre = 1'b0;
  logic [7:0]  even = '0;
  logic [7:0]  odd = '0;
  logic [15:0] word;
  logic        count_enable;
  logic        word_error;
  logic [31:0] error_count;
  logic [15:0] pairs [MAX_WORDS];
  int          words, first_checked, written, word_source;
  int          source [RETIME_WORDS];

  retime receive (
    .clk, .rst_n, .lane_ck1, .even, .odd, .centre, .word, .ticked(), .slipped()
  );

  // Tie the pattern to PRBS7 with a literal
  // Icarus reads a package constant as x in a port connection, which leaves the checker's
  // prediction unknown.
  prbs_chk #(.LANE(0)) prbs7_check (
    .clk, .rst_n, .pattern(1'b0), .word, .arm(1'b0), .count_enable, .clear(1'b0),
    .word_error, .started(), .order_error(), .error_count
  );

  // Count only the words that the lane bench judges
  assign count_enable = word_source >= first_checked && word_source < words;

  // Lane clock rising at 500 ps and the word clock 300 ps later, both at 1 GHz
  always #500 lane_ck1 = ~lane_ck1;

  initial begin
    #800;
    forever #500 clk = ~clk;
  end

  // Present each pair half a period ahead of its lane clock edge
  always @(negedge lane_ck1) begin
    if (rst_n && written < words) begin
      even <= pairs[written][7:0];
      odd <= pairs[written][15:8];
    end
  end

  // Follow each entry from its write to its read
  // retime writes entry write_gray's binary count and reads read_pointer, so the harness keeps
  // the index of the pair in each entry to name the source of every word that it reads.
  always @(posedge lane_ck1) begin
    if (rst_n) begin
      source[written % RETIME_WORDS] <= written;
      written <= written + 1;
    end
  end

  always @(posedge clk) begin
    if (rst_n) word_source <= source[receive.read_pointer];
  end

  always @(posedge clk) begin
    if (rst_n && word_source >= 0 && word_source < words)
      $display("word %0d %04h", word_source, word);
  end

  initial begin
    if (!$value$plusargs("words=%d", words) || !$value$plusargs("first_checked=%d", first_checked)) begin
      $display("error: +words and +first_checked are required");
      $finish(1);
    end
    if (words < 2 || words > MAX_WORDS || first_checked < 1 || first_checked >= words) begin
      $display("error: %0d words with the first checked at %0d", words, first_checked);
      $finish(1);
    end
    $readmemh("pairs.hex", pairs, 0, words - 1);
    for (int i = 0; i < RETIME_WORDS; i++) source[i] = -1;
    written = 0;
    word_source = -1;

    // release the reset between lane clock edges, the first pair ready
    repeat (3) @(posedge clk);
    @(negedge lane_ck1);
    rst_n = 1'b1;
    even = pairs[0][7:0];
    odd = pairs[0][15:8];

    // centre the read pointer once the synchroniser has seen the writes
    repeat (4) @(posedge clk);
    centre <= 1'b1;
    @(posedge clk);
    centre <= 1'b0;

    // read until the last pair has passed the checker's counter
    for (int clock = 0; word_source != words - 1; clock++) begin
      if (clock > words + 2 * RETIME_WORDS) begin
        $display("error: word %0d was not read within %0d clocks", words - 1, clock);
        $finish(1);
      end
      @(posedge clk);
    end
    repeat (3) @(posedge clk);
    $display("checked %0d words, %0d bit errors", words - first_checked, error_count);
    $finish;
  end

endmodule
