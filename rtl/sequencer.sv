`timescale 1ps/1ps
// =================================================================================================
// sequencer.sv   start-up, calibration, loss and reference-loss states
// =================================================================================================
// RESET -> SETTLE -> BAND_SEARCH -> CAL -> ACQUIRE -> TRACK, and HOLD while REF_LOST is set.
// preset marks the edge that enters ACQUIRE (R_R aligned at the next edge, integrator preset),
// one cycle after the calibration's done; preset_keep says that the integrator keeps its value
// (the return from HOLD).
module sequencer #(
  parameter int SETTLE_CYC  = 32,
  parameter int ACQUIRE_CYC = 512
) (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       fcw_change,
  input  logic       ref_lost,      // from ref_watch through two flops (adpll_logic)
  input  logic       bs_done,
  input  logic       cal_done,
  input  logic       cal_ok,
  input  logic       locked,
  input  logic       loss,
  output logic [2:0] state,
  output logic       bs_run,
  output logic       cal_start,     // one cycle, the first of CAL
  output logic       preset,
  output logic       preset_keep,
  output logic       run,           // ACQUIRE or TRACK: the loop is closed
  output logic       cal_valid
);
  localparam logic [2:0] RESET = 3'd0, SETTLE = 3'd1, BAND_SEARCH = 3'd2, CAL = 3'd3,
                         ACQUIRE = 3'd4, TRACK = 3'd5, HOLD = 3'd6;
  localparam int TW = $clog2(SETTLE_CYC + 1);
  localparam int AW = $clog2(ACQUIRE_CYC + 1);
  logic [TW-1:0] settle_q;
  logic [AW-1:0] acq_q;
  logic          cal_first, cal_fin;
  logic [2:0]    state_n;

  // an accepted FCW in the search starts it again: the search resets while bs_run is low
  assign bs_run      = (state == BAND_SEARCH) && !fcw_change;
  assign run         = (state == ACQUIRE) || (state == TRACK);
  assign cal_start   = (state == CAL) && cal_first;
  assign preset_keep = (state == HOLD);
  assign preset      = (state_n == ACQUIRE) && (state == CAL || state == HOLD);

  // next state
  always_comb begin
    state_n = state;
    case (state)
      RESET:       state_n = SETTLE;
      SETTLE:      if (settle_q == TW'(SETTLE_CYC - 1)) state_n = BAND_SEARCH;
      BAND_SEARCH: if (bs_done) state_n = CAL;
      CAL:         if (cal_fin) state_n = ACQUIRE;
      ACQUIRE:     if (locked) state_n = TRACK;
                   else if (acq_q == AW'(ACQUIRE_CYC - 1)) state_n = BAND_SEARCH;
      TRACK:       if (loss) state_n = BAND_SEARCH;
      HOLD:        if (!ref_lost) state_n = cal_valid ? ACQUIRE : BAND_SEARCH;
      default:     state_n = RESET;
    endcase
    if (state >= BAND_SEARCH && state != HOLD && fcw_change) state_n = BAND_SEARCH;
    if (state >= BAND_SEARCH && ref_lost) state_n = HOLD;
    if (restart) state_n = SETTLE;
    if (!enable) state_n = RESET;
  end

  // clock gate: the SETTLE and ACQUIRE counters stand at zero elsewhere
  logic count_clk;
  clock_gate u_gate (.ckr, .rst_n,
                     .en(state == SETTLE || state == ACQUIRE || settle_q != '0 || acq_q != '0),
                     .gclk(count_clk));

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) begin
      settle_q <= '0;
      acq_q    <= '0;
    end else begin
      settle_q <= (state == SETTLE) ? settle_q + 1'b1 : '0;
      acq_q    <= (state == ACQUIRE && state_n == ACQUIRE) ? acq_q + 1'b1 : '0;
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state     <= RESET;
      cal_first <= 1'b0;
      cal_fin   <= 1'b0;
      cal_valid <= 1'b0;
    end else begin
      state     <= state_n;
      cal_first <= (state_n == CAL) && (state != CAL);
      cal_fin   <= (state == CAL) && cal_done;
      if (state_n == BAND_SEARCH && state != BAND_SEARCH) cal_valid <= 1'b0;
      else if (state == CAL && cal_fin && cal_ok)         cal_valid <= 1'b1;
      // an accepted FCW voids the calibration in every state, HOLD included, where the state
      // stays until the reference is back and REF_LOST cleared
      if (state_n == RESET || fcw_change) cal_valid <= 1'b0;
    end

`ifndef SYNTHESIS
  always @(posedge ckr) if (rst_n)
    assert (state <= HOLD) else $error("sequencer: illegal state %0d", state);
`endif
endmodule
