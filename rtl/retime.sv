// Lane retiming buffer

module retime
  import farpel_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        lane_ck1,
  input  logic [7:0]  even,
  input  logic [7:0]  odd,
  input  logic        centre,
  output logic [15:0] word,
  output logic        ticked,
  output logic        slipped
);

  logic [2:0] write_gray;
  logic [15:0] buffer [RETIME_WORDS];
  logic [15:0] interleaved;
  logic [2:0] write_gray_meta, write_gray_sync, write_gray_seen;
  logic [2:0] write_synced, read_pointer, distance;
  logic [RETIME_WORDS-1:0] written;

  function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  function automatic logic [2:0] gray_next(input logic [2:0] gray);
    logic [2:0] count;
    count = gray_to_binary(gray) + 3'd1;
    return count ^ (count >> 1);
  endfunction

  // Interleave with the odd sample first
  // The odd rx_demux8 holds, as its bit k, the sample taken one UI before even bit k.
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      interleaved[2 * k] = odd[k];
      interleaved[2 * k + 1] = even[k];
    end
  end

  // Write each word on the lane clock
  // The release of rst_n is asynchronous to lane_ck1. This is harmless because rx_rst holds
  // the dividers then, and the read pointer is centred after they start.
  // The entries have no reset. Each has a flag, reset with the pointer, that its first write
  // sets, and an entry whose flag is clear reads as zero, as in a reset buffer.
  always_ff @(posedge lane_ck1 or negedge rst_n) begin
    if (!rst_n) begin
      write_gray <= '0;
      written <= '0;
    end else begin
      write_gray <= gray_next(write_gray);
      written[gray_to_binary(write_gray)] <= 1'b1;
    end
  end

  always_ff @(posedge lane_ck1) buffer[gray_to_binary(write_gray)] <= interleaved;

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
  assign write_synced = gray_to_binary(write_gray_sync);

  // Measure the distance from the read pointer to the synchronised write pointer
  // The synchronised pointer is two clocks old, so it is set against the read pointer of two
  // clocks before. The distance is then the age in words of the entry that the next read takes,
  // or one less when the synchroniser kept the old pointer.
  assign distance = write_synced - (read_pointer - 3'd2);
  assign slipped = distance <= 3'(RETIME_NEAR) || distance >= 3'(RETIME_FAR);

  // Read on the word clock
  // Centring sets the read pointer for a distance of RETIME_CENTRE on the next clock, by which
  // the synchronised pointer has moved on by one. Entries two to seven words old stay unchanged
  // for at least a word on either side of the read, whatever the phase of lane_ck1, so the data
  // words need no synchroniser.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_pointer <= '0;
      word <= '0;
    end else begin
      read_pointer <= centre ? write_synced + 3'(3 - RETIME_CENTRE) : read_pointer + 3'd1;
      word <= written[read_pointer] ? buffer[read_pointer] : '0;
    end
  end

endmodule
