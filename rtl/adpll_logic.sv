`timescale 1ps/1ps
// adpll_logic: the loop's logic of tramway-clock, clocked by CKR (retimed FREF, ~100 MHz).
// Phase detector (TDC decode, predictor, phase error), PI filter with sigma-delta dither,
// band search, sequencer, lock detector and the TDC window's controls. All outputs come from
// registers.
// Latency (timing at ~5.5 ns, R5): RV at CKR n is the count captured at CKR n-1 (the counter and
// the logic share CKR's rising edge), so the phase detector pairs it with edge n-1's TDC, BIN and
// BINL, held one cycle, and forms the phase error one stage later: the phase error of FREF edge n
// is in phi_e after CKR n+2; with PIPE = 1 the filter works from that register and sets FINE at
// CKR n+3, which first moves the phase at FREF n+4 (3 CKR cycles from edge to FINE; PIPE = 0: 2).
// SEL for edge n+1 is set at CKR n. On entry to ACQUIRE the first two edges align R_R.
module adpll_logic #(
  // defaults: the blocks as measured at tt (dco bench: K_DCO = 0.305 MHz/LSB at 800 MHz, band 19;
  // tdc bench: step 18.0 ps, N6 = 11.6 taps a sixth at 0.8 GHz, offset 95 ps); f_R = 100 MHz;
  // loop BW 1.5 MHz, zeta ~1: alpha_n = 2*pi*1.5/100 = 0.0942, rho_n = alpha_n^2/4 = 0.00222
  parameter int          NT         = 32,      // TDC taps (tdc bench, blocks/tdc.spice)
  parameter int          INV_N6     = 22,      // round(256/N6_HAT) = round(256/11.6) (tdc bench, tt, 0.8 GHz)
  parameter int          TDC_OFS    = 1351,    // TDC offset, taps, 8 fraction bits: 95 ps/18.0 ps = 5.28 (tdc bench, tt)
  parameter logic [11:0] CINT       = 12'b10_10_01_01_01_01, // c_int(BINL) = {2,2,1,1,1,1} for BINL 5..0
  parameter int          ALPHA      = 1318,    // LSB per sixth, 8 fraction bits: 0.0942*f_R/(6*K_DCO) = 5.150 (dco bench, tt, 800 MHz)
  parameter int          RHO        = 497,     // LSB per sixth per cycle, 12 fraction bits: 0.00222*f_R/(6*K_DCO) = 0.1214 (dco bench, tt, 800 MHz)
  parameter int          KCNT       = 328,     // LSB per count, 4 fraction bits: f_R/(16*K_DCO) = 20.49 (dco bench, tt, 800 MHz)
  parameter int          SEL_MARGIN = 64,      // predictor margin, sixths with 8 fraction bits (1/4 sixth)
  parameter int          PIPE       = 1,
  parameter int          SETTLE_CYC = 32,      // cycles in SETTLE
  parameter int          BS_SETTLE  = 4,       // band search: cycles settled before each count
  parameter int          LOCK_CYC   = 64,
  parameter int          LOCK_THR   = 96       // 1/16 UI in sixths with 8 fraction bits
) (
  input  logic          ckr,
  input  logic          rst_n,
  input  logic [3:0]    fcw,
  input  logic [5:0]    rv,
  input  logic [2:0]    bin,
  input  logic [2:0]    binl,
  input  logic [NT-1:0] therm,
  output logic [4:0]    band,
  output logic [7:0]    fine,
  output logic          dither,
  output logic [2:0]    sel,
  output logic          tdc_force,   // tdc_window held open (outside TRACK)
  output logic [2:0]    tdc_win,     // tdc_window's count, FCW - 3
  output logic          lock,
  output logic [2:0]    state,
  output logic signed [15:0] phi_e
);
  logic               bs_run, bs_done, preset, run, locked;
  logic [5:0]         rv_int;
  logic [9:0]         cnt_best;
  logic signed [10:0] cnt_err;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [17:0] phi_c;             // used when PIPE = 0
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [17:0] phi_q, phi_f;
  /* verilator lint_off UNUSEDSIGNAL */
  logic               phi_c_valid;           // used when PIPE = 0
  /* verilator lint_on UNUSEDSIGNAL */
  logic               phi_valid_q, pv_f;

  sequencer #(.SETTLE_CYC(SETTLE_CYC)) u_seq (
    .ckr, .rst_n, .bs_done, .locked, .state, .bs_run, .preset, .run);

  phase_detector #(.NT(NT), .INV_N6(INV_N6), .TDC_OFS(TDC_OFS), .CINT(CINT), .SEL_MARGIN(SEL_MARGIN)) u_pd (
    .ckr, .rst_n, .fcw, .rv, .bin, .binl, .therm, .preset, .run,
    .sel, .rv_int, .phi_c, .phi_c_valid, .phi_q, .phi_valid_q, .phi_out(phi_e));

  band_search #(.SETTLE_CYC(BS_SETTLE)) u_bs (
    .ckr, .rst_n, .run(bs_run), .fcw, .rv_int, .band, .done(bs_done), .cnt_best);

  assign cnt_err = $signed({3'b000, fcw, 4'b0000}) - $signed({1'b0, cnt_best});

  generate
    if (PIPE != 0) begin : g_pipe
      assign phi_f = phi_q;
      assign pv_f  = phi_valid_q;
    end else begin : g_nopipe
      assign phi_f = phi_c;
      assign pv_f  = phi_c_valid;
    end
  endgenerate

  pi_filter #(.ALPHA(ALPHA), .RHO(RHO), .KCNT(KCNT)) u_pi (
    .ckr, .rst_n, .run, .preset, .cnt_err, .phi(phi_f), .phi_valid(pv_f), .fine, .dither);

  lock_detect #(.LOCK_CYC(LOCK_CYC), .LOCK_THR(LOCK_THR)) u_ld (
    .ckr, .rst_n, .phi(phi_q), .phi_valid(phi_valid_q), .locked);

  assign lock = locked;

  // TDC window: the DCO-rate block opens TDC_EN tdc_win CKVD edges after CKR; forced open
  // outside TRACK, because the band search and the alignment read the TDC every cycle
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      tdc_force <= 1'b1;
      tdc_win   <= 3'd5;
    end else begin
      tdc_force <= (state != 3'd5);
      tdc_win   <= 3'(fcw - 4'd3);
    end
endmodule
