// Logic bench harness
`timescale 1ps / 1ps

module logic_harness
  import farpel_pkg::*;
#(
  parameter int LANES = 8,
  parameter int SIDEBAND_DEPTH = 40,
  parameter int WINDOW_PS = 20,
  parameter int SLOTS = 2,
  parameter int SETUP_PS = 40,
  parameter int HALF_WORD_PS = 500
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
  output logic [LANES*16-1:0]   rx_data,
  input  logic [LANES*16-1:0]   tx_data,
  output logic [LANES*16-1:0]   tx_word,
  output logic [LANES*5-1:0]    tx_pw_code,
  output logic                  tx_oe,
  output logic                  ck_oe,
  output logic                  done,
  output logic                  error,
  output logic [SB_WIDTH-1:0]   sb_out,
  output logic [SB_WIDTH-1:0]   sb_in,
  output logic [LANES-1:0]      lane_ck1,
  output logic [LANES*8-1:0]    lane_even,
  output logic [LANES*8-1:0]    lane_odd,
  input  logic [LANES*SLOTS*32-1:0] lane_events,
  input  logic                  partner_reset,
  input  int                    sb_clocks,
  input  int                    sb_phase_ps,
  input  int                    sb_seed
);

  farpel_logic #(.LANES(LANES)) core (
    .clk, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .rx_rst, .term_en, .cal, .phase_code, .trim_even, .trim_odd,
    .lane_ck1, .lane_even, .lane_odd, .rx_data,
    .sb_out, .sb_in, .tx_data, .tx_word, .tx_pw_code, .tx_oe, .ck_oe,
    .done, .error
  );

  // package sideband
  // The pipeline starts at zero and ignores rst_n, because package wires keep no reset and an idle line reads low.
  logic [SB_WIDTH-1:0] sideband [SIDEBAND_DEPTH];

  initial begin
    sb_in = '0;
    for (int stage = 0; stage < SIDEBAND_DEPTH; stage++)
      sideband[stage] = '0;
  end

  // A partner in reset sends zeros, which reach sb_in a sideband delay later.
  always @(posedge clk) begin
    sideband[0] <= partner_reset ? '0 : sb_out;
    for (int stage = 1; stage < SIDEBAND_DEPTH; stage++)
      sideband[stage] <= sideband[stage - 1];
  end

  // other die's clock phase
  // sb_in changes sb_clocks clocks after sb_out, plus the phase and half the window. A change
  // within half the window of the next clk edge is metastable at the synchronisers, so it is
  // taken at that edge or the one after, a draw from sb_seed for the valid bit and another for
  // the toggle and the payload.
  integer draw;

  always @(sb_seed) draw = sb_seed;

  always @(posedge clk) begin : deliver
    logic [SB_WIDTH-1:0] tapped;
    int delay, valid_delay, toggle_delay;
    tapped = sideband[sb_clocks - 2];
    delay = sb_phase_ps + WINDOW_PS / 2;
    valid_delay = delay;
    toggle_delay = delay;
    if (delay > HALF_WORD_PS * 2 - WINDOW_PS / 2) begin
      valid_delay = $random(draw) & 1 ? HALF_WORD_PS * 2 - 1 : HALF_WORD_PS * 2 + 1;
      toggle_delay = $random(draw) & 1 ? HALF_WORD_PS * 2 - 1 : HALF_WORD_PS * 2 + 1;
    end
    sb_in[SB_VALID] <= #(valid_delay) tapped[SB_VALID];
    sb_in[SB_VALID-1:0] <= #(toggle_delay) tapped[SB_VALID-1:0];
    sb_in[SB_WIDTH-1:SB_VALID+1] <= #(toggle_delay) tapped[SB_WIDTH-1:SB_VALID+1];
  end

  // lane word clocks and demultiplexer words
  // Each slot holds even [7:0], odd [15:8], delay in ps [27:16] and valid [28]. Bit 31 of slot 0
  // toggles on every call so that a repeated event still wakes the lane block below.
  for (genvar lane = 0; lane < LANES; lane++) begin : lane_drive
    logic       ck1 = 1'b0;
    logic [7:0] even_word = '0;
    logic [7:0] odd_word = '0;

    assign lane_ck1[lane] = ck1;
    assign lane_even[8*lane +: 8] = even_word;
    assign lane_odd[8*lane +: 8] = odd_word;

    always @(lane_events[SLOTS*32*lane +: SLOTS*32]) begin : schedule
      logic [31:0] field;
      int delay, lead;
      for (int slot = 0; slot < SLOTS; slot++) begin
        field = lane_events[SLOTS*32*lane + 32*slot +: 32];
        if (field[28]) begin
          delay = field[27:16];
          lead = delay > SETUP_PS ? delay - SETUP_PS : 0;
          // Write data that is due at once blocking, so that it settles ahead of a ck1 edge
          // in the same time step.
          if (lead == 0) begin
            even_word = field[7:0];
            odd_word = field[15:8];
          end else begin
            even_word <= #(lead) field[7:0];
            odd_word <= #(lead) field[15:8];
          end
          ck1 <= #(delay) 1'b1;
          ck1 <= #(delay + HALF_WORD_PS) 1'b0;
        end
      end
    end
  end

endmodule
