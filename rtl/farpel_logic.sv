// farpel logic top

module farpel_logic
  import farpel_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  psel,
  input  logic                  penable,
  input  logic                  pwrite,
  input  logic [7:0]            paddr,
  input  logic [31:0]           pwdata,
  output logic [31:0]           prdata,
  output logic                  pready,
  output logic                  pslverr,
  output logic                  rx_rst,
  output logic                  term_en,
  output logic                  cal,
  output logic [LANES*6-1:0]    phase_code,
  output logic [LANES*6-1:0]    trim_even,
  output logic [LANES*6-1:0]    trim_odd,
  input  logic [LANES-1:0]      lane_ck1,
  input  logic [LANES*8-1:0]    lane_even,
  input  logic [LANES*8-1:0]    lane_odd,
  output logic [LANES*16-1:0]   rx_data,
  output logic [SB_WIDTH-1:0]   sb_out,
  input  logic [SB_WIDTH-1:0]   sb_in,
  input  logic [LANES*16-1:0]   tx_data,
  output logic [LANES*16-1:0]   tx_word,
  output logic [LANES*5-1:0]    tx_pw_code,
  output logic                  tx_oe,
  output logic                  ck_oe,
  output logic                  done,
  output logic                  error
);

  localparam int PHASE_STEP = 4;

  // Reject a lane count that the sideband and the registers cannot carry
  if (LANES < 1 || LANES > MAX_LANES) begin : lane_count_check
    $error("farpel_logic supports 1 to 8 lanes");
  end

  // Release the reset on clk
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else {reset_n, reset_meta} <= {reset_meta, 1'b1};
  end

  // Register outputs
  logic restart, clear, pattern, prbs_hold, skip_cal, skip_train;
  logic [15:0] power_clocks, timeout_partner, timeout_cal, timeout_train, timeout_align;
  logic [15:0] timeout_check, check_words;
  logic [7:0] settle_phase, settle_trim, settle_sideband;
  logic [LANES-1:0] override_phase, override_trim_even, override_trim_odd, override_pw;
  logic [LANES*6-1:0] set_phase, set_trim_even, set_trim_odd;
  logic [LANES*5-1:0] set_pw;

  // Sequencer
  logic sb_tx_oe, sb_pattern;
  logic [1:0] sb_mode;
  logic cal_start, train_start, centre, align_clear, align_search;
  logic partner_valid, wake_abort;
  logic check_arm, count_enable, count_clear, deskew;
  logic prbs_ready;
  logic [3:0] cause, state;
  logic [LANES-1:0] lane_error;
  logic [31:0] wake_clocks;

  // Lanes
  logic [LANES*16-1:0] raw_word, aligned_word;
  logic [LANES-1:0] ticked, slipped, locked, word_error, started, order_error, errors_seen;
  logic [LANES*4-1:0] offsets;
  logic [LANES*32-1:0] error_counts;
  logic [31:0] bits;

  // Calibration and training
  logic cal_done, train_done;
  logic [LANES-1:0] range_error, trained;
  logic [LANES*6-1:0] cal_trim_even, cal_trim_odd, train_phase;
  logic [LANES*5-1:0] train_pw, pw_code;
  logic [LANES*6-1:0] base_phase, base_trim_even, base_trim_odd, phase_target;
  logic phase_ready;

  // Margin scan
  logic scan_start, scan_side, scan_drive, scan_driven_side, scan_busy, scan_done, scan_refused;
  logic scan_empty, count_on;
  logic [2:0] scan_lane, scan_driven_lane;
  logic [5:0] scan_row, scan_phase, scan_trim, scan_run_first, scan_run_last, scan_start_phase;
  logic [5:0] scan_start_trim, scan_lowest, scan_highest;
  logic [1:0] scan_kind;
  logic [63:0] scan_bitmap;

  regs #(.LANES(LANES)) registers (
    .clk, .rst_n(reset_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .restart, .clear, .pattern, .prbs_hold, .skip_cal, .skip_train,
    .power_clocks, .timeout_partner, .timeout_cal, .timeout_train, .timeout_align, .timeout_check,
    .check_words, .settle_phase, .settle_trim, .settle_sideband,
    .override_phase, .override_trim_even, .override_trim_odd, .override_pw,
    .set_phase, .set_trim_even, .set_trim_odd, .set_pw,
    .scan_start, .scan_lane, .scan_side, .scan_row,
    .done, .error, .cause, .state, .trained, .lane_error, .wake_clocks, .bits, .offsets,
    .phase_code, .trim_even, .trim_odd, .pw_code, .errors(error_counts),
    .scan_ready(prbs_ready), .scanned_lane(scan_driven_lane), .scanned_side(scan_driven_side),
    .scan_busy, .scan_done, .scan_refused, .scan_empty, .scan_run_first, .scan_run_last,
    .scan_phase(scan_start_phase), .scan_trim(scan_start_trim), .scan_kind, .scan_lowest,
    .scan_highest, .scan_bitmap
  );

  wake_seq #(.LANES(LANES)) sequencer (
    .clk, .rst_n(reset_n), .restart, .partner_valid, .skip_cal, .skip_train,
    .prbs_hold, .pattern,
    .power_clocks, .timeout_partner, .timeout_cal, .timeout_train, .timeout_align, .timeout_check,
    .check_words, .settle_sideband, .lane_ticked(ticked), .lane_slipped(slipped), .cal_done, .cal_range_error(range_error),
    .train_done, .trained, .locked, .started, .order_error, .errors_seen,
    .rx_rst, .term_en, .cal, .sb_tx_oe, .sb_mode, .sb_pattern,
    .cal_start, .train_start, .centre, .abort(wake_abort), .align_clear, .align_search,
    .check_arm, .count_enable, .count_clear, .deskew, .done, .error, .cause, .state, .lane_error,
    .prbs_ready,
    .wake_clocks
  );

  offset_cal #(.LANES(LANES)) calibration (
    .clk, .rst_n(reset_n), .start(cal_start), .abort(wake_abort), .stop(error),
    .settle(settle_trim),
    .words(raw_word), .trim_even(cal_trim_even), .trim_odd(cal_trim_odd), .done(cal_done),
    .range_error
  );

  train_search #(.LANES(LANES)) training (
    .clk, .rst_n(reset_n), .start(train_start), .abort(wake_abort), .stop(error),
    .settle_phase, .settle_sideband,
    .phase_ready, .word_error, .phase_target(train_phase), .pw_code(train_pw), .done(train_done),
    .trained
  );

  margin_scan #(.LANES(LANES)) scanner (
    .clk, .rst_n(reset_n), .start(scan_start), .lane(scan_lane), .side(scan_side), .row(scan_row),
    .ready(prbs_ready), .settle_phase, .phase_ready, .word_error, .base_phase, .base_trim_even,
    .base_trim_odd, .drive(scan_drive), .scan_lane(scan_driven_lane), .scan_side(scan_driven_side),
    .scan_phase, .scan_trim, .busy(scan_busy), .done(scan_done), .refused(scan_refused),
    .empty(scan_empty), .run_first(scan_run_first), .run_last(scan_run_last),
    .start_phase(scan_start_phase), .start_trim(scan_start_trim), .row_kind(scan_kind),
    .row_lowest(scan_lowest), .row_highest(scan_highest), .row_bitmap(scan_bitmap)
  );

  // Hold the PRBS counts while a scan, whose points fail on purpose, is busy
  assign count_on = count_enable && !scan_busy;

  // Receive lanes
  for (genvar l = 0; l < LANES; l++) begin : rx_lane
    retime retiming (
      .clk, .rst_n(reset_n), .lane_ck1(lane_ck1[l]), .even(lane_even[8 * l +: 8]),
      .odd(lane_odd[8 * l +: 8]), .centre, .word(raw_word[16 * l +: 16]), .ticked(ticked[l]),
      .slipped(slipped[l])
    );

    // Count the words by which this lane's first PRBS word leads the last lane's
    logic [1:0] lead;

    always_ff @(posedge clk or negedge reset_n) begin
      if (!reset_n) lead <= '0;
      else if (!check_arm) lead <= '0;
      else if (started[l] && !(&started) && lead != 2'd3) lead <= lead + 2'd1;
    end

    word_align align (
      .clk, .rst_n(reset_n), .word_in(raw_word[16 * l +: 16]), .clear(align_clear),
      .search(align_search), .deskew, .skew(lead), .word_out(aligned_word[16 * l +: 16]),
      .offset(offsets[4 * l +: 4]), .locked(locked[l])
    );

    prbs_chk #(.LANE(l)) check (
      .clk, .rst_n(reset_n), .pattern(sb_pattern), .word(aligned_word[16 * l +: 16]),
      .arm(check_arm), .count_enable(count_on), .clear(count_clear || clear), .word_error(word_error[l]),
      .started(started[l]), .order_error(order_error[l]), .error_count(error_counts[32 * l +: 32])
    );

    // Flag a lane with errors, a clock late because the flag travels to the sequencer
    always_ff @(posedge clk or negedge reset_n) begin
      if (!reset_n) errors_seen[l] <= 1'b0;
      else errors_seen[l] <= error_counts[32 * l +: 32] != 0;
    end
  end

  assign rx_data = aligned_word;

  // Count checked bits, saturating
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) bits <= '0;
    else if (count_clear || clear) bits <= '0;
    else if (count_on && bits < 32'hFFFF_FFF0) bits <= bits + 32'd16;
  end

  // Apply overrides, then the scan's codes on its own lane
  for (genvar l = 0; l < LANES; l++) begin : codes
    logic scanned;
    assign scanned = scan_drive && scan_driven_lane == 3'(l);

    assign base_phase[6 * l +: 6] = override_phase[l] ? set_phase[6 * l +: 6] : train_phase[6 * l +: 6];
    assign base_trim_even[6 * l +: 6] = override_trim_even[l] ? set_trim_even[6 * l +: 6]
                                                              : cal_trim_even[6 * l +: 6];
    assign base_trim_odd[6 * l +: 6] = override_trim_odd[l] ? set_trim_odd[6 * l +: 6]
                                                            : cal_trim_odd[6 * l +: 6];
    assign phase_target[6 * l +: 6] = scanned ? scan_phase : base_phase[6 * l +: 6];
    assign pw_code[5 * l +: 5] = override_pw[l] ? set_pw[5 * l +: 5] : train_pw[5 * l +: 5];

    always_ff @(posedge clk or negedge reset_n) begin
      if (!reset_n) begin
        trim_even[6 * l +: 6] <= TRIM_DEFAULT;
        trim_odd[6 * l +: 6] <= TRIM_DEFAULT;
      end else begin
        trim_even[6 * l +: 6] <= scanned && !scan_driven_side ? scan_trim : base_trim_even[6 * l +: 6];
        trim_odd[6 * l +: 6] <= scanned && scan_driven_side ? scan_trim : base_trim_odd[6 * l +: 6];
      end
    end

    // Step the phase by at most 4 codes a clock
    // A larger jump of the rx_sdelay code can shorten one ckd half period enough to slip
    // rx_clkdiv.
    logic [6:0] phase_now, phase_wanted;
    assign phase_now = {1'b0, phase_code[6 * l +: 6]};
    assign phase_wanted = {1'b0, phase_target[6 * l +: 6]};

    always_ff @(posedge clk or negedge reset_n) begin
      if (!reset_n) phase_code[6 * l +: 6] <= PHASE_DEFAULT;
      else if (phase_wanted > phase_now + 7'(PHASE_STEP))
        phase_code[6 * l +: 6] <= 6'(phase_now + 7'(PHASE_STEP));
      else if (phase_wanted + 7'(PHASE_STEP) < phase_now)
        phase_code[6 * l +: 6] <= 6'(phase_now - 7'(PHASE_STEP));
      else
        phase_code[6 * l +: 6] <= phase_target[6 * l +: 6];
    end
  end

  // Flag every phase at its target, a clock late to keep the comparison off the search logic
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) phase_ready <= 1'b0;
    else phase_ready <= phase_code == phase_target;
  end

  // Send the sideband
  // The other die's clk has any phase to this one, so the payload changes only together with a
  // toggle of SB_TOGGLE and then holds for SB_HOLD_CLOCKS. It is also sent again every
  // SB_REFRESH_CLOCKS, so that a receiver reset alone takes the current payload. The valid bit
  // is a level of its own.
  localparam logic [3:0] HOLD_LAST = 4'(SB_HOLD_CLOCKS - 1);
  localparam logic [3:0] REFRESH_LAST = 4'(SB_REFRESH_CLOCKS - 1);

  logic [SB_TOGGLE-1:0] sb_fields;
  logic [3:0] sb_held;
  logic sb_send;

  always_comb begin
    sb_fields = '0;
    sb_fields[SB_VALID] = 1'b1;
    sb_fields[SB_TX_OE] = sb_tx_oe;
    sb_fields[SB_MODE +: 2] = sb_mode;
    sb_fields[SB_PATTERN] = sb_pattern;
    sb_fields[SB_PW_BASE +: 5 * LANES] = pw_code;
  end

  assign sb_send = sb_held >= HOLD_LAST && (sb_fields != sb_out[SB_TOGGLE-1:0] || sb_held == REFRESH_LAST);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sb_out <= '0;
      sb_held <= '0;
    end else begin
      sb_out[SB_VALID] <= 1'b1;
      if (sb_send) begin
        sb_out[SB_TOGGLE-1:0] <= sb_fields;
        sb_out[SB_TOGGLE] <= !sb_out[SB_TOGGLE];
        sb_held <= '0;
      end else if (sb_held != REFRESH_LAST) begin
        sb_held <= sb_held + 4'd1;
      end
    end
  end

  // Transmit side, driven from the other die over the sideband
  logic [1:0] tx_mode;
  logic tx_pattern, tx_marker;
  logic [LANES*16-1:0] prbs_word;

  // Decode the mode outside the lane loop
  // Icarus 13 reads a wildcard-imported package constant as x in a port connection inside a
  // generate block, so the comparison is made here.
  assign tx_marker = tx_mode == MODE_MARKER;

  // Enable the forwarded clock driver from reset release on
  // No wake-up step lowers it, because the partner's dividers and comparators need the
  // clock through power-up and calibration while tx_oe is off.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) ck_oe <= 1'b0;
    else ck_oe <= 1'b1;
  end

  // Synchronise the valid bit and the toggle of the other die's sideband
  logic valid_meta, toggle_meta, toggle_sync, toggle_seen;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      {partner_valid, valid_meta} <= 2'b00;
      {toggle_seen, toggle_sync, toggle_meta} <= 3'b000;
    end else begin
      {partner_valid, valid_meta} <= {valid_meta, sb_in[SB_VALID]};
      {toggle_seen, toggle_sync, toggle_meta} <= {toggle_sync, toggle_meta, sb_in[SB_TOGGLE]};
    end
  end

  // Take the other die's commands when its toggle changes
  // The payload has then been steady for at least a clock, and the sender's hold keeps it so
  // for most of a clock more, so it needs no synchroniser. While the valid bit is low the
  // transmit side stays in its reset state.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tx_oe <= 1'b0;
      tx_mode <= MODE_PRBS;
      tx_pattern <= PATTERN_PRBS7;
      tx_pw_code <= '0;
    end else if (!partner_valid) begin
      tx_oe <= 1'b0;
      tx_mode <= MODE_PRBS;
      tx_pattern <= PATTERN_PRBS7;
      tx_pw_code <= '0;
    end else if (toggle_sync != toggle_seen) begin
      tx_oe <= sb_in[SB_TX_OE];
      tx_mode <= sb_in[SB_MODE +: 2];
      tx_pattern <= sb_in[SB_PATTERN];
      tx_pw_code <= sb_in[SB_PW_BASE +: 5 * LANES];
    end
  end

  for (genvar l = 0; l < LANES; l++) begin : tx_lane
    prbs_gen #(.LANE(l)) generator (
      .clk, .rst_n(reset_n), .pattern(tx_pattern), .load(tx_marker),
      .word_next(prbs_word[16 * l +: 16])
    );

    always_ff @(posedge clk or negedge reset_n) begin
      if (!reset_n) tx_word[16 * l +: 16] <= '0;
      else if (tx_mode == MODE_PRBS) tx_word[16 * l +: 16] <= prbs_word[16 * l +: 16];
      else if (tx_marker) tx_word[16 * l +: 16] <= MARKER;
      else tx_word[16 * l +: 16] <= tx_data[16 * l +: 16];
    end
  end

endmodule
