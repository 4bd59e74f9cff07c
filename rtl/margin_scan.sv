// Comparator margin scan

module margin_scan
  import farpel_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic [2:0]          lane,
  input  logic                side,
  input  logic [5:0]          row,
  input  logic                ready,
  input  logic [7:0]          settle_phase,
  input  logic                phase_ready,
  input  logic [LANES-1:0]    word_error,
  input  logic [LANES*6-1:0]  base_phase,
  input  logic [LANES*6-1:0]  base_trim_even,
  input  logic [LANES*6-1:0]  base_trim_odd,
  output logic                drive,
  output logic [2:0]          scan_lane,
  output logic                scan_side,
  output logic [5:0]          scan_phase,
  output logic [5:0]          scan_trim,
  output logic                busy,
  output logic                done,
  output logic                refused,
  output logic                empty,
  output logic [5:0]          run_first,
  output logic [5:0]          run_last,
  output logic [5:0]          start_phase,
  output logic [5:0]          start_trim,
  output logic [1:0]          row_kind,
  output logic [5:0]          row_lowest,
  output logic [5:0]          row_highest,
  output logic [63:0]         row_bitmap
);

  typedef enum logic [3:0] {
    IDLE, SETTLE, WATCH, DECIDE, FLANK, ROW, LOW_NEXT, HIGH_NEXT, ROW_END, RELEASE
  } step_t;

  typedef enum logic [1:0] {WIDTH_DOWN, WIDTH_UP, BAND_LOW, BAND_HIGH} stage_t;

  step_t step;
  stage_t stage;
  logic upper;
  logic first;
  logic failed;
  logic [7:0] count;
  logic [3:0] watch_count;
  logic [3:0] rows;
  logic [5:0] band_row;
  logic [5:0] search_low, search_high;
  logic [5:0] lowest, highest;

  // Row memory, the kinds as two bit planes so that a start clears them at once
  logic [63:0] kind_high, kind_low;
  logic [5:0] ends_low [64];
  logic [5:0] ends_high [64];
  logic ends_write;

  // Take a scan only while the link is up and the partner's PRBS has reached the checkers
  // Any other start is refused and leaves the running or last scan as it is.
  logic known_lane, accepted;
  assign known_lane = int'(lane) < LANES;
  assign accepted = start && !busy && ready && known_lane;

  // Widen the error flags to the lane field
  logic [MAX_LANES-1:0] errors;
  assign errors = MAX_LANES'(word_error);

  // Codes in use on the comparator asked for
  logic [5:0] asked_phase, asked_trim;
  assign asked_phase = known_lane ? base_phase[6 * lane +: 6] : PHASE_DEFAULT;
  assign asked_trim = !known_lane ? TRIM_DEFAULT
                    : side ? base_trim_odd[6 * lane +: 6] : base_trim_even[6 * lane +: 6];

  // Split the search ranges
  logic [6:0] range_sum;
  logic [5:0] mid_low, mid_high;
  assign range_sum = {1'b0, search_low} + {1'b0, search_high};
  assign mid_low = range_sum[6:1];
  assign mid_high = 6'((range_sum + 7'd1) >> 1);

  // Store the ends when the upper search of a row has closed
  assign ends_write = step == HIGH_NEXT && search_low >= search_high;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      stage <= WIDTH_DOWN;
      upper <= 1'b0;
      first <= 1'b0;
      failed <= 1'b0;
      count <= '0;
      watch_count <= '0;
      rows <= '0;
      band_row <= '0;
      search_low <= '0;
      search_high <= '0;
      lowest <= '0;
      highest <= '0;
      drive <= 1'b0;
      scan_lane <= '0;
      scan_side <= 1'b0;
      scan_phase <= PHASE_DEFAULT;
      scan_trim <= TRIM_DEFAULT;
      busy <= 1'b0;
      done <= 1'b0;
      refused <= 1'b0;
      empty <= 1'b0;
      run_first <= '0;
      run_last <= '0;
      start_phase <= '0;
      start_trim <= '0;
      kind_high <= '0;
      kind_low <= '0;
    end else begin
      case (step)

        // Take the lane's codes as they stand and start at the trained phase
        IDLE: begin
          if (accepted) begin
            done <= 1'b0;
            refused <= 1'b0;
            empty <= 1'b0;
            kind_high <= '0;
            kind_low <= '0;
            scan_lane <= lane;
            scan_side <= side;
            start_phase <= asked_phase;
            start_trim <= asked_trim;
            scan_phase <= asked_phase;
            scan_trim <= asked_trim;
            run_first <= asked_phase;
            run_last <= asked_phase;
            step <= SETTLE;
            stage <= WIDTH_DOWN;
            first <= 1'b1;
            drive <= 1'b1;
            busy <= 1'b1;
          end
        end

        // Settle once the phase has arrived
        // phase_ready lags a new target by a clock, so the first clock of a point never counts.
        SETTLE: begin
          first <= 1'b0;
          if (first || !phase_ready) begin
            count <= settle_phase;
          end else if (count == 0) begin
            step <= WATCH;
            watch_count <= 4'(SCAN_WATCH_WORDS - 1);
            failed <= 1'b0;
          end else begin
            count <= count - 8'd1;
          end
        end

        // Look for any error over the point's words
        WATCH: begin
          failed <= failed | errors[scan_lane];
          if (watch_count != 0) watch_count <= watch_count - 4'd1;
          else step <= DECIDE;
        end

        // Act on the point
        DECIDE: begin
          case (stage)

            // Walk down from the start phase at the start trim
            WIDTH_DOWN: begin
              kind_high[scan_phase] <= !failed;
              kind_low[scan_phase] <= failed;
              if (!failed) begin
                run_first <= scan_phase;
                if (scan_phase == 0) begin
                  step <= FLANK;
                  stage <= WIDTH_UP;
                end else begin
                  step <= SETTLE;
                  first <= 1'b1;
                  scan_phase <= scan_phase - 6'd1;
                end
              end else if (scan_phase == start_phase) begin
                empty <= 1'b1;
                step <= RELEASE;
                first <= 1'b1;
                drive <= 1'b0;
              end else begin
                step <= FLANK;
                stage <= WIDTH_UP;
              end
            end

            // Walk up from the phase above the start
            WIDTH_UP: begin
              kind_high[scan_phase] <= !failed;
              kind_low[scan_phase] <= failed;
              if (!failed) run_last <= scan_phase;
              if (!failed && scan_phase != 6'd63) begin
                step <= SETTLE;
                first <= 1'b1;
                scan_phase <= scan_phase + 6'd1;
              end else begin
                step <= FLANK;
                stage <= BAND_LOW;
                upper <= 1'b0;
                rows <= '0;
              end
            end

            // Narrow the lowest passing code
            BAND_LOW: begin
              if (failed) search_low <= scan_trim + 6'd1;
              else search_high <= scan_trim;
              step <= LOW_NEXT;
            end

            // Narrow the highest passing code
            default: begin
              if (failed) search_high <= scan_trim - 6'd1;
              else search_low <= scan_trim;
              step <= HIGH_NEXT;
            end
          endcase
        end

        // Go up from the start phase, or start a flank of band searches
        FLANK: begin
          if (stage == WIDTH_UP) begin
            if (start_phase == 6'd63) begin
              stage <= BAND_LOW;
              upper <= 1'b0;
              rows <= '0;
            end else begin
              step <= SETTLE;
              first <= 1'b1;
              scan_phase <= start_phase + 6'd1;
            end
          end else begin
            step <= ROW;
            band_row <= upper ? run_last : run_first;
          end
        end

        // Search the next row, unless the lower flank has reached it
        ROW: begin
          if (upper && {kind_high[band_row], kind_low[band_row]} == SCAN_KIND_BAND) begin
            step <= RELEASE;
            first <= 1'b1;
            drive <= 1'b0;
          end else begin
            step <= LOW_NEXT;
            stage <= BAND_LOW;
            scan_phase <= band_row;
            search_low <= '0;
            search_high <= start_trim;
          end
        end

        // Try the middle of the lower range, or go on to the upper one
        LOW_NEXT: begin
          if (search_low < search_high) begin
            step <= SETTLE;
            first <= 1'b1;
            scan_trim <= mid_low;
          end else begin
            step <= HIGH_NEXT;
            stage <= BAND_HIGH;
            lowest <= search_low;
            search_low <= start_trim;
            search_high <= 6'd63;
          end
        end

        // Try the middle of the upper range, or store the row
        HIGH_NEXT: begin
          if (search_low < search_high) begin
            step <= SETTLE;
            first <= 1'b1;
            scan_trim <= mid_high;
          end else begin
            step <= ROW_END;
            highest <= search_low;
            scan_trim <= start_trim;
            kind_high[band_row] <= 1'b1;
            kind_low[band_row] <= 1'b1;
          end
        end

        // Step to the next row or end the flank
        // A flank ends at the start phase, after SCAN_FLANK_ROWS rows or at a row clipped at both
        // ends, because the rows further in are clipped too.
        ROW_END: begin
          rows <= rows + 4'd1;
          if ((lowest == 6'd0 && highest == 6'd63) || band_row == start_phase
              || rows == 4'(SCAN_FLANK_ROWS - 1)) begin
            if (upper) begin
              step <= RELEASE;
              first <= 1'b1;
              drive <= 1'b0;
            end else begin
              step <= FLANK;
              upper <= 1'b1;
              rows <= '0;
            end
          end else begin
            step <= ROW;
            band_row <= upper ? band_row - 6'd1 : band_row + 6'd1;
          end
        end

        // Hand the codes back and let the errors of the return pass before the counts run
        RELEASE: begin
          first <= 1'b0;
          if (first || !phase_ready) begin
            count <= settle_phase;
          end else if (count == 0) begin
            step <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            count <= count - 8'd1;
          end
        end

        default: step <= IDLE;
      endcase

      // Refuse any other start, and drop the scan once the link leaves done or the PRBS stops
      if (start && !accepted) refused <= 1'b1;
      if (busy && !ready) begin
        step <= IDLE;
        drive <= 1'b0;
        busy <= 1'b0;
        refused <= 1'b1;
      end
    end
  end

  // Store the ends of a searched row
  always_ff @(posedge clk) begin
    if (ends_write) begin
      ends_low[band_row] <= lowest;
      ends_high[band_row] <= search_low;
    end
  end

  // Read the selected row
  assign row_kind = {kind_high[row], kind_low[row]};

  always_comb begin
    row_lowest = '0;
    row_highest = '0;
    row_bitmap = '0;
    if (row_kind == SCAN_KIND_BAND) begin
      row_lowest = ends_low[row];
      row_highest = ends_high[row];
      row_bitmap = ({64{1'b1}} << ends_low[row]) & ({64{1'b1}} >> (6'd63 - ends_high[row]));
    end else if (row_kind == SCAN_KIND_PASSED) begin
      row_lowest = start_trim;
      row_highest = start_trim;
      row_bitmap = 64'd1 << start_trim;
    end
  end

endmodule
