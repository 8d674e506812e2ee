`timescale 1ps/1ps
// =================================================================================================
// clock_gate.sv   latch-based clock gate, the kit's dlclkp in synthesis
// =================================================================================================
// flow/synth.tcl replaces this module by sky130_fd_sc_hd__dlclkp_1, so the body below serves
// simulation only. The enable is taken while CKR is low and held while it is high, so an enable
// that its own gated registers change at the rising edge cannot cut or stretch that pulse. In an
// event simulator gclk rises in the same time step as ckr and before any nonblocking update, so
// flops on either clock sample the same values.
module clock_gate (
  input  logic ckr,
  input  logic rst_n,
  input  logic en,
  output logic gclk
);
  logic en_l;

  // Pulses pass while rst_n is low, because a simulator applies an asynchronous reset that starts
  // low only at a clock edge; the kit's cell has no such input and its flops reset on the level.
  always_latch
    if (!ckr) en_l = en || !rst_n;

  assign gclk = ckr && en_l;
endmodule
