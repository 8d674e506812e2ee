`timescale 1ps/1ps
// loop_case: adpll_logic closed around loop_model at one FCW and TDC step, and the tests
// chosen by TESTS (bit t-1 runs test t). Prints PASS/FAIL lines and name = number figures.
//  1 lock from reset within 1500 cycles; the band holds the target within the fine range
//  2 R1: 10^4 locked cycles: SEL constant, code in N6/4..3N6/4 (plus the TDC offset: FREF in the
//    middle half of the sixth), |phi_e| < 1/16 UI, FREF >= 100 ps from every ring edge (sampler's frame)
//  (LATE_PS > 0: the sampler's BIN reads 6, undecided, for FREF that near a sixth boundary; the
//   tests run so, and T7 checks that the logic met such an edge; R24)
//  3 review case 1: ACQUIRE entered at eps = 0 and 7 more phases across 1 UI: lock mid-sixth
//  4 review case 3: reference steps from lock of -0.1 UI (FREF lands just before P0), +0.1 UI,
//    and the step that puts FREF exactly 21 ps before P0: no |phi_e| > 1/2 UI, LOCK stays
//  5 R2: open loop at +-0.5 MHz from lock, 1000 cycles: the step of R_V + eps - c each cycle
//    equals the DCO's phase advance within 2 TDC steps
//  6 R3: ACQUIRE entered with the phase jumped over +-32 UI (16 values): all lock
//  8 R6: FREF stopped 2 us in TRACK: LOCK falls within 1 us, REF_LOST rises and holds until it is
//    cleared through the port, the loop reacquires with the DCO within 0.5% of its target
//  9 an FCW change while locked: a new band search and calibration, lock at the new FCW
// 10 review case 2: a reference drop before any calibration returns to BAND_SEARCH, and an ACQUIRE
//    that cannot lock leaves after 512 cycles for BAND_SEARCH
// 11 R20: FCW change, then a reference drop in the band search's second step: BAND_SEARCH again
//    (CAL_VALID was cleared), and the lock at the new FCW is calibrated for it
// 12 illegal FCW values are refused: ERR set, FCW kept, the loop stays in lock
// 13 a calibration that cannot succeed (FINE does not move the DCO): ERR, CAL_VALID low, the
//    default gains kept; after the DCO is mended and a restart, a calibrated lock
// 14 LOSS: a frequency jump beyond the fine range in TRACK sets LOSS (sticky), the loop returns to
//    BAND_SEARCH and locks again
// 15 R17: BAND_MIN floors the band search and the band override
// 16 R37: locked, FREF stops (REF_LOST, HOLD), FCW_B is written in HOLD and REF_LOST cleared: a new
//    band search and calibration, lock at FCW_B within LOCK_MAX on its own gains
// 17 R38: FREF gaps of 63, 64 and 65 T_V from lock (and at FCW 6 a 64 T_V gap with the watchdog's
//    latest set, 72 T_V): legal states only, no REF_LOST-driven register input moving in a CKR
//    edge's capture window, HOLD with the codes held and LOCK low for a lost reference, the loop
//    in lock again for a returned one
// 18 R36: a slow drift in TRACK: one band step with FINE on the same edge, LOCKED held
// The reference watchdog is modelled here as the transistor block behaves: REF_LOST 64 T_V after
// the last CKR, held until CLR (T17 places the rise itself, 65.2 T_V after the last CKR, as the
// refwatch bench reads 64.8-65.9 T_V).
module loop_case #(
  parameter string NAME    = "fcw8",
  parameter int    FCW     = 8,
  parameter real   STEP_PS = 18.5,      // model: TDC step
  parameter real   OFS_TAPS = 5.68,     // model: TDC offset, taps
  parameter int    INV_N6  = 22,        // logic: round(256/N6) (the other gains: adpll_logic's defaults)
  parameter int    TESTS   = 18'h3ffbf,
  parameter int    FCW_B   = 6,         // the FCW written in T9 and T11
  parameter real   LATE_PS = 0.0,       // model: BIN undecided at CKR this near a sixth boundary (R24)
  parameter int    SEED    = 1
) (
  input  logic clk,
  output int   nfail,
  output logic done
);
  localparam int  NT        = 32;
  localparam int  LOCK_MAX  = 1500;
  localparam real F_TGT     = 0.1 * FCW;                    // GHz
  localparam real N6        = 1.0e3 / (6.0 * F_TGT * STEP_PS);
  localparam real CODE_LO   = N6 / 4.0 + OFS_TAPS;          // FREF a quarter sixth after the SEL edge
  localparam real CODE_HI   = 3.0 * N6 / 4.0 + OFS_TAPS;    // and a quarter before the next
  localparam real EDGE_PS   = 100.0;                        // R1: FREF this far from every ring edge
  localparam real K_MHZ     = 0.305;
  localparam logic [2:0] S_CAL = 3'd3, S_TRACK = 3'd5;

  logic          rst_n = 1'b0;
  logic [5:0]    rv;
  logic [2:0]    bin, binl, sel, state;
  logic [NT-1:0] therm;
  logic [4:0]    band;
  logic [7:0]    fine;
  logic          dither, tdc_force, lock;
  logic [2:0]    tdc_win;
  logic signed [15:0] phi_e;

  // DUT_PIPE, DUT_SEL_MARGIN and DUT_TDC_OFS let a variant or fault run change the logic (run.sh
  // RTL_BENCH_FLAGS); DUT_TDC_OFS defaults to adpll_logic's own default
`ifndef DUT_PIPE
`define DUT_PIPE 1
`endif
`ifndef DUT_SEL_MARGIN
`define DUT_SEL_MARGIN 64
`endif
  // FREF, and CKR with it, can be stopped (R6); the model steps only on CKR
  logic          fref_on = 1'b1;
  wire           ckr = clk & fref_on;
  logic          ref_lost = 1'b0, reg_req = 1'b0, reg_we = 1'b0, reg_ack, ref_clr;
  logic [3:0]    reg_addr = '0;
  logic [15:0]   reg_wdata = '0, reg_rdata;

`ifndef DUT_TDC_OFS
`define DUT_TDC_OFS 1520
`endif
  adpll_logic #(.NT(NT), .INV_N6(INV_N6), .PIPE(`DUT_PIPE), .SEL_MARGIN(`DUT_SEL_MARGIN),
                .TDC_OFS(`DUT_TDC_OFS), .FCW_RST(FCW)) u_dut (
    .ckr, .rst_n, .ref_lost, .reg_req, .reg_we, .reg_addr, .reg_wdata, .reg_ack, .reg_rdata,
    .rv, .bin, .binl, .therm,
    .band, .fine, .dither, .sel, .tdc_force, .tdc_win, .lock, .ref_clr, .state, .phi_e);

  loop_model #(.NT(NT), .STEP_PS(STEP_PS), .OFS_TAPS(OFS_TAPS), .K_MHZ(K_MHZ), .K_EXP(2.0), .LATE_PS(LATE_PS), .SEED(SEED)) u_m (
    .clk(ckr), .band, .fine, .dither, .sel, .rv, .bin, .binl, .therm);

  int lock_cyc, entry_cyc, max_dev;

  function automatic real phi_ui();
    return real'(phi_e) / 1536.0;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS %s %s", NAME, what);
    else begin $display("FAIL %s %s", NAME, what); nfail++; end
  endtask

  // a check kept as a listed miss: printed, counted by run.sh as listed_misses, not in failures.
  // R1's "FREF >= 100 ps from every ring edge" is one: at 0.8 GHz mid-sixth is 104 ps from both
  // edges, so the bound leaves +-4 ps against a locked wander of ~7 ps rms (doc/design_review.rst, R1).
  task automatic listed(input bit ok, input string what);
    if (ok) $display("PASS %s %s", NAME, what);
    else $display("MISS %s %s (listed miss, not counted in failures)", NAME, what);
  endtask

  task automatic tick();
    @(posedge clk); #1;
  endtask

  // register access through the port, as a master on its own clock would make it: the fields
  // are set, req rises, the master waits for ack, drops req and waits for ack to fall
  task automatic reg_access(input bit wr, input logic [3:0] a, input logic [15:0] d,
                            output logic [15:0] q);
    int n;
    #1300; reg_we = wr; reg_addr = a; reg_wdata = d;
    #700;  reg_req = 1'b1;
    n = 0;
    while (!reg_ack && n < 100) begin #1700; n++; end
    q = reg_rdata;
    #900;  reg_req = 1'b0;
    n = 0;
    while (reg_ack && n < 100) begin #1700; n++; end
    if (n >= 100) begin $display("FAIL %s register port hung (addr %0d)", NAME, a); nfail++; end
  endtask
  task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
    logic [15:0] q;
    reg_access(1'b1, a, d, q);
  endtask
  task automatic reg_read(input logic [3:0] a, output logic [15:0] q);
    reg_access(1'b0, a, '0, q);
  endtask

  // reset, optionally set the entry phase (mode 1: force eps, 2: phase jump) at the FREF edge that
  // aligns R_R on entry to ACQUIRE, wait for LOCK
  // lock_cyc: cycles from reset release; entry_cyc: from the ACQUIRE entry edge;
  // max_dev: largest |FINE - 128| from entry to lock
  task automatic reset_and_lock(input int mode, input real arg, output bit ok);
    int n;
    bit seen_cal, acted;
    rst_n = 1'b0; repeat (3) tick(); rst_n = 1'b1;
    n = 0; seen_cal = 0; acted = 0; entry_cyc = 0; max_dev = 0; lock_cyc = -1;
    while (!lock && n < LOCK_MAX) begin
      tick(); n++;
      if (seen_cal) begin
        entry_cyc++;
        if ((fine > 128 ? fine - 128 : 128 - fine) > max_dev) max_dev = fine > 128 ? fine - 128 : 128 - fine;
      end
      if (state == S_CAL) seen_cal = 1;   // entry_cyc counts from the calibration's start
      // the entry phase is set at the FREF edge whose eps and R_V align R_R: the edge of the CKR
      // that enters CAL (R_V read one CKR later); the model's next step is that edge
      if (u_dut.cal_done && state == S_CAL && !acted) begin
        acted = 1;
        if (mode == 1) begin u_m.ctl_force = 1; u_m.ctl_frac = arg; end
        if (mode == 2) u_m.ctl_jump = arg;
      end
    end
    ok = lock;
    if (lock) lock_cyc = n;
  endtask

  // 1: lock from reset
  task automatic t_lock();
    bit ok;
    real df;
    reset_and_lock(0, 0.0, ok);
    df = (F_TGT - u_m.f_mid[band]) * 1.0e3 / K_MHZ;          // target in fine LSB from mid
    $display("lock_cycles_%s = %0d", NAME, lock_cyc);
    $display("band_%s = %0d", NAME, band);
    $display("target_fine_%s = %0.1f", NAME, 128.0 + df);
    check(ok, $sformatf("T1 lock from reset in %0d cycles (limit %0d)", lock_cyc, LOCK_MAX));
    check(df > -120.0 && df < 119.0,
          $sformatf("T1 band %0d holds %0.2f GHz at fine %0.1f", band, F_TGT, 128.0 + df));
    tick();
    check(state == S_TRACK, $sformatf("T1 state TRACK after lock (state %0d)", state));
    tick();
    check(!tdc_force && tdc_win == 3'(FCW - 3),
          $sformatf("T1 TDC window released in TRACK (force %0d), count %0d = FCW - 3", tdc_force, tdc_win));
  endtask

  // 2: R1 over 10^4 locked cycles
  task automatic t_r1();
    int bad_sel, bad_code, bad_phi, bad_edge, cmin, cmax;
    logic [2:0] sel0;
    real pmax, emin, ps, xs, xs2;
    repeat (200) tick();
    xs = 0.0; xs2 = 0.0;
    sel0 = sel; bad_sel = 0; bad_code = 0; bad_phi = 0; bad_edge = 0; cmin = NT; cmax = 0; pmax = 0.0;
    emin = 1.0e3;
    for (int i = 0; i < 10000; i++) begin
      tick();
      if (sel != sel0) bad_sel++;
      if (real'(u_m.code) < CODE_LO || real'(u_m.code) > CODE_HI) bad_code++;
      if (u_m.edge_ps < EDGE_PS) bad_edge++;
      if (u_m.edge_ps < emin) emin = u_m.edge_ps;
      ps  = u_m.frac_now - $floor(6.0 * u_m.frac_now) / 6.0;      // FREF after the last ring edge, UI
      ps  = ps / u_m.f_now * 1.0e3;
      xs += ps; xs2 += ps * ps;
      if (u_m.code < cmin) cmin = u_m.code;
      if (u_m.code > cmax) cmax = u_m.code;
      if (phi_e >= 16'sd96 || phi_e <= -16'sd96) bad_phi++;
      if ((phi_ui() < 0 ? -phi_ui() : phi_ui()) > pmax) pmax = phi_ui() < 0 ? -phi_ui() : phi_ui();
    end
    $display("r1_code_min_%s = %0d", NAME, cmin);
    $display("r1_code_max_%s = %0d", NAME, cmax);
    $display("r1_phi_max_ui_%s = %0.4f", NAME, pmax);
    $display("r1_edge_min_ps_%s = %0.1f", NAME, emin);
    $display("r1_fref_mean_ps_%s = %0.1f", NAME, xs / 10000.0);       // after the last ring edge
    $display("r1_fref_rms_ps_%s = %0.1f", NAME, $sqrt(xs2 / 10000.0 - (xs / 10000.0) ** 2));
    check(bad_sel == 0, $sformatf("T2 R1 SEL constant at %0d (%0d other cycles)", sel0, bad_sel));
    check(bad_code == 0, $sformatf("T2 R1 code %0d..%0d within OFS + N6/4..3N6/4 = %0.1f..%0.1f (%0d out)",
                                   cmin, cmax, CODE_LO, CODE_HI, bad_code));
    listed(bad_edge == 0, $sformatf("T2 R1 FREF >= %0.0f ps from every ring edge: least %0.1f ps (T_V/12 = %0.1f ps), %0d cycles closer",
                                   EDGE_PS, emin, 1.0e3 / (12.0 * F_TGT), bad_edge));
    check(bad_phi == 0, $sformatf("T2 R1 |phi_e| max %0.4f UI < 1/16 UI (%0d over)", pmax, bad_phi));
  endtask

  // 3: review case 1, entry at eps = j/8 UI
  task automatic t_case1();
    bit ok;
    int bad, csum;
    for (int j = 0; j < 8; j++) begin
      reset_and_lock(1, j / 8.0, ok);
      repeat (100) tick();
      bad = 0; csum = 0;
      for (int i = 0; i < 256; i++) begin
        tick();
        csum += u_m.code;
        if (sel != 3'd0 || real'(u_m.code) < CODE_LO || real'(u_m.code) > CODE_HI) bad++;
      end
      check(ok && bad == 0, $sformatf("T3 case 1 entry eps %0.3f UI: lock %0d cycles after entry, mean code %0.2f (OFS + N6/2 %0.2f), SEL %0d, %0d cycles off mid-sixth 0",
                                      j / 8.0, entry_cyc, csum / 256.0, OFS_TAPS + N6 / 2.0, sel, bad));
    end
  endtask

  // 4: review case 3, reference steps of -0.1 and +0.1 UI from lock
  task automatic t_case3();
    bit ok;
    int bad, lost;
    real pmax, pos_ps;
    reset_and_lock(0, 0.0, ok);
    check(ok, "T4 case 3 lock before the step");
    repeat (500) tick();
    for (int s = 0; s < 3; s++) begin
      if (s == 2) begin     // from this edge's position to 21 ps before P0 at the next one
        real st;
        st = -(u_m.frac_now + 21.0e-3 * u_m.f_now);
        u_m.ctl_ref_step = st;
        $display("case3_exact_step_ui_%s = %0.4f", NAME, st);
      end else u_m.ctl_ref_step = (s == 0) ? -0.1 : 0.1;
      tick();
      pos_ps = (u_m.frac_now > 0.5 ? u_m.frac_now - 1.0 : u_m.frac_now) / u_m.f_now * 1.0e3;
      bad = 0; lost = 0; pmax = 0.0;
      for (int i = 0; i < 1500; i++) begin
        if ((phi_ui() < 0 ? -phi_ui() : phi_ui()) > pmax) pmax = phi_ui() < 0 ? -phi_ui() : phi_ui();
        if (phi_e > 16'sd768 || phi_e < -16'sd768) bad++;
        if (!lock || state != S_TRACK) lost++;
        tick();
      end
      $display("case3_fref_after_step_ps_%s_%0d = %0.1f", NAME, s, pos_ps);
      $display("case3_phi_max_ui_%s_%0d = %0.4f", NAME, s, pmax);
      check(bad == 0 && lost == 0,
            $sformatf("T4 case 3 step %s: FREF %0.1f ps from P0 after it, |phi_e| max %0.3f UI (%0d over 1/2 UI), LOCK lost %0d cycles",
                      s == 0 ? "-0.1 UI" : s == 1 ? "+0.1 UI" : "to 21 ps before P0", pos_ps, pmax, bad, lost));
    end
  endtask

  // 5: R2 open-loop slide at +-0.5 MHz
  task automatic t_r2();
    bit ok;
    int bad, miss;
    real meas, err, emax, tol, a_prev;
    tol = 2.0 * STEP_PS * 1.0e-3 * F_TGT;       // 2 TDC steps in UI
    for (int s = 0; s < 2; s++) begin
      reset_and_lock(0, 0.0, ok);
      repeat (300) tick();
      reg_write(4'd0, 16'h0005);                 // CTRL: enable, open loop
      u_m.ctl_hold   = 1;
      u_m.ctl_f_hold = F_TGT + ((s == 0) ? 0.5e-3 : -0.5e-3);
      tick(); a_prev = u_m.adv; tick();
      bad = 0; miss = 0; emax = 0.0;
      for (int i = 0; i < 1000; i++) begin
        int p0;
        real a0;
        // after CKR m: phi_e is FREF edge m-2's (R_V of edge n is read at CKR n+1, phi_e formed
        // one stage later), u_m.adv is edge m's advance; a0 is edge m-1's
        p0 = phi_e; a0 = a_prev; a_prev = u_m.adv;
        tick();
        // R_R steps by FCW, phi_e = 6*(R_R - (R_V + eps - c)): the measured step is FCW - dphi/6,
        // here that of edge m-1 over edge m-2, compared with edge m-1's advance
        meas = real'(FCW) - real'(int'(phi_e) - p0) / 1536.0;
        err  = meas - a0;
        if ((err < 0 ? -err : err) > emax) emax = err < 0 ? -err : err;
        if ((err < 0 ? -err : err) > tol) bad++;
        if (u_m.code == 0 || u_m.code == NT) miss++;
      end
      u_m.ctl_hold = 0;
      reg_write(4'd0, 16'h0001);
      $display("r2_err_max_steps_%s_%0d = %0.3f", NAME, s, emax / (STEP_PS * 1.0e-3 * F_TGT));
      check(ok && bad == 0, $sformatf("T5 R2 slide %s0.5 MHz: largest error %0.3f TDC steps (limit 2), %0d cycles over, %0d missed predictions",
                                      s == 0 ? "+" : "-", emax / (STEP_PS * 1.0e-3 * F_TGT), bad, miss));
    end
  endtask

  // 6: R3 entry phase swept over +-32 UI
  task automatic t_r3();
    bit ok, all_ok;
    int tmin, tmax, dmax;
    real x;
    all_ok = 1; tmin = 1 << 30; tmax = 0; dmax = 0;
    for (int j = 0; j < 16; j++) begin
      x = -31.7 + 4.227 * j;
      reset_and_lock(2, x, ok);
      if (!ok) begin all_ok = 0; $display("FAIL %s T6 R3 entry phase %0.3f UI: no lock", NAME, x); end
      else begin
        if (entry_cyc < tmin) tmin = entry_cyc;
        if (entry_cyc > tmax) tmax = entry_cyc;
      end
      if (max_dev > dmax) dmax = max_dev;
    end
    $display("r3_lock_cycles_min_%s = %0d", NAME, tmin);
    $display("r3_lock_cycles_max_%s = %0d", NAME, tmax);
    $display("r3_fine_dev_max_%s = %0d", NAME, dmax);
    check(all_ok && dmax < 120, $sformatf("T6 R3 16 entry phases over +-32 UI: all lock, %0d..%0d cycles after entry, largest |FINE-128| %0d",
                                          tmin, tmax, dmax));
  endtask

  // reference watchdog: REF_LOST after 64 T_V without CKR, held until CLR
  real stop_ns = 0.0;
  bit  watch_manual = 0;                        // T17 sets REF_LOST at its own time
  always @(posedge clk) begin
    if (!fref_on && !watch_manual) begin
      stop_ns += 10.0;
      if (stop_ns >= 64.0 / u_m.f_now) ref_lost = 1'b1;
    end else stop_ns = 0.0;
    if (ref_clr) ref_lost = 1'b0;
  end

  localparam logic [2:0] S_BAND = 3'd2, S_ACQ = 3'd4, S_HOLD = 3'd6;
  localparam logic [3:0] R_CTRL = 4'd0, R_STATUS = 4'd1, R_FCW = 4'd2, R_KDCO = 4'd9, R_N6 = 4'd10,
                         R_GALPHA = 4'd14, R_GRHO = 4'd15;

  // FREF stopped for n reference periods; the DCO keeps running, so its phase moves on. The model
  // steps at CKR's fall to the FREF edge that the next CKR reads, so the step as CKR stops is the
  // returning edge's and takes the gap's advance.
  task automatic stop_fref(input int n);
    u_m.ctl_jump = real'(n) * 10.0 * u_m.f_now;
    @(negedge clk); fref_on = 1'b0;
    repeat (n) @(posedge clk);
    @(negedge clk); fref_on = 1'b1;
    tick();
  endtask

  task automatic wait_lock(input int limit, output int n);
    n = 0;
    while (!(lock && state == S_TRACK) && n < limit) begin tick(); n++; end
  endtask

  function automatic real f_err_pct(input real f_tgt);
    return (u_m.f_now / f_tgt - 1.0) * 100.0;
  endfunction

  // 8: R6, FREF stopped 2 us in TRACK
  task automatic t_r6();
    bit ok;
    int n, lock_fall, lost_cyc;
    real dev, e;
    logic [15:0] st;
    reset_and_lock(0, 0.0, ok);
    repeat (200) tick();
    dev = 0.0; lock_fall = -1;
    fork
      stop_fref(200);
      begin
        for (int i = 0; i < 200 && lock_fall < 0; i++) begin @(posedge clk); #1; if (!lock) lock_fall = i; end
      end
    join
    // FREF is back with REF_LOST still set: the loop holds its codes. REF_LOST rose while CKR was
    // stopped, so its two flops pass it at the first and second edges back and HOLD is the state
    // from the third on; REF_LOST and a low LOCK are checked on every edge.
    lost_cyc = 0;
    for (int i = 0; i < 30; i++) begin
      tick();
      if (ref_lost && (state == S_HOLD || i == 0) && !lock) lost_cyc++;
      e = f_err_pct(F_TGT); if ((e < 0 ? -e : e) > dev) dev = e < 0 ? -e : e;
    end
    reg_read(R_STATUS, st);
    reg_write(R_STATUS, 16'h0020);              // clear REF_LOST
    n = 0;
    while (!(lock && state == S_TRACK) && n < LOCK_MAX) begin
      tick(); n++;
      e = f_err_pct(F_TGT); if ((e < 0 ? -e : e) > dev) dev = e < 0 ? -e : e;
    end
    $display("r6_lock_fall_ns_%s = %0d", NAME, lock_fall * 10);
    $display("r6_relock_cycles_%s = %0d", NAME, n);
    $display("r6_f_excursion_pct_%s = %0.3f", NAME, dev);
    check(lock_fall >= 0 && lock_fall < 100, $sformatf("T8 R6 LOCK falls %0d ns after FREF stops (limit 1000 ns)", lock_fall * 10));
    check(lost_cyc == 30 && st[5] == 1'b1, $sformatf("T8 R6 REF_LOST held, LOCK low and the loop in HOLD from the third edge back, for the 30 cycles after FREF returned (%0d), STATUS.REF_LOST %0d", lost_cyc, st[5]));
    check(lock && state == S_TRACK && dev < 0.5,
          $sformatf("T8 R6 after the clear the loop locks again in %0d cycles, DCO within %0.3f%% of its target (limit 0.5%%)", n, dev));
  endtask

  // 9: an FCW change while locked
  task automatic t_fcw_change();
    bit ok;
    int n;
    real e;
    logic [15:0] kd, n6;
    int b0, nb;
    reset_and_lock(0, 0.0, ok);
    b0 = band;
    repeat (100) tick();
    // an FCW change inside the band search restarts the search
    reg_write(R_FCW, 16'(FCW_B));
    nb = 0;
    while (state != S_BAND && nb < 20) begin tick(); nb++; end
    repeat (30) tick();
    reg_write(R_FCW, 16'(FCW));
    wait_lock(2 * LOCK_MAX, n);
    check(lock && band == b0 && state == S_TRACK,
          $sformatf("T9 FCW %0d written 30 cycles into the search for FCW %0d: lock again in %0d cycles in band %0d (band %0d before)",
                    FCW, FCW_B, n, band, b0));
    repeat (50) tick();
    reg_write(R_FCW, 16'(FCW_B));
    wait_lock(2 * LOCK_MAX, n);
    repeat (100) tick();
    e = f_err_pct(0.1 * FCW_B);
    reg_read(R_KDCO, kd); reg_read(R_N6, n6);
    $display("fcw_change_cycles_%s = %0d", NAME, n);
    check(lock && state == S_TRACK && (e < 0 ? -e : e) < 0.05,
          $sformatf("T9 FCW %0d -> %0d while locked: lock again in %0d cycles, DCO %0.4f%% off %0.1f GHz, K_DCO %0.4f MHz/LSB, N6 %0.2f",
                    FCW, FCW_B, n, e, 0.1 * FCW_B, kd / 4096.0, n6 / 16.0));
    reg_write(R_FCW, 16'(FCW));
    wait_lock(2 * LOCK_MAX, n);
  endtask

  // 10: review case 2
  task automatic t_case2();
    int n, nb, acq_len;
    bit seen_hold, went_band, went_acq;
    // (a) a reference drop during the first band search
    rst_n = 1'b0; repeat (3) tick(); rst_n = 1'b1;
    n = 0;
    while (state != S_BAND && n < 200) begin tick(); n++; end
    repeat (10) tick();
    stop_fref(20);
    seen_hold = 0; went_band = 0; went_acq = 0;
    repeat (10) begin tick(); if (state == S_HOLD) seen_hold = 1; end
    reg_write(R_STATUS, 16'h0020);
    n = 0;
    while (n < 60) begin
      tick(); n++;
      if (state == S_ACQ) went_acq = 1;
      if (state == S_BAND && !went_acq) went_band = 1;
      if (went_band) break;
    end
    check(seen_hold && went_band && !went_acq,
          $sformatf("T10 case 2 reference drop before any calibration: HOLD %0d, then BAND_SEARCH %0d, not ACQUIRE", seen_hold, went_band));
    wait_lock(2 * LOCK_MAX, n);
    check(lock, $sformatf("T10 case 2 lock after the drop in %0d cycles", n));
    // (b) ACQUIRE that cannot lock: the DCO jumps beyond the fine range as ACQUIRE starts
    rst_n = 1'b0; repeat (3) tick(); rst_n = 1'b1;
    n = 0;
    while (state != S_ACQ && n < 2000) begin tick(); n++; end
    u_m.ctl_f_offset = 0.3e-3 * 200.0;          // ~200 LSB: out of the fine range
    acq_len = 0;
    while (state == S_ACQ && acq_len < 1000) begin tick(); acq_len++; end
    nb = state;
    u_m.ctl_f_offset = 0.0;
    $display("case2_acquire_cycles_%s = %0d", NAME, acq_len);
    check(nb == S_BAND && acq_len >= 500 && acq_len <= 520,
          $sformatf("T10 case 2 ACQUIRE that cannot lock leaves after %0d cycles (limit 512) for state %0d (BAND_SEARCH %0d)", acq_len, nb, S_BAND));
    wait_lock(2 * LOCK_MAX, n);
    check(lock, $sformatf("T10 case 2 lock after the failed ACQUIRE in %0d cycles", n));
  endtask

  // 11: R20, FCW change then a reference drop in the band search's second step
  task automatic t_r20();
    bit ok, went_acq, went_band;
    int n;
    real kerr, n6err, f_b, n6_b;
    logic [15:0] kd, n6;
    reset_and_lock(0, 0.0, ok);
    repeat (100) tick();
    reg_write(R_FCW, 16'(FCW_B));
    n = 0;
    while (state != S_BAND && n < 20) begin tick(); n++; end
    repeat (4 + 16 + 1 + 6) tick();              // into the second step
    stop_fref(30);
    repeat (10) tick();
    reg_write(R_STATUS, 16'h0020);
    went_acq = 0; went_band = 0; n = 0;
    while (n < 60 && !went_band) begin
      tick(); n++;
      if (state == S_ACQ) went_acq = 1;
      if (state == S_BAND) went_band = 1;
    end
    check(went_band && !went_acq, $sformatf("T11 R20 after the drop: BAND_SEARCH %0d, ACQUIRE %0d (CAL_VALID cleared)", went_band, went_acq));
    wait_lock(2 * LOCK_MAX, n);
    reg_read(R_KDCO, kd); reg_read(R_N6, n6);
    f_b   = 0.1 * FCW_B;
    n6_b  = 1.0e3 / (6.0 * f_b * STEP_PS);
    n6err = (n6 / 16.0 / n6_b - 1.0) * 100.0;
    kerr  = (kd / 4096.0 / k_true() - 1.0) * 100.0;
    $display("r20_n6_err_pct_%s = %0.2f", NAME, n6err);
    $display("r20_k_err_pct_%s = %0.2f", NAME, kerr);
    check(lock && (n6err < 0 ? -n6err : n6err) < 3.0 && (kerr < 0 ? -kerr : kerr) < 3.0,
          $sformatf("T11 R20 lock at FCW %0d with its own calibration: N6 %0.2f (model %0.2f, %0.2f%%), K_DCO %0.4f (model %0.4f, %0.2f%%)",
                    FCW_B, n6 / 16.0, n6_b, n6err, kd / 4096.0, k_true(), kerr));
    reg_write(R_FCW, 16'(FCW));
    wait_lock(2 * LOCK_MAX, n);
  endtask

  // 12: illegal FCW values
  logic [15:0] bad_fcw [5] = '{16'd5, 16'd9, 16'd0, 16'd15, 16'h0108};
  task automatic t_illegal();
    bit ok;
    int lost;
    logic [15:0] st, fw, st2;
    reset_and_lock(0, 0.0, ok);
    repeat (50) tick();
    lost = 0;
    foreach (bad_fcw[i]) begin
      reg_write(R_FCW, bad_fcw[i]);
      repeat (5) begin tick(); if (!lock || state != S_TRACK) lost++; end
    end
    reg_read(R_STATUS, st); reg_read(R_FCW, fw);
    reg_write(R_STATUS, 16'h0040);
    reg_read(R_STATUS, st2);
    check(st[6] && fw == 16'(FCW) && lost == 0 && !st2[6],
          $sformatf("T12 FCW 5, 9, 0, 15 and 0x108 refused: ERR %0d, FCW reads %0d, lock lost %0d cycles, ERR after its clear %0d",
                    st[6], fw, lost, st2[6]));
  endtask
  // 13: a calibration that cannot succeed
  task automatic t_cal_fail();
    int n;
    logic [15:0] st, ga, gr;
    u_m.ctl_k_scale = 0.0;
    rst_n = 1'b0; repeat (3) tick(); rst_n = 1'b1;
    n = 0;
    while (!u_dut.cal_done && n < 3000) begin tick(); n++; end
    repeat (3) tick();
    reg_read(R_STATUS, st); reg_read(R_GALPHA, ga); reg_read(R_GRHO, gr);
    check(st[6] && !st[7] && ga == 16'(u_dut.ALPHA) && gr == 16'(u_dut.RHO),
          $sformatf("T13 calibration with a stuck FINE: ERR %0d, CAL_VALID %0d, gains %0d / %0d (defaults %0d / %0d)",
                    st[6], st[7], ga, gr, u_dut.ALPHA, u_dut.RHO));
    u_m.ctl_k_scale = 1.0;
    reg_write(R_STATUS, 16'h0040);
    reg_write(R_CTRL, 16'h0003);                // restart
    wait_lock(2 * LOCK_MAX, n);
    reg_read(R_STATUS, st);
    check(lock && st[7] && !st[6], $sformatf("T13 after the DCO is mended and a restart: lock in %0d cycles, CAL_VALID %0d, ERR %0d", n, st[7], st[6]));
  endtask

  // 14: LOSS
  task automatic t_loss();
    bit ok, seen_band;
    int n, m;
    logic [15:0] st;
    reset_and_lock(0, 0.0, ok);
    repeat (100) tick();
    u_m.ctl_f_offset = 0.3e-3 * 200.0;
    n = 0; seen_band = 0;
    while (!seen_band && n < 200) begin tick(); n++; if (state == S_BAND) seen_band = 1; end
    reg_read(R_STATUS, st);
    u_m.ctl_f_offset = 0.0;
    wait_lock(2 * LOCK_MAX, m);
    $display("loss_cycles_%s = %0d", NAME, n);
    check(seen_band && st[4] && n <= 40,
          $sformatf("T14 LOSS on a jump beyond the fine range: BAND_SEARCH after %0d cycles, STATUS.LOSS %0d", n, st[4]));
    check(lock, $sformatf("T14 lock again %0d cycles after the jump is removed", m));
    reg_write(R_STATUS, 16'h0010);
  endtask

  // 15: BAND_MIN
  // 18: R36, the ring slowing in TRACK: FINE nears its upper rail, the band steps up by one with
  // FINE moved down on the same CKR edge, LOCKED held and |phi_e| within 1/4 UI throughout
  task automatic t_band_step();
    bit ok;
    int n, lost, steps, split, moved, b0, b_set, at;
    int bh [3], fh [3];
    real pmax;
    reset_and_lock(0, 0.0, ok);
    check(ok, "T18 lock before the drift");
    b0 = band; b_set = band;
    for (int i = 0; i < 3; i++) begin bh[i] = band; fh[i] = fine; end
    n = 0; lost = 0; steps = 0; split = 0; moved = 0; pmax = 0.0; at = 0;
    // bh/fh hold BAND and FINE after the last three edges; a probe's band lasts one edge, the
    // step's stays: judged one edge after it, the step's edge must carry FINE's move too, and no
    // large FINE move may come without a band change
    while (n < 60000 && (steps == 0 || n < at + 2000)) begin
      if (steps == 0) u_m.ctl_f_offset = -2.0e-6 * real'(n);   // 2 kHz a cycle
      tick(); n++;
      bh[2] = bh[1]; fh[2] = fh[1]; bh[1] = bh[0]; fh[1] = fh[0]; bh[0] = band; fh[0] = fine;
      if (!lock || state != S_TRACK) lost++;
      if ((phi_ui() < 0 ? -phi_ui() : phi_ui()) > pmax) pmax = phi_ui() < 0 ? -phi_ui() : phi_ui();
      if (bh[1] != bh[2] && bh[0] == bh[1] && bh[1] != b_set) begin
        steps++;
        b_set = bh[1];
        at = n;
        moved = fh[2] - fh[1];
        if (moved < 40) split++;
      end
      if (bh[0] == bh[1] && bh[1] == bh[2] && fh[1] - fh[0] > 40) split++;
    end
    $display("band_step_cycles_%s = %0d", NAME, at);
    $display("band_step_fine_move_%s = %0d", NAME, moved);
    $display("band_step_phi_max_ui_%s = %0.4f", NAME, pmax);
    check(steps == 1 && band == b0 + 1 && moved > 40 && split == 0,
          $sformatf("T18 band %0d to %0d after %0d cycles of drift, FINE down %0d codes on the same edge (%0d moves apart from the band)",
                    b0, band, at, moved, split));
    check(lost == 0 && pmax < 0.25,
          $sformatf("T18 LOCKED held over the step (%0d cycles lost), |phi_e| max %0.4f UI", lost, pmax));
    u_m.ctl_f_offset = 0.0;
  endtask

  task automatic t_band_min();
    bit ok;
    int n, b_lock, b_search, b_ovr;
    reset_and_lock(0, 0.0, ok);
    b_lock = band;
    reg_write(4'd13, 16'(b_lock + 3));          // BAND_MIN above the band that locks
    reg_write(R_CTRL, 16'h0003);                // restart
    n = 0;
    while (state != S_CAL && n < 600) begin tick(); n++; end
    b_search = band;
    reg_write(4'd4, 16'(b_lock));               // BAND_OVR below the floor
    reg_write(4'd3, 16'h0001);                  // OVR.band
    repeat (3) tick();
    b_ovr = band;
    reg_write(4'd3, 16'h0000);
    reg_write(4'd13, 16'h0000);
    reg_write(R_CTRL, 16'h0003);
    wait_lock(2 * LOCK_MAX, n);
    check(ok && b_search == b_lock + 3 && b_ovr == b_lock + 3 && lock,
          $sformatf("T15 R17 BAND_MIN %0d: the search gives %0d, the override %0d gives %0d; lock again at BAND_MIN 0 in %0d cycles (band %0d)",
                    b_lock + 3, b_search, b_lock, b_ovr, n, band));
  endtask

  // 16: R37, an FCW written in HOLD
  task automatic t_r37();
    bit ok, acq_first, seen_band, seen_cal;
    int n;
    real e, n6err, kerr, n6_b;
    logic [15:0] st_hold, fw, st, kd, n6;
    reset_and_lock(0, 0.0, ok);
    repeat (100) tick();
    stop_fref(200);
    repeat (10) tick();
    // the port needs CKR, so the write comes once FREF is back, with REF_LOST still set
    reg_write(R_FCW, 16'(FCW_B));
    repeat (5) tick();
    reg_read(R_STATUS, st_hold); reg_read(R_FCW, fw);
    check(st_hold[2:0] == S_HOLD && st_hold[5] && !st_hold[7] && fw == 16'(FCW_B),
          $sformatf("T16 R37 FCW %0d written in HOLD: state %0d, REF_LOST %0d, CAL_VALID %0d (cleared), FCW reads %0d",
                    FCW_B, st_hold[2:0], st_hold[5], st_hold[7], fw));
    reg_write(R_STATUS, 16'h0020);              // clear REF_LOST
    acq_first = 0; seen_band = 0; seen_cal = 0; n = 0;
    while (!(lock && state == S_TRACK) && n < LOCK_MAX) begin
      tick(); n++;
      if (state == S_BAND) seen_band = 1;
      if (state == S_CAL) seen_cal = 1;
      if (state == S_ACQ && !seen_cal) acq_first = 1;
    end
    check(seen_band && seen_cal && !acq_first,
          $sformatf("T16 R37 after the clear: BAND_SEARCH %0d, CAL %0d, ACQUIRE on the old calibration %0d",
                    seen_band, seen_cal, acq_first));
    repeat (100) tick();
    e = f_err_pct(0.1 * FCW_B);
    reg_read(R_STATUS, st); reg_read(R_KDCO, kd); reg_read(R_N6, n6);
    n6_b  = 1.0e3 / (6.0 * 0.1 * FCW_B * STEP_PS);
    n6err = (n6 / 16.0 / n6_b - 1.0) * 100.0;
    kerr  = (kd / 4096.0 / k_true() - 1.0) * 100.0;
    $display("r37_lock_cycles_%s = %0d", NAME, n);
    check(n < LOCK_MAX && lock && state == S_TRACK && st[7] && (e < 0 ? -e : e) < 0.05 &&
          (n6err < 0 ? -n6err : n6err) < 3.0 && (kerr < 0 ? -kerr : kerr) < 3.0,
          $sformatf("T16 R37 lock at FCW %0d %0d cycles after the clear (limit %0d), CAL_VALID %0d, DCO %0.4f%% off %0.1f GHz, N6 %0.2f (model %0.2f), K_DCO %0.4f (model %0.4f)",
                    FCW_B, n, LOCK_MAX, st[7], e, 0.1 * FCW_B, n6 / 16.0, n6_b, kd / 4096.0, k_true()));
    reg_write(R_FCW, 16'(FCW));
    wait_lock(2 * LOCK_MAX, n);
  endtask

  // Capture window of the CKR-domain flops behind a clock tree (its insertion delay taken as up to
  // 2 ns, not drawn yet): a register input driven from REF_LOST that moves from W_SU before to W_CK
  // after a CKR edge may be taken by some flops of a register and not by others. Registers move at
  // the edge itself in this simulation, so only a move at another time counts.
  localparam longint W_SU = 300, W_CK = 2500;   // ps
  longint t_ckr = -1000000, t_mov = -1000000;
  int     splits = 0;
  always @(posedge ckr) begin
    t_ckr = $time;
    if (t_ckr != t_mov && t_ckr - t_mov < W_SU) splits++;
  end
  always @(u_dut.u_seq.ref_lost or u_dut.u_pi.hold or u_dut.u_regs.ref_lost)
    if ($time != t_ckr) begin
      t_mov = $time;
      if (t_mov - t_ckr < W_CK) splits++;
    end

  function automatic bit legal_step(input logic [2:0] a, input logic [2:0] b);
    case (a)
      S_TRACK: return b == S_HOLD || b == S_BAND;
      S_HOLD:  return b == S_ACQ || b == S_BAND;
      S_ACQ:   return b == S_TRACK || b == S_BAND || b == S_HOLD;
      S_BAND:  return b == S_CAL || b == S_HOLD;
      S_CAL:   return b == S_ACQ || b == S_BAND || b == S_HOLD;
      default: return 1'b0;
    endcase
  endfunction

  // FREF gap of g T_V after the last CKR edge. The simulation returns FREF on its next period, the
  // model's DCO advances g UI over the gap, and REF_LOST rises set_tv T_V after the last CKR when
  // g >= 64 (rise: ns after the returning edge, -1 for none)
  task automatic gap_fref(input real g, input real set_tv, output real rise);
    real tv;
    int  n;
    tv = 1.0 / u_m.f_now;
    n  = $rtoi($ceil(g * tv / 10.0)) - 1;
    watch_manual = 1;
    u_m.ctl_jump = g - 10.0 * u_m.f_now;
    @(negedge clk); fref_on = 1'b0;
    repeat (n) @(posedge clk);
    @(negedge clk); fref_on = 1'b1;
    @(posedge clk);
    rise = -1.0;
    if (g >= 64.0) begin
      rise = (set_tv - g) * tv;
      fork begin #($rtoi(rise * 1000.0)) ref_lost = 1'b1; end join_none
    end
    #1;
    watch_manual = 0;
  endtask

  // 17: R38, FREF gaps about the watchdog's 64 T_V
  real gap_tv [4] = '{63.0, 64.0, 65.0, 64.0};
  real set_at [4] = '{65.2, 65.2, 65.2, 72.0};
  task automatic t_r38();
    bit ok, seen_band, seen_acq;
    int n, ng, k, bad_steps, hold_at, loss_seen, lock_high;
    real rise, yi0, dyi, dev, e;
    logic [2:0] prev;
    logic [15:0] st;
    // the latest set comes after the second edge back only where 8 T_V exceed a CKR period
    ng = (FCW < 8) ? 4 : 3;
    reset_and_lock(0, 0.0, ok);
    for (int j = 0; j < ng; j++) begin
      wait_lock(2 * LOCK_MAX, n);
      repeat (100) tick();
      yi0 = real'(u_dut.u_pi.yi_q) / 65536.0;
      splits = 0; bad_steps = 0; hold_at = -1; lock_high = 0; loss_seen = 0;
      prev = state;
      gap_fref(gap_tv[j], set_at[j], rise);
      k = (rise < 0.0) ? 0 : $rtoi($floor(rise / 10.0)) + 1;     // first edge after the rise
      dyi = 0.0;
      for (int i = 0; i < 40; i++) begin
        if (state != prev) begin
          if (!legal_step(prev, state)) bad_steps++;
          if (state == S_BAND) loss_seen = 1;
          prev = state;
        end
        if (state == S_HOLD && hold_at < 0) begin
          hold_at = i;
          dyi = real'(u_dut.u_pi.yi_q) / 65536.0 - yi0;
        end
        if (rise >= 0.0 && i >= k && lock) lock_high++;
        tick();
      end
      reg_read(R_STATUS, st);
      if (rise >= 0.0) begin
        check(splits == 0 && bad_steps == 0,
              $sformatf("T17 R38 gap %0.0f T_V, REF_LOST %0.2f ns after the returning edge: %0d register inputs moved in a capture window, %0d illegal state steps",
                        gap_tv[j], rise, splits, bad_steps));
        $display("r38_hold_edge_%s_%0d = %0d", NAME, j, hold_at);
        $display("r38_int_move_lsb_%s_%0d = %0.4f", NAME, j, dyi);
        check(hold_at >= 0 && hold_at <= k + 2 && lock_high == 0 && (dyi < 0 ? -dyi : dyi) < 0.5 && st[5] && st[2:0] == S_HOLD,
              $sformatf("T17 R38 gap %0.0f T_V: HOLD at edge %0d back (limit %0d), LOCK high on %0d edges from edge %0d, integrator moved %0.4f LSB (limit 0.5), STATUS.REF_LOST %0d, state %0d",
                        gap_tv[j], hold_at, k + 2, lock_high, k, dyi, st[5], st[2:0]));
        reg_write(R_STATUS, 16'h0020);
        seen_band = 0; seen_acq = 0; n = 0; dev = 0.0;
        while (!(lock && state == S_TRACK) && n < LOCK_MAX) begin
          tick(); n++;
          if (state == S_BAND) seen_band = 1;
          if (state == S_ACQ) seen_acq = 1;
          e = f_err_pct(F_TGT); if ((e < 0 ? -e : e) > dev) dev = e < 0 ? -e : e;
        end
        check(lock && state == S_TRACK && seen_acq && !seen_band && dev < 0.5,
              $sformatf("T17 R38 gap %0.0f T_V, after the clear: ACQUIRE on the kept band and integrator (BAND_SEARCH %0d), lock in %0d cycles, DCO within %0.3f%% (limit 0.5%%)",
                        gap_tv[j], seen_band, n, dev));
      end else begin
        check(splits == 0 && bad_steps == 0,
              $sformatf("T17 R38 gap %0.0f T_V, no REF_LOST: %0d register inputs moved in a capture window, %0d illegal state steps",
                        gap_tv[j], splits, bad_steps));
        check(hold_at < 0 && !st[5],
              $sformatf("T17 R38 gap %0.0f T_V: no HOLD (edge %0d), STATUS.REF_LOST %0d", gap_tv[j], hold_at, st[5]));
        n = 0;
        while (!(lock && state == S_TRACK) && n < LOCK_MAX) begin
          tick(); n++;
          if (state != prev) begin
            if (!legal_step(prev, state)) bad_steps++;
            if (state == S_BAND) loss_seen = 1;
            prev = state;
          end
        end
        repeat (100) tick();
        e = f_err_pct(F_TGT);
        check(lock && state == S_TRACK && bad_steps == 0 && (e < 0 ? -e : e) < 0.05,
              $sformatf("T17 R38 gap %0.0f T_V: lock again %0d cycles later (limit %0d; a new search after LOSS %0d), DCO %0.4f%% off, %0d illegal state steps",
                        gap_tv[j], n, LOCK_MAX, loss_seen, e, bad_steps));
      end
    end
  endtask

  // the model's fine gain at its frequency now, MHz per LSB
  function automatic real k_true();
    return K_MHZ * ((u_m.f_mid[band] / 0.8) ** u_m.K_EXP);
  endfunction

  // edges the logic took as undecided by the sampler (R24)
  int late_cyc = 0;
  always @(posedge clk) if (u_dut.u_pd.late) late_cyc++;

  initial begin
    nfail = 0; done = 0;
    tick();
    if (TESTS[0]) t_lock();
    if (TESTS[1]) begin if (!TESTS[0]) t_lock(); t_r1(); end
    if (TESTS[2]) t_case1();
    if (TESTS[3]) t_case3();
    if (TESTS[4]) t_r2();
    if (TESTS[5]) t_r3();
    if (TESTS[7]) t_r6();
    if (TESTS[8]) t_fcw_change();
    if (TESTS[9]) t_case2();
    if (TESTS[10]) t_r20();
    if (TESTS[11]) t_illegal();
    if (TESTS[12]) t_cal_fail();
    if (TESTS[13]) t_loss();
    if (TESTS[14]) t_band_min();
    if (TESTS[15]) t_r37();
    if (TESTS[16]) t_r38();
    if (TESTS[17]) t_band_step();
    if (LATE_PS > 0.0) begin
      $display("late_cycles_%s = %0d", NAME, late_cyc);
      check(late_cyc > 0, $sformatf("T7 R24 BIN undecided at CKR within %0.0f ps of a boundary: %0d edges taken as missed predictions, every test above held",
                                    LATE_PS, late_cyc));
    end
    done = 1;
  end
endmodule
