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
  localparam int POINTS = 17;
  localparam int EVAL_WORDS = 16;
  localparam int SLOTS = 8;
  localparam int FINE_POINTS = 6;

  // EVAL keeps code 3, which the logic bench watches
  typedef enum logic [3:0] {
    IDLE, COARSE_CODE, WAIT, EVAL, COARSE_RECORD, COARSE_KEEP, LIST_LAST,
    FINE_LOAD, FINE_CODE, FINE_RECORD, SCORE, FINAL, FINAL_WAIT
  } step_t;

  step_t step;
  logic fine;
  logic [7:0] count;
  logic [4:0] eval_count;
  logic [2:0] code_index;
  logic [4:0] point;
  logic [2:0] slot;
  logic [2:0] fine_step;
  logic [LANES-1:0] failed;
  logic keep_now;
  logic moved;

  // Coarse runs
  logic [LANES-1:0] in_run, ended, slipped;
  logic [4:0] run_low [LANES], run_high [LANES];
  logic [4:0] ended_low [LANES], ended_high [LANES];

  // Listed runs, each copy of an eye on its own
  // list_top marks the runs at the lane's best key so far, and the others lie one point below it.
  logic [5:0] lane_key [LANES];
  logic [SLOTS-1:0] list_valid [LANES], list_top [LANES];
  logic [2:0] list_code [LANES][SLOTS];
  logic [4:0] list_low [LANES][SLOTS], list_high [LANES][SLOTS];

  // Listing of an ended run, decided a clock before it is written
  logic [LANES-1:0] add_on, add_top, add_demote, add_clear;
  logic [2:0] add_code;

  // Fine pass
  logic [LANES-1:0] slot_on;
  logic pass_on;
  logic [2:0] slot_code [LANES];
  logic [4:0] slot_low [LANES], slot_high [LANES];
  logic [FINE_POINTS-1:0] fine_pass [LANES];
  logic [LANES-1:0] won, win_inner;
  logic [2:0] win_code [LANES];
  logic [6:0] win_left [LANES], win_width [LANES];

  logic [5:0] target [LANES];
  logic [4:0] code_out [LANES];

  // Rank a run, any interior run ahead of any run at an end of the scan
  function automatic logic [5:0] run_key(input logic [4:0] low, input logic [4:0] high);
    logic [4:0] length;
    length = high - low + 5'd1;
    return {low != 5'd0 && high != 5'(POINTS - 1), length};
  endfunction

  // Lowest set bit as a one-hot vector
  function automatic logic [SLOTS-1:0] first_one(input logic [SLOTS-1:0] bits);
    return bits & (~bits + SLOTS'(1));
  endfunction

  // Space the coarse codes 4 apart, from 3 to 31
  function automatic logic [4:0] coarse_code(input logic [2:0] index);
    return {index, 2'b11};
  endfunction

  // Sweep the phase up or down
  function automatic logic [4:0] coarse_point(input logic reverse, input logic [4:0] step_count);
    return reverse ? 5'(POINTS - 1) - step_count : step_count;
  endfunction

  // Place the coarse points 4 codes apart from 0 to 60, and the last one at 63
  // Phase 63 tells a run that ends at 60 from one that reaches the end of the scan.
  function automatic logic [5:0] point_phase(input logic [4:0] index);
    return index[4] ? 6'd63 : {index[3:0], 2'b00};
  endfunction

  // Place fine point j beyond either end of a coarse run, or at -1 outside the scan
  function automatic logic signed [7:0] fine_phase(input logic [4:0] low, input logic [4:0] high,
                                                   input logic [2:0] j);
    logic signed [7:0] phase;
    if (j < 3'd3) phase = $signed({2'b00, point_phase(low)}) - 8'sd1 - $signed({5'd0, j});
    else phase = $signed({2'b00, point_phase(high)}) + $signed({5'd0, j}) - 8'sd2;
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
  logic [4:0] here;
  logic [4:0] next_low [LANES], next_high [LANES], end_low [LANES], end_high [LANES];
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
        if (point == 5'(POINTS - 1)) begin
          end_now[l] = 1'b1;
          end_low[l] = next_low[l];
          end_high[l] = next_high[l];
        end
      end
    end
  end

  // Decide how an ended run enters the list: as the new best, which drops every run more
  // than one point below it, level with the best or one point below it
  logic [LANES-1:0] rank_clear, rank_demote, rank_top, rank_on;

  always @(*) begin
    for (int l = 0; l < LANES; l++) begin
      logic [5:0] key;
      logic [6:0] rise;
      key = run_key(ended_low[l], ended_high[l]);
      rise = {1'b0, key} - {1'b0, lane_key[l]};
      rank_clear[l] = !rise[6] && rise[5:1] != 5'd0;
      rank_demote[l] = rise == 7'd1;
      rank_top[l] = !rise[6];
      rank_on[l] = ended[l] && (!rise[6] || rise == 7'h7F);
    end
  end

  // Write the run into the first free slot, or over the first run below the best when the
  // list is full and the run is at the best
  logic [SLOTS-1:0] add_slot [LANES], kept_valid [LANES], kept_top [LANES];

  always @(*) begin
    for (int l = 0; l < LANES; l++) begin
      logic [SLOTS-1:0] free, lower;
      kept_valid[l] = add_clear[l] ? '0 : add_demote[l] ? list_valid[l] & list_top[l] : list_valid[l];
      kept_top[l] = add_clear[l] || add_demote[l] ? '0 : list_top[l];
      free = ~kept_valid[l];
      lower = kept_valid[l] & ~kept_top[l];
      if (!add_on[l]) add_slot[l] = '0;
      else if (free != '0) add_slot[l] = first_one(free);
      else if (add_top[l]) add_slot[l] = first_one(lower);
      else add_slot[l] = '0;
    end
  end

  // Place each lane's fine points and score its run
  logic [2:0] fine_j, next_j;
  logic [LANES-1:0] fine_valid, next_valid, score_inner, score_better;
  logic signed [7:0] fine_target [LANES], next_target [LANES];
  logic [6:0] score_left [LANES], score_width [LANES];

  logic [LANES-1:0] code_kept;

  assign fine_j = slot[0] ? 3'(FINE_POINTS - 1) - fine_step : fine_step;
  assign next_j = slot[0] ? 3'(FINE_POINTS - 2) - fine_step : fine_step + 3'd1;

  always @(*) begin
    for (int l = 0; l < LANES; l++) begin
      logic signed [7:0] here_phase, next_phase;
      logic [6:0] left, right;
      here_phase = fine_phase(slot_low[l], slot_high[l], fine_j);
      next_phase = fine_phase(slot_low[l], slot_high[l], next_j);
      left = {1'b0, point_phase(slot_low[l])} - {5'd0, extension(fine_pass[l][2:0])};
      right = {1'b0, point_phase(slot_high[l])} + {5'd0, extension(fine_pass[l][5:3])};
      code_kept[l] = !slot_on[l] || code_out[l] == coarse_code(slot_code[l]);
      fine_target[l] = here_phase;
      fine_valid[l] = slot_on[l] && here_phase >= 8'sd0;
      next_target[l] = next_phase;
      next_valid[l] = slot_on[l] && next_phase >= 8'sd0;
      score_left[l] = left;
      score_width[l] = right - left;
      score_inner[l] = left != 7'd0 && right != 7'd63;
      score_better[l] = slot_on[l]
                     && (!won[l]
                         || {score_inner[l], score_width[l]} > {win_inner[l], win_width[l]}
                         || ({score_inner[l], score_width[l]} == {win_inner[l], win_width[l]}
                             && slot_code[l] < win_code[l]));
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
      failed <= '0;
      keep_now <= 1'b0;
      moved <= 1'b0;
      in_run <= '0;
      ended <= '0;
      slipped <= '0;
      add_on <= '0;
      add_top <= '0;
      add_demote <= '0;
      add_clear <= '0;
      add_code <= '0;
      slot_on <= '0;
      pass_on <= 1'b0;
      won <= '0;
      win_inner <= '0;
      done <= 1'b0;
      for (int l = 0; l < LANES; l++) begin
        run_low[l] <= '0;
        run_high[l] <= '0;
        ended_low[l] <= '0;
        ended_high[l] <= '0;
        lane_key[l] <= '0;
        list_valid[l] <= '0;
        list_top[l] <= '0;
        slot_code[l] <= '0;
        slot_low[l] <= '0;
        slot_high[l] <= '0;
        fine_pass[l] <= '0;
        win_code[l] <= '0;
        win_left[l] <= '0;
        win_width[l] <= '0;
        target[l] <= PHASE_DEFAULT;
        code_out[l] <= PW_DEFAULT;
      end
    end else begin
      keep_now <= step == COARSE_RECORD;
      moved <= 1'b0;
      add_on <= '0;

      case (step)

        // Start from the lowest coarse code
        IDLE: begin
          if (start) begin
            step <= COARSE_CODE;
            done <= 1'b0;
            fine <= 1'b0;
            code_index <= '0;
            won <= '0;
            for (int l = 0; l < LANES; l++) begin
              lane_key[l] <= '0;
              list_valid[l] <= '0;
              list_top[l] <= '0;
            end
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
          for (int l = 0; l < LANES; l++) begin
            code_out[l] <= coarse_code(code_index);
            target[l] <= point_phase(coarse_point(code_index[0], 5'd0));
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
          if (point == 5'(POINTS - 1)) begin
            step <= COARSE_KEEP;
          end else begin
            step <= WAIT;
            moved <= 1'b1;
            count <= settle_phase;
            point <= point + 5'd1;
            for (int l = 0; l < LANES; l++)
              target[l] <= point_phase(coarse_point(code_index[0], point + 5'd1));
          end
        end

        // Go to the next code, or to the fine pass once the last run is listed
        COARSE_KEEP: begin
          code_index <= code_index + 3'd1;
          if (code_index == 3'(CODES - 1)) step <= LIST_LAST;
          else step <= COARSE_CODE;
        end

        // The last run of the coarse pass enters the list on this clock
        LIST_LAST: begin
          step <= FINE_LOAD;
          slot <= '0;
          fine_step <= '0;
          fine <= 1'b1;
        end

        // Look up each lane's run for this slot
        // The pass ends at the first slot at and beyond which no lane lists a run.
        FINE_LOAD: begin
          step <= FINE_CODE;
          pass_on <= 1'b0;
          for (int l = 0; l < LANES; l++) begin
            slot_on[l] <= list_valid[l][slot];
            slot_code[l] <= list_code[l][slot];
            slot_low[l] <= list_low[l][slot];
            slot_high[l] <= list_high[l][slot];
            if ((list_valid[l] >> slot) != '0) pass_on <= 1'b1;
          end
        end

        // Send each lane's candidate code and go to its first fine phase
        // A slot that changes no lane's code needs no sideband settle, and a slot that no lane
        // lists is passed over.
        FINE_CODE: begin
          if (|slot_on) step <= WAIT;
          else if (pass_on) step <= SCORE;
          else step <= FINAL;
          moved <= 1'b1;
          count <= &code_kept ? settle_phase : settle_sideband;
          for (int l = 0; l < LANES; l++) begin
            fine_pass[l] <= '0;
            if (slot_on[l]) code_out[l] <= coarse_code(slot_code[l]);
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

        // Score the run by its ends, one clear of phases 0 and 63 ahead of one at either
        SCORE: begin
          for (int l = 0; l < LANES; l++) begin
            if (score_better[l]) begin
              won[l] <= 1'b1;
              win_inner[l] <= score_inner[l];
              win_code[l] <= slot_code[l];
              win_left[l] <= score_left[l];
              win_width[l] <= score_width[l];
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
              target[l] <= 6'(win_left[l] + (win_width[l] >> 1));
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

      // Rank a run that ended at the last coarse point, a clock after it, and raise the best
      if (keep_now) begin
        add_on <= rank_on;
        add_top <= rank_top;
        add_demote <= rank_demote;
        add_clear <= rank_clear;
        add_code <= code_index;
        for (int l = 0; l < LANES; l++)
          if (rank_on[l] && (rank_clear[l] || rank_demote[l])) lane_key[l] <= run_key(ended_low[l], ended_high[l]);
      end

      // List it on the clock after
      for (int l = 0; l < LANES; l++) begin
        if (add_on[l]) begin
          list_valid[l] <= kept_valid[l] | add_slot[l];
          list_top[l] <= kept_top[l] | (add_top[l] ? add_slot[l] : '0);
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

  // Runs in the list
  // FINE_LOAD copies any slot, but every use of the copy waits for slot_on, which list_valid
  // sets, so these registers need no reset.
  always_ff @(posedge clk) begin
    for (int l = 0; l < LANES; l++) begin
      for (int s = 0; s < SLOTS; s++) begin
        if (add_on[l] && add_slot[l][s]) begin
          list_code[l][s] <= add_code;
          list_low[l][s] <= ended_low[l];
          list_high[l][s] <= ended_high[l];
        end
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
