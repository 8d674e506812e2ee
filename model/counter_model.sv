`timescale 1ps/1ps
// =================================================================================================
// counter_model.sv   mod-64 count of CKV, captured at CKR
// =================================================================================================
// The count of CKVD's rising edges is captured at CKR, which the retimer makes from edge
// floor(theta(t_FREFD)) + c_int(BINL), so it reads floor(theta(t_FREFD)) + 1 + c_int(BINL).
// cnt_q is the count of this FREF edge; RV takes it at the CKR rise the edge makes, and the
// logic reads it at the falling edge after, so at CKR n it reads the count of CKR n-1.
module counter_model;
  logic [5:0] cnt_q = '0;

  task automatic capture(input longint edges_made, input real th_frefd, input int c_int);
    assert (edges_made == longint'($floor(th_frefd)) + 1 + longint'(c_int))
      else $fatal(1, "counter: %0d edges at CKR, FREFD at %0.3f UI, c_int %0d", edges_made, th_frefd, c_int);
    cnt_q = 6'(edges_made);
  endtask
endmodule
