`timescale 1ps/1ps
// const_mul: y = K*x as a sum of canonic-signed-digit (CSD) shifted terms of x, so a constant
// gain costs one adder per nonzero digit less one (ALPHA 1318 = 2^10 + 2^8 + 2^5 + 2^3 - 2^1: 4 adders)
// instead of an array multiplier. K may be negative; |K| < 2^30.
module const_mul #(
  parameter int WI = 18,        // signed input width
  parameter int WO = 32,        // signed output width, >= WI + bits of |K| + 1
  parameter int K  = 1
) (
  input  logic signed [WI-1:0] x,
  output logic signed [WO-1:0] y
);
  localparam int KA = (K < 0) ? -K : K;

  // CSD digits of KA: bit i of CSD_P is a +1 digit, of CSD_N a -1 digit
  function automatic logic [31:0] csd(input int k, input bit neg);
    logic [31:0] p, n;
    int r;
    p = '0; n = '0; r = k;
    for (int i = 0; i < 32; i++) begin
      if (r % 2 != 0) begin
        if (r % 4 == 1) begin p[i] = 1'b1; r = r - 1; end
        else            begin n[i] = 1'b1; r = r + 1; end
      end
      r = r / 2;
    end
    return neg ? n : p;
  endfunction
  localparam logic [31:0] CSD_P = csd(KA, 1'b0);
  localparam logic [31:0] CSD_N = csd(KA, 1'b1);

  logic signed [WO-1:0] xe, acc;
  assign xe = WO'(x);
  always_comb begin
    acc = '0;
    for (int i = 0; i < 31; i++) begin
      if (CSD_P[i]) acc = acc + (xe <<< i);
      if (CSD_N[i]) acc = acc - (xe <<< i);
    end
  end
  assign y = (K < 0) ? -acc : acc;
endmodule
