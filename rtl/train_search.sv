// Pulse-width and phase training

module train_search
  import farpel_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic                abort,
  input  logic                stop,
  input  logic [7:0]          settle_phase,
  input  logic [7:0]          settle_sideband,
  input  logic                phase_ready,
  input  logic [LANES-1:0]    word_error,
  output logic [LANES*6-1:0]  phase_target,
  output logic [LANES*5-1:0]  pw_code,
  output logic                done,
  output logic [LANES-1:0]    trained
);

  localparam int CODES = 8;
  localparam int POINTS = 16;
  localparam int EVAL_WORDS = 16;
  localparam int SLOTS = 5;
  localparam int FINE_POINTS = 6;

  typedef enum logic [3:0] {
    IDLE, COARSE_CODE, WAIT, EVAL, COARSE_RECORD, COARSE_KEEP, RANK, LIST,
    FINE_LOAD, FINE_CODE, FINE_RECORD, SCORE, FINAL, FINAL_WAIT
  } step_t;

  step_t step;
  logic fine;
  logic [7:0] count;
  logic [4:0] eval_count;
  logic [2:0] code_index;
  logic [3:0] point;
  logic [2:0] slot;
  logic [2:0] fine_step;
  logic list_pass;
  logic [LANES-1:0] failed;
  logic keep_now;
  logic moved;

  // Coarse runs
  logic [LANES-1:0] in_run, ended, slipped, best_valid;
  logic [3:0] run_low [LANES], run_high [LANES];
  logic [3:0] ended_low [LANES], ended_high [LANES];
  logic [3:0] best_low [LANES], best_high [LANES];
  logic [5:0] best_key [LANES];
  logic [5:0] code_key [LANES][CODES];
  logic [3:0] code_low [LANES][CODES], code_high [LANES][CODES];

  // Ranking and candidates
  logic [5:0] lane_key [LANES];
  logic [2:0] candidate [LANES][SLOTS];
  logic [2:0] candidates [LANES];

  // Fine pass
  logic [2:0] slot_code [LANES];
  logic [3:0] slot_low [LANES], slot_high [LANES];
  logic [FINE_POINTS-1:0] fine_pass [LANES];
  logic [LANES-1:0] won;
  logic [2:0] win_code [LANES];
  logic [6:0] win_left [LANES], win_right [LANES];

  logic [5:0] target [LANES];
  logic [4:0] code_out [LANES];

  // Rank a run, any interior run ahead of any run at an end of the scan
  function automatic logic [5:0] run_key(input logic [3:0] low, input logic [3:0] high);
    logic [4:0] length;
    length = {1'b0, high} - {1'b0, low} + 5'd1;
    return {low != 4'd0 && high != 4'(POINTS - 1), length};
  endfunction

  // Space the coarse codes 4 apart, from 3 to 31
  function automatic logic [4:0] coarse_code(input logic [2:0] index);
    return {index, 2'b11};
  endfunction

  // Sweep the phase up or down
  function automatic logic [3:0] coarse_point(input logic reverse, input logic [3:0] step_count);
    return reverse ? 4'(POINTS - 1) - step_count : step_count;
  endfunction

  // Place fine point j beyond either end of a coarse run, or at -1 outside the scan
  function automatic logic signed [7:0] fine_phase(input logic [3:0] low, input logic [3:0] high,
                                                   input logic [2:0] j);
    logic signed [7:0] phase;
    if (j < 3'd3) phase = $signed({2'b00, low, 2'b00}) - 8'sd1 - $signed({5'd0, j});
    else phase = $signed({2'b00, high, 2'b00}) + $signed({5'd0, j}) - 8'sd2;
    return phase > 8'sd63 ? -8'sd1 : phase;
  endfunction

  // Count the open fine phases next to the run
  function automatic logic [1:0] extension(input logic [2:0] passes);
    return passes[0] ? (passes[1] ? (passes[2] ? 2'd3 : 2'd2) : 2'd1) : 2'd0;
  endfunction

  // Extend the current run by this point, or end it
  // A phase step across a UI boundary slips the received stream by one bit, which the checker
  // shows as errors while the phase moves. Such a step between two open points ends the run,
  // because a closed band narrower than the coarse step lies between them.
  logic [3:0] here;
  logic [3:0] next_low [LANES], next_high [LANES], end_low [LANES], end_high [LANES];
  logic [LANES-1:0] next_running, end_now;

  assign here = coarse_point(code_index[0], point);

  always @(*) begin
    for (int l = 0; l < LANES; l++) begin
      next_low[l] = run_low[l];
      next_high[l] = run_high[l];
      next_running[l] = in_run[l];
      end_now[l] = 1'b0;
      end_low[l] = run_low[l];
      end_high[l] = run_high[l];
      if (failed[l]) begin
        end_now[l] = in_run[l];
        next_running[l] = 1'b0;
      end else if (in_run[l] && slipped[l]) begin
        end_now[l] = 1'b1;
        next_low[l] = here;
        next_high[l] = here;
      end else begin
        if (!in_run[l]) begin
          next_low[l] = here;
          next_high[l] = here;
        end else if (code_index[0]) begin
          next_low[l] = here;
        end else begin
          next_high[l] = here;
        end
        next_running[l] = 1'b1;
        if (point == 4'(POINTS - 1)) begin
          end_now[l] = 1'b1;
          end_low[l] = next_low[l];
          end_high[l] = next_high[l];
        end
      end
    end
  end

  // Keep an ended run that beats the best one of this code
  logic [LANES-1:0] keep_valid;
  logic [3:0] keep_low [LANES], keep_high [LANES];
  logic [5:0] keep_key [LANES], indexed_key [LANES], wanted_key [LANES];

  always @(*) begin
    for (int l = 0; l < LANES; l++) begin
      logic [5:0] key;
      key = run_key(ended_low[l], ended_high[l]);
      if (ended[l] && key > best_key[l]) begin
        keep_valid[l] = 1'b1;
        keep_low[l] = ended_low[l];
        keep_high[l] = ended_high[l];
        keep_key[l] = key;
      end else begin
        keep_valid[l] = best_valid[l];
        keep_low[l] = best_low[l];
        keep_high[l] = best_high[l];
        keep_key[l] = best_key[l];
      end
      indexed_key[l] = code_key[l][code_index];
      wanted_key[l] = list_pass ? lane_key[l] - 6'd1 : lane_key[l];
    end
  end

  // Place each lane's fine points and score its run
  logic [2:0] fine_j, next_j;
  logic [LANES-1:0] slot_active, fine_valid, next_valid, score_better;
  logic signed [7:0] fine_target [LANES], next_target [LANES];
  logic [6:0] score_left [LANES], score_right [LANES];

  assign fine_j = slot[0] ? 3'(FINE_POINTS - 1) - fine_step : fine_step;
  assign next_j = slot[0] ? 3'(FINE_POINTS - 2) - fine_step : fine_step + 3'd1;

  always @(*) begin
    for (int l = 0; l < LANES; l++) begin
      logic signed [7:0] here_phase, next_phase;
      logic [6:0] left, right;
      here_phase = fine_phase(slot_low[l], slot_high[l], fine_j);
      next_phase = fine_phase(slot_low[l], slot_high[l], next_j);
      left = {1'b0, slot_low[l], 2'b00} - {5'd0, extension(fine_pass[l][2:0])};
      right = {1'b0, slot_high[l], 2'b00} + {5'd0, extension(fine_pass[l][5:3])};
      slot_active[l] = slot < candidates[l];
      fine_target[l] = here_phase;
      fine_valid[l] = slot < candidates[l] && here_phase >= 8'sd0;
      next_target[l] = next_phase;
      next_valid[l] = slot < candidates[l] && next_phase >= 8'sd0;
      score_left[l] = left;
      score_right[l] = right;
      score_better[l] = slot < candidates[l]
                     && (!won[l]
                         || right - left > win_right[l] - win_left[l]
                         || (right - left == win_right[l] - win_left[l] && slot_code[l] < win_code[l]));
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      fine <= 1'b0;
      count <= '0;
      eval_count <= '0;
      code_index <= '0;
      point <= '0;
      slot <= '0;
      fine_step <= '0;
      list_pass <= 1'b0;
      failed <= '0;
      keep_now <= 1'b0;
      moved <= 1'b0;
      in_run <= '0;
      ended <= '0;
      slipped <= '0;
      best_valid <= '0;
      won <= '0;
      done <= 1'b0;
      for (int l = 0; l < LANES; l++) begin
        run_low[l] <= '0;
        run_high[l] <= '0;
        ended_low[l] <= '0;
        ended_high[l] <= '0;
        best_low[l] <= '0;
        best_high[l] <= '0;
        best_key[l] <= '0;
        lane_key[l] <= '0;
        candidates[l] <= '0;
        slot_code[l] <= '0;
        slot_low[l] <= '0;
        slot_high[l] <= '0;
        fine_pass[l] <= '0;
        win_code[l] <= '0;
        win_left[l] <= '0;
        win_right[l] <= '0;
        target[l] <= PHASE_DEFAULT;
        code_out[l] <= PW_DEFAULT;
        for (int c = 0; c < CODES; c++) begin
          code_key[l][c] <= '0;
          code_low[l][c] <= '0;
          code_high[l][c] <= '0;
        end
        for (int s = 0; s < SLOTS; s++) candidate[l][s] <= '0;
      end
    end else begin
      keep_now <= step == COARSE_RECORD;
      moved <= 1'b0;

      case (step)

        // Start from the lowest coarse code
        IDLE: begin
          if (start) begin
            step <= COARSE_CODE;
            done <= 1'b0;
            fine <= 1'b0;
            code_index <= '0;
            won <= '0;
          end
        end

        // Send the next coarse code and go to the first phase of its sweep
        COARSE_CODE: begin
          step <= WAIT;
          moved <= 1'b1;
          count <= settle_sideband;
          point <= '0;
          in_run <= '0;
          slipped <= '0;
          best_valid <= '0;
          for (int l = 0; l < LANES; l++) begin
            best_key[l] <= '0;
            code_out[l] <= coarse_code(code_index);
            target[l] <= {coarse_point(code_index[0], 4'd0), 2'b00};
          end
        end

        // Settle once every phase has arrived, noting any error on the way
        // phase_ready lags a new target by a clock, so the clock after a move never counts.
        WAIT: begin
          slipped <= slipped | word_error;
          if (moved || !phase_ready) begin
            if (count < settle_phase) count <= settle_phase;
          end else if (count == 0) begin
            step <= EVAL;
            eval_count <= 5'(EVAL_WORDS - 1);
            failed <= '0;
          end else begin
            count <= count - 8'd1;
          end
        end

        // Look for any error over the point's words
        EVAL: begin
          failed <= failed | word_error;
          if (eval_count != 0) eval_count <= eval_count - 5'd1;
          else if (fine) step <= FINE_RECORD;
          else step <= COARSE_RECORD;
        end

        // Track each lane's run, note where one ends and move to the next point
        COARSE_RECORD: begin
          for (int l = 0; l < LANES; l++) begin
            run_low[l] <= next_low[l];
            run_high[l] <= next_high[l];
            in_run[l] <= next_running[l];
            ended[l] <= end_now[l];
            ended_low[l] <= end_low[l];
            ended_high[l] <= end_high[l];
          end
          slipped <= '0;
          if (point == 4'(POINTS - 1)) begin
            step <= COARSE_KEEP;
          end else begin
            step <= WAIT;
            moved <= 1'b1;
            count <= settle_phase;
            point <= point + 4'd1;
            for (int l = 0; l < LANES; l++)
              target[l] <= {coarse_point(code_index[0], point + 4'd1), 2'b00};
          end
        end

        // Store the best run of this code
        COARSE_KEEP: begin
          for (int l = 0; l < LANES; l++) begin
            code_key[l][code_index] <= keep_key[l];
            code_low[l][code_index] <= keep_low[l];
            code_high[l][code_index] <= keep_high[l];
          end
          code_index <= code_index + 3'd1;
          if (code_index == 3'(CODES - 1)) begin
            step <= RANK;
            for (int l = 0; l < LANES; l++) lane_key[l] <= '0;
          end else begin
            step <= COARSE_CODE;
          end
        end

        // Find each lane's best key, ties to the lower code
        RANK: begin
          for (int l = 0; l < LANES; l++)
            if (indexed_key[l] > lane_key[l]) lane_key[l] <= indexed_key[l];
          code_index <= code_index + 3'd1;
          if (code_index == 3'(CODES - 1)) begin
            step <= LIST;
            list_pass <= 1'b0;
            for (int l = 0; l < LANES; l++) candidates[l] <= '0;
          end
        end

        // List the codes within one point of the best, the best ones first
        LIST: begin
          for (int l = 0; l < LANES; l++) begin
            if (lane_key[l][4:0] != 0 && indexed_key[l][4:0] != 0 && indexed_key[l] == wanted_key[l]
                && candidates[l] < 3'(SLOTS)) begin
              candidate[l][candidates[l]] <= code_index;
              candidates[l] <= candidates[l] + 3'd1;
            end
          end
          code_index <= code_index + 3'd1;
          if (code_index == 3'(CODES - 1)) begin
            list_pass <= 1'b1;
            if (list_pass) begin
              step <= FINE_LOAD;
              slot <= '0;
              fine_step <= '0;
              fine <= 1'b1;
            end
          end
        end

        // Look up each lane's code and run for this slot
        FINE_LOAD: begin
          step <= FINE_CODE;
          for (int l = 0; l < LANES; l++) begin
            logic [2:0] code;
            code = candidate[l][slot < 3'(SLOTS) ? slot : 3'd0];
            slot_code[l] <= code;
            slot_low[l] <= code_low[l][code];
            slot_high[l] <= code_high[l][code];
          end
        end

        // Send each lane's candidate code and go to its first fine phase
        // Lanes fill their slots in order, so the pass ends at the first slot that no lane uses.
        FINE_CODE: begin
          if (|slot_active) step <= WAIT;
          else step <= FINAL;
          moved <= 1'b1;
          count <= settle_sideband;
          for (int l = 0; l < LANES; l++) begin
            fine_pass[l] <= '0;
            if (slot_active[l]) code_out[l] <= coarse_code(slot_code[l]);
            if (fine_valid[l]) target[l] <= fine_target[l][5:0];
          end
        end

        // Note the result and step to the next fine phase
        FINE_RECORD: begin
          for (int l = 0; l < LANES; l++)
            if (fine_valid[l] && !failed[l]) fine_pass[l][fine_j] <= 1'b1;
          if (fine_step == 3'(FINE_POINTS - 1)) begin
            step <= SCORE;
          end else begin
            step <= WAIT;
            moved <= 1'b1;
            count <= settle_phase;
            fine_step <= fine_step + 3'd1;
            for (int l = 0; l < LANES; l++)
              if (next_valid[l]) target[l] <= next_target[l][5:0];
          end
        end

        // Score the distance between the ends of the run
        SCORE: begin
          for (int l = 0; l < LANES; l++) begin
            if (score_better[l]) begin
              won[l] <= 1'b1;
              win_code[l] <= slot_code[l];
              win_left[l] <= score_left[l];
              win_right[l] <= score_right[l];
            end
          end
          slot <= slot + 3'd1;
          fine_step <= '0;
          if (slot == 3'(SLOTS - 1)) step <= FINAL;
          else step <= FINE_LOAD;
        end

        // Set the winning code and the centre of its run
        FINAL: begin
          step <= FINAL_WAIT;
          moved <= 1'b1;
          count <= settle_sideband;
          for (int l = 0; l < LANES; l++) begin
            if (won[l]) begin
              code_out[l] <= coarse_code(win_code[l]);
              target[l] <= 6'((win_left[l] + win_right[l]) >> 1);
            end
          end
        end

        // Wait for the code and the phase to arrive
        FINAL_WAIT: begin
          if (!moved && phase_ready && count == 0) begin
            step <= IDLE;
            done <= 1'b1;
          end else if (count != 0) begin
            count <= count - 8'd1;
          end
        end

        default: step <= IDLE;
      endcase

      // Keep the best run so far, a clock after each coarse point
      if (keep_now) begin
        best_valid <= keep_valid;
        for (int l = 0; l < LANES; l++) begin
          best_low[l] <= keep_low[l];
          best_high[l] <= keep_high[l];
          best_key[l] <= keep_key[l];
        end
      end

      // Hold the codes once the wake-up has failed
      if (stop) step <= IDLE;

      // Drop a search in progress when the wake-up restarts
      if (abort) begin
        step <= IDLE;
        done <= 1'b0;
      end
    end
  end

  // Drive the codes
  always @(*) begin
    for (int l = 0; l < LANES; l++) begin
      phase_target[6 * l +: 6] = target[l];
      pw_code[5 * l +: 5] = code_out[l];
    end
  end

  assign trained = won & {LANES{done}};

endmodule
