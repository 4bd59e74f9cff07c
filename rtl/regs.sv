// APB register block

module regs
  import farpel_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 psel,
  input  logic                 penable,
  input  logic                 pwrite,
  input  logic [7:0]           paddr,
  input  logic [31:0]          pwdata,
  output logic [31:0]          prdata,
  output logic                 pready,
  output logic                 pslverr,

  output logic                 restart,
  output logic                 clear,
  output logic                 pattern,
  output logic                 prbs_hold,
  output logic                 skip_cal,
  output logic                 skip_train,
  output logic [15:0]          power_clocks,
  output logic [15:0]          timeout_partner,
  output logic [15:0]          timeout_cal,
  output logic [15:0]          timeout_train,
  output logic [15:0]          timeout_align,
  output logic [15:0]          timeout_check,
  output logic [15:0]          check_words,
  output logic [7:0]           settle_phase,
  output logic [7:0]           settle_trim,
  output logic [7:0]           settle_sideband,
  output logic [LANES-1:0]     override_phase,
  output logic [LANES-1:0]     override_trim_even,
  output logic [LANES-1:0]     override_trim_odd,
  output logic [LANES-1:0]     override_pw,
  output logic [LANES*6-1:0]   set_phase,
  output logic [LANES*6-1:0]   set_trim_even,
  output logic [LANES*6-1:0]   set_trim_odd,
  output logic [LANES*5-1:0]   set_pw,
  output logic                 scan_start,
  output logic [2:0]           scan_lane,
  output logic                 scan_side,
  output logic [5:0]           scan_row,

  input  logic                 done,
  input  logic                 error,
  input  logic [3:0]           cause,
  input  logic [3:0]           state,
  input  logic [LANES-1:0]     trained,
  input  logic [LANES-1:0]     lane_error,
  input  logic [31:0]          wake_clocks,
  input  logic [31:0]          bits,
  input  logic [LANES*4-1:0]   offsets,
  input  logic [LANES*6-1:0]   phase_code,
  input  logic [LANES*6-1:0]   trim_even,
  input  logic [LANES*6-1:0]   trim_odd,
  input  logic [LANES*5-1:0]   pw_code,
  input  logic [LANES*32-1:0]  errors,
  input  logic                 scan_ready,
  input  logic                 scan_busy,
  input  logic                 scan_done,
  input  logic                 scan_refused,
  input  logic                 scan_empty,
  input  logic [2:0]           scanned_lane,
  input  logic                 scanned_side,
  input  logic [5:0]           scan_run_first,
  input  logic [5:0]           scan_run_last,
  input  logic [5:0]           scan_phase,
  input  logic [5:0]           scan_trim,
  input  logic [1:0]           scan_kind,
  input  logic [5:0]           scan_lowest,
  input  logic [5:0]           scan_highest,
  input  logic [63:0]          scan_bitmap
);

  logic write_access;
  logic read_setup;
  logic [31:0] read_value;
  logic mapped;
  logic [2:0] lane;
  logic cal_error, slip_error;

  assign write_access = psel && penable && pwrite;
  assign read_setup = psel && !penable;
  assign lane = paddr[4:2];
  assign pready = 1'b1;

  // Flag a calibration that ended in error, by its range test or its time-out
  assign cal_error = error && (cause == CAUSE_CAL_RANGE || cause == CAUSE_CAL_TIMEOUT);
  assign slip_error = error && cause == CAUSE_RETIME_SLIP;

  // Decode reads
  always @(*) begin
    read_value = '0;
    mapped = 1'b1;
    case (paddr)
      REG_CTRL: read_value = {26'd0, skip_train, skip_cal, prbs_hold, pattern, 2'b00};
      REG_STATUS: read_value = {8'(lane_error), 8'(trained), 4'd0, state, cause, slip_error, cal_error,
                                error, done};
      REG_WAKE_CLOCKS: read_value = wake_clocks;
      REG_POWER_CLOCKS: read_value = {16'd0, power_clocks};
      REG_TIMEOUT_CAL: read_value = {16'd0, timeout_cal};
      REG_TIMEOUT_TRAIN: read_value = {16'd0, timeout_train};
      REG_TIMEOUT_ALIGN: read_value = {16'd0, timeout_align};
      REG_TIMEOUT_CHECK: read_value = {16'd0, timeout_check};
      REG_CHECK_WORDS: read_value = {16'd0, check_words};
      REG_SETTLE: read_value = {8'd0, settle_sideband, settle_trim, settle_phase};
      REG_OVERRIDE: read_value = {8'(override_pw), 8'(override_trim_odd), 8'(override_trim_even),
                                  8'(override_phase)};
      REG_BITS: read_value = bits;
      REG_ALIGN: read_value = 32'(offsets);
      REG_TIMEOUT_PARTNER: read_value = {16'd0, timeout_partner};
      REG_SCAN: read_value = {10'd0, scan_phase, 2'd0, scan_row, 3'd0, scanned_side, scanned_lane, 1'b0};
      // A start on its way to the scan reads as busy, so a poll just after the write can't
      // take the last scan's flags for its own.
      REG_SCAN_STATUS: read_value = {2'd0, scan_trim, 2'd0, scan_run_last, 2'd0, scan_run_first, 3'd0,
                                     scan_ready, scan_empty, scan_refused, scan_done,
                                     scan_busy || scan_start};
      REG_SCAN_LOW: read_value = scan_bitmap[31:0];
      REG_SCAN_HIGH: read_value = scan_bitmap[63:32];
      REG_SCAN_BAND: read_value = {14'd0, scan_kind, 2'd0, scan_highest, 2'd0, scan_lowest};
      default: begin
        mapped = 1'b0;
        if (paddr[1:0] == 2'b00 && int'(lane) < LANES) begin
          case (paddr[7:5])
            REG_CODE_SET[7:5]: begin
              mapped = 1'b1;
              read_value = {3'd0, set_pw[5 * lane +: 5], 2'd0, set_trim_odd[6 * lane +: 6],
                            2'd0, set_trim_even[6 * lane +: 6], 2'd0, set_phase[6 * lane +: 6]};
            end
            REG_CODE[7:5]: begin
              mapped = 1'b1;
              read_value = {3'd0, pw_code[5 * lane +: 5], 2'd0, trim_odd[6 * lane +: 6],
                            2'd0, trim_even[6 * lane +: 6], 2'd0, phase_code[6 * lane +: 6]};
            end
            REG_ERRORS[7:5]: begin
              mapped = 1'b1;
              read_value = errors[32 * lane +: 32];
            end
            default: ;
          endcase
        end
      end
    endcase
  end

  // Capture read data in the setup phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prdata <= '0;
      pslverr <= 1'b0;
    end else if (read_setup) begin
      prdata <= pwrite ? '0 : read_value;
      pslverr <= !mapped;
    end
  end

  // Write registers in the access phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0;
      clear <= 1'b0;
      pattern <= PATTERN_PRBS7;
      prbs_hold <= 1'b0;
      skip_cal <= 1'b0;
      skip_train <= 1'b0;
      power_clocks <= POWER_CLOCKS_DEFAULT;
      timeout_partner <= TIMEOUT_PARTNER_DEFAULT;
      timeout_cal <= TIMEOUT_CAL_DEFAULT;
      timeout_train <= TIMEOUT_TRAIN_DEFAULT;
      timeout_align <= TIMEOUT_ALIGN_DEFAULT;
      timeout_check <= TIMEOUT_CHECK_DEFAULT;
      check_words <= CHECK_WORDS_DEFAULT;
      settle_phase <= SETTLE_PHASE_DEFAULT;
      settle_trim <= SETTLE_TRIM_DEFAULT;
      settle_sideband <= SETTLE_SIDEBAND_DEFAULT;
      override_phase <= '0;
      override_trim_even <= '0;
      override_trim_odd <= '0;
      override_pw <= '0;
      set_phase <= {LANES{PHASE_DEFAULT}};
      set_trim_even <= {LANES{TRIM_DEFAULT}};
      set_trim_odd <= {LANES{TRIM_DEFAULT}};
      set_pw <= {LANES{PW_DEFAULT}};
      scan_start <= 1'b0;
      scan_lane <= '0;
      scan_side <= 1'b0;
      scan_row <= '0;
    end else begin
      restart <= 1'b0;
      clear <= 1'b0;
      scan_start <= 1'b0;
      if (write_access) begin
        case (paddr)
          REG_CTRL: begin
            restart <= pwdata[0];
            clear <= pwdata[1];
            pattern <= pwdata[2];
            prbs_hold <= pwdata[3];
            skip_cal <= pwdata[4];
            skip_train <= pwdata[5];
          end
          REG_POWER_CLOCKS: power_clocks <= pwdata[15:0];
          REG_TIMEOUT_PARTNER: timeout_partner <= pwdata[15:0];
          REG_TIMEOUT_CAL: timeout_cal <= pwdata[15:0];
          REG_TIMEOUT_TRAIN: timeout_train <= pwdata[15:0];
          REG_TIMEOUT_ALIGN: timeout_align <= pwdata[15:0];
          REG_TIMEOUT_CHECK: timeout_check <= pwdata[15:0];
          REG_CHECK_WORDS: check_words <= pwdata[15:0];
          REG_SETTLE: {settle_sideband, settle_trim, settle_phase} <= pwdata[23:0];
          REG_OVERRIDE: begin
            override_phase <= pwdata[LANES-1:0];
            override_trim_even <= pwdata[8 +: LANES];
            override_trim_odd <= pwdata[16 +: LANES];
            override_pw <= pwdata[24 +: LANES];
          end
          // Keep the lane and comparator of a start only, so that a row select leaves them
          REG_SCAN: begin
            scan_start <= pwdata[0];
            if (pwdata[0]) {scan_side, scan_lane} <= pwdata[4:1];
            scan_row <= pwdata[13:8];
          end
          default: begin
            if (paddr[7:5] == REG_CODE_SET[7:5] && paddr[1:0] == 2'b00 && int'(lane) < LANES) begin
              set_phase[6 * lane +: 6] <= pwdata[5:0];
              set_trim_even[6 * lane +: 6] <= pwdata[13:8];
              set_trim_odd[6 * lane +: 6] <= pwdata[21:16];
              set_pw[5 * lane +: 5] <= pwdata[28:24];
            end
          end
        endcase
      end
    end
  end

endmodule
