`timescale 1ps/1ps
// loop_model: cycle-level behavioural model of the ADPLL's DCO-rate side, for the logic's bench.
// One step per reference period, taken on the falling edge of clk (between two CKR edges):
//   f      = f_mid[BAND] + K*(f_mid/0.8)^K_EXP*(FINE + DITHER - 128) + offset   DCO, GHz
//   theta += f_prev*D*T_R + f*(T_R + dT_ref - D*T_R) + n            DCO phase in UI at FREF n
//            (codes set at CKR act after D*T_R: CKR lag and logic delay; n: white-FM noise)
//   BIN    = floor(6*frac(theta + s))                               sampler (s: its decision noise)
//   BINL   = floor(6*frac(theta + r));  C = floor(theta + r) + c_int(BINL)    retimer and counter
//   RV     = C, captured by the counter at the next CKR rise and settled RV_PS after it; the
//            logic takes RV at CKR's falling edge, so at CKR n it reads the count of CKR n-1
//   THERM[k] = CKV'(FREF + OFS*STEP - (k+1)*STEP)
//            = frac(theta - SEL/6 - (k+1-OFS)*STEP*f) < 1/2                         TDC line
//            so code = floor((t_FREF - t_SEL edge)/STEP + OFS), limited to 0..NT (tdc bench:
//            FREF' reaches the TDC's flops OFS taps later than CKV' reaches the line)
// P0 rising edges sit at integer theta, P_k at theta = m + k/6: theta is the sampler's frame,
// the true one. SEL is the logic's registered output of the previous CKR, i.e. the phase applied
// for this FREF edge.
module loop_model #(
  parameter int          NT         = 32,      // tdc bench
  parameter real         STEP_PS    = 18.5,    // TDC tap delay, model bench's TDC deck, tt (N6 = 11.27 at 0.8 GHz)
  parameter real         OFS_TAPS   = 5.68,    // TDC offset, taps, in the sampler's frame, tt
  parameter real         K_MHZ      = 0.305,   // fine LSB, dco bench, tt, 800 MHz
  parameter real         K_EXP      = 0.0,     // the LSB scales as (f_mid/0.8 GHz)^K_EXP (a ring's K goes as f^2)
  parameter real         NOISE_PS   = 2.2,     // DCO jitter accumulated over T_R, rms (L(1 MHz) ~ -95 dBc/Hz at 0.8 GHz)
  parameter real         DEC_PS     = 1.0,     // sampler and retimer decision noise, rms
  parameter real         DELAY_FRAC = 0.25,    // share of T_R before new codes act
  parameter logic [11:0] CINT       = 12'b10_10_01_01_01_01,
  parameter int          RV_PS      = 1000,    // RV settles after CKR's rise (RV5 at ss_hot, counter bench)
  parameter real         LATE_PS    = 0.0,     // the sampler is still undecided at CKR (BIN reads 6) for FREF this near a sixth boundary
  parameter int          SEED       = 1
) (
  input  logic          clk,
  input  logic [4:0]    band,
  input  logic [7:0]    fine,
  input  logic          dither,
  input  logic [2:0]    sel,
  output logic [5:0]    rv,
  output logic [2:0]    bin,
  output logic [2:0]    binl,
  output logic [NT-1:0] therm
);
  localparam real T_R = 10.0;                  // ns

  // band table, GHz at FINE = 128: geometric 0.45..1.3 GHz (3.5% a band, 16..45 MHz steps)
  // with a deterministic +-0.5% irregularity; monotonic
  real f_mid [32];
  initial for (int b = 0; b < 32; b++)
    f_mid[b] = 0.45 * ((1.3 / 0.45) ** (b / 31.0)) * (1.0 + 0.005 * $sin(1.7 * b));

  // observables for the bench (this FREF edge)
  real theta = 0.0;        // DCO phase, UI
  real f_now = 0.0;        // frequency in effect at this edge, GHz
  real adv   = 0.0;        // theta advance over the last reference period, UI
  real frac_now = 0.0;     // frac(theta): FREF position in the DCO period
  real edge_ps  = 0.0;     // FREF's distance to the nearest ring edge (P0..P5, sampler's frame), ps
  int  code  = 0;          // TDC code (leading ones)
  int  cycles = 0;

  // controls, set by the bench between steps
  real ctl_jump     = 0.0; // one-shot DCO phase jump, UI
  real ctl_ref_step = 0.0; // one-shot reference step, UI of the DCO (FREF later when > 0)
  bit  ctl_force    = 0;   // one-shot: place this edge at frac(theta) = ctl_frac
  real ctl_frac     = 0.0;
  bit  ctl_hold     = 0;   // open loop: the DCO runs at ctl_f_hold, codes ignored
  real ctl_f_hold   = 0.0;
  real ctl_f_offset = 0.0; // GHz added to the DCO's frequency while set
  real ctl_k_scale  = 1.0; // fine gain multiplier (0: FINE does not move the DCO, < 0: it moves it down)

  real f_prev = 0.0;
  logic [5:0] cnt_q = '0;  // count of this FREF edge, captured at the next CKR rise
  longint unsigned rs = 64'h9e3779b97f4a7c15;

  function automatic real frac(input real x);
    return x - $floor(x);
  endfunction
  function automatic real urand();      // xorshift64*, (0, 1)
    rs = rs ^ (rs >> 12); rs = rs ^ (rs << 25); rs = rs ^ (rs >> 27);
    return (real'((rs * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction
  function automatic real gauss();      // Box-Muller
    real u1, u2;
    u1 = urand(); u2 = urand();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction
  function automatic real f_of(input logic [4:0] b, input logic [7:0] fn, input logic d);
    return f_mid[b] + ctl_f_offset
           + ctl_k_scale * K_MHZ * 1.0e-3 * ((f_mid[b] / 0.8) ** K_EXP) * (real'(fn) + real'(d) - 128.0);
  endfunction

  initial begin
    rs = rs ^ (64'(SEED) * 64'hbf58476d1ce4e5b9);
    void'(urand());
  end

  always @(negedge clk) begin : step
    real f_cmd, dt, th_s, th_r, tap;
    int  bl;
    f_cmd = ctl_hold ? ctl_f_hold : f_of(band, fine, dither);
    if (cycles == 0) f_prev = f_cmd;
    dt    = T_R + ctl_ref_step / f_cmd;
    adv   = ctl_hold ? f_cmd * dt
                     : f_prev * DELAY_FRAC * T_R + f_cmd * (dt - DELAY_FRAC * T_R);
    adv   = adv + gauss() * NOISE_PS * 1.0e-3 * f_cmd + ctl_jump;
    theta = theta + adv;
    if (ctl_force) begin
      adv   = adv + (ctl_frac - frac(theta));
      theta = $floor(theta) + ctl_frac;
    end
    ctl_jump = 0.0; ctl_ref_step = 0.0; ctl_force = 0;
    f_prev   = f_cmd;
    f_now    = f_cmd;
    frac_now = frac(theta);
    edge_ps  = frac(6.0 * theta);
    edge_ps  = (edge_ps < 0.5 ? edge_ps : 1.0 - edge_ps) / (6.0 * f_cmd) * 1.0e3;
    cycles++;

    th_s = theta + gauss() * DEC_PS * 1.0e-3 * f_cmd;
    th_r = theta + gauss() * DEC_PS * 1.0e-3 * f_cmd;
    bin  = 3'($rtoi($floor(6.0 * frac(th_s))));
    if (edge_ps < LATE_PS) bin = 3'd6;
    bl   = $rtoi($floor(6.0 * frac(th_r)));
    binl = 3'(bl);
    cnt_q = 6'($rtoi($floor(th_r)) + int'(CINT[2*bl +: 2]) + 13);
    for (int k = 0; k < NT; k++) begin
      tap      = theta - real'(sel) / 6.0 - (real'(k + 1) - OFS_TAPS) * STEP_PS * 1.0e-3 * f_cmd;
      therm[k] = frac(tap) < 0.5;
    end
    code = NT;
    for (int k = NT - 1; k >= 0; k--) if (!therm[k]) code = k;
  end

  // counter capture
  always @(posedge clk) rv <= #(RV_PS) cnt_q;
endmodule
