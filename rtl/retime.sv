// Lane retiming buffer

module retime (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        lane_ck1,
  input  logic [7:0]  even,
  input  logic [7:0]  odd,
  input  logic        centre,
  output logic [15:0] word,
  output logic        ticked
);

  logic [1:0] write_gray;
  logic [15:0] buffer [4];
  logic [15:0] interleaved;
  logic [1:0] write_gray_meta, write_gray_sync, write_gray_seen;
  logic [1:0] read_pointer;

  function automatic logic [1:0] gray_to_binary(input logic [1:0] gray);
    return {gray[1], gray[1] ^ gray[0]};
  endfunction

  function automatic logic [1:0] gray_next(input logic [1:0] gray);
    logic [1:0] count;
    count = gray_to_binary(gray) + 2'd1;
    return {count[1], count[1] ^ count[0]};
  endfunction

  // Interleave with the odd sample one UI after the even one
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      interleaved[2 * k] = even[k];
      interleaved[2 * k + 1] = odd[k];
    end
  end

  // Write each word on the lane clock
  // The release of rst_n is asynchronous to lane_ck1. This is harmless because rx_rst holds
  // the dividers then, and the read pointer is centred after they start.
  always_ff @(posedge lane_ck1 or negedge rst_n) begin
    if (!rst_n) begin
      write_gray <= '0;
      for (int i = 0; i < 4; i++) buffer[i] <= '0;
    end else begin
      buffer[gray_to_binary(write_gray)] <= interleaved;
      write_gray <= gray_next(write_gray);
    end
  end

  // Synchronise the Gray write pointer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      write_gray_seen <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      write_gray_seen <= write_gray_sync;
    end
  end

  assign ticked = write_gray_sync != write_gray_seen;

  // Read on the word clock
  // Centring makes each read take the entry written one to three words earlier. That entry
  // stays unchanged for at least one word on either side of the read, whatever the phase of
  // lane_ck1, so the data words need no synchroniser.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_pointer <= '0;
      word <= '0;
    end else begin
      read_pointer <= centre ? gray_to_binary(write_gray_sync) : read_pointer + 2'd1;
      word <= buffer[read_pointer];
    end
  end

endmodule
