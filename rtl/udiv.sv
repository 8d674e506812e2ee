`timescale 1ps/1ps
// =================================================================================================
// udiv.sv   sequential unsigned divider, one quotient bit a cycle
// =================================================================================================
// The quotient saturates to all ones when it needs more than WQ bits or the divisor is zero.
// The partial remainder stays below the divisor and takes the numerator's low bits one a cycle,
// so the compare-subtract is WD + 1 bits wide whatever WN.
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

  logic [WD-1:0]        rem, dv;
  logic [WQ-1:0]        low, qs;
  logic [$clog2(WQ+1)-1:0] k;
  logic                 sat;
  logic [WH-1:0]        high;
  logic [WD:0]          trial, diff;

  assign high  = (WN > WQ) ? WH'(num >> WQ) : '0;
  assign trial = {rem, low[WQ-1]};
  assign diff  = trial - {1'b0, dv};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      rem <= '0; dv <= '0; low <= '0; qs <= '0; k <= '0; sat <= 1'b0; busy <= 1'b0; done <= 1'b0; q <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem  <= WD'(high);
        dv   <= den;
        low  <= WQ'(num);
        sat  <= (den == '0) || ((WH > WD ? WH : WD)'(high) >= (WH > WD ? WH : WD)'(den));
        qs   <= '0;
        k    <= ($clog2(WQ+1))'(WQ);
        busy <= 1'b1;
      end else if (busy) begin
        rem <= diff[WD] ? trial[WD-1:0] : diff[WD-1:0];
        qs  <= {qs[WQ-2:0], !diff[WD]};
        low <= low << 1;
        k   <= k - 1'b1;
        if (k == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
      if (busy && k == 1 && !start)
        q <= sat ? '1 : {qs[WQ-2:0], !diff[WD]};
    end
endmodule
