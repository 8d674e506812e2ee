`timescale 1ps/1ps
// lock_detect: LOCKED after LOCK_CYC consecutive used cycles with |phi_e| < LOCK_THR
// (1/16 UI = 0.375 sixth = 96 in Q8). Sticky until reset in this issue (LOSS comes later).
module lock_detect #(
  parameter int LOCK_CYC = 64,
  parameter int LOCK_THR = 96       // sixths, 8 fraction bits
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic signed [17:0] phi,
  input  logic               phi_valid,
  output logic               locked
);
  localparam int CW = $clog2(LOCK_CYC + 1);
  logic [CW-1:0] cnt_q;
  logic          near;

  assign near = (phi < 18'(LOCK_THR)) && (phi > -18'(LOCK_THR));

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      cnt_q  <= '0;
      locked <= 1'b0;
    end else begin
      if (!(phi_valid && near))        cnt_q <= '0;
      else if (cnt_q != CW'(LOCK_CYC)) cnt_q <= cnt_q + 1'b1;
      if (phi_valid && near && cnt_q == CW'(LOCK_CYC - 1)) locked <= 1'b1;
    end
endmodule
