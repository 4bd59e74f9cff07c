// Wake-up sequencer

module wake_seq
  import farpel_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              restart,
  input  logic              partner_valid,
  input  logic              skip_cal,
  input  logic              skip_train,
  input  logic              prbs_hold,
  input  logic              pattern,
  input  logic [15:0]       power_clocks,
  input  logic [15:0]       timeout_partner,
  input  logic [15:0]       timeout_cal,
  input  logic [15:0]       timeout_train,
  input  logic [15:0]       timeout_align,
  input  logic [15:0]       timeout_check,
  input  logic [15:0]       check_words,
  input  logic [7:0]        settle_sideband,
  input  logic [LANES-1:0]  lane_ticked,
  input  logic [LANES-1:0]  lane_slipped,
  input  logic              cal_done,
  input  logic [LANES-1:0]  cal_range_error,
  input  logic              train_done,
  input  logic [LANES-1:0]  trained,
  input  logic [LANES-1:0]  locked,
  input  logic [LANES-1:0]  started,
  input  logic [LANES-1:0]  order_error,
  input  logic [LANES-1:0]  errors_seen,
  output logic              rx_rst,
  output logic              term_en,
  output logic              cal,
  output logic              sb_tx_oe,
  output logic [1:0]        sb_mode,
  output logic              sb_pattern,
  output logic              cal_start,
  output logic              train_start,
  output logic              centre,
  output logic              abort,
  output logic              align_clear,
  output logic              align_search,
  output logic              check_arm,
  output logic              count_enable,
  output logic              count_clear,
  output logic              prbs_ready,
  output logic              deskew,
  output logic              done,
  output logic              error,
  output logic [3:0]        cause,
  output logic [3:0]        state,
  output logic [LANES-1:0]  lane_error,
  output logic [31:0]       wake_clocks
);

  localparam logic [15:0] RX_RESET_COUNT = 16'(RX_RESET_CLOCKS);
  localparam logic [5:0] VALID_COUNT = 6'(PARTNER_VALID_CLOCKS);
  localparam logic [2:0] STOP_COUNT = 3'(STOP_CLOCKS);

  typedef enum logic [1:0] {CHECK_START, CHECK_COUNT, CHECK_USER} check_step_t;

  logic [15:0] count;
  logic [16:0] check_count;
  check_step_t check_step;
  logic [LANES-1:0] running;
  logic [15:0] count_next;
  logic [15:0] power_last;
  logic waiting;
  logic [5:0] valid_count;
  logic [2:0] idle [LANES];
  logic [LANES-1:0] stopped;
  logic lost, partner_back;
  logic slip_armed;
  logic [LANES-1:0] slipped;

  assign count_next = count == 16'hFFFF ? count : count + 16'd1;

  // Register the last count of power-up
  // The subtraction ahead of the compare made this path miss the slow corner in the asap7 flow.
  // A write to POWER_CLOCKS therefore takes effect a clock later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) power_last <= POWER_CLOCKS_DEFAULT - 16'd1;
    else power_last <= power_clocks - 16'd1;
  end

  // Count the clocks since each lane's write pointer last moved
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int l = 0; l < LANES; l++) idle[l] <= '0;
    end else begin
      for (int l = 0; l < LANES; l++)
        if (lane_ticked[l]) idle[l] <= '0;
        else if (idle[l] != STOP_COUNT) idle[l] <= idle[l] + 3'd1;
    end
  end

  // Watch every lane that has run since power-up released it, in every state but error
  always_comb begin
    for (int l = 0; l < LANES; l++)
      stopped[l] = running[l] && idle[l] == STOP_COUNT && state != STATE_ERROR;
  end

  // Lose the partner in every state but the wait for it and the error it timed out in
  assign lost = !partner_valid && state != STATE_RESET && !(state == STATE_POWER && waiting)
                && !(state == STATE_ERROR && cause == CAUSE_PARTNER_TIMEOUT);
  assign partner_back = partner_valid && state == STATE_ERROR && cause == CAUSE_PARTNER_TIMEOUT;

  // Watch the retime distances from the last centring on
  // Training's phase sweep moves the distances before it, so a wake-up that trains arms the
  // watch only at the centring after training. A distance counts only on a clock on which the
  // lane's pointer moved, so that a lane whose clock stops is reported as stopped.
  assign slipped = slip_armed && state != STATE_ERROR ? lane_slipped & lane_ticked : '0;

  // Drop calibration and training whenever the wake-up starts again
  assign abort = restart || lost || |stopped || partner_back;

  // Count the clocks since the sideband began to command the selected PRBS
  // The PRBS reaches the checkers a sideband latency and a lane pipeline after the command, the
  // span that the sideband settle count covers, and the checkers see other data until then.
  logic [7:0] prbs_clocks;
  logic prbs_arrived;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) prbs_clocks <= '0;
    else if (sb_mode != MODE_PRBS || sb_pattern != pattern) prbs_clocks <= '0;
    else if (prbs_clocks != 8'hFF) prbs_clocks <= prbs_clocks + 8'd1;
  end

  assign prbs_arrived = sb_mode == MODE_PRBS && sb_pattern == pattern && prbs_clocks >= settle_sideband;

  // Step through the wake-up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_RESET;
      count <= '0;
      waiting <= 1'b1;
      valid_count <= '0;
      check_count <= '0;
      check_step <= CHECK_START;
      running <= '0;
      slip_armed <= 1'b0;
      cause <= CAUSE_NONE;
      lane_error <= '0;
      wake_clocks <= '0;
      sb_tx_oe <= 1'b0;
      sb_mode <= MODE_PRBS;
      sb_pattern <= PATTERN_PRBS7;
      rx_rst <= 1'b1;
      term_en <= 1'b0;
      cal <= 1'b0;
      cal_start <= 1'b0;
      train_start <= 1'b0;
      centre <= 1'b0;
      align_clear <= 1'b0;
      align_search <= 1'b0;
      check_arm <= 1'b0;
      count_enable <= 1'b0;
      count_clear <= 1'b0;
      deskew <= 1'b0;
    end else begin
      count <= count_next;
      cal_start <= 1'b0;
      train_start <= 1'b0;
      centre <= 1'b0;
      align_clear <= 1'b0;
      count_clear <= 1'b0;
      deskew <= 1'b0;
      if (state != STATE_DONE && state != STATE_ERROR && wake_clocks != '1)
        wake_clocks <= wake_clocks + 32'd1;
      if (!partner_valid) valid_count <= '0;
      else if (valid_count != VALID_COUNT) valid_count <= valid_count + 6'd1;

      if (abort || state == STATE_RESET) begin
        // Turn the far driver off and drop the last lock and deskew
        state <= STATE_POWER;
        count <= '0;
        waiting <= 1'b1;
        valid_count <= '0;
        running <= '0;
        slip_armed <= 1'b0;
        wake_clocks <= '0;
        sb_tx_oe <= 1'b0;
        sb_mode <= MODE_PRBS;
        sb_pattern <= PATTERN_PRBS7;
        rx_rst <= 1'b1;
        term_en <= 1'b0;
        cal <= 1'b0;
        align_clear <= 1'b1;
        align_search <= 1'b0;
        check_arm <= 1'b0;
        count_enable <= 1'b0;

        // Name what ended the last wake-up until the partner is back
        if (lost) begin
          cause <= CAUSE_PARTNER_LOST;
          lane_error <= '0;
        end else if (|stopped) begin
          cause <= CAUSE_LANE_STOPPED;
          lane_error <= stopped;
        end else begin
          cause <= CAUSE_NONE;
          lane_error <= '0;
        end
      end else if (|slipped) begin
        // End the link on a slip, which delivers a word twice or drops one
        state <= STATE_ERROR;
        cause <= CAUSE_RETIME_SLIP;
        lane_error <= slipped;
        align_search <= 1'b0;
        check_arm <= 1'b0;
        count_enable <= 1'b0;
      end else begin
        if (centre && (state == STATE_ALIGN || skip_train)) slip_armed <= 1'b1;

        case (state)

          // Wait for the partner, then reset the dividers while its clock runs
          STATE_POWER: begin
            if (waiting) begin
              if (valid_count == VALID_COUNT) begin
                waiting <= 1'b0;
                count <= '0;
                cause <= CAUSE_NONE;
                lane_error <= '0;
              end else if (count >= timeout_partner) begin
                count <= '0;
                state <= STATE_ERROR;
                cause <= CAUSE_PARTNER_TIMEOUT;
                lane_error <= '0;
              end
            end else begin
              if (count == RX_RESET_COUNT) begin
                rx_rst <= 1'b0;
                term_en <= 1'b1;
              end
              if (!rx_rst) running <= running | lane_ticked;
            end
            if (!waiting && count >= power_last && count > RX_RESET_COUNT) begin
              count <= '0;
              if (&running) begin
                centre <= 1'b1;
                if (skip_cal) begin
                  state <= STATE_DRIVER;
                end else begin
                  state <= STATE_CAL;
                  cal <= 1'b1;
                  cal_start <= 1'b1;
                end
              end else begin
                state <= STATE_ERROR;
                cause <= CAUSE_DIVIDER;
                lane_error <= ~running;
              end
            end
          end

          // Trim the comparators with the pair shorted
          STATE_CAL: begin
            if (count > 16'd1 && cal_done) begin
              count <= '0;
              cal <= 1'b0;
              if (|cal_range_error) begin
                state <= STATE_ERROR;
                cause <= CAUSE_CAL_RANGE;
                lane_error <= cal_range_error;
              end else begin
                state <= STATE_DRIVER;
              end
            end else if (count >= timeout_cal) begin
              count <= '0;
              cal <= 1'b0;
              state <= STATE_ERROR;
              cause <= CAUSE_CAL_TIMEOUT;
              lane_error <= '1;
            end
          end

          // Turn the far driver on and wait for the sideband
          STATE_DRIVER: begin
            sb_tx_oe <= 1'b1;
            sb_mode <= MODE_PRBS;
            sb_pattern <= PATTERN_PRBS7;
            if (count >= {8'd0, settle_sideband}) begin
              count <= '0;
              if (skip_train) begin
                state <= STATE_ALIGN;
                align_clear <= 1'b1;
              end else begin
                state <= STATE_TRAIN;
                train_start <= 1'b1;
              end
            end
          end

          // Train the codes, then centre the read pointers again
          STATE_TRAIN: begin
            if (count > 16'd1 && train_done) begin
              count <= '0;
              if (&trained) begin
                state <= STATE_ALIGN;
                centre <= 1'b1;
                align_clear <= 1'b1;
              end else begin
                state <= STATE_ERROR;
                cause <= CAUSE_TRAIN_NO_EYE;
                lane_error <= ~trained;
              end
            end else if (count >= timeout_train) begin
              count <= '0;
              state <= STATE_ERROR;
              cause <= CAUSE_TRAIN_TIMEOUT;
              lane_error <= ~trained;
            end
          end

          // Repeat the marker and lock every lane to it
          STATE_ALIGN: begin
            sb_mode <= MODE_MARKER;
            sb_pattern <= pattern;
            align_search <= count >= {8'd0, settle_sideband};
            if (&locked && align_search) begin
              count <= '0;
              state <= STATE_CHECK;
              check_step <= CHECK_START;
              align_search <= 1'b0;
            end else if (count >= timeout_align) begin
              count <= '0;
              state <= STATE_ERROR;
              cause <= CAUSE_ALIGN_TIMEOUT;
              lane_error <= ~locked;
              align_search <= 1'b0;
            end
          end

          // Check the PRBS on the aligned words
          STATE_CHECK: begin
            sb_mode <= MODE_PRBS;
            check_arm <= 1'b1;
            case (check_step)
              // Wait for every lane's first PRBS word
              CHECK_START: begin
                if (check_arm && &started) begin
                  if (|order_error) begin
                    state <= STATE_ERROR;
                    cause <= CAUSE_CHECK_ORDER;
                    lane_error <= order_error;
                    check_arm <= 1'b0;
                  end else begin
                    check_step <= CHECK_COUNT;
                    check_count <= '0;
                    count_clear <= 1'b1;
                  end
                end else if (count >= timeout_check) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_CHECK_TIMEOUT;
                  lane_error <= ~started;
                  check_arm <= 1'b0;
                end
              end
              // Count the checked words and look for errors
              // The decision waits 6 clocks after the last counted word, which covers the
              // checker's pipeline and the registered error flags.
              CHECK_COUNT: begin
                count_enable <= check_count < {1'b0, check_words};
                check_count <= check_count + 17'd1;
                if (check_count == {1'b0, check_words} + 17'd6) begin
                  count <= '0;
                  if (|errors_seen) begin
                    state <= STATE_ERROR;
                    cause <= CAUSE_CHECK_ERRORS;
                    lane_error <= errors_seen;
                    check_arm <= 1'b0;
                  end else begin
                    check_step <= CHECK_USER;
                    deskew <= 1'b1;
                  end
                end
              end
              // Command user data and wait for it to arrive
              default: begin
                sb_mode <= prbs_hold ? MODE_PRBS : MODE_USER;
                if (count >= {8'd0, settle_sideband}) begin
                  state <= STATE_DONE;
                  check_arm <= 1'b0;
                  count_enable <= prbs_hold && prbs_arrived;
                end
              end
            endcase
          end

          // Carry user words, or keep checking the PRBS
          STATE_DONE: begin
            sb_mode <= prbs_hold ? MODE_PRBS : MODE_USER;
            sb_pattern <= pattern;
            count_enable <= prbs_hold && prbs_arrived;
          end

          default: ;
        endcase
      end
    end
  end

  assign done = state == STATE_DONE;
  assign error = state == STATE_ERROR;
  assign prbs_ready = done && prbs_hold && prbs_arrived;

endmodule
