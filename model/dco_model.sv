`timescale 1ps/1ps
// =================================================================================================
// dco_model.sv   ring DCO: band table, fine curves, pull and phase noise
// =================================================================================================
// The phase theta counts P0's rising edges (P_k rises at theta = m + k/6). The frequency is
// piecewise constant:
//   f = (f_code(BAND, FINE, DITHER) + df_pull(phi_ref) + df_flicker + df_extra) * m_cycle
//   f_code   = the band's fine curve at FINE, plus DITHER * DITHER_LSB local LSBs, with the
//              drift: f = speed (f_128 + span (f_curve - f_128)), speed = s(temp_c) + KV_PER_V
//              (vdda_v - VDDA_V), s and span piecewise linear in the held-code reads DRIFT_*
//   df_pull  = sum_h c_h cos(2 pi h phi_ref) + s_h sin(2 pi h phi_ref), phi_ref = frac(theta) at
//              the last FREF edge
//   m_cycle  = 1 / (1 + f sigma_T g), drawn at each rising edge (white FM), with
//              sigma_T = sqrt(a2 / f0^3) * sqrt(f0 / f) (jitter a cycle grows as sqrt(T))
//   df_flicker: a bank of first-order lowpass processes, 3 a decade, whose sum has the one-sided
//              density 2 a3 / df (Hz^2/Hz), stepped at each FREF edge and scaled by f / f0
// Bands without a fine curve take the nearest measured band's curve, its steps scaled by
// (f_band / f_measured)^K_EXP. The speed scales every code alike, so the LSB follows the ring,
// and span adds the LSB's own scaling beyond it.
module dco_model #(
  parameter int SEED = 1
);
  import plant::*;

  localparam int  NHIST  = 512;            // rising edges kept for theta_at
  localparam int  NPOLE  = 14;             // flicker poles, 1 kHz .. 20 MHz
  localparam real TWO_PI = 6.283185307179586;

  // ---------------------------------------------------------------- state
  real     t_now  = 0.0;                   // ps
  real     th_now = 0.0;                   // UI
  longint  count  = 0;                     // rising edges so far (edge k at theta = k)
  real     edge_t [NHIST];
  real     f_code = 0.0, f_pull = 0.0, f_flick = 0.0, f_extra = 0.0;   // Hz
  real     mult   = 1.0;
  real     flick [NPOLE];
  bit      noise_on = 1'b1;
  int      band_q = 0, fine_q = 128;
  bit      dither_q = 1'b0;
  real     temp_c = T_CORNER_C;            // die temperature (C) and VDDA (V), set by the testbench
  real     vdda_v = VDDA_V;
  longint unsigned rs;

  // ---------------------------------------------------------------- random numbers
  function automatic real urand();
    rs = rs ^ (rs >> 12); rs = rs ^ (rs << 25); rs = rs ^ (rs >> 27);
    return (real'((rs * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction
  function automatic real gauss();
    return $sqrt(-2.0 * $ln(urand())) * $cos(TWO_PI * urand());
  endfunction

  initial begin
    rs = 64'h9e3779b97f4a7c15 ^ (64'(SEED) * 64'hbf58476d1ce4e5b9);
    void'(urand());
    for (int i = 0; i < NPOLE; i++) flick[i] = 0.0;
    for (int i = 0; i < NHIST; i++) edge_t[i] = 0.0;
    assert (NFB > 0 && NFC > 1) else $fatal(1, "dco_model: no fine curve");
    for (int b = 0; b < 32; b++)
      assert (BAND_HZ[b] > 1.0e8 && BAND_HZ[b] < 5.0e9)
        else $fatal(1, "dco_model: band %0d at %g Hz", b, BAND_HZ[b]);
    for (int j = 1; j < NFC; j++)
      assert (FINE_CODES[j] > FINE_CODES[j-1]) else $fatal(1, "dco_model: fine codes not ascending");
    assert (FINE_CODES[0] == 0 && FINE_CODES[NFC-1] == 255)
      else $fatal(1, "dco_model: the fine curves must span codes 0 to 255");
    assert (DITHER_LSB >= 0.0 && DITHER_LSB < 4.0) else $fatal(1, "dco_model: DITHER_LSB %g", DITHER_LSB);
    for (int i = 0; i < NDT; i++)
      assert (DRIFT_SPEED[i] > 0.2 && DRIFT_SPEED[i] < 5.0 && DRIFT_SPAN[i] > 0.2 && DRIFT_SPAN[i] < 5.0)
        else $fatal(1, "dco_model: drift read %0d: speed %g, span %g", i, DRIFT_SPEED[i], DRIFT_SPAN[i]);
  end

  // ---------------------------------------------------------------- tuning
  // the measured curve of fine band j at a (fractional) code
  function automatic real curve(input int j, input real code);
    int i;
    i = 0;
    while (i < NFC - 2 && real'(FINE_CODES[i+1]) < code) i++;
    return FINE_HZ[j*NFC + i] + (code - real'(FINE_CODES[i])) / real'(FINE_CODES[i+1] - FINE_CODES[i])
                                * (FINE_HZ[j*NFC + i + 1] - FINE_HZ[j*NFC + i]);
  endfunction

  function automatic int nearest_fine_band(input int band);
    int  best;
    real d, d_best;
    best = 0;
    d_best = 1.0e9;
    for (int j = 0; j < NFB; j++) begin
      d = $ln(BAND_HZ[FINE_BANDS[j]] / BAND_HZ[band]);
      if (d < 0.0) d = -d;
      if (d < d_best) begin best = j; d_best = d; end
    end
    return best;
  endfunction

  // drift with temperature, the table's end segments carried on beyond it
  function automatic real drift_at(input real t, input bit of_span);
    int  i;
    real y0, y1;
    if (NDT == 1) return 1.0;
    i = 0;
    while (i < NDT - 2 && DRIFT_T[i+1] < t) i++;
    y0 = of_span ? DRIFT_SPAN[i] : DRIFT_SPEED[i];
    y1 = of_span ? DRIFT_SPAN[i+1] : DRIFT_SPEED[i+1];
    if (t == DRIFT_T[i+1]) return y1;
    return y0 + (t - DRIFT_T[i]) / (DRIFT_T[i+1] - DRIFT_T[i]) * (y1 - y0);
  endfunction

  function automatic real speed();
    return drift_at(temp_c, 1'b0) + KV_PER_V * (vdda_v - VDDA_V);
  endfunction

  // frequency at a band and a fractional fine code, DITHER low
  // (at the corner's temperature both factors are exactly 1, so the other modes are unchanged)
  function automatic real f_fine(input int band, input real code);
    int  j;
    real scale, span;
    j = nearest_fine_band(band);
    span = drift_at(temp_c, 1'b1);
    if (FINE_BANDS[j] == band && span == 1.0) return speed() * curve(j, code);
    if (FINE_BANDS[j] == band) return speed() * (curve(j, 128.0) + span * (curve(j, code) - curve(j, 128.0)));
    scale = span * (BAND_HZ[band] / BAND_HZ[FINE_BANDS[j]]) ** K_EXP;
    return speed() * (BAND_HZ[band] + scale * (curve(j, code) - curve(j, 128.0)));
  endfunction

  // the fractional code of a band that runs at f, 8 codes in from either rail; -1 outside that
  function automatic real code_for(input int band, input real f);
    real lo, hi, mid;
    lo = 8.0;
    hi = 247.0;
    if (f < f_fine(band, lo) || f > f_fine(band, hi)) return -1.0;
    repeat (40) begin
      mid = 0.5 * (lo + hi);
      if (f_fine(band, mid) < f) lo = mid;
      else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // local LSB: the mean step over 16 codes about the code
  function automatic real lsb(input int band, input real code);
    real lo, hi;
    lo = (code - 8.0 < 0.0) ? 0.0 : code - 8.0;
    hi = lo + 16.0;
    if (hi > 255.0) begin hi = 255.0; lo = 239.0; end
    return (f_fine(band, hi) - f_fine(band, lo)) / 16.0;
  endfunction

  function automatic real f_of(input int band, input int fine, input bit dither);
    return f_fine(band, real'(fine)) + (dither ? DITHER_LSB * lsb(band, real'(fine)) : 0.0);
  endfunction

  function automatic real sigma_t(input real f);      // ps a cycle
    return (NOISE_A2 > 0.0) ? $sqrt(NOISE_A2 / (NOISE_F0_HZ ** 3)) * $sqrt(NOISE_F0_HZ / f) * 1.0e12 : 0.0;
  endfunction

  function automatic real f_run();
    return f_code + f_pull + f_flick * (f_code / NOISE_F0_HZ) + f_extra;
  endfunction

  // ---------------------------------------------------------------- time and phase
  // run the ring to time t (ps), recording each rising edge
  task automatic run_to(input real t);
    real f, t_edge;
    assert (t >= t_now) else $fatal(1, "dco_model: run_to %0.3f ps is before now (%0.3f ps)", t, t_now);
    forever begin
      f = f_run() * mult;
      assert (f > 1.0e8 && f < 5.0e9) else $fatal(1, "dco_model: frequency %g Hz out of range", f);
      t_edge = t_now + (real'(count) - th_now) / f * 1.0e12;
      if (t_edge > t) break;
      edge_t[count % NHIST] = t_edge;
      t_now  = t_edge;
      th_now = real'(count);
      count++;
      mult = (noise_on && NOISE_A2 > 0.0) ? 1.0 / (1.0 + f_run() * sigma_t(f_run()) * 1.0e-12 * gauss()) : 1.0;
    end
    th_now = th_now + (t - t_now) * f * 1.0e-12;
    t_now  = t;
  endtask

  // run the ring to its rising edge k (k >= count) and return its time
  task automatic run_to_edge(input longint k, output real t);
    assert (k >= count && k < count + 64)
      else $fatal(1, "dco_model: edge %0d asked with %0d edges made", k, count);
    while (count <= k) run_to(t_now + (real'(count) - th_now) / (f_run() * mult) * 1.0e12 + 1.0e-6);
    t = edge_t[k % NHIST];
  endtask

  function automatic real edge_time(input longint k);
    assert (k < count && k >= count - NHIST + 1)
      else $fatal(1, "dco_model: edge %0d is not in the history (%0d made)", k, count);
    return edge_t[k % NHIST];
  endfunction

  // phase at a past time, linear between the recorded edges
  function automatic real theta_at(input real t);
    longint k;
    assert (t <= t_now + 1.0e-6) else $fatal(1, "dco_model: theta at %0.3f ps asked at %0.3f ps", t, t_now);
    if (count == 0 || t >= edge_t[(count - 1) % NHIST])
      return (count == 0) ? th_now - (t_now - t) * f_run() * mult * 1.0e-12
                          : real'(count - 1) + (th_now - real'(count - 1)) * (t - edge_t[(count - 1) % NHIST])
                                               / (t_now - edge_t[(count - 1) % NHIST] + 1.0e-9);
    k = count - 1;
    while (edge_t[(k - 1) % NHIST] > t) begin
      k--;
      assert (k > count - NHIST + 1) else $fatal(1, "dco_model: theta at %0.3f ps is too far back", t);
    end
    return real'(k - 1) + (t - edge_t[(k - 1) % NHIST]) / (edge_t[k % NHIST] - edge_t[(k - 1) % NHIST]);
  endfunction

  // mean frequency over the last cycle, Hz
  function automatic real f_recent();
    return (count < 2) ? f_run() : 1.0e12 / (edge_t[(count - 1) % NHIST] - edge_t[(count - 2) % NHIST]);
  endfunction

  // ---------------------------------------------------------------- inputs
  // new codes reach the ring at t_apply
  task automatic apply(input logic [4:0] band, input logic [7:0] fine, input logic dither, input real t_apply);
    assert (!$isunknown({band, fine, dither})) else $fatal(1, "dco_model: unknown code");
    if (f_code > 0.0) run_to(t_apply);            // the first code starts the ring
    band_q = int'(band); fine_q = int'(fine); dither_q = dither;
    f_code = f_of(band_q, fine_q, dither_q);
  endtask

  // a FREF edge at t_ref: the pull takes the ring's phase there, the flicker bank steps
  task automatic reference(input real t_ref);
    real phi, a, sig, fc;
    run_to(t_ref);
    phi = th_now - $floor(th_now);
    f_pull = 0.0;
    for (int h = 0; h < NPULL; h++)
      f_pull += PULL_COS_HZ[h] * $cos(TWO_PI * (h + 1) * phi) + PULL_SIN_HZ[h] * $sin(TWO_PI * (h + 1) * phi);
    f_flick = 0.0;
    for (int i = 0; i < NPOLE; i++) begin
      fc  = 1.0e3 * (10.0 ** (i / 3.0));
      a   = $exp(-TWO_PI * fc / F_REF_HZ);
      sig = $sqrt(2.0 * NOISE_A3 * $ln(10.0) / 3.0);
      flick[i] = a * flick[i] + (noise_on ? $sqrt(1.0 - a * a) * sig * gauss() : 0.0);
      f_flick += flick[i];
    end
  endtask

  // phase step of the ring (the step mode's start)
  task automatic jump(input real d_ui);
    th_now = th_now + d_ui;
    while (real'(count) <= th_now) begin edge_t[count % NHIST] = t_now; count++; end
    while (count > 0 && real'(count - 1) > th_now) count--;
  endtask
endmodule
