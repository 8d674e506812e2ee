`timescale 1ps/1ps
// =================================================================================================
// lock_detect.sv   LOCKED and loss of lock
// =================================================================================================
// LOCKED after LOCK_CYC used cycles in a row with |phi_e| < 1/16 UI. Once LOCKED, LOSS fires when
// 8 of the last 16 cycles had |phi_e| > 1/4 UI or FINE within 8 codes of a rail; it clears LOCKED.
// Outside ACQUIRE and TRACK nothing counts and LOCKED is low.
module lock_detect #(
  parameter int LOCK_CYC  = 64,
  parameter int LOCK_THR  = 96,     // 1/16 UI, sixths with 8 fraction bits
  parameter int LOSS_THR  = 384,    // 1/4 UI
  parameter int LOSS_CNT  = 8,
  parameter int RAIL_GAP  = 8
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,
  input  logic               loss_arm,   // closed loop (not the open-loop override)
  input  logic signed [17:0] phi,
  input  logic               phi_valid,
  input  logic [7:0]         fine,
  output logic               locked,
  output logic               loss        // one cycle
);
  localparam int CW = $clog2(LOCK_CYC + 1);
  logic [CW-1:0] cnt_q;
  logic [15:0]   hist_q;
  logic [4:0]    bad_q, bad_n, bad_0, bad_1;
  logic          near, bad, trip;

  // FINE reaches here through the top's code selects, late in the cycle, so the window's count
  // and its compare are formed for both values of this cycle's flag and the flag picks one.
  assign near  = (phi < 18'(LOCK_THR)) && (phi > -18'(LOCK_THR));
  assign bad   = (phi_valid && (phi > 18'(LOSS_THR) || phi < -18'(LOSS_THR))) ||
                 fine < 8'(RAIL_GAP) || fine > 8'(255 - RAIL_GAP);
  assign bad_0 = bad_q - 5'(hist_q[15]);
  assign bad_1 = bad_q + 5'd1 - 5'(hist_q[15]);
  assign bad_n = bad ? bad_1 : bad_0;
  assign trip  = locked && loss_arm && (bad ? bad_1 >= 5'(LOSS_CNT) : bad_0 >= 5'(LOSS_CNT));

  // clock gate: held LOCKED with a clean window, or stopped and cleared, leaves every flop as it is
  logic idle, gclk;
  assign idle = run ? locked && !loss && phi_valid && near && !bad && cnt_q == CW'(LOCK_CYC) &&
                      hist_q == '0 && bad_q == '0
                    : !locked && !loss && cnt_q == '0 && hist_q == '0 && bad_q == '0;
  clock_gate u_gate (.ckr, .rst_n, .en(!idle), .gclk);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      cnt_q <= '0; locked <= 1'b0; loss <= 1'b0; hist_q <= '0; bad_q <= '0;
    end else if (!run) begin
      cnt_q <= '0; locked <= 1'b0; loss <= 1'b0; hist_q <= '0; bad_q <= '0;
    end else begin
      loss <= 1'b0;
      if (!(phi_valid && near))        cnt_q <= '0;
      else if (cnt_q != CW'(LOCK_CYC)) cnt_q <= cnt_q + 1'b1;

      // loss window, armed once locked
      if (trip) begin
        locked <= 1'b0; loss <= 1'b1; hist_q <= '0; bad_q <= '0; cnt_q <= '0;
      end else begin
        if (phi_valid && near && cnt_q == CW'(LOCK_CYC - 1)) locked <= 1'b1;
        hist_q <= locked ? {hist_q[14:0], bad} : '0;
        bad_q  <= locked ? bad_n : '0;
      end
    end
endmodule
