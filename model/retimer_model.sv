`timescale 1ps/1ps
// =================================================================================================
// retimer_model.sv   CKR from the safer CKV edge, and BINL
// =================================================================================================
//   BINL    = floor(6 frac(theta(t_FREFD)))
//   edge    = floor(theta(t_FREFD)) + c_int(BINL)      c_int = 1 for BINL 0..3, 2 for 4 and 5
//   t_CKR   = t(edge) + CKR_PS
// The rising edge taken is at least 1/3 T_V after FREFD, and CKR lags FREF by 1/3..4/3 T_V plus
// the delays.
module retimer_model #(
  parameter logic [11:0] CINT = 12'b10_10_01_01_01_01
);
  import plant::*;

  function automatic int c_int(input logic [2:0] binl);
    assert (binl <= 3'd5) else $fatal(1, "retimer: BINL %0d", binl);
    return int'(CINT[2*binl +: 2]);
  endfunction

  function automatic logic [2:0] binl_of(input real th);
    int b;
    b = int'($floor(6.0 * (th - $floor(th))));
    return 3'((b > 5) ? 5 : b);
  endfunction

  function automatic longint chosen_edge(input real th_frefd, input logic [2:0] binl);
    longint k;
    k = longint'($floor(th_frefd)) + longint'(c_int(binl));
    assert (real'(k) - th_frefd >= 1.0 / 3.0 - 1.0e-9)
      else $fatal(1, "retimer: edge %0d only %0.3f UI after FREFD", k, real'(k) - th_frefd);
    return k;
  endfunction

  function automatic real ckr_time(input real t_edge, input real t_fref, input real t_v);
    assert (t_edge + CKR_PS - t_fref > 0.3 * t_v && t_edge + CKR_PS - t_fref < 3.0 * t_v + CKR_PS + FREFD_PS)
      else $fatal(1, "retimer: CKR %0.1f ps after FREF (T_V %0.1f ps)", t_edge + CKR_PS - t_fref, t_v);
    return t_edge + CKR_PS;
  endfunction
endmodule
