`timescale 1ps/1ps
// =================================================================================================
// sampler_predictor_model.sv   FREFD, the six-phase sampler and the SEL mux
// =================================================================================================
//   t_FREFD = t_FREF + FREFD_PS             (dummy mux: FREF at the pad to the sampler and TDC)
//   BIN     = floor(6 frac(theta(t_FREFD))) (six flops on P0..P5; P_k rises at m + k/6)
// SEL is the logic's output of the last CKR, applied to this edge through the mux.
module sampler_predictor_model;
  import plant::*;

  logic [2:0] sel_q = '0;

  function automatic real frefd_time(input real t_fref);
    return t_fref + FREFD_PS;
  endfunction

  function automatic logic [2:0] bin_of(input real th);
    int b;
    b = int'($floor(6.0 * (th - $floor(th))));
    if (b > 5) b = 5;                               // frac rounds up to 1.0 at a boundary
    assert (b >= 0) else $fatal(1, "sampler: bin %0d", b);
    return 3'(b);
  endfunction

  function automatic logic [2:0] apply_sel(input logic [2:0] sel);
    assert (!$isunknown(sel) && sel <= 3'd5) else $fatal(1, "predictor: SEL %0d", sel);
    sel_q = sel;
    return sel_q;
  endfunction
endmodule
