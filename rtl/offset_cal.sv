// Comparator offset calibration

module offset_cal
  import farpel_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 abort,
  input  logic                 stop,
  input  logic [7:0]           settle,
  input  logic [LANES*16-1:0]  words,
  output logic [LANES*6-1:0]   trim_even,
  output logic [LANES*6-1:0]   trim_odd,
  output logic                 done,
  output logic [LANES-1:0]     range_error
);

  localparam int COMPARATORS = 2 * LANES;
  localparam int TRIAL_WORDS = 4;
  localparam int TRIALS = 8;

  typedef enum logic [1:0] {IDLE, SETTLE, SAMPLE, DECIDE} step_t;

  step_t step;
  logic [2:0] trial;
  logic [7:0] count;
  logic [5:0] code [COMPARATORS];
  logic [5:0] trim [COMPARATORS];
  logic [5:0] ones [COMPARATORS];
  logic [3:0] decisions [COMPARATORS];
  logic [COMPARATORS-1:0] below_ok;
  logic [COMPARATORS-1:0] majority;
  logic [5:0] kept [COMPARATORS];

  // Count this word's decisions of each comparator
  // Comparator 2l is lane l's even one, whose samples sit at the odd bits of the retimed word.
  for (genvar c = 0; c < COMPARATORS; c++) begin : comparator
    logic [7:0] samples;

    for (genvar k = 0; k < 8; k++) begin : pick
      assign samples[k] = words[16 * (c / 2) + 2 * k + 1 - c % 2];
    end

    assign decisions[c] = 4'($countones(samples));
    assign majority[c] = ones[c] > 6'(4 * TRIAL_WORDS);
    assign kept[c] = majority[c] ? trim[c] : code[c];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      trial <= '0;
      count <= '0;
      done <= 1'b0;
      range_error <= '0;
      below_ok <= '0;
      for (int c = 0; c < COMPARATORS; c++) trim[c] <= TRIM_DEFAULT;
    end else begin
      case (step)

        // Start the search at mid-scale
        IDLE: begin
          if (start) begin
            step <= SETTLE;
            trial <= '0;
            count <= settle;
            done <= 1'b0;
            range_error <= '0;
            for (int c = 0; c < COMPARATORS; c++) trim[c] <= 6'd32;
          end
        end

        // Wait for the new trim to reach the decisions
        SETTLE: begin
          if (count == 0) begin
            step <= SAMPLE;
            count <= 8'(TRIAL_WORDS - 1);
          end else begin
            count <= count - 8'd1;
          end
        end

        // Sum decisions over the trial
        SAMPLE: begin
          if (count == 0) step <= DECIDE;
          else count <= count - 8'd1;
        end

        // Keep the search bit while the input is still above the threshold
        // The range trials use codes 0 and 63, not the codes next to k: under mismatch the
        // 31 to 32 carry can put code k - 1 above k, and codes next to the balance can sit
        // inside the comparator's dead band.
        DECIDE: begin
          step <= SETTLE;
          count <= settle;
          trial <= trial + 3'd1;
          for (int c = 0; c < COMPARATORS; c++) begin
            if (trial < 3'd5) begin
              trim[c] <= kept[c] | (6'd16 >> trial);
            end else if (trial == 3'd5) begin
              trim[c] <= 6'd0;
            end else if (trial == 3'd6) begin
              below_ok[c] <= majority[c];
              trim[c] <= 6'd63;
            end else begin
              trim[c] <= code[c];
              if (!below_ok[c] || majority[c]) range_error[c / 2] <= 1'b1;
            end
          end
          if (trial == 3'(TRIALS - 1)) begin
            step <= IDLE;
            done <= 1'b1;
          end
        end

        default: step <= IDLE;
      endcase

      // Hold the trims once the wake-up has failed
      if (stop) step <= IDLE;

      // Drop a search in progress when the wake-up restarts
      if (abort) begin
        step <= IDLE;
        done <= 1'b0;
      end
    end
  end

  // Search codes and decision counts
  // Both are cleared at the start of the step that uses them, so they have no reset.
  always_ff @(posedge clk) begin
    for (int c = 0; c < COMPARATORS; c++) begin
      case (step)
        IDLE: if (start) code[c] <= '0;
        SETTLE: if (count == 0) ones[c] <= '0;
        SAMPLE: ones[c] <= ones[c] + {2'd0, decisions[c]};
        DECIDE: if (trial < 3'd6) code[c] <= kept[c];
        default: ;
      endcase
    end
  end

  // Drive the trims
  always_comb begin
    for (int l = 0; l < LANES; l++) begin
      trim_even[6 * l +: 6] = trim[2 * l];
      trim_odd[6 * l +: 6] = trim[2 * l + 1];
    end
  end

endmodule
