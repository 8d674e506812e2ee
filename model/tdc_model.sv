`timescale 1ps/1ps
// =================================================================================================
// tdc_model.sv   TDC line, sense flops and the window's gate
// =================================================================================================
// FREF' clocks the flops OFFSET_PS after FREFD; tap k sees CKVP delayed by TAP_PS[k]:
//   THERM[k] = CKVP(t_s - TAP_PS[k]),  t_s = t_FREFD + OFFSET_PS
//   CKVP(t)  = TDC_EN(t) and P_SEL(t),  P_SEL high while frac(theta(t) - SEL/6) < 1/2
// so the code (leading ones) counts the taps with t_FREFD - t_edge(P_SEL) + OFFSET_PS > TAP_PS[k],
// up to NT. Over the line's span (< one T_V) the phase is taken as linear at the ring's last
// cycle's frequency. TDC_EN rises at the WIN-th CKVD edge after CKR, or is held by FORCE.
module tdc_model;
  import plant::*;

  initial begin
    for (int k = 1; k < NT; k++)
      assert (TAP_PS[k] > TAP_PS[k-1]) else $fatal(1, "tdc_model: tap %0d not after tap %0d", k, k - 1);
    assert (TAP_PS[0] > 0.0 && TAP_PS[NT-1] < 2000.0) else $fatal(1, "tdc_model: taps span %g ps", TAP_PS[NT-1]);
  end

  // th_s: the ring's phase at t_s; f_hz: its frequency; t_en: TDC_EN's rise (ps)
  function automatic logic [NT-1:0] sample(input real th_s, input real f_hz, input logic [2:0] sel,
                                           input real t_s, input real t_en);
    logic [NT-1:0] therm;
    real tap;
    assert (sel <= 3'd5) else $fatal(1, "tdc_model: SEL %0d", sel);
    assert (f_hz > 1.0e8 && f_hz < 5.0e9) else $fatal(1, "tdc_model: ring at %g Hz", f_hz);
    for (int k = 0; k < NT; k++) begin
      tap      = th_s - real'(sel) / 6.0 - TAP_PS[k] * 1.0e-12 * f_hz;
      therm[k] = (t_s - TAP_PS[k] >= t_en) && (tap - $floor(tap) < 0.5);
    end
    return therm;
  endfunction
endmodule
