`timescale 1ps/1ps
// pi_filter: type-II loop filter and first-order sigma-delta of its fraction (architecture.md
// "Logic", review R3, R10). All in fine LSBs with 16 fraction bits (Q16):
//   y    = alpha*phi + YI            proportional path (product registered) and the integrator
//   YI  += rho*phi, clamped to +-128 LSB (rho*phi is registered first)
//   FINE = clamp(128 + floor(y), 0, 255); DITHER = carry of an 8-bit accumulator of frac(y)
// On entry to ACQUIRE, YI <- the calibration's lock code, or (16*FCW - cnt)*KCNT from the band
// search's count when no calibration succeeded, or keeps its value on the return from HOLD (R3).
// In HOLD the integrator and its code hold. Elsewhere outside ACQUIRE and TRACK: FINE = 128,
// DITHER = 0, YI = 0.
module pi_filter #(
  parameter int KCNT  = 328     // LSB per count of 16 cycles, 4 fraction bits (20.49)
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,        // ACQUIRE or TRACK
  input  logic               preset,     // entry to ACQUIRE at this edge
  input  logic [1:0]         preset_sel, // 0: from the count, 1: preset_val, 2: keep YI
  input  logic signed [15:0] preset_val, // fine LSBs from mid, 8 fraction bits
  input  logic               int_hold,   // YI held at preset_val (override)
  input  logic               hold,       // HOLD: YI and FINE keep their values
  input  logic               step,       // band step in TRACK: YI moves by step_val at this edge
  input  logic signed [15:0] step_val,   // fine LSBs, 8 fraction bits
  input  logic [11:0]        alpha,      // LSB per sixth, 8 fraction bits
  input  logic [9:0]         rho,        // LSB per sixth per cycle, 12 fraction bits
  input  logic signed [10:0] cnt_err,    // 16*FCW - count of the kept band
  input  logic signed [17:0] phi,        // phase error, sixths, 8 fraction bits
  input  logic               phi_valid,
  output logic [7:0]         fine,
  output logic               dither
);
  // widths: phi 18 bits signed (|phi| < 2^16); YI within +-2^23 (Q16); y = prop + YI
  localparam int WP = 13;                              // phi into the gains, saturated to +-16 sixths
  localparam int WA = WP + 12 + 1;                     // alpha*phi, Q16
  localparam int WR = WP + 10 + 1;                     // rho*phi, Q20
  localparam int WK = 11 + $clog2(KCNT + 1) + 1;       // KCNT*cnt_err, Q4
  localparam int WI = 26;                              // YI and YI + RHO*phi before the clamp
  localparam int WY = ((WA > WI) ? WA : WI) + 1;       // y
  localparam logic signed [WI-1:0] YI_MAX = WI'(128) <<< 16;

  logic signed [WA-1:0] pa, pa_q;
  logic signed [WR-1:0] pr;
  logic signed [WP-1:0] phi_s;
  logic [11:0]          alpha_q;
  logic [9:0]           rho_q;
  logic signed [WK-1:0] pk;
  logic signed [WI-1:0] intg, intg_q, pre, yi_q, yi_sum, yi_n;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [WY-1:0] y;               // y[7:0] is below the sigma-delta's 8 bits
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [WY-17:0] y_int;          // floor(y)
  logic signed [WY-16:0] fine_w;         // 128 + floor(y), before the clamp
  logic        [8:0]     sd_sum;
  logic        [7:0]     acc_q;
  logic        [7:0]     fine_n;
  logic                  rail;

  function automatic logic signed [WI-1:0] clamp_yi(input logic signed [WI-1:0] v);
    return (v > YI_MAX) ? YI_MAX : (v < -YI_MAX) ? -YI_MAX : v;
  endfunction

  // gains from the calibration or the overrides; the count's gain stays a constant
  // Both products are registered before use (timing at 10 ns less a slow T_V): the proportional
  // path is four CKR cycles from a FREF edge to FINE, the integral path five. Beyond 16 sixths
  // (2.7 UI) the phase error is saturated, which leaves the proportional term at 16 sixths times
  // alpha (about 50 fine LSBs); the LOSS window has long opened by then.
  assign phi_s = (phi > 18'sd4095) ? 13'sd4095 : (phi < -18'sd4095) ? -13'sd4095 : 13'(phi);
  assign pa = WA'(phi_s) * WA'($signed({1'b0, alpha_q}));                   // Q8 * Q8  = Q16
  assign pr = WR'(phi_s) * WR'($signed({1'b0, rho_q}));                     // Q8 * Q12 = Q20
  const_mul #(.WI(11), .WO(WK), .K(KCNT))  u_kcnt  (.x(cnt_err), .y(pk));   // Q4
  assign intg   = WI'(pr >>> 4);                                            // Q16
  assign pre    = (preset_sel == 2'd2) ? yi_q :
                  (preset_sel == 2'd1) ? WI'(preset_val) <<< 8 :
                  (pk >  WK'(128 * 16)) ?  YI_MAX :                          // +-128 LSB in Q4
                  (pk < -WK'(128 * 16)) ? -YI_MAX : WI'(pk) <<< 12;
  // A band step takes the place of one cycle's integral term. Both sums are formed and the step
  // picks one last, because step comes from the state decode late in the cycle.
  logic signed [WI-1:0] yi_sum_i, yi_sum_s;
  assign yi_sum_i = clamp_yi(yi_q + intg_q);
  assign yi_sum_s = clamp_yi(yi_q + (WI'(step_val) <<< 8));
  assign yi_sum   = step ? yi_sum_s : yi_sum_i;

  always_comb begin
    if (preset)                 begin yi_n = pre;    y = WY'(pre);             end
    else if (run && int_hold)   begin yi_n = WI'(preset_val) <<< 8; y = WY'(yi_n); end
    else if (hold)              begin yi_n = yi_q;   y = WY'(yi_q);            end
    else if (run)               begin yi_n = yi_sum; y = WY'(pa_q) + WY'(yi_q); end
    else                        begin yi_n = '0;     y = '0;                   end
  end

  assign y_int  = y[WY-1:16];
  assign fine_w = (WY-15)'(y_int) + (WY-15)'(128);
  assign rail   = (fine_w < 0) || (fine_w > (WY-15)'(255));
  assign fine_n = (fine_w < 0) ? 8'd0 : (fine_w > (WY-15)'(255)) ? 8'd255 : fine_w[7:0];
  assign sd_sum = {1'b0, acc_q} + {1'b0, y[15:8]};

  // clock gate: the gains' copies load only when a gain moves
  logic gain_clk;
  clock_gate u_gate (.ckr, .rst_n, .en(alpha != alpha_q || rho != rho_q), .gclk(gain_clk));

  always_ff @(posedge gain_clk or negedge rst_n)
    if (!rst_n) begin
      alpha_q <= '0;
      rho_q   <= '0;
    end else begin
      alpha_q <= alpha;
      rho_q   <= rho;
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      yi_q   <= '0;
      intg_q <= '0;
      pa_q   <= '0;
      acc_q  <= '0;
      fine   <= 8'd128;
      dither <= 1'b0;
    end else begin
      yi_q   <= yi_n;
      intg_q <= (run && phi_valid) ? intg : '0;
      pa_q   <= (run && phi_valid) ? pa : '0;
      fine   <= fine_n;
      acc_q  <= (run || preset || hold) ? sd_sum[7:0] : 8'd0;
      dither <= (run || preset || hold) && !rail && sd_sum[8];
    end

`ifndef SYNTHESIS
  always @(posedge ckr) if (rst_n) begin
    assert (fine_w < 0 || fine_w > (WY-15)'(255) || (WY-15)'(fine_n) == fine_w)
      else $error("pi_filter: fine clamp broken (%0d -> %0d)", fine_w, fine_n);
    assert (yi_n <= YI_MAX && yi_n >= -YI_MAX) else $error("pi_filter: integrator out of +-128 LSB");
  end
`endif
endmodule
