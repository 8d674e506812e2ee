`timescale 1ps/1ps
// =================================================================================================
// tb_gain_cal.sv   gain calibration bench, closed through the loop model
// =================================================================================================
// Each case module runs phase_detector and gain_cal around loop_model at one FCW and TDC corner,
// with the band held. Every case forces two things:
//   residual r  f_mid of the held band is set to N*f_R/(1 + r*BAND_STEP), so the target sits
//               r band steps above the band's mid code (K follows f_mid^K_EXP)
//   slide s     when gain_cal commands its first FINE of step 2, ctl_f_offset is set to
//               (s - slide commanded)*f_R/6 and held to the end, so the N6 measurement starts
//               at slide s whatever the coarse K predicted (the lock code moves by -offset/K)
// A case whose lock code, offset included, lies within RAIL codes of a rail cannot succeed: there
// the check is err set and the default gains kept. The bandwidth is that of the loop's z-domain
// transfer function with the calibrated alpha, rho and inv_n6 and the model's true K and N6.

module gaincal_case #(
  parameter string NAME     = "fcw8_tt",
  parameter int    FCW      = 8,
  parameter real   STEP_PS  = 18.5,
  parameter real   OFS_TAPS = 5.68,
  parameter real   K_MHZ    = 0.305,     // fine LSB at 0.8 GHz
  parameter real   K_EXP    = 2.0,
  parameter bit    FAULT    = 1'b0,      // one case, err expected (FINE inert or reversed)
  parameter int    SEED     = 1
) (
  input  logic clk,
  output int   nfail,
  output logic fin
);
  // ---------------------------------------------------------------------------------------------
  // Limits and case lists
  // ---------------------------------------------------------------------------------------------
  localparam int  NT         = 32;
  localparam real F_R        = 0.1;             // GHz
  localparam real F_TGT      = F_R * FCW;
  localparam real BAND_STEP  = 0.035;
  localparam real N6_TRUE    = 1.0e3 / (6.0 * F_TGT * STEP_PS);
  localparam real TOL_N6     = 0.03;
  localparam real TOL_K      = 0.03;
  localparam real BW_LO      = 1.2;
  localparam real BW_HI      = 1.9;
  localparam int  CYC_MAX    = 470;
  localparam int  RAIL       = 8;
  localparam int  ALPHA_DEF  = 1318;
  localparam int  RHO_DEF    = 497;
  localparam int  INV_DEF    = 88;
  // loop latency: phi of edge n after CKR n+2, its products registered at n+3 and FINE at CKR
  // n+4 (pi_filter), the integral path one register later; new codes act after DELAY_FRAC of the
  // next period (loop_model)
  localparam int  LAT_P      = 4;
  localparam int  LAT_I      = 5;
  localparam real DELAY_FRAC = 0.25;

  real residuals [5] = '{0.0, 0.25, -0.25, 0.5, -0.5};
  real slides    [6] = '{0.02, 0.13, 0.5, 0.98, 1.0, 1.02};

  // ---------------------------------------------------------------------------------------------
  // Logic and model
  // ---------------------------------------------------------------------------------------------
  logic          rst_n = 1'b0;
  logic          start = 1'b0;
  logic [4:0]    band = '0;
  logic [5:0]    rv, rv_int, code_q;
  logic [2:0]    bin, binl, sel, sel_q, cal_step;
  logic [NT-1:0] therm;
  logic [7:0]    fine;
  logic [9:0]    inv_n6, rho, n6_hat;
  logic [11:0]   alpha, k_hat;
  logic          busy, done, ok, err, phi_valid_q, code_ok_q, phi_c_valid;
  logic signed [17:0] phi_q, phi_c;
  logic signed [15:0] phi_out, lock_code;

  phase_detector #(.NT(NT), .TDC_OFS(1520)) u_pd (
    .ckr(clk), .rst_n, .fcw(4'(FCW)), .rv, .bin, .binl, .therm, .preset(1'b0), .run(1'b0),
    .meas(busy), .inv_n6, .sel, .rv_int, .phi_c, .phi_c_valid, .phi_q, .phi_valid_q, .phi_out,
    .code_q, .code_ok_q, .sel_q);

  gain_cal u_gc (
    .ckr(clk), .rst_n, .start, .fcw(4'(FCW)), .m_phi(phi_q), .m_valid(phi_valid_q), .m_code(code_q),
    .m_code_ok(code_ok_q), .m_sel(sel_q), .busy, .fine, .done, .ok, .err, .inv_n6, .alpha, .rho,
    .n6_hat, .k_hat, .lock_code, .cal_step);

  loop_model #(.NT(NT), .STEP_PS(STEP_PS), .OFS_TAPS(OFS_TAPS), .K_MHZ(K_MHZ), .K_EXP(K_EXP),
               .SEED(SEED)) u_m (
    .clk, .band, .fine, .dither(1'b0), .sel, .rv, .bin, .binl, .therm);

  // ---------------------------------------------------------------------------------------------
  // Loop response
  // ---------------------------------------------------------------------------------------------
  // |H| of theta/ref at f (MHz): L = (D z^-1 + 1 - D)(an z^-LAT_P + rn z^-LAT_I/(1 - z^-1))/(z - 1)
  function automatic real loop_mag(input real an, input real rn, input real f);
    real w, ar, ai, br, bi, cr, ci, dr, di, lr, li, tr, ti, den, hr, hi, ur, ui;
    w  = 2.0 * 3.141592653589793 * f / (F_R * 1.0e3);
    ar = DELAY_FRAC * $cos(w) + 1.0 - DELAY_FRAC;
    ai = -DELAY_FRAC * $sin(w);
    // rn z^-LAT_I / (1 - z^-1)
    dr = 1.0 - $cos(w); di = $sin(w);
    ur = rn * $cos(LAT_I * w); ui = -rn * $sin(LAT_I * w);
    den = dr * dr + di * di;
    br = an * $cos(LAT_P * w) + (ur * dr + ui * di) / den;
    bi = -an * $sin(LAT_P * w) + (ui * dr - ur * di) / den;
    // / (z - 1)
    cr = $cos(w) - 1.0; ci = $sin(w);
    tr = ar * br - ai * bi; ti = ar * bi + ai * br;
    den = cr * cr + ci * ci;
    lr = (tr * cr + ti * ci) / den;
    li = (ti * cr - tr * ci) / den;
    den = (1.0 + lr) * (1.0 + lr) + li * li;
    hr = (lr * (1.0 + lr) + li * li) / den;
    hi = (li * (1.0 + lr) - lr * li) / den;
    return $sqrt(hr * hr + hi * hi);
  endfunction

  // -3 dB frequency (MHz) and peaking (dB) from a 5 kHz scan to 20 MHz
  task automatic loop_bw(input real an, input real rn, output real bw, output real pk);
    real f, m, m_prev, mx;
    bw = -1.0; mx = 0.0; m_prev = 1.0;
    for (int i = 1; i <= 4000; i++) begin
      f = 0.005 * i;
      m = loop_mag(an, rn, f);
      if (m > mx) mx = m;
      if (bw < 0.0 && m < 0.7071067811865476)
        bw = f - 0.005 * (0.7071067811865476 - m) / (m_prev - m);
      m_prev = m;
    end
    pk = 20.0 * $log10(mx);
  endtask

  // the same equations in time: gain (dB) of a sine at f, over whole periods after 2000 cycles
  function automatic real td_gain_db(input real an, input real rn, input real f);
    real th, r, v, v1, integ, ph [8], s_sum, c_sum, w;
    int  n_win;
    w = 2.0 * 3.141592653589793 * f / (F_R * 1.0e3);
    n_win = int'($floor(20.0 * F_R * 1.0e3 / f));
    th = 0.0; v = 0.0; v1 = 0.0; integ = 0.0; s_sum = 0.0; c_sum = 0.0;
    foreach (ph[k]) ph[k] = 0.0;
    for (int n = 0; n < 2000 + n_win; n++) begin
      r = $sin(w * n);
      for (int k = 7; k > 0; k--) ph[k] = ph[k-1];
      ph[0] = r - th;
      integ = integ + rn * ph[LAT_I];
      v1 = v;
      v  = an * ph[LAT_P] + integ;
      if (n >= 2000) begin
        s_sum += th * $sin(w * n);
        c_sum += th * $cos(w * n);
      end
      th = th + DELAY_FRAC * v1 + (1.0 - DELAY_FRAC) * v;
    end
    return 20.0 * $log10(2.0 * $sqrt(s_sum * s_sum + c_sum * c_sum) / n_win);
  endfunction

  // ---------------------------------------------------------------------------------------------
  // One case
  // ---------------------------------------------------------------------------------------------
  real n6_err_max = 0.0, k_err_max = 0.0, bw_min = 1.0e3, bw_max = 0.0, pk_max = -1.0e3;
  real td_dev_max = 0.0, lock_err_max = 0.0;
  int  cyc_max = 0, n_infeasible = 0, n_cases = 0;

  task automatic tick();
    @(posedge clk); #1;
  endtask

  task automatic check(input bit pass, input string what);
    if (pass) $display("PASS %s", what);
    else begin $display("FAIL %s", what); nfail++; end
  endtask

  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic run_case(input real res, input real s);
    string cname, why, what;
    int    n;
    bit    applied, feasible, pass;
    real   k_true, f_mid, s_cmd, off, c_true, n6_m, k_m, n6_e, k_e, an, rn, bw, pk, td, lock_e;

    cname = $sformatf("%s_r%s%03d_s%03d", NAME, res < 0.0 ? "m" : "p", int'(absr(res) * 100.0),
                      int'(s * 100.0));
    n_cases++;
    u_m.ctl_f_offset = 0.0;
    f_mid = F_TGT / (1.0 + res * BAND_STEP);
    u_m.f_mid[band] = f_mid;
    k_true = K_MHZ * ((f_mid / 0.8) ** K_EXP);
    rst_n = 1'b0; repeat (3) tick(); rst_n = 1'b1;
    repeat (16) tick();
    start = 1'b1; tick(); start = 1'b0;
    n = 1; applied = 0; off = 0.0; s_cmd = 0.0;
    while (!done && n < 3000) begin
      tick(); n++;
      if (!applied && cal_step == 3'd2) begin
        s_cmd = 6.0 * ((f_mid + k_true * 1.0e-3 * (real'(fine) - 128.0)) / F_R - FCW);
        off   = (s - s_cmd) * F_R / 6.0;
        u_m.ctl_f_offset = off;
        applied = 1;
      end
    end
    c_true   = (k_true != 0.0) ? 128.0 + (F_TGT - f_mid - off) * 1.0e3 / k_true : -1.0e3;
    feasible = !FAULT && c_true >= RAIL && c_true <= 255 - RAIL;
    if (n > cyc_max) cyc_max = n;
    why = "";
    if (!done) why = {why, " no done"};
    if (n > CYC_MAX) why = {why, $sformatf(" %0d cycles > %0d", n, CYC_MAX)};

    if (!feasible) begin
      n_infeasible++;
      if (!(err && !ok)) why = {why, " err not set"};
      if (alpha != 12'(ALPHA_DEF) || rho != 10'(RHO_DEF) || inv_n6 != 10'(INV_DEF))
        why = {why, " defaults not kept"};
      check(why == "", $sformatf("%s lock code %0.1f (offset %0.2f MHz) cannot succeed: err %0b, alpha %0d, rho %0d, inv_n6 %0d, %0d cycles%s",
                                 cname, c_true, off * 1.0e3, err, alpha, rho, inv_n6, n, why));
      u_m.ctl_f_offset = 0.0;
      return;
    end

    n6_m = real'(n6_hat) / 16.0;
    k_m  = real'(k_hat) / 4096.0;
    n6_e = n6_m / N6_TRUE - 1.0;
    k_e  = k_m / k_true - 1.0;
    an   = 6.0 * k_true / (F_R * 1.0e3) * (N6_TRUE * real'(inv_n6) / 1024.0) * real'(alpha) / 256.0;
    rn   = 6.0 * k_true / (F_R * 1.0e3) * (N6_TRUE * real'(inv_n6) / 1024.0) * real'(rho) / 4096.0;
    loop_bw(an, rn, bw, pk);
    td = (bw > 0.0) ? td_gain_db(an, rn, bw) : 0.0;
    lock_e = real'(lock_code) / 256.0 + 128.0 - c_true;
    if (!ok || err) why = {why, " not ok"};
    if (absr(n6_e) > TOL_N6) why = {why, " N6"};
    if (absr(k_e) > TOL_K) why = {why, " K"};
    if (bw < BW_LO || bw > BW_HI) why = {why, " bw"};
    if (absr(n6_e) > n6_err_max) n6_err_max = absr(n6_e);
    if (absr(k_e) > k_err_max) k_err_max = absr(k_e);
    if (bw < bw_min) bw_min = bw;
    if (bw > bw_max) bw_max = bw;
    if (pk > pk_max) pk_max = pk;
    if (absr(td + 3.0103) > td_dev_max) td_dev_max = absr(td + 3.0103);
    if (absr(lock_e) > lock_err_max) lock_err_max = absr(lock_e);
    $display("bw_mhz_%s = %0.3f", cname, bw);
    $display("peaking_db_%s = %0.2f", cname, pk);
    what = $sformatf("%s: ok %0b, N6_hat %0.2f (model %0.2f, %0.1f%%), K_hat %0.4f (model %0.4f, %0.1f%%), alpha %0d, rho %0d, bw %0.3f MHz, peaking %0.2f dB, lock code %0.2f (model %0.2f), %0d re-commands, %0d cycles%s",
                     cname, ok, n6_m, N6_TRUE, 100.0 * n6_e, k_m, k_true, 100.0 * k_e,
                     alpha, rho, bw, pk, real'(lock_code) / 256.0 + 128.0, c_true,
                     u_gc.tries, n, why);
    check(why == "", what);
    u_m.ctl_f_offset = 0.0;
  endtask

  initial begin : run
    real best;
    nfail = 0; fin = 1'b0;
    tick();
    best = 1.0e3;
    for (int b = 0; b < 32; b++)
      if (absr(u_m.f_mid[b] - F_TGT) < best) begin best = absr(u_m.f_mid[b] - F_TGT); band = 5'(b); end
    if (FAULT) run_case(0.0, 0.13);
    else
      foreach (residuals[i]) foreach (slides[j]) run_case(residuals[i], slides[j]);
    if (!FAULT) begin
      $display("n6_err_max_pct_%s = %0.2f", NAME, 100.0 * n6_err_max);
      $display("k_err_max_pct_%s = %0.2f", NAME, 100.0 * k_err_max);
      $display("bw_min_mhz_%s = %0.3f", NAME, bw_min);
      $display("bw_max_mhz_%s = %0.3f", NAME, bw_max);
      $display("peaking_max_db_%s = %0.2f", NAME, pk_max);
      $display("td_bw_dev_max_db_%s = %0.3f", NAME, td_dev_max);
      $display("lock_err_max_lsb_%s = %0.2f", NAME, lock_err_max);
      $display("out_of_reach_cases_%s = %0d", NAME, n_infeasible);
    end
    $display("cal_cycles_max_%s = %0d", NAME, cyc_max);
    fin = 1'b1;
  end
endmodule

module tb_gain_cal;
  localparam int NC = 8;
  logic clk = 1'b0;
  always #5000 clk = ~clk;                      // CKR, 10 ns

  int   nf [NC];
  logic dn [NC];

  // TDC per corner and FCW: step and the first tap's place before the sampler's boundary at the
  // lock band, as the model bench's TDC deck reads them (CI run of commit 3fec720): tt 18.5 ps,
  // 5.51 taps at FCW 8 and 6.13 at FCW 6; ss_hot 23.6 / 23.5 ps, 6.17 / 6.19 taps; ff_cold 14.5 /
  // 14.6 ps, 5.32 / 5.32 taps. DCO (dco bench): K 0.305 / 0.31 / 0.32 MHz/LSB at 0.8 GHz.
  gaincal_case #(.NAME("fcw8_tt"), .FCW(8), .STEP_PS(18.5), .OFS_TAPS(5.51), .K_MHZ(0.305), .SEED(11))
    c0 (.clk, .nfail(nf[0]), .fin(dn[0]));
  gaincal_case #(.NAME("fcw8_ss"), .FCW(8), .STEP_PS(23.6), .OFS_TAPS(6.17), .K_MHZ(0.31), .SEED(12))
    c1 (.clk, .nfail(nf[1]), .fin(dn[1]));
  gaincal_case #(.NAME("fcw8_ff"), .FCW(8), .STEP_PS(14.5), .OFS_TAPS(5.32), .K_MHZ(0.32), .SEED(13))
    c2 (.clk, .nfail(nf[2]), .fin(dn[2]));
  gaincal_case #(.NAME("fcw6_tt"), .FCW(6), .STEP_PS(18.5), .OFS_TAPS(6.13), .K_MHZ(0.305), .SEED(14))
    c3 (.clk, .nfail(nf[3]), .fin(dn[3]));
  gaincal_case #(.NAME("fcw6_ss"), .FCW(6), .STEP_PS(23.5), .OFS_TAPS(6.19), .K_MHZ(0.31), .SEED(15))
    c4 (.clk, .nfail(nf[4]), .fin(dn[4]));
  gaincal_case #(.NAME("fcw6_ff"), .FCW(6), .STEP_PS(14.6), .OFS_TAPS(5.32), .K_MHZ(0.32), .SEED(16))
    c5 (.clk, .nfail(nf[5]), .fin(dn[5]));
  // cannot succeed: FINE does not move the DCO, or moves it the wrong way
  gaincal_case #(.NAME("fcw8_inert"), .FCW(8), .K_MHZ(0.0), .FAULT(1'b1), .SEED(17))
    c6 (.clk, .nfail(nf[6]), .fin(dn[6]));
  gaincal_case #(.NAME("fcw8_reversed"), .FCW(8), .K_MHZ(-0.305), .FAULT(1'b1), .SEED(18))
    c7 (.clk, .nfail(nf[7]), .fin(dn[7]));

  initial begin : run
    int total, ncyc;
    bit all;
    ncyc = 0;
    while (ncyc < 100000) begin
      @(posedge clk); ncyc++;
      all = 1;
      for (int i = 0; i < NC; i++) all &= dn[i];
      if (all) break;
    end
    total = 0;
    for (int i = 0; i < NC; i++) begin
      if (!dn[i]) begin $display("FAIL case %0d did not finish in %0d cycles", i, ncyc); total++; end
      total += nf[i];
    end
    $display("bench_cycles = %0d", ncyc);
    $display("failures_tb = %0d", total);
    $finish;
  end
endmodule
