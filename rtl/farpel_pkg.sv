// farpel logic package

package farpel_pkg;

  // Every module imports the whole package, so Verilator would report each constant that
  // one module leaves unused.
  /* verilator lint_off UNUSEDPARAM */

  // Lanes
  localparam int MAX_LANES = 8;
  localparam int PW_BITS = 5;

  // Sideband fields
  localparam int SB_TX_OE = 0;
  localparam int SB_MODE = 1;
  localparam int SB_PATTERN = 3;
  localparam int SB_VALID = 4;
  localparam int SB_PW_BASE = 5;
  localparam int SB_TOGGLE = SB_PW_BASE + PW_BITS * MAX_LANES;
  localparam int SB_WIDTH = SB_TOGGLE + 1;

  // Sideband timing
  // The other die's clk has this die's frequency but any phase. The package takes about
  // SB_LATENCY clocks, and the receiver's synchroniser adds up to SB_SYNC_CLOCKS to the valid
  // bit and one more to the payload, which is registered after the toggle's synchroniser. A
  // payload is held for SB_HOLD_CLOCKS after its toggle, which covers a toggle that arrives a
  // clock after its launch and then resolves late, and it is sent again every SB_REFRESH_CLOCKS.
  localparam int SB_LATENCY = 32;
  localparam int SB_SYNC_CLOCKS = 3;
  localparam int SB_HOLD_CLOCKS = 5;
  localparam int SB_REFRESH_CLOCKS = 16;

  // Transmit modes carried in the sideband
  localparam logic [1:0] MODE_PRBS = 2'd0;
  localparam logic [1:0] MODE_MARKER = 2'd1;
  localparam logic [1:0] MODE_USER = 2'd2;

  // Patterns
  localparam logic PATTERN_PRBS7 = 1'b0;
  localparam logic PATTERN_PRBS15 = 1'b1;

  // Alignment marker, every rotation differs from it in at least 8 bits
  localparam logic [15:0] MARKER = 16'hED14;

  // Register addresses
  localparam logic [7:0] REG_CTRL = 8'h00;
  localparam logic [7:0] REG_STATUS = 8'h04;
  localparam logic [7:0] REG_WAKE_CLOCKS = 8'h08;
  localparam logic [7:0] REG_POWER_CLOCKS = 8'h0C;
  localparam logic [7:0] REG_TIMEOUT_CAL = 8'h10;
  localparam logic [7:0] REG_TIMEOUT_TRAIN = 8'h14;
  localparam logic [7:0] REG_TIMEOUT_ALIGN = 8'h18;
  localparam logic [7:0] REG_TIMEOUT_CHECK = 8'h1C;
  localparam logic [7:0] REG_CHECK_WORDS = 8'h20;
  localparam logic [7:0] REG_SETTLE = 8'h24;
  localparam logic [7:0] REG_OVERRIDE = 8'h28;
  localparam logic [7:0] REG_BITS = 8'h2C;
  localparam logic [7:0] REG_ALIGN = 8'h30;
  localparam logic [7:0] REG_TIMEOUT_PARTNER = 8'h34;
  localparam logic [7:0] REG_SCAN = 8'h38;
  localparam logic [7:0] REG_SCAN_STATUS = 8'h3C;
  localparam logic [7:0] REG_CODE_SET = 8'h40;
  localparam logic [7:0] REG_CODE = 8'h60;
  localparam logic [7:0] REG_ERRORS = 8'h80;
  localparam logic [7:0] REG_SCAN_LOW = 8'hA0;
  localparam logic [7:0] REG_SCAN_HIGH = 8'hA4;
  localparam logic [7:0] REG_SCAN_BAND = 8'hA8;

  // Register defaults
  localparam logic [15:0] POWER_CLOCKS_DEFAULT = 16'd64;
  localparam logic [15:0] TIMEOUT_PARTNER_DEFAULT = 16'd2048;
  localparam logic [15:0] TIMEOUT_CAL_DEFAULT = 16'd1024;
  localparam logic [15:0] TIMEOUT_TRAIN_DEFAULT = 16'd8192;
  localparam logic [15:0] TIMEOUT_ALIGN_DEFAULT = 16'd512;
  localparam logic [15:0] TIMEOUT_CHECK_DEFAULT = 16'd256;
  localparam logic [15:0] CHECK_WORDS_DEFAULT = 16'd64;
  localparam logic [7:0] SETTLE_PHASE_DEFAULT = 8'd12;
  localparam logic [7:0] SETTLE_TRIM_DEFAULT = 8'd12;
  localparam logic [7:0] SETTLE_SIDEBAND_DEFAULT = 8'd56;

  // Wake-up states
  localparam logic [3:0] STATE_RESET = 4'd0;
  localparam logic [3:0] STATE_POWER = 4'd1;
  localparam logic [3:0] STATE_CAL = 4'd2;
  localparam logic [3:0] STATE_DRIVER = 4'd3;
  localparam logic [3:0] STATE_TRAIN = 4'd4;
  localparam logic [3:0] STATE_ALIGN = 4'd5;
  localparam logic [3:0] STATE_CHECK = 4'd6;
  localparam logic [3:0] STATE_DONE = 4'd7;
  localparam logic [3:0] STATE_ERROR = 4'd8;

  // Cause codes
  localparam logic [3:0] CAUSE_NONE = 4'd0;
  localparam logic [3:0] CAUSE_DIVIDER = 4'd1;
  localparam logic [3:0] CAUSE_CAL_RANGE = 4'd2;
  localparam logic [3:0] CAUSE_CAL_TIMEOUT = 4'd3;
  localparam logic [3:0] CAUSE_TRAIN_NO_EYE = 4'd4;
  localparam logic [3:0] CAUSE_TRAIN_TIMEOUT = 4'd5;
  localparam logic [3:0] CAUSE_ALIGN_TIMEOUT = 4'd6;
  localparam logic [3:0] CAUSE_CHECK_TIMEOUT = 4'd7;
  localparam logic [3:0] CAUSE_CHECK_ORDER = 4'd8;
  localparam logic [3:0] CAUSE_CHECK_ERRORS = 4'd9;
  localparam logic [3:0] CAUSE_PARTNER_TIMEOUT = 4'd10;
  localparam logic [3:0] CAUSE_PARTNER_LOST = 4'd11;
  localparam logic [3:0] CAUSE_LANE_STOPPED = 4'd12;
  localparam logic [3:0] CAUSE_RETIME_SLIP = 4'd13;

  // Power-up and lane watch
  // The partner's valid bit must hold for longer than the sideband latency, so that a bit
  // still in flight from before a partner reset can't end the wait.
  localparam int RX_RESET_CLOCKS = 8;
  localparam int PARTNER_VALID_CLOCKS = SB_LATENCY + SB_SYNC_CLOCKS + 8;
  localparam int STOP_CLOCKS = 4;

  // Retime buffer
  // The read pointer is centred RETIME_CENTRE entries behind the synchronised write pointer,
  // and a distance of RETIME_NEAR or less, or RETIME_FAR or more, is a slip.
  localparam int RETIME_WORDS = 8;
  localparam int RETIME_CENTRE = 4;
  localparam int RETIME_NEAR = 1;
  localparam int RETIME_FAR = 7;

  // Margin scan
  localparam int SCAN_WATCH_WORDS = 16;
  localparam int SCAN_FLANK_ROWS = 16;
  localparam logic [1:0] SCAN_KIND_NONE = 2'd0;
  localparam logic [1:0] SCAN_KIND_FAILED = 2'd1;
  localparam logic [1:0] SCAN_KIND_PASSED = 2'd2;
  localparam logic [1:0] SCAN_KIND_BAND = 2'd3;

  // Code defaults before training
  localparam logic [5:0] PHASE_DEFAULT = 6'd32;
  localparam logic [5:0] TRIM_DEFAULT = 6'd32;
  localparam logic [4:0] PW_DEFAULT = 5'd0;

  // Lane seeds, distinct so that swapped lanes fail the check
  function automatic logic [14:0] lane_seed(input logic pattern, input int lane);
    logic [6:0] seed7;
    logic [14:0] seed15;
    case (lane)
      0: begin seed7 = 7'h7F; seed15 = 15'h7FFF; end
      1: begin seed7 = 7'h55; seed15 = 15'h5A5A; end
      2: begin seed7 = 7'h3C; seed15 = 15'h3C3C; end
      3: begin seed7 = 7'h2B; seed15 = 15'h2B2B; end
      4: begin seed7 = 7'h66; seed15 = 15'h6666; end
      5: begin seed7 = 7'h1E; seed15 = 15'h1E1E; end
      6: begin seed7 = 7'h71; seed15 = 15'h7171; end
      default: begin seed7 = 7'h0D; seed15 = 15'h0D0D; end
    endcase
    return pattern ? seed15 : {8'd0, seed7};
  endfunction

  // Seed as the word before the first, whose bit 15 is the latest bit
  function automatic logic [15:0] seed_word(input logic pattern, input int lane);
    logic [14:0] seed;
    logic [15:0] word;
    seed = lane_seed(pattern, lane);
    word = '0;
    for (int k = 0; k < 15; k++) word[15 - k] = seed[k];
    return word;
  endfunction

  // Prediction of each bit from the bits before it, stream bit 16 being bit 0 of the word
  function automatic logic [15:0] prbs_predict(input logic pattern, input logic [25:1] stream);
    return pattern ? (stream[16:1] ^ stream[17:2]) : (stream[24:9] ^ stream[25:10]);
  endfunction

  // Next word of a PRBS from the word before it
  function automatic logic [15:0] prbs_next(input logic pattern, input logic [15:0] previous);
    logic [31:0] stream;
    stream = {16'd0, previous};
    for (int i = 0; i < 16; i++)
      stream[16 + i] = pattern ? (stream[i + 1] ^ stream[i + 2]) : (stream[i + 9] ^ stream[i + 10]);
    return stream[31:16];
  endfunction

  /* verilator lint_on UNUSEDPARAM */

endpackage
