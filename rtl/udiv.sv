`timescale 1ps/1ps
// =================================================================================================
// udiv.sv   sequential unsigned divider, one quotient bit a cycle
// =================================================================================================
// The quotient saturates to all ones when it needs more than WQ bits or the divisor is zero.
// The partial remainder stays below the divisor and takes the numerator's low bits one a cycle,
// so the compare-subtract is WD + 1 bits wide whatever WN. The numerator's low bits leave the
// top of one register as the quotient bits enter its bottom, and that register is q.
// The caller must hold den from start to done, because the divider reads it on every step.
module udiv #(
  parameter int WN = 24,
  parameter int WD = 16,
  parameter int WQ = 12
) (
  input  logic          ckr,
  input  logic          rst_n,
  input  logic          start,
  input  logic [WN-1:0] num,
  input  logic [WD-1:0] den,
  output logic          busy,
  output logic          done,       // one cycle, q valid from then until the next start
  output logic [WQ-1:0] q
);
  localparam int WH = (WN > WQ) ? WN - WQ : 1;

  logic [WD-1:0]           rem;
  logic [$clog2(WQ+1)-1:0] k;
  logic                    sat;
  logic [WH-1:0]           high;
  logic [WD:0]             trial, diff;

  assign high  = (WN > WQ) ? WH'(num >> WQ) : '0;
  assign trial = {rem, q[WQ-1]};
  assign diff  = trial - {1'b0, den};

  // clock gate
  logic gclk;
  clock_gate u_gate (.ckr, .rst_n, .en(start || busy || done), .gclk);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      rem <= '0; q <= '0; k <= '0; sat <= 1'b0; busy <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem  <= WD'(high);
        q    <= WQ'(num);
        sat  <= (den == '0) || ((WH > WD ? WH : WD)'(high) >= (WH > WD ? WH : WD)'(den));
        k    <= ($clog2(WQ+1))'(WQ);
        busy <= 1'b1;
      end else if (busy) begin
        rem <= diff[WD] ? trial[WD-1:0] : diff[WD-1:0];
        q   <= (k == 1 && sat) ? '1 : {q[WQ-2:0], !diff[WD]};
        k   <= k - 1'b1;
        if (k == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
endmodule
