`timescale 1ps/1ps
// =================================================================================================
// model_tb.sv   testbench of the loop model: lock, tones, jitter, step, ramp
// =================================================================================================
// Run by model/run_model.py, which passes the mode and its counts as plusargs and reads the
// "name = value" lines and the files written in the folder the model runs in.
module model_tb #(
  parameter int INV_N6  = 23,
  parameter int TDC_OFS = 1520,
  parameter int ALPHA   = 1318,
  parameter int RHO     = 497,
  parameter int SEED    = 1
);
  import plant::*;

  localparam logic [3:0] R_STATUS = 4'd1, R_FCW = 4'd2, R_OVR = 4'd3, R_ALPHA_OVR = 4'd6,
                         R_RHO_OVR = 4'd7, R_KDCO = 4'd9, R_N6 = 4'd10, R_ALPHA = 4'd14, R_RHO = 4'd15;
  localparam int PRESET_EDGE = 3;      // CKR edge after which the step mode's registers are deposited

  loop_top #(.INV_N6(INV_N6), .TDC_OFS(TDC_OFS), .ALPHA(ALPHA), .RHO(RHO), .SEED(SEED)) top ();

  string mode;
  int    fcw, lock_max, settle, record, dco_noise, fref_noise;
  real   shift_lsb;
  int    failures = 0;
  logic [15:0] alpha_cal, rho_cal;     // the gains of the lock from reset

  // ---------------------------------------------------------------- register port
  // as a master on its own clock: fields set, REQ up, wait for ACK, REQ down, wait for ACK to fall
  task automatic reg_access(input bit wr, input logic [3:0] a, input logic [15:0] d, output logic [15:0] q);
    int n;
    #1300; top.reg_we = wr; top.reg_addr = a; top.reg_wdata = d;
    #700;  top.reg_req = 1'b1;
    n = 0;
    while (!top.reg_ack && n < 100) begin #1700; n++; end
    q = top.reg_rdata;
    #900;  top.reg_req = 1'b0;
    n = 0;
    while (top.reg_ack && n < 100) begin #1700; n++; end
    if (n >= 100) begin $display("FAIL register port hung (address %0d)", a); $finish; end
  endtask
  task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
    logic [15:0] q;
    reg_access(1'b1, a, d, q);
  endtask
  task automatic reg_read(input logic [3:0] a, output logic [15:0] q);
    reg_access(1'b0, a, '0, q);
  endtask

  task automatic tick();
    @(posedge top.ckr); #1;
  endtask

  // ---------------------------------------------------------------- lock from reset
  task automatic reset_and_lock();
    int n;
    real t_rel;
    logic [15:0] st, ga, gr, kd, n6;
    real fsum, f_lock;
    top.rst_n = 1'b0;
    repeat (3) tick();
    top.rst_n = 1'b1;
    t_rel = top.t_ckr;
    if (fcw != top.FCW_RST) reg_write(R_FCW, 16'(fcw));
    n = 0;
    while (!top.lock && n < lock_max) begin tick(); n++; end
    if (!top.lock) begin
      $display("FAIL LOCK did not rise within %0d cycles (state %0d)", lock_max, top.state);
      $display("failures = 1");
      $finish;
    end
    $display("lock_us = %0.3f", (top.t_ckr - t_rel) * 1.0e-6);
    $display("lock_cycles = %0d", n);
    reg_read(R_STATUS, st);
    reg_read(R_ALPHA, ga); reg_read(R_RHO, gr); reg_read(R_KDCO, kd); reg_read(R_N6, n6);
    alpha_cal = ga;
    rho_cal   = gr;
    fsum = 0.0;
    f_lock = 0.0;
    for (int i = 0; i < 256; i++) begin
      tick();
      fsum += real'(top.fine) + real'(top.dither);
      f_lock += top.u_dco.f_recent();
    end
    fsum /= 256.0;
    f_lock /= 256.0;
    $display("cal_err = %0d", st[6]);
    $display("cal_valid = %0d", st[7]);
    $display("alpha = %0.5f", ga / 256.0);
    $display("rho = %0.6f", gr / 4096.0);
    $display("k_hat_hz = %0.1f", kd / 4096.0 * 1.0e6);
    $display("n6_hat = %0.4f", n6 / 16.0);
    $display("inv_n6 = %0.6f", top.u_logic.inv_n6 / 1024.0);
    $display("band = %0d", top.band);
    $display("fine = %0.3f", fsum);
    $display("f_lock_hz = %0.1f", f_lock);
    $display("k_true_hz = %0.1f", top.u_dco.lsb(int'(top.band), fsum));
    $display("n6_true = %0.4f", 1.0e12 / (6.0 * f_lock * TDC_STEP_PS));
    $display("state = %0d", top.state);
  endtask

  // ---------------------------------------------------------------- step mode: the loop bench's start
  // as benches/common/logic_cosim.v: preset codes on the pins until CKR edge PRESET_EDGE, then the
  // band override, TRACK, the integrator and R_R's alignment deposited
  task automatic step_run();
    int    band, yi, edges, step_edge, fd, preset_fine;
    real   start_ui, offset_hz, step_ui, f_mean, frac, lsb_hz;
    band = 16; yi = 0; start_ui = 0.0; offset_hz = 0.0; step_ui = 0.15; step_edge = 17; edges = 43;
    void'($value$plusargs("band=%d", band));
    void'($value$plusargs("yi=%d", yi));
    void'($value$plusargs("start_ui=%f", start_ui));
    void'($value$plusargs("offset_hz=%f", offset_hz));
    void'($value$plusargs("step_ui=%f", step_ui));
    void'($value$plusargs("step_edge=%d", step_edge));
    void'($value$plusargs("edges=%d", edges));
    preset_fine = 128 + (yi >>> 16);
    assert (band >= 0 && band < 32 && preset_fine >= 0 && preset_fine < 256)
      else $fatal(1, "model_tb: preset band %0d, fine %0d", band, preset_fine);

    // the ring at the preset's code runs offset_hz from FCW f_R, the fraction through DITHER
    frac   = real'(yi) / 65536.0 - real'(yi >>> 16);
    lsb_hz = top.u_dco.lsb(band, real'(preset_fine));
    f_mean = top.u_dco.f_fine(band, real'(preset_fine)) + frac * DITHER_LSB * lsb_hz;
    top.u_dco.f_extra = real'(fcw) * F_REF_HZ + offset_hz - f_mean;
    $display("step_f_corr_mhz = %0.4f", top.u_dco.f_extra * 1.0e-6);
    top.pins_preset = 1'b1;
    top.preset_band = 5'(band);
    top.preset_fine = 8'(preset_fine);
    top.step_edge   = step_edge;
    top.step_ps     = step_ui * 1.0e12 / (real'(fcw) * F_REF_HZ);   // UI of the DCO
    // lock mid-sixth 0 is frac = 1/12; edge PRESET_EDGE is the first whose phase error the
    // filter takes, and it reads start_ui
    top.place_edge  = PRESET_EDGE;
    top.place_frac  = 1.0 / 12.0 - start_ui;
    // a reset pulse before the first CKR edge: the flops reset on rst_n's falling edge
    top.rst_n = 1'b1;
    #1    top.rst_n = 1'b0;
    #1999 top.rst_n = 1'b1;

    fd = $fopen("phi.txt", "w");
    $fdisplay(fd, "# FREF edge, phase error (UI of the DCO, phi_e / 1536)");
    for (int m = 1; m <= edges + 2; m++) begin
      @(posedge top.ckr); #1;
      if (m == PRESET_EDGE) begin
        top.u_logic.u_seq.state     = 3'd5;
        top.u_logic.u_regs.band_ovr = 5'(band);
        top.u_logic.u_regs.ovr_band = 1'b1;
        top.u_logic.u_pi.yi_q       = 26'(yi);
        top.u_logic.u_pi.intg_q     = '0;
        top.u_logic.u_pi.acc_q      = '0;
        top.u_logic.u_pi.fine       = 8'(preset_fine);
        top.u_logic.u_pd.align_q    = 1'b1;
        top.pins_preset             = 1'b0;
      end
      // after CKR edge m (made by FREF edge m - 1) phi_e is FREF edge m - 3's
      if (m >= 3) $fdisplay(fd, "%0d %0.6f", m - 3, real'(top.phi_e) / 1536.0);
    end
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------- tones: FREF's phase modulated
  task automatic tones_run();
    int  fd, n;
    real f, a, ph;
    fd = $fopen("tones.txt", "r");
    if (fd == 0) $fatal(1, "model_tb: no tones.txt");
    n = 0;
    while ($fscanf(fd, "%f %f %f", f, a, ph) == 3) begin
      assert (n < top.MAX_TONES && f > 0.0 && f < 0.5 * F_REF_HZ && a >= 0.0)
        else $fatal(1, "model_tb: tone %0d at %g Hz, %g ps", n, f, a);
      top.tone_hz[n] = f; top.tone_ps[n] = a; top.tone_rad[n] = ph; n++;
    end
    $fclose(fd);
    top.n_tones  = n;
    top.mod_from = top.k_edge + 2;
    repeat (settle) tick();
    fd = $fopen("ref.txt", "w");
    $fdisplay(fd, "# FREF edge, DCO phase at it (UI), modulation (ps), phi_e (sixths x 256), LOCK");
    for (int i = 0; i < record; i++) begin
      $fdisplay(fd, "%0d %0.9f %0.6f %0d %0d", top.k_edge, top.th_fref, top.d_mod, top.phi_e, top.lock);
      tick();
    end
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------- ramp mode: drift after lock
  // the plant that a lock at FCW f_R meets now: the band held if its fine range holds the
  // frequency, else the nearest band that does
  task automatic lock_point(input int band_held, output int b, output real code, output real k);
    real f;
    f = real'(fcw) * F_REF_HZ;
    b = band_held;
    code = top.u_dco.code_for(b, f);
    for (int d = 1; d < 32 && code < 0.0; d++)
      for (int s = -1; s <= 1; s += 2)
        if (code < 0.0 && band_held + s * d >= 0 && band_held + s * d < 32) begin
          b = band_held + s * d;
          code = top.u_dco.code_for(b, f);
        end
    if (code < 0.0) b = -1;
    k = (b < 0) ? 0.0 : top.u_dco.lsb(b, code);
  endtask

  // temperature and VDDA from the corner's to the ends given, each at its own rate, then held;
  // with +tones_end the tones run there on the gains of the lock from reset
  task automatic ramp_run();
    real temp_end, vdda_end, k;
    int  temp_cycles, vdda_cycles, hold, n, fd, b, tones_end;
    bit  held;
    real code;
    temp_end = T_CORNER_C; vdda_end = VDDA_V; temp_cycles = 0; vdda_cycles = 0; hold = 2000; tones_end = 0;
    void'($value$plusargs("temp_end=%f", temp_end));
    void'($value$plusargs("vdda_end=%f", vdda_end));
    void'($value$plusargs("temp_cycles=%d", temp_cycles));
    void'($value$plusargs("vdda_cycles=%d", vdda_cycles));
    void'($value$plusargs("hold=%d", hold));
    void'($value$plusargs("tones_end=%d", tones_end));
    assert (temp_cycles >= 0 && vdda_cycles >= 0 && hold > 0) else $fatal(1, "model_tb: ramp counts");

    reset_and_lock();
    lock_point(int'(top.band), b, code, k);
    $display("start_band = %0d", b);
    $display("start_code = %0.3f", code);
    $display("start_k_hz = %0.1f", k);

    fd = $fopen("ramp.txt", "w");
    $fdisplay(fd, "# CKR cycle, temperature (C), VDDA (V), phi_e (sixths x 256), LOCK, state, BAND, FINE");
    n = ((temp_cycles > vdda_cycles) ? temp_cycles : vdda_cycles) + hold;
    held = 1'b1;
    for (int i = 1; i <= n; i++) begin
      top.u_dco.temp_c = T_CORNER_C + (temp_end - T_CORNER_C) * ((i >= temp_cycles) ? 1.0 : real'(i) / real'(temp_cycles));
      top.u_dco.vdda_v = VDDA_V + (vdda_end - VDDA_V) * ((i >= vdda_cycles) ? 1.0 : real'(i) / real'(vdda_cycles));
      tick();
      $fdisplay(fd, "%0d %0.4f %0.5f %0d %0d %0d %0d %0d", i, top.u_dco.temp_c, top.u_dco.vdda_v, top.phi_e,
                top.lock, top.state, top.band, top.fine);
      if (!top.lock) held = 1'b0;
    end
    $fclose(fd);
    $display("end_alpha = %0.5f", top.u_logic.alpha / 256.0);
    $display("end_rho = %0.6f", top.u_logic.rho / 4096.0);
    $display("end_gains_tracked = %0d", top.u_logic.bst_gains);
    $display("end_step_up = %0.3f", top.u_logic.u_bst.step_up / 256.0);
    $display("end_step_dn = %0.3f", top.u_logic.u_bst.step_dn / 256.0);

    lock_point(int'(top.band), b, code, k);
    $display("end_band = %0d", b);
    $display("end_code = %0.3f", code);
    $display("end_k_hz = %0.1f", k);
    if (tones_end == 0) return;

    // A loop that held lock runs the tones on the gains it holds, the corner's calibration as the
    // band steps and the gain probes have moved them. One that lost lock has calibrated again at
    // the end: the overrides restore the first gains.
    n = 0;
    while (!top.lock && n < lock_max) begin tick(); n++; end
    $display("end_lock = %0d", top.lock);
    if (!top.lock) return;
    if (!held) begin
      reg_write(R_ALPHA_OVR, alpha_cal);
      reg_write(R_RHO_OVR, rho_cal);
      reg_write(R_OVR, 16'h000c);
    end
    tones_run();
  endtask

  // ---------------------------------------------------------------- band step mode
  // After lock at the corner, one band step toward the side with room, its size in fine codes off
  // by err_mhz (positive: the DCO lands fast) and BAND and FINE skewed by code_skew CKR cycles.
  // The step is loaded into band_step as its probes would leave it, so that only the error given
  // is in it; the largest |phi_E| and LOSS over the next cycles are printed.
  task automatic bandstep_run();
    real err_mhz, c, f, c2, k2, step;
    int  skew, cycles, b, up, loss, fell;
    real pmax, p;
    err_mhz = 0.0; skew = 0; cycles = 3000;
    void'($value$plusargs("err_mhz=%f", err_mhz));
    void'($value$plusargs("skew=%d", skew));
    void'($value$plusargs("cycles=%d", cycles));
    reset_and_lock();
    repeat (200) tick();
    b  = int'(top.band);
    c  = 128.0 + real'(top.u_logic.u_pi.yi_q) / 65536.0;
    up = (c >= 128.0) ? 1 : 0;
    f  = top.u_dco.f_fine(b, c);
    c2 = top.u_dco.code_for(up ? b + 1 : b - 1, f);
    if (c2 < 0.0) $fatal(1, "model_tb: band %0d has no code for %g Hz", up ? b + 1 : b - 1, f);
    k2   = top.u_dco.lsb(up ? b + 1 : b - 1, c2);
    step = up ? (c - c2) + err_mhz * 1.0e6 / k2 : (c2 - c) - err_mhz * 1.0e6 / k2;
    $display("bandstep_band = %0d", b);
    $display("bandstep_dir = %0d", up ? 1 : -1);
    $display("bandstep_codes = %0.3f", step);
    top.code_skew = skew;
    @(negedge top.ckr);
    top.u_logic.u_bst.dir      = up[0];
    top.u_logic.u_bst.step_new = 16'($rtoi(step * 256.0 + 0.5));
    top.u_logic.u_bst.round    = 2'd1;      // a round that converged: the step as loaded
    top.u_logic.u_bst.dv_q     = '0;
    top.u_logic.u_bst.st       = top.u_logic.u_bst.S_FIX;
    pmax = 0.0; loss = 0; fell = 0;
    for (int i = 0; i < cycles; i++) begin
      tick();
      p = real'(top.phi_e) / 1536.0;
      if ((p < 0.0 ? -p : p) > pmax) pmax = (p < 0.0 ? -p : p);
      if (top.u_logic.loss) loss = 1;
      if (!top.lock) fell = 1;
    end
    $display("bandstep_end_band = %0d", top.band);
    $display("bandstep_phi_ui = %0.4f", pmax);
    $display("bandstep_loss = %0d", loss);
    $display("bandstep_lock_fell = %0d", fell);
  endtask

  // ---------------------------------------------------------------- modes
  initial begin : run
    mode = "lock"; fcw = 8; lock_max = 3000; settle = 1000; record = 16384; dco_noise = 1; fref_noise = 1;
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("fcw=%d", fcw));
    void'($value$plusargs("lock_max=%d", lock_max));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("record=%d", record));
    void'($value$plusargs("dco_noise=%d", dco_noise));
    void'($value$plusargs("fref_noise=%d", fref_noise));
    assert (fcw >= 6 && fcw <= 8) else $fatal(1, "model_tb: FCW %0d", fcw);
    top.u_dco.noise_on = (dco_noise != 0);
    top.fref_noise     = (fref_noise != 0);

    if (mode == "step") begin
      step_run();
      $display("failures = 0");
      $finish;
    end
    if (mode == "bandstep") begin
      bandstep_run();
      $display("failures = 0");
      $finish;
    end
    if (mode == "ramp") begin
      ramp_run();
      $display("failures = 0");
      $finish;
    end

    reset_and_lock();
    if (mode == "tones") tones_run();
    else if (mode == "jitter") begin
      // R10: the ring moved by a fraction of its LSB, so the lock code's fraction moves with it
      if ($value$plusargs("shift_lsb=%f", shift_lsb))
        top.u_dco.f_extra = shift_lsb * top.u_dco.lsb(top.u_dco.band_q, real'(top.u_dco.fine_q));
      repeat (settle) tick();
      top.u_div.fd = $fopen("edges.txt", "w");
      repeat (record) tick();
      $fclose(top.u_div.fd);
      top.u_div.fd = 0;
      $display("lock_end = %0d", top.lock);
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
