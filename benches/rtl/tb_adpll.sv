`timescale 1ps/1ps
// tb_adpll: the logic's bench (row logic_bench, figure failures). Cases run side by side, each
// with its own adpll_logic, loop model and seed. INV_N6 = round(256/N6) with N6 the model's TDC
// taps a sixth at the case's frequency (the value the gain calibration will measure).
module tb_adpll;
  localparam int NC = 5;
  logic clk = 1'b0;
  always #5000 clk = ~clk;                      // CKR, 10 ns

  int   nf [NC];
  logic dn [NC];

  // Model: the blocks as measured at tt (model bench's TDC deck: step 18.5 ps, offset 5.68 taps;
  // dco bench: K 0.305 MHz/LSB). INV_N6 per case: N6 = 1e3/(6*f*18.5) = 15.02 at 0.6 GHz -> 17,
  // 12.87 at 0.7 -> 20, 11.26 at 0.8 -> 23. fcw8ss: the TDC at ss_hot (step 23.5 ps, N6 8.9,
  // offset 6.49 taps) under the logic's tt parameters (INV_N6 23, offset 5.68 taps), a
  // robustness case until the gain calibration measures N6.
  loop_case #(.NAME("fcw6"),   .FCW(6), .STEP_PS(18.5), .OFS_TAPS(5.68), .INV_N6(17), .TESTS(17'b1_1000_0001_1011_0111), .FCW_B(8), .SEED(6))
    c6 (.clk, .nfail(nf[0]), .done(dn[0]));
  loop_case #(.NAME("fcw7"),   .FCW(7), .STEP_PS(18.5), .OFS_TAPS(5.68), .INV_N6(20), .TESTS(6'b000011), .SEED(7))
    c7 (.clk, .nfail(nf[1]), .done(dn[1]));
  loop_case #(.NAME("fcw8"),   .FCW(8), .STEP_PS(18.5), .OFS_TAPS(5.68), .INV_N6(23), .TESTS(18'b11_1111_1111_1011_0111), .FCW_B(6), .SEED(8))
    c8 (.clk, .nfail(nf[2]), .done(dn[2]));
  loop_case #(.NAME("fcw8ss"), .FCW(8), .STEP_PS(23.5), .OFS_TAPS(6.49), .INV_N6(23), .TESTS(6'b001011), .SEED(9))
    c8s (.clk, .nfail(nf[3]), .done(dn[3]));
  // R24: the sampler still undecided at CKR (BIN reads 6) for FREF within 20 ps of a sixth boundary
  loop_case #(.NAME("fcw8late"), .FCW(8), .STEP_PS(18.5), .OFS_TAPS(5.68), .INV_N6(23), .TESTS(6'b011011),
              .LATE_PS(20.0), .SEED(10))
    c8l (.clk, .nfail(nf[4]), .done(dn[4]));

  initial begin : run
    int total, ncyc;
    ncyc = 0;
    while (ncyc < 200000) begin
      @(posedge clk); ncyc++;
      if (dn[0] && dn[1] && dn[2] && dn[3] && dn[4]) break;
    end
    total = 0;
    for (int i = 0; i < NC; i++) begin
      if (!dn[i]) begin $display("FAIL case %0d did not finish in %0d cycles", i, ncyc); total++; end
      total += nf[i];
    end
    $display("bench_cycles = %0d", ncyc);
    $display("failures_tb = %0d", total);
    $finish;
  end
endmodule
