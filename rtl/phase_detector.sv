`timescale 1ps/1ps
// phase_detector: TDC decode, predictor and phase error of tramway-clock (architecture.md
// "Phase detection", design review R1, R2, R3). Units: a sixth of a DCO period ("sixth") with
// 8 fraction bits (Q8); 1 UI = 6 sixths = 1536.
//   code  = leading ones of THERM; miss: code == 0 or NT
//   BIN or BINL above 5 is a sampler that had not decided by CKR (it reads 6 while FREFD is low, and
//           can still be resolving at a sixth boundary): such an edge is a missed prediction whose
//           phase error is not used, and SEL holds
//   eps   = SEL*256 + t, t = (code + 1/2 - OFS)*inv_n6/4 (SEL applied for this edge; the half tap
//           centres the quantiser; OFS = TDC_OFS/256 taps is the TDC's offset: the TDC's flops
//           are clocked later than the sampler's, so a FREF on the SEL edge as the sampler sees it
//           reads OFS taps; the first tap sits 4.9-6.2 steps before it over the corners). eps is thus in the sampler's frame, and t
//           may be negative (FREF just before the SEL edge).
//           On a miss eps = BIN*256 + 128 (mid-bin of the sampler)
//   x     = eps - (BINL*256 + 128), u = round(x/1536): one integer both reduces eps mod 1 UI and
//           agrees it with the retimer's latched bin (review case 3), |x - 1536u| <= 768
//   phi_e = 1536*(R_R - R_V + c_int(BINL) + u) - eps + 128, wrapped to (-192, 192] sixths
// The +128 (+1/12 UI) puts lock mid-sixth 0 in the sampler's frame (R1): code = N6/2 + OFS there
// (about 11.3 at tt, 0.8 GHz). On entry to ACQUIRE, R_R <- round(R_V + eps - c)
// (R3, review case 1): the first phase error lies in (-1/2, 1/2] UI.
// Pairing: the counter captures R_V at CKR's rising edge and the logic takes RV at the falling
// edge after it, so at CKR n it reads R_V of edge n-1, while THERM, BIN and BINL (sampler and TDC
// at FREF', 1-2 T_V before CKR) are edge n's. R_V is therefore paired with edge n-1's eps, BINL
// and miss/BIN, held one cycle in stage 0; SEL's own prediction needs no R_V and stays on edge n.
// Pipeline: stage 0 registers THERM, BIN and BINL of edge n at CKR n and decodes them within the
// cycle (SEL for edge n+1 leaves from there); at CKR n+1 stage 1 registers t, the SEL applied (or
// BIN on a miss), its differences from BINL, R_V of edge n and R_R + c_int; stage 2 forms phi_e.
// The phase error of FREF edge n is in phi_q after CKR n+2. The band search's per-cycle count
// R_V - c_int(BINL) pairs the same way.
module phase_detector #(
  parameter int          NT         = 36,     // TDC taps
  parameter int          TDC_OFS    = 1520,   // TDC offset, taps with 8 fraction bits (5.94)
  parameter int          INV_RST    = 91,     // inv_n6 after reset (1024/11.27)
  parameter logic [11:0] CINT       = 12'b10_10_01_01_01_01, // c_int(BINL), 2 bits an entry, BINL 0 in [1:0]
  parameter int          SEL_MARGIN = 64      // predictor keeps FREF >= 1/4 sixth after the SEL edge
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic [3:0]         fcw,
  input  logic [5:0]         rv,
  input  logic [2:0]         bin,
  input  logic [2:0]         binl,
  input  logic [NT-1:0]      therm,
  input  logic               preset,     // this edge enters ACQUIRE; R_R is aligned at the next
  input  logic               run,        // ACQUIRE or TRACK
  input  logic               meas,       // phase error also formed outside run (calibration)
  input  logic [9:0]         inv_n6,     // 1024/N6_HAT (Q10), 16..256
  output logic [2:0]         sel,        // SEL for the next FREF edge, from registers within the cycle
  output logic [5:0]         rv_int,     // registered: R_V - c_int(BINL), both of edge n-1, at CKR n
  output logic signed [17:0] phi_c,      // stage 2, combinational
  output logic               phi_c_valid,
  output logic signed [17:0] phi_q,      // registered (0 when not valid)
  output logic               phi_valid_q,
  output logic signed [15:0] phi_out,    // registered, saturated to 16 bits for the port
  // the next three move only while meas is set, and are valid from its third edge
  output logic [5:0]         code_q,     // TDC code of phi_q's edge
  output logic               code_ok_q,  // that code is no miss and the sampler had decided
  output logic [2:0]         sel_q       // SEL applied at phi_q's edge
);
  localparam logic signed [17:0] PHI_MAX = 18'sd49152;   // 192 sixths

  // ---------------- stage 0: inputs registered, decode, SEL ----------------
  // THERM, BIN and BINL are latched at FREF', only 1-2 T_V before CKR, so they go straight into
  // registers. SEL for the next edge is formed from those registers within the cycle and leaves
  // without a register of its own: it has to settle before the TDC window opens, (FCW - 3) T_V
  // after CKR (5.0 ns at FCW 6), and the window's gate keeps its settling out of the line.
  logic [NT-1:0] therm_r;
  logic [2:0]    bin_r, binl_r;
  logic [2:0]    sel_r;                    // SEL applied at the edge held in therm_r
  logic [NT-1:0] lead;                     // lead[i]: bits 0..i all one
  logic [NT:0]   oh;                       // one-hot code
  logic          miss;
  logic signed [12:0] t;                   // (code + 1/2 - OFS)*inv_n6, sixths Q8, -4096..4095
  logic [2:0]    sel_n, sel_e;
  logic [1:0]    cint;
  logic [5:0]    rr_q, rr_now;

  // prefix ANDs, each a reduction, so the SEL path sees a tree rather than a 32-gate chain
  for (genvar i = 0; i < NT; i++) begin : g_lead
    assign lead[i] = &therm_r[i:0];
  end
  assign oh[0]  = !therm_r[0];
  assign oh[NT] = lead[NT-1];
  for (genvar i = 1; i < NT; i++) begin : g_decode
    assign oh[i] = lead[i-1] & !therm_r[i];
  end
  assign miss = oh[0] | oh[NT];

  logic [5:0] code;
  always_comb begin
    code = '0;
    for (int i = 1; i <= NT; i++) if (oh[i]) code = 6'(i);
  end

  // fraction of the code: t = (code + 1/2 - OFS)*inv_n6, Q8 from Q8 taps times Q10; it is only
  // registered (stage 1), so the multiply is off the SEL path
  logic signed [24:0] tprod;
  logic signed [14:0] t_w;
  assign tprod = (25'($signed({1'b0, code, 8'h80})) - 25'(TDC_OFS)) * 25'($signed({1'b0, inv_n6}));
  assign t_w   = 15'((tprod + 25'sd512) >>> 10);
  assign t     = (t_w > 15'sd4095) ? 13'sd4095 : (t_w < -15'sd4096) ? -13'sd4096 : 13'(t_w);

  // SEL step by thresholds on the code: j = -2 + #{m = -1..5 : t - SEL_MARGIN >= 256m}, and
  // t >= 256m + SEL_MARGIN exactly when code >= thr[m]
  localparam int NM = 7;
  function automatic int floor_div(input int a, input int b);   // floor(a/b), b > 0
    return (a >= 0) ? a / b : -((-a + b - 1) / b);
  endfunction
  function automatic int thr_of(input int m, input int inv);
    for (int c = 0; c <= NT; c++)
      if (floor_div((256 * c + 128 - TDC_OFS) * inv + 512, 1024) - SEL_MARGIN >= 256 * m) return c;
    return NT + 1;
  endfunction

  // The SEL path is short: each threshold is a thermometer mask (bits below thr[m] set), so
  // "code >= thr[m]" is one AND over THERM or-ed with the mask's complement, and the SEL for each
  // count of passed thresholds is ready in a register from the cycle before.
  logic [NT-1:0] mask [NM];
  logic [NM-1:0] passed;
  logic [2:0]    cand [NM+1];              // (SEL + k - 2) mod 6 for k passed thresholds
  logic [2:0]    sel_pred;
  for (genvar m = 0; m < NM; m++) begin : g_passed
    assign passed[m] = &(therm_r | ~mask[m]);
  end
  always_comb begin
    sel_pred = cand[0];
    for (int m = 0; m < NM; m++) if (passed[m]) sel_pred = cand[m + 1];
  end

  // a sampler still undecided at CKR: no prediction from this edge and no phase error
  logic late, late_q;
  assign late  = (binl_r > 3'd5) || (miss && bin_r > 3'd5);
  assign sel_n = late ? sel_r : miss ? bin_r : sel_pred;
  assign sel_e = miss ? bin_r : sel_r;
  assign sel   = sel_n;

  function automatic logic [2:0] mod6_step(input logic [2:0] base, input int k);  // (base + k) mod 6
    int v;
    v = int'(base) + k;
    return 3'((v < 0) ? v + 6 : (v >= 6) ? v - 6 : v);
  endfunction
  function automatic logic [NT-1:0] mask_of(input int c);   // bits 0..c-1 set
    logic [NT-1:0] r;
    for (int i = 0; i < NT; i++) r[i] = (i < c);
    return r;
  endfunction

  // thresholds: rescanned over the codes, one a cycle, whenever inv_n6 moves; t of the scanned
  // code is accumulated (t*1024 + 512 grows by 256*inv a code), so the scan needs no multiplier.
  // t only grows over the scan, so each threshold's flag is set up to one code and clear beyond
  // it: the last code found below is enough, and the new mask is decoded from it at the end.
  logic [9:0]         inv_s;
  logic               scan;
  logic [5:0]         sc;
  logic [5:0]         thr_s [NM];
  logic signed [24:0] acc_s, acc0;
  logic signed [14:0] st;
  logic [NM-1:0]      below;
  assign acc0 = (25'sd128 - 25'(TDC_OFS)) * 25'($signed({1'b0, inv_n6})) + 25'sd512;
  assign st   = 15'(acc_s >>> 10);
  for (genvar m = 0; m < NM; m++) begin : g_below
    assign below[m] = (st - 15'(SEL_MARGIN) < 15'sd256 * 15'(m - 1));
  end

  function automatic logic [NT-1:0] mask_below(input logic [5:0] c);   // bits 0..c-1 set
    logic [NT-1:0] r;
    for (int i = 0; i < NT; i++) r[i] = (6'(i) < c);
    return r;
  endfunction

  // clock gate: the scan runs only after inv_n6 moves
  logic scan_clk;
  clock_gate u_scan_gate (.ckr, .rst_n, .en(inv_n6 != inv_s || scan), .gclk(scan_clk));

  always_ff @(posedge scan_clk or negedge rst_n)
    if (!rst_n) begin
      inv_s <= 10'(INV_RST); scan <= 1'b0; sc <= '0; acc_s <= '0;
      for (int m = 0; m < NM; m++) begin
        mask[m]  <= mask_of(thr_of(m - 1, INV_RST));
        thr_s[m] <= '0;
      end
    end else if (inv_n6 != inv_s) begin
      inv_s <= inv_n6; scan <= 1'b1; sc <= '0; acc_s <= acc0;
      for (int m = 0; m < NM; m++) thr_s[m] <= '0;
    end else if (scan) begin
      for (int m = 0; m < NM; m++)
        if (below[m]) thr_s[m] <= sc + 6'd1;
      if (sc == 6'(NT)) begin
        scan <= 1'b0;
        for (int m = 0; m < NM; m++) mask[m] <= mask_below(thr_s[m]);
      end
      sc    <= sc + 6'd1;
      acc_s <= acc_s + (25'($signed({1'b0, inv_s})) <<< 8);
    end

  // ---------------- RV capture ----------------
  // RV is taken on CKR's falling edge. The counter moves RV 0.11 to 1.01 ns after CKR rises
  // (RV0 at ff_cold to RV5 at ss_hot), so a rising-edge flop behind the clock tree would catch a
  // mix of old and new bits. CKR stays high at least 2.7 ns, so the fall sees RV settled and
  // still holding the count that the rising edge used to read, and the detector's latency is
  // unchanged. From that fall to the next rise is CKR's low time only (2.3 ns at least), so R_V
  // passes it in a plain register and its arithmetic runs in stage 2. For the band search's count
  // R_V - c_int the fall also takes R_V - 1 and R_V - 2, formed from RV alone in the time it
  // leaves before the fall, and c_int picks one of the three at the rise.
  logic [5:0] rv_f, rv_f1, rv_f2;
  always_ff @(negedge ckr or negedge rst_n)
    if (!rst_n) begin
      rv_f  <= '0;
      rv_f1 <= 6'd63;
      rv_f2 <= 6'd62;
    end else begin
      rv_f  <= rv;
      rv_f1 <= rv - 6'd1;
      rv_f2 <= rv - 6'd2;
    end

  // ---------------- stage 1: registers of edge n at CKR n+1, with its R_V ----------------
  assign cint   = (binl_r > 3'd5) ? 2'd0 : CINT[2*binl_r +: 2]; // c_int of the edge R_V belongs to
  assign rr_now = rr_q + {2'b00, fcw};                      // R_R (mod 64), one step an edge

  logic signed [12:0] t_q;
  logic [2:0]        sel_e_q;
  logic [5:0]        rv_q, pc_q;           // R_V, and R_R + c_int of the same edge
  logic signed [4:0] dm_q;                 // SEL applied - BINL - 1
  logic signed [3:0] sm_q;                 // SEL applied - 1
  logic              v1_q, align_q;
  logic [5:0]        code_b;
  logic              ok_b;

  // ---------------- stage 2: phase error ----------------
  // phi_raw = 256*(g0 + 6u) + 128 - t, with g0 = 6*dk - SEL. Its high ten bits are formed for
  // each of the four values of u beside the rounding u itself, and u only selects among them;
  // the low eight bits are those of 128 - t. The wrap and the alignment's compare are likewise
  // taken for each u.
  logic signed [13:0] x;                   // eps - mid-bin of BINL, sixths Q8
  logic signed [13:0] xb;                  // eps - 128
  logic signed [2:0]  u;
  logic [1:0]         ui;                  // u + 1
  logic [5:0]         dk;                  // R_R - R_V + c_int (mod 64)
  logic signed [9:0]  g0;
  logic signed [13:0] w;                   // 128 - t
  logic signed [5:0]  wh;
  logic [7:0]         wl;
  logic signed [9:0]  h [4], hc;           // high bits of phi_raw for u = -1..2, and the chosen
  logic [3:0]         wrap, qgt;
  logic               wrap_c, qgt_c;

  assign x  = 14'(t_q) + 14'($signed({dm_q, 8'h80}));
  assign xb = 14'(t_q) + 14'($signed({sm_q, 8'h80}));
  assign u  = (x > 14'sd2304) ? 3'sd2 : (x > 14'sd768) ? 3'sd1 : (x < -14'sd768) ? -3'sd1 : 3'sd0;
  assign ui = 2'(u + 3'sd1);

  assign dk = pc_q - rv_q;
  assign g0 = 10'($signed(dk)) * 10'sd6 - $signed({7'b0, sel_e_q});
  assign w  = 14'sd128 - 14'(t_q);
  assign wh = 6'(w >>> 8);
  assign wl = w[7:0];

  // alignment on entry to ACQUIRE: with eps_a = eps - 1536u and q = eps_a - 128 (in -768..2048),
  // phi_e = 1536*dk - q; R_R moves by dk - round(q/1536) so that phi_e is in (-1/2, 1/2] UI
  for (genvar k = 0; k < 4; k++) begin : g_cand
    assign h[k]    = g0 + 10'sd6 * 10'(k - 1) + 10'(wh);
    assign wrap[k] = (h[k] < -10'sd192) || (h[k] == -10'sd192 && wl == 8'd0);
    assign qgt[k]  = (xb > 14'(768 + 1536 * (k - 1)));
  end
  assign hc     = h[ui];
  assign wrap_c = wrap[ui];
  assign qgt_c  = qgt[ui];

  logic signed [9:0] hw;                   // high bits of phi_e after the wrap
  assign hw          = wrap_c ? hc + 10'sd384 : hc;
  assign phi_c       = {hw, wl};
  assign phi_c_valid = v1_q;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      therm_r <= '0; bin_r <= '0; binl_r <= '0; sel_r <= '0;
      for (int k = 0; k <= NM; k++) cand[k] <= mod6_step(3'd0, k - 2);
      rr_q <= '0; rv_int <= '0;
      t_q <= '0; sel_e_q <= '0; rv_q <= '0; pc_q <= '0; dm_q <= -5'sd1; sm_q <= -4'sd1;
      v1_q <= 1'b0; align_q <= 1'b0;
      late_q <= 1'b0;
      phi_q <= '0; phi_valid_q <= 1'b0; phi_out <= '0;
    end else begin
      therm_r <= therm;
      bin_r   <= bin;
      binl_r  <= binl;
      sel_r   <= sel_n;
      for (int k = 0; k <= NM; k++) cand[k] <= mod6_step(sel_n, k - 2);
      rr_q    <= align_q ? rr_now - dk + {5'b0, qgt_c} : rr_now;
      rv_int  <= (cint == 2'd0) ? rv_f : (cint == 2'd1) ? rv_f1 : rv_f2;
      t_q     <= miss ? 13'sd128 : t;
      sel_e_q <= sel_e;
      rv_q    <= rv_f;
      pc_q    <= rr_now + {4'b0000, cint};
      dm_q    <= 5'({2'b00, sel_e}) - 5'({2'b00, binl_r}) - 5'sd1;
      sm_q    <= 4'({1'b0, sel_e}) - 4'sd1;
      align_q <= preset;
      late_q  <= late;
      v1_q    <= (run || meas) && !align_q && !late;  // not used: the edge captured while R_R is aligned, a late one
      phi_q       <= v1_q ? phi_c : '0;
      phi_valid_q <= v1_q;
      phi_out     <= !v1_q ? '0 :
                     (hw > 10'sd127)  ? 16'sh7fff :
                     (hw < -10'sd128) ? 16'sh8000 : 16'(phi_c);
    end

  // ---------------- the calibration's copies ----------------
  // Only gain_cal reads these, and only while it is busy, from the third edge after its start,
  // so they are clocked while meas is set.
  logic cal_clk;
  clock_gate u_cal_gate (.ckr, .rst_n, .en(meas), .gclk(cal_clk));

  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      code_b <= '0; code_q <= '0; ok_b <= 1'b0; code_ok_q <= 1'b0; sel_q <= '0;
    end else begin
      code_b    <= code;
      ok_b      <= !miss && !late;
      code_q    <= code_b;
      code_ok_q <= ok_b;
      sel_q     <= sel_e_q;
    end

`ifndef SYNTHESIS
  initial for (int b = 0; b < 6; b++)
    assert (CINT[2*b +: 2] != 2'd3) else $error("phase_detector: c_int(%0d) = 3, above the count's R_V - 2", b);

  always @(posedge ckr) if (rst_n) begin
    assert (sel_r <= 3'd5) else $error("phase_detector: sel %0d out of 0..5", sel_r);
    assert (phi_c > -PHI_MAX && phi_c <= PHI_MAX)
      else $error("phase_detector: phi_e %0d out of (-192, 192] sixths", phi_c);
    assert (late_q || (x - 14'(u) * 14'sd1536 >= -14'sd768 && x - 14'(u) * 14'sd1536 <= 14'sd768))
      else $error("phase_detector: eps not agreed with BINL (x %0d, u %0d)", x, u);
    assert ($countones(oh) == 1) else $error("phase_detector: TDC decode not one-hot");
    assert (scan || miss || late || inv_s != inv_n6 ||
            sel_pred == mod6_step(sel_r, int'(((t_w - 15'(SEL_MARGIN)) >>> 8) > 15'sd5 ? 15'sd5 : ((t_w - 15'(SEL_MARGIN)) >>> 8))))
      else $error("phase_detector: SEL %0d by thresholds, step %0d from t", sel_pred, (t_w - 15'(SEL_MARGIN)) >>> 8);
  end
`endif
endmodule
