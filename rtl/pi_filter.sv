`timescale 1ps/1ps
// pi_filter: type-II loop filter and first-order sigma-delta of its fraction (architecture.md
// "Logic", review R3, R10). All in fine LSBs with 16 fraction bits (Q16):
//   y    = ALPHA*phi + YI            proportional path and the integrator before this cycle
//   YI  += RHO*phi, clamped to +-128 LSB (RHO*phi is registered first: one more cycle in the
//          integral path only, for timing)
//   FINE = clamp(128 + floor(y), 0, 255); DITHER = carry of an 8-bit accumulator of frac(y)
// On entry to ACQUIRE, YI <- (16*FCW - cnt)*KCNT from the band search's count (R3).
// Outside ACQUIRE and TRACK: FINE = 128, DITHER = 0, YI = 0.
module pi_filter #(
  parameter int ALPHA = 1318,   // LSB per sixth, 8 fraction bits (5.150; K_DCO 0.305 MHz/LSB)
  parameter int RHO   = 497,    // LSB per sixth per cycle, 12 fraction bits (0.1214)
  parameter int KCNT  = 328     // LSB per count of 16 cycles, 4 fraction bits (20.49)
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,        // ACQUIRE or TRACK
  input  logic               preset,     // entry to ACQUIRE at this edge
  input  logic signed [10:0] cnt_err,    // 16*FCW - count of the kept band
  input  logic signed [17:0] phi,        // phase error, sixths, 8 fraction bits
  input  logic               phi_valid,
  output logic [7:0]         fine,
  output logic               dither
);
  // widths: phi 18 bits signed (|phi| < 2^16); YI within +-2^23 (Q16); y = prop + YI
  localparam int WA = 18 + $clog2(ALPHA + 1) + 1;      // ALPHA*phi, Q16
  localparam int WR = 18 + $clog2(RHO + 1) + 1;        // RHO*phi, Q20
  localparam int WK = 11 + $clog2(KCNT + 1) + 1;       // KCNT*cnt_err, Q4
  localparam int WI = 26;                              // YI and YI + RHO*phi before the clamp
  localparam int WY = ((WA > WI) ? WA : WI) + 1;       // y
  localparam logic signed [WI-1:0] YI_MAX = WI'(128) <<< 16;

  logic signed [WA-1:0] pa;
  logic signed [WR-1:0] pr;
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

  // constant gains as CSD shift-and-add (the gain calibration replaces them later)
  const_mul #(.WI(18), .WO(WA), .K(ALPHA)) u_alpha (.x(phi),     .y(pa));   // Q8 * Q8  = Q16
  const_mul #(.WI(18), .WO(WR), .K(RHO))   u_rho   (.x(phi),     .y(pr));   // Q8 * Q12 = Q20
  const_mul #(.WI(11), .WO(WK), .K(KCNT))  u_kcnt  (.x(cnt_err), .y(pk));   // Q4
  assign intg   = WI'(pr >>> 4);                                            // Q16
  assign pre    = (pk >  WK'(128 * 16)) ?  YI_MAX :                          // +-128 LSB in Q4
                  (pk < -WK'(128 * 16)) ? -YI_MAX : WI'(pk) <<< 12;
  assign yi_sum = clamp_yi(yi_q + intg_q);

  always_comb begin
    if (preset)                 begin yi_n = pre;    y = WY'(pre);             end
    else if (run && phi_valid)  begin yi_n = yi_sum; y = WY'(pa) + WY'(yi_q);  end
    else if (run)               begin yi_n = yi_sum; y = WY'(yi_q);            end
    else                        begin yi_n = '0;     y = '0;                   end
  end

  assign y_int  = y[WY-1:16];
  assign fine_w = (WY-15)'(y_int) + (WY-15)'(128);
  assign rail   = (fine_w < 0) || (fine_w > (WY-15)'(255));
  assign fine_n = (fine_w < 0) ? 8'd0 : (fine_w > (WY-15)'(255)) ? 8'd255 : fine_w[7:0];
  assign sd_sum = {1'b0, acc_q} + {1'b0, y[15:8]};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      yi_q   <= '0;
      intg_q <= '0;
      acc_q  <= '0;
      fine   <= 8'd128;
      dither <= 1'b0;
    end else begin
      yi_q   <= yi_n;
      intg_q <= (run && phi_valid) ? intg : '0;
      fine   <= fine_n;
      acc_q  <= (run || preset) ? sd_sum[7:0] : 8'd0;
      dither <= (run || preset) && !rail && sd_sum[8];
    end

`ifndef SYNTHESIS
  always @(posedge ckr) if (rst_n) begin
    assert (fine_w < 0 || fine_w > (WY-15)'(255) || (WY-15)'(fine_n) == fine_w)
      else $error("pi_filter: fine clamp broken (%0d -> %0d)", fine_w, fine_n);
    assert (yi_n <= YI_MAX && yi_n >= -YI_MAX) else $error("pi_filter: integrator out of +-128 LSB");
  end
`endif
endmodule
