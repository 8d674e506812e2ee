`timescale 1ps/1ps
// =================================================================================================
// loop_top.sv   the loop model: block models around the logic's RTL
// =================================================================================================
// The logic runs on a CKR of 10 ns in simulation time, while the blocks keep the physical times
// in reals. Each FREF edge is evaluated between two CKR edges, at ckr's falling edge, so at the
// next CKR the logic reads THERM, BIN and BINL of that edge. The counter puts the edge's count
// on RV at that CKR's rise, and the logic takes it at the falling edge after.
module loop_top #(
  parameter int INV_N6  = 23,
  parameter int TDC_OFS = 1520,
  parameter int ALPHA   = 1318,
  parameter int RHO     = 497,
  parameter int FCW_RST = 8,
  parameter int SEED    = 1
);
  import plant::*;

  localparam real T_R            = 1.0e12 / F_REF_HZ;   // ps
  localparam real T0             = 10000.0;             // FREF edge 0
  localparam real FREF_JITTER_PS = 0.35;                // FREF's own white phase noise, rms an edge
  localparam int  MAX_TONES      = 32;

  // ---------------------------------------------------------------- controls (testbench)
  bit  fref_noise = 1'b1;
  real step_ps    = 0.0;               // FREF's delay from edge step_edge on
  longint step_edge = 1 << 40;
  int  n_tones    = 0;                 // FREF's delay: sum of a sin(2 pi f (k - k0) T_R + p), ramped in
  real tone_hz [MAX_TONES];
  real tone_ps [MAX_TONES];
  real tone_rad [MAX_TONES];
  int  mod_ramp   = 256;
  longint mod_from = 1 << 40;
  bit  pins_preset = 1'b0;             // the pins carry preset codes (step mode, before the deposit)
  logic [4:0] preset_band = '0;
  logic [7:0] preset_fine = 8'd128;
  real place_frac = 0.0;               // one-shot: the ring's phase at FREFD of edge place_edge
  longint place_edge = -1;

  // ---------------------------------------------------------------- logic
  logic          ckr = 1'b1;
  logic          rst_n = 1'b0;
  logic          reg_req = 1'b0, reg_we = 1'b0, reg_ack;
  logic [3:0]    reg_addr = '0;
  logic [15:0]   reg_wdata = '0, reg_rdata;
  logic [5:0]    rv = '0;
  logic [2:0]    bin = '0, binl = '0;
  logic [NT-1:0] therm = '0;
  logic [4:0]    band;
  logic [7:0]    fine;
  logic          dither, tdc_force, lock, ref_clr;
  logic [2:0]    sel, tdc_win, state;
  logic signed [15:0] phi_e;

  always #5000 ckr = ~ckr;

  adpll_logic #(.NT(NT), .INV_N6(INV_N6), .TDC_OFS(TDC_OFS), .ALPHA(ALPHA), .RHO(RHO),
                .FCW_RST(FCW_RST)) u_logic (
    .ckr, .rst_n, .ref_lost(1'b0), .reg_req, .reg_we, .reg_addr, .reg_wdata, .reg_ack, .reg_rdata,
    .rv, .bin, .binl, .therm, .band, .fine, .dither, .sel, .tdc_force, .tdc_win, .lock, .ref_clr,
    .state, .phi_e);

  // ---------------------------------------------------------------- blocks
  dco_model #(.SEED(SEED)) u_dco ();
  sampler_predictor_model u_smp ();
  tdc_model u_tdc ();
  retimer_model u_ret ();
  counter_model u_cnt ();
  divider_model u_div ();

  // ---------------------------------------------------------------- FREF
  longint unsigned rs;
  function automatic real urand();
    rs = rs ^ (rs >> 12); rs = rs ^ (rs << 25); rs = rs ^ (rs >> 27);
    return (real'((rs * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction
  function automatic real gauss();
    return $sqrt(-2.0 * $ln(urand())) * $cos(6.283185307179586 * urand());
  endfunction
  initial begin
    rs = 64'h2545f4914f6cdd1d ^ (64'(SEED) * 64'h9e3779b97f4a7c15);
    void'(urand());
  end

  function automatic real modulation(input longint k);
    real d, r;
    d = 0.0;
    r = (k - mod_from >= mod_ramp) ? 1.0 : real'(k - mod_from) / real'(mod_ramp);
    if (k >= mod_from)
      for (int i = 0; i < n_tones; i++)
        d += r * tone_ps[i] * $sin(6.283185307179586 * tone_hz[i] * real'(k - mod_from) * T_R * 1.0e-12 + tone_rad[i]);
    return d;
  endfunction

  // ---------------------------------------------------------------- one FREF edge a CKR cycle
  longint k_edge = -1;                 // the last FREF edge evaluated
  real    t_fref = 0.0, th_fref = 0.0, d_mod = 0.0, t_frefd = 0.0, th_frefd = 0.0;
  real    t_ckr = 0.0, t_en = 0.0;
  longint div_next = 0;

  // code_skew: 1 delays BAND by one CKR cycle against FINE, -1 FINE against BAND (band step cases)
  int         code_skew = 0;
  logic [4:0] band_d = '0;
  logic [7:0] fine_d = 8'd128;
  always @(posedge ckr) begin band_d <= band; fine_d <= fine; end
  wire [4:0] band_o   = pins_preset ? preset_band : (code_skew > 0) ? band_d : band;
  wire [7:0] fine_o   = pins_preset ? preset_fine : (code_skew < 0) ? fine_d : fine;
  wire       dither_o = pins_preset ? 1'b0 : dither;

  always @(negedge ckr) begin : evaluate
    real    t_s, jit, t_v;
    logic [2:0] sel_a, bin_n, binl_n;
    logic [NT-1:0] therm_n;
    longint k_c;
    real    t_c;

    // codes of the last CKR
    k_edge++;
    if (k_edge > 0) u_dco.apply(band_o, fine_o, dither_o, t_ckr + CODE_PS);
    else            u_dco.apply(band_o, fine_o, dither_o, 0.0);

    // FREF: modulation, step and its own white noise
    d_mod  = modulation(k_edge);
    jit    = fref_noise ? FREF_JITTER_PS * gauss() : 0.0;
    t_fref = T0 + real'(k_edge) * T_R + d_mod + ((k_edge >= step_edge) ? step_ps : 0.0) + jit;

    // step mode: the ring's phase at this edge's FREFD placed, ahead of the edge
    if (k_edge == place_edge) begin
      real th_p, d;
      th_p = u_dco.th_now + u_dco.f_run() * u_dco.mult * (t_fref + FREFD_PS - u_dco.t_now) * 1.0e-12;
      d    = place_frac - (th_p - $floor(th_p));
      d    = d - $floor(d + 0.5);
      u_dco.jump(d);
    end

    // pull and flicker at the edge
    u_dco.reference(t_fref);
    th_fref = u_dco.th_now;

    // sampler and TDC
    t_frefd = u_smp.frefd_time(t_fref);
    t_s     = t_frefd + TDC_OFFSET_PS;
    u_dco.run_to((t_s > t_frefd) ? t_s : t_frefd);
    // TDC_EN: the window's count of CKVD edges after the last CKR; not yet open: the line is idle
    if (tdc_force || k_edge == 0) t_en = -1.0e30;
    else begin
      longint k_en;
      k_en = longint'($floor(u_dco.theta_at(t_ckr))) + longint'(tdc_win);
      t_en = (k_en < u_dco.count) ? u_dco.edge_time(k_en) : 1.0e30;
    end
    th_frefd = u_dco.theta_at(t_frefd);
    bin_n    = u_smp.bin_of(th_frefd);
    sel_a    = u_smp.apply_sel(sel);
    therm_n  = u_tdc.sample(u_dco.theta_at(t_s), u_dco.f_recent(), sel_a, t_s, t_en);

    // retimer, counter
    binl_n = u_ret.binl_of(th_frefd);
    k_c    = u_ret.chosen_edge(th_frefd, binl_n);
    u_dco.run_to_edge(k_c, t_c);
    t_v    = 1.0e12 / u_dco.f_recent();
    t_ckr  = u_ret.ckr_time(t_c, t_fref, t_v);
    u_cnt.capture(u_dco.count, th_frefd, u_ret.c_int(binl_n));

    // divider: every rising edge made so far
    while (div_next < u_dco.count) begin
      u_div.ckv_rise(u_dco.edge_time(div_next));
      div_next++;
    end

    bin   <= bin_n;
    binl  <= binl_n;
    therm <= therm_n;
  end

  // counter capture
  always @(posedge ckr) rv <= u_cnt.cnt_q;
endmodule
