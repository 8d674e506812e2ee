`timescale 1ps/1ps
// =================================================================================================
// adpll_logic.sv   the loop's logic, clocked by CKR
// =================================================================================================
// Phase detector, PI filter with sigma-delta dither, band search, gain calibration, sequencer,
// lock and loss detector, register block and the TDC window's controls. Outputs come from
// registers through static selects (overrides, band floor, calibration). LOCK is LOCKED gated by
// the raw REF_LOST, because without FREF there is no CKR to clock it down.
// Latency: RV at CKR n is the count captured at CKR n-1 (the counter and the logic share CKR's
// rising edge), so the phase detector pairs it with edge n-1's TDC, BIN and BINL, held one cycle,
// and forms the phase error one stage later: the phase error of FREF edge n is in phi_e after
// CKR n+2; with PIPE = 1 the filter registers its products at CKR n+3 and sets FINE at CKR n+4,
// which first moves the phase at FREF n+5 (4 CKR cycles from edge to FINE; PIPE = 0: 3).
module adpll_logic #(
  // defaults: the blocks as measured at tt (dco bench: K_DCO = 0.305 MHz/LSB at 800 MHz, band 19;
  // model bench's TDC deck: step 18.5 ps, N6 = 11.27 taps a sixth at 0.8 GHz, the first tap 105 ps
  // before the sampler's boundary); f_R = 100 MHz.
  // ALPHA and RHO are the gains used until a calibration succeeds (and the overrides' reset values)
  parameter int          NT         = 32,      // TDC taps (blocks/tdc.spice)
  parameter int          INV_N6     = 23,      // round(256/N6_HAT) = round(256/11.27) (model bench's TDC deck, tt, 0.8 GHz)
  parameter int          TDC_OFS    = 1520,    // TDC offset, taps, 8 fraction bits: 5.94, within the corners' 4.86-6.19 (model bench's TDC deck)
  parameter logic [11:0] CINT       = 12'b10_10_01_01_01_01, // c_int(BINL) = {2,2,1,1,1,1} for BINL 5..0
  parameter int          ALPHA      = 1318,    // LSB per sixth, 8 fraction bits: 0.0942*f_R/(6*K_DCO) = 5.150 (dco bench, tt, 800 MHz)
  parameter int          RHO        = 497,     // LSB per sixth per cycle, 12 fraction bits: 0.00222*f_R/(6*K_DCO) = 0.1214 (dco bench, tt, 800 MHz)
  parameter int          KCNT       = 328,     // LSB per count, 4 fraction bits: f_R/(16*K_DCO) = 20.49 (dco bench, tt, 800 MHz)
  parameter int          SEL_MARGIN = 64,      // predictor margin, sixths with 8 fraction bits (1/4 sixth)
  parameter int          PIPE       = 1,
  parameter int          SETTLE_CYC = 32,      // cycles in SETTLE
  parameter int          BS_SETTLE  = 4,       // band search: cycles settled before each count
  parameter int          LOCK_CYC   = 64,
  parameter int          LOCK_THR   = 96,      // 1/16 UI in sixths with 8 fraction bits
  parameter int          FCW_RST    = 8,       // FCW register after reset
  parameter int          BAND_MIN   = 0,       // band floor: the lowest band reaching 0.57 GHz at ff_cold (dco bench, schematic)
  parameter int          ALPHA_N    = 3590,    // normalised gains for 1.5 MHz (gain_cal, band_step): alpha Q16,
  parameter int          RHO_N      = 787,     // rho Q20
  parameter int          STEP_GUESS = 76       // band step in fine codes for the first step probes (dco bench, tt, 27 C: 79-81)
) (
  input  logic          ckr,
  input  logic          rst_n,
  input  logic          ref_lost,    // ref_watch, asynchronous
  input  logic          reg_req,
  input  logic          reg_we,
  input  logic [3:0]    reg_addr,
  input  logic [15:0]   reg_wdata,
  output logic          reg_ack,
  output logic [15:0]   reg_rdata,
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
  output logic          ref_clr,     // ref_watch's CLR
  output logic [2:0]    state,
  output logic signed [15:0] phi_e
);
  logic               bs_run, bs_done, preset, preset_keep, run, locked, loss, cal_valid;
  logic               cal_start, cal_busy, cal_done, cal_ok, cal_err;
  logic [3:0]         fcw;
  logic [5:0]         rv_int;
  logic [9:0]         cnt_best;
  logic signed [10:0] cnt_err;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [17:0] phi_c;             // used when PIPE = 0
  logic               phi_c_valid;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [17:0] phi_q, phi_f;
  logic               phi_valid_q, pv_f;
  logic [5:0]         code_q;
  logic               code_ok_q;
  logic [2:0]         sel_q;
  logic [9:0]         inv_n6, n6_hat;
  logic [11:0]        k_hat, cal_alpha, alpha;
  logic [9:0]         cal_rho, rho;
  logic signed [15:0] lock_code;
  logic [4:0]         bs_band, band_n;
  logic [7:0]         pi_fine, fine_n;
  logic               pi_dither;

  // register port
  logic        enable, restart, open_loop, fcw_change;
  logic        ovr_band, ovr_fine, ovr_alpha, ovr_rho, ovr_int;
  logic [4:0]  band_ovr, band_min;
  logic [7:0]  fine_ovr;
  logic [11:0] alpha_ovr;
  logic [9:0]  rho_ovr;
  logic signed [15:0] int_ovr;
  logic        ref_lost_q;

  // REF_LOST synchroniser
  // FREF back after about 64 T_V puts REF_LOST's rise within a CKR edge's capture window, and
  // TRACK to HOLD moves two state bits, so the sequencer, the filter and STATUS take it after two
  // flops. The raw signal gates LOCK alone, which must fall while CKR is stopped.
  logic [1:0] ref_lost_sync;
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) ref_lost_sync <= '0;
    else        ref_lost_sync <= {ref_lost_sync[0], ref_lost};
  assign ref_lost_q = ref_lost_sync[1];

  regs #(.FCW_RST(FCW_RST), .ALPHA_RST(ALPHA), .RHO_RST(RHO), .BAND_MIN(BAND_MIN)) u_regs (
    .ckr, .rst_n, .req(reg_req), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
    .ack(reg_ack), .rdata(reg_rdata),
    .enable, .restart, .open_loop, .fcw, .fcw_change,
    .ovr_band, .ovr_fine, .ovr_alpha, .ovr_rho, .ovr_int,
    .band_ovr, .fine_ovr, .alpha_ovr, .rho_ovr, .int_ovr, .band_min, .ref_clr,
    .state, .locked, .loss, .ref_lost(ref_lost_q), .err_set(cal_done && cal_err && state == 3'd3), .cal_valid,
    .k_hat, .n6_hat, .band, .fine, .phi_e, .alpha, .rho);

  sequencer #(.SETTLE_CYC(SETTLE_CYC)) u_seq (
    .ckr, .rst_n, .enable, .restart, .fcw_change, .ref_lost(ref_lost_q),
    .bs_done, .cal_done, .cal_ok, .locked, .loss,
    .state, .bs_run, .cal_start, .preset, .preset_keep, .run, .cal_valid);

  phase_detector #(.NT(NT), .TDC_OFS(TDC_OFS), .INV_RST(INV_N6 * 4), .CINT(CINT), .SEL_MARGIN(SEL_MARGIN)) u_pd (
    .ckr, .rst_n, .fcw, .rv, .bin, .binl, .therm, .preset, .run, .meas(cal_busy), .inv_n6,
    .sel, .rv_int, .phi_c, .phi_c_valid, .phi_q, .phi_valid_q, .phi_out(phi_e),
    .code_q, .code_ok_q, .sel_q);

  band_search #(.SETTLE_CYC(BS_SETTLE)) u_bs (
    .ckr, .rst_n, .run(bs_run), .fcw, .rv_int, .band(bs_band), .done(bs_done), .cnt_best);

  gain_cal #(.ALPHA_DEF(ALPHA), .RHO_DEF(RHO), .INV_DEF(INV_N6 * 4), .ALPHA_N(ALPHA_N), .RHO_N(RHO_N)) u_cal (
    .ckr, .rst_n, .start(cal_start), .fcw,
    .m_phi(phi_q), .m_valid(phi_valid_q), .m_code(code_q), .m_code_ok(code_ok_q), .m_sel(sel_q),
    .busy(cal_busy), .fine(fine_n), .done(cal_done), .ok(cal_ok), .err(cal_err),
    .inv_n6, .alpha(cal_alpha), .rho(cal_rho), .n6_hat, .k_hat, .lock_code);

  // The filter holds from the synchroniser's output, one cycle before HOLD. The first edge after a
  // gap reaches the integrator at the fourth CKR edge after it, so a REF_LOST that rises up to two
  // CKR cycles after FREF's return (72 T_V at 0.6 GHz) still keeps its phase error out.
  logic filter_hold;
  assign filter_hold = (state == 3'd6) || ref_lost_q;

  // band steps and gain tracking in TRACK
  logic               bst_track, bst_keep, bst_probe, bst_step, bst_gains, bst_band_on;
  logic [4:0]         bst_band, band_base;
  logic [7:0]         bst_fine;
  logic signed [15:0] bst_step_val;
  logic [11:0]        bst_alpha;
  logic [9:0]         bst_rho;
  assign bst_track = (state == 3'd5) && !open_loop && !filter_hold && !ovr_fine && !ovr_int;
  assign bst_keep  = (state == 3'd4) || (state == 3'd5) || (state == 3'd6);
  assign band_base = ovr_band ? band_ovr : bs_band;

  band_step #(.ALPHA_N(ALPHA_N), .RHO_N(RHO_N), .STEP_GUESS(STEP_GUESS)) u_bst (
    .ckr, .rst_n, .track(bst_track), .keep(bst_keep), .band_base, .band_min, .fine(pi_fine),
    .phi(phi_q), .phi_valid(phi_valid_q), .band(bst_band), .probe(bst_probe), .band_on(bst_band_on),
    .probe_fine(bst_fine),
    .int_step(bst_step), .int_step_val(bst_step_val), .gains_ok(bst_gains), .alpha(bst_alpha),
    .rho(bst_rho));

  assign cnt_err = $signed({3'b000, fcw, 4'b0000}) - $signed({1'b0, cnt_best});
  assign alpha   = ovr_alpha ? alpha_ovr : bst_gains ? bst_alpha : cal_alpha;
  assign rho     = ovr_rho   ? rho_ovr   : bst_gains ? bst_rho   : cal_rho;

  generate
    if (PIPE != 0) begin : g_pipe
      assign phi_f = phi_q;
      assign pv_f  = phi_valid_q && !open_loop;
    end else begin : g_nopipe
      assign phi_f = phi_c;
      assign pv_f  = phi_c_valid && !open_loop;
    end
  endgenerate

  // the integrator's preset: the calibration's lock code, the band search's count, or kept
  logic [1:0]         preset_sel;
  logic signed [15:0] preset_val;
  assign preset_sel = preset_keep ? 2'd2 : (ovr_int || cal_ok) ? 2'd1 : 2'd0;
  assign preset_val = ovr_int ? int_ovr : lock_code;

  pi_filter #(.KCNT(KCNT)) u_pi (
    .ckr, .rst_n, .run, .preset, .preset_sel, .preset_val, .int_hold(ovr_int), .hold(filter_hold),
    .step(bst_step && bst_track), .step_val(bst_step_val),
    .alpha, .rho, .cnt_err, .phi(phi_f), .phi_valid(pv_f), .fine(pi_fine), .dither(pi_dither));

  lock_detect #(.LOCK_CYC(LOCK_CYC), .LOCK_THR(LOCK_THR)) u_ld (
    .ckr, .rst_n, .run, .loss_arm(!open_loop), .phi(phi_q), .phi_valid(phi_valid_q && run), .fine,
    .locked, .loss);

  // codes to the DCO: the band floored at band_min; FINE from the calibration while it runs, and
  // from a probe for one cycle in TRACK; in ACQUIRE, TRACK and HOLD the band carries the steps
  logic [4:0] band_sel;
  assign band_sel = (bst_keep && bst_band_on) ? bst_band : band_base;
  assign band_n   = (band_sel < band_min) ? band_min : band_sel;

  assign band = band_n;
  // between the calibration's end and the preset FINE sits at the predicted lock code
  logic signed [8:0] cal_end;
  logic [7:0]        fine_end;
  assign cal_end  = 9'sd128 + 9'((lock_code + 16'sd128) >>> 8);
  assign fine_end = !cal_ok ? 8'd128 : (cal_end < 0) ? 8'd0 : (cal_end > 9'sd255) ? 8'd255 : cal_end[7:0];
  assign fine   = ovr_fine ? fine_ovr : (state == 3'd3) ? (cal_busy ? fine_n : fine_end) :
                  bst_probe ? bst_fine : pi_fine;
  assign dither = !ovr_fine && state != 3'd3 && pi_dither;
  assign lock   = locked && !ref_lost;

  // TDC window: the DCO-rate block opens TDC_EN tdc_win CKVD edges after CKR; forced open
  // outside TRACK, because the band search, the calibration and the alignment read the TDC
  // every cycle
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      tdc_force <= 1'b1;
      tdc_win   <= 3'd5;
    end else begin
      tdc_force <= (state != 3'd5);
      tdc_win   <= 3'(fcw - 4'd3);
    end
endmodule
