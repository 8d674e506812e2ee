`timescale 1ps/1ps
// =================================================================================================
// divider_model.sv   CKV divided by two: the 400 MHz output's edges
// =================================================================================================
// I toggles at each rising CKV edge (through the dcc, whose delay is constant), so I rises at
// every other one. While a file is open, I's rising edges are written to it (ps).
module divider_model;
  logic i_q   = 1'b0;
  real  t_last = -1.0;
  int   fd    = 0;

  task automatic ckv_rise(input real t);
    assert (t >= t_last) else $fatal(1, "divider: CKV edge at %0.3f ps after %0.3f ps", t, t_last);
    t_last = t;
    i_q = !i_q;
    if (i_q && fd != 0) $fdisplay(fd, "%0.4f", t);
  endtask
endmodule
