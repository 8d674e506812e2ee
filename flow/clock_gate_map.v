// ============================================================================
// clock_gate_map.v  clock_gate onto the kit's integrated clock gate
// ============================================================================
// rst_n serves the simulation model alone.
module clock_gate (input ckr, input rst_n, input en, output gclk);
  sky130_fd_sc_hd__dlclkp_1 _TECHMAP_REPLACE_ (.CLK(ckr), .GATE(en), .GCLK(gclk));
endmodule
