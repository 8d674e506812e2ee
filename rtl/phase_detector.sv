`timescale 1ps/1ps
// phase_detector: TDC decode, predictor and phase error of tramway-clock (architecture.md
// "Phase detection", design review R1, R2, R3). Units: a sixth of a DCO period ("sixth") with
// 8 fraction bits (Q8); 1 UI = 6 sixths = 1536.
//   code  = leading ones of THERM; miss: code == 0 or NT
//   BIN or BINL above 5 is a sampler that had not decided by CKR (it reads 6 while FREFD is low, and
//           can still be resolving at a sixth boundary): such an edge is a missed prediction whose
//           phase error is not used, and SEL holds
//   eps   = SEL*256 + t, t = (code + 1/2 - OFS)*INV_N6   (SEL applied for this edge; the half tap
//           centres the quantiser; OFS = TDC_OFS/256 taps is the TDC's offset: FREF' reaches the
//           TDC's flops later than the SEL phase reaches the line, so a FREF on the SEL edge reads
//           OFS taps, 5.28 at tt). eps is thus in the sampler's frame (the true one; its flops see
//           the phases without that offset), t may be negative (FREF just before the SEL edge).
//           On a miss eps = BIN*256 + 128 (mid-bin of the sampler)
//   x     = eps - (BINL*256 + 128), u = round(x/1536): one integer both reduces eps mod 1 UI and
//           agrees it with the retimer's latched bin (review case 3), |x - 1536u| <= 768
//   phi_e = 1536*(R_R - R_V + c_int(BINL) + u) - eps + 128, wrapped to (-192, 192] sixths
// The +128 (+1/12 UI) puts lock mid-sixth 0 in the sampler's frame (R1): code = N6/2 + OFS there
// (about 10.4 at tt, 0.8 GHz). On entry to ACQUIRE, R_R <- round(R_V + eps - c)
// (R3, review case 1): the first phase error lies in (-1/2, 1/2] UI.
// Pairing: the counter captures R_V at CKR's rising edge and the logic samples RV on that same
// edge, so at CKR n it reads R_V of edge n-1, while THERM, BIN and BINL (sampler and TDC at
// FREF', 1-2 T_V before CKR) are edge n's. R_V is therefore paired with edge n-1's eps, BINL and
// miss/BIN, held one cycle in stage 0; SEL's own prediction needs no R_V and stays on edge n.
// Pipeline (timing at ~5.5 ns, R5): stage 0 decodes the thermometer and registers t, the SEL
// applied (or BIN on a miss) and BINL of edge n; at CKR n+1, with R_V of edge n, stage 1
// registers the integer part G0 = 6*(R_R - R_V + c_int) - SEL; stage 2 forms phi_e. The phase
// error of FREF edge n is in phi_q after CKR n+2. SEL for edge n+1 is set at CKR n straight
// from THERM. The band search's per-cycle count R_V - c_int(BINL) pairs the same way.
module phase_detector #(
  parameter int          NT         = 36,     // TDC taps
  parameter int          INV_N6     = 22,     // round(256/N6_HAT), 1..63
  parameter int          TDC_OFS    = 1351,   // TDC offset, taps with 8 fraction bits (5.28 at tt)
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
  output logic [2:0]         sel,        // registered: SEL for the next FREF edge
  output logic [5:0]         rv_int,     // registered: R_V - c_int(BINL), both of edge n-1, at CKR n
  output logic signed [17:0] phi_c,      // stage 2, combinational
  output logic               phi_c_valid,
  output logic signed [17:0] phi_q,      // registered (0 when not valid)
  output logic               phi_valid_q,
  output logic signed [15:0] phi_out     // registered, saturated to 16 bits for the port
);
  localparam logic signed [17:0] PHI_MAX = 18'sd49152;   // 192 sixths

  // ---------------- stage 0: thermometer decode, SEL; stage 1: integer part ----------------
  logic [NT-1:0] lead;                     // lead[i]: bits 0..i all one
  logic [NT:0]   oh;                       // one-hot code
  logic          miss;
  logic signed [12:0] t;                   // (code + 1/2 - OFS)*INV_N6, sixths Q8, -4096..4095
  logic signed [3:0] j;                    // floor((t - SEL_MARGIN)/256): sixths SEL moves by, -8..7
  logic signed [4:0] sj;
  logic [2:0]    sel_n, sel_e;
  logic [1:0]    cint;
  logic [5:0]    rr_q, rr_now, dk;
  logic signed [9:0] g0;

  assign lead[0] = therm[0];
  assign oh[0]   = !therm[0];
  assign oh[NT]  = lead[NT-1];
  for (genvar i = 1; i < NT; i++) begin : g_decode
    assign lead[i] = lead[i-1] & therm[i];
    assign oh[i]   = lead[i-1] & !therm[i];
  end
  assign miss = oh[0] | oh[NT];

  // tap -> fraction and tap -> SEL step as one-hot lookups (constants per tap)
  function automatic int floor_div(input int a, input int b);   // floor(a/b), b > 0
    return (a >= 0) ? a / b : -((-a + b - 1) / b);
  endfunction
  function automatic int t_tap(input int i);                     // round((i + 1/2 - OFS)*INV_N6), Q8
    return floor_div((256 * i + 128 - TDC_OFS) * INV_N6 + 128, 256);
  endfunction
  function automatic logic signed [12:0] t_of(input logic [NT:0] o);
    logic [12:0] r;
    r = '0;
    for (int i = 1; i < NT; i++) if (o[i]) r = r | 13'(t_tap(i));
    return r;
  endfunction
  function automatic logic signed [3:0] j_of(input logic [NT:0] o);
    logic [3:0] r;
    r = '0;
    for (int i = 1; i < NT; i++) if (o[i]) r = r | 4'(floor_div(t_tap(i) - SEL_MARGIN, 256));
    return r;
  endfunction
  // the lookups' ranges hold the whole span: t in 13 bits, j in -8..7
  if (t_tap(1) < -4096 || t_tap(NT - 1) > 4095 ||
      floor_div(t_tap(1) - SEL_MARGIN, 256) < -8 || floor_div(t_tap(NT - 1) - SEL_MARGIN, 256) > 7)
  begin : g_range_error
    $error("phase_detector: NT, INV_N6, TDC_OFS out of the lookups' range");
  end
  assign t = t_of(oh);
  assign j = j_of(oh);
  assign sj    = 5'(sel) + 5'(j);
  // a sampler still undecided at CKR: no prediction from this edge and no phase error
  logic late, late_a, late_q;
  assign late  = (binl > 3'd5) || (miss && bin > 3'd5);
  assign sel_n = late ? sel :
                 miss ? bin :
                 (sj < 0)     ? 3'(sj + 5'sd6) :
                 (sj >= 5'sd12) ? 3'(sj - 5'sd12) :
                 (sj >= 5'sd6)  ? 3'(sj - 5'sd6) : 3'(sj);
  assign sel_e = miss ? bin : sel;

  // stage 0 registers: edge n's fraction, SEL applied (BIN on a miss) and BINL, to meet R_V of
  // edge n at CKR n+1
  logic signed [12:0] t_a;
  logic [2:0]        sel_e_a, binl_a;

  assign cint   = (binl_a > 3'd5) ? 2'd0 : CINT[2*binl_a +: 2]; // c_int of the edge R_V belongs to
  assign rr_now = rr_q + {2'b00, fcw};                      // R_R (mod 64), one step an edge
  assign dk     = rr_now - rv + {4'b0000, cint};
  assign g0     = 10'($signed(dk)) * 10'sd6 - $signed({7'b0, sel_e_a});

  logic signed [12:0] t_q;
  logic [2:0]        sel_e_q, binl_q;
  logic [5:0]        dk_q;
  logic signed [9:0] g0_q;
  logic              v1_q, align_q;

  // ---------------- stage 2: phase error ----------------
  logic signed [13:0] x;                   // eps - mid-bin of BINL, sixths Q8
  logic signed [2:0]  u;
  logic signed [17:0] phi_raw;
  logic signed [13:0] q;
  logic [5:0]         corr;

  assign x = $signed({3'b000, sel_e_q, 8'h00}) - $signed({3'b000, binl_q, 8'h80}) + 14'(t_q);
  assign u = (x > 14'sd2304) ? 3'sd2 : (x > 14'sd768) ? 3'sd1 : (x < -14'sd768) ? -3'sd1 : 3'sd0;
  always_comb begin
    phi_raw = 18'(g0_q + 10'(u) * 10'sd6) * 18'sd256 + 18'sd128 - 18'(t_q);
    phi_c   = (phi_raw <= -PHI_MAX) ? 18'(phi_raw + 18'sd98304) : phi_raw;
  end
  assign phi_c_valid = v1_q;
  // alignment on entry to ACQUIRE: with eps_a = eps - 1536u and q = eps_a - 128 (in -768..2048),
  // phi_e = 1536*dk - q; R_R moves by corr = dk - round(q/1536) so that phi_e is in (-1/2, 1/2] UI
  assign q    = x - 14'(u) * 14'sd1536 + $signed({3'b000, binl_q, 8'h00});
  assign corr = dk_q - {5'b0, (q > 14'sd768)};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      rr_q <= '0; sel <= '0; rv_int <= '0; t_a <= '0; sel_e_a <= '0; binl_a <= '0;
      t_q <= '0; sel_e_q <= '0; binl_q <= '0; dk_q <= '0; g0_q <= '0; v1_q <= 1'b0; align_q <= 1'b0;
      late_a <= 1'b0; late_q <= 1'b0;
      phi_q <= '0; phi_valid_q <= 1'b0; phi_out <= '0;
    end else begin
      rr_q    <= align_q ? rr_now - corr : rr_now;
      sel     <= sel_n;
      t_a     <= miss ? 13'sd128 : t;
      sel_e_a <= sel_e;
      binl_a  <= binl;
      rv_int  <= rv - {4'b0000, cint};
      t_q     <= t_a;
      sel_e_q <= sel_e_a;
      binl_q  <= binl_a;
      dk_q    <= dk;
      g0_q    <= g0;
      align_q <= preset;
      late_a  <= late;
      late_q  <= late_a;
      v1_q    <= run && !align_q && !late_a;  // not used: the edge captured while R_R is aligned, a late one
      phi_q       <= v1_q ? phi_c : '0;
      phi_valid_q <= v1_q;
      phi_out     <= !v1_q ? '0 :
                     (phi_c > 18'sd32767)  ? 16'sh7fff :
                     (phi_c < -18'sd32768) ? 16'sh8000 : 16'(phi_c);
    end

`ifndef SYNTHESIS
  always @(posedge ckr) if (rst_n) begin
    assert (sel <= 3'd5) else $error("phase_detector: sel %0d out of 0..5", sel);
    assert (phi_c > -PHI_MAX && phi_c <= PHI_MAX)
      else $error("phase_detector: phi_e %0d out of (-192, 192] sixths", phi_c);
    assert (late_q || (x - 14'(u) * 14'sd1536 >= -14'sd768 && x - 14'(u) * 14'sd1536 <= 14'sd768))
      else $error("phase_detector: eps not agreed with BINL (x %0d, u %0d)", x, u);
    assert ($countones(oh) == 1) else $error("phase_detector: TDC decode not one-hot");
  end
`endif
endmodule
