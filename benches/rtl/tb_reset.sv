`timescale 1ps/1ps
// =================================================================================================
// tb_reset.sv   reset test: no unknown output from reset on
// =================================================================================================
// Run in Icarus, whose four-state simulation shows an output that reset leaves unknown. The inputs
// hold known values; every output is checked while RST_N is low and at each of 200 CKR edges after
// it rises. Prints reset_unknown = N (checks with an unknown bit) and reset_checks = N.
module tb_reset;
  localparam int NT = 32;
  reg           ckr = 1'b0, rst_n;
  reg  [5:0]    rv = 6'd0;
  reg  [2:0]    bin = 3'd0, binl = 3'd0;
  reg  [NT-1:0] therm = 32'h0000_0fff;
  wire [4:0]    band;
  wire [7:0]    fine;
  wire          dither, tdc_force, lock, ref_clr, reg_ack;
  wire [2:0]    sel, tdc_win, state;
  wire [15:0]   reg_rdata;
  wire signed [15:0] phi_e;
  integer       unknown = 0, checks = 0;

  always #5000 ckr = ~ckr;

  adpll_logic #(.NT(NT)) u_dut (
    .ckr, .rst_n, .ref_lost(1'b0), .reg_req(1'b0), .reg_we(1'b0), .reg_addr(4'd0),
    .reg_wdata(16'd0), .reg_ack, .reg_rdata, .rv, .bin, .binl, .therm,
    .band, .fine, .dither, .sel, .tdc_force, .tdc_win, .lock, .ref_clr, .state, .phi_e);

  task check_outputs(input [8*12-1:0] when);
    begin
      checks = checks + 1;
      if ($isunknown({band, fine, dither, sel, tdc_force, tdc_win, lock, ref_clr, reg_ack,
                      reg_rdata, state, phi_e})) begin
        unknown = unknown + 1;
        if (unknown <= 10)
          $display("FAIL unknown output %0s: band %b fine %b dither %b sel %b force %b win %b lock %b clr %b ack %b rdata %b state %b phi %b",
                   when, band, fine, dither, sel, tdc_force, tdc_win, lock, ref_clr, reg_ack,
                   reg_rdata, state, phi_e);
      end
    end
  endtask

  // the count steps by 8 a cycle, as at FCW 8, so the band search and calibration run
  always @(posedge ckr) if (rst_n) rv <= rv + 6'd8;

  // RST_N is unknown at power-up and falls before the first CKR edge
  initial begin
    #100  rst_n = 1'b0;
    #900  check_outputs("in reset");
    repeat (3) @(posedge ckr);
    #1000 check_outputs("in reset");
    rst_n = 1'b1;
    repeat (200) begin
      @(posedge ckr);
      #1000 check_outputs("after reset");
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule
