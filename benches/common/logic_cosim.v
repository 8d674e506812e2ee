`timescale 1ps/1ps
// logic_cosim: the module that ngspice's d_cosim runs (Icarus, simulation="ivlng").
// It holds the RTL's adpll_logic and a monitor that writes one line per CKR rising edge.
// Vector ports only, in a fixed order (known.md: Verilator reorders ports). d_cosim lists the
// ports' bits in port order, each vector MSB first; benches/common/logic.spice maps them so:
//   din  = {ckr, rst_n, ref_lost, reg_req, reg_we, reg_addr[3:0], rv[5:0], bin[2:0], binl[2:0]}
//   dwd  = reg_wdata[15:0]
//   dthl = therm[31:0],  dthh = therm[47:32] (bits NT and up tied low)
//   dout = {band[4:0], fine[7:0], dither, sel[2:0], tdc_force, tdc_win[2:0], lock, ref_clr}
//   drd  = {reg_ack, reg_rdata[15:0]}
// The inputs take three vectors because ngspice 45's Icarus shim corrupts a vector wider than
// 32 bits (its upper word lands on bits 31..0, the rest reads x/z): every vector is <= 32 bits.
// NT <= 48.
// Bench-only parameters (set with iverilog -P logic_cosim.NAME=VALUE; never switches in rtl/):
//   OPEN_LOOP = 1: from the first LOCK, BAND and FINE hold and DITHER is 0 (review R2 slide).
//   RV_OFS: added to R_V before the logic (mod 64): shifts the phase the loop enters ACQUIRE
//           with, in UI (review R3 sweep).
//   PRESET = 1: the loop bench's start in TRACK (R11, R18). Until CKR edge PRESET_EDGE after
//           reset the pins carry BAND = PRESET_BAND, FINE = 128 + floor(PRESET_YI / 2^16),
//           DITHER = 0; just after that edge the logic's registers are deposited: the band
//           override (OVR.band, BAND_OVR = PRESET_BAND) as the register port would set it, and,
//           with no override for them, state TRACK, integrator PRESET_YI (fine LSBs, Q16) and R_R
//           aligned at the next edge from this edge's R_V, eps and c, as the ACQUIRE preset does.
//           The port itself is not used: an access takes four reference cycles. From then on the
//           pins are the logic's own. The stage registers of the phase detector have been filled by
//           then, because they run from reset whatever the state.
//   RELEASE_EDGE > 0: the loop runs open from the deposit on, by the register block's open-loop
//           override (CTRL.open, deposited): the filter sees no valid phase error, so FINE and DITHER hold the
//           integrator's code and fraction, while SEL follows the predictor. FORCE is held high
//           until edge GATE_EDGE, then the window runs in TRACK's timing. Just after edge
//           RELEASE_EDGE the integrator is loaded from release.txt (one integer, Q16, written by
//           the bench while ngspice is paused); R_R is aligned again just after edge
//           RELEASE_EDGE + ALIGN_AFTER, which lets FREF's edges move between the two, and the
//           filter takes phase errors from the first edge whose capture follows the alignment.
//           HOLD_OPEN = 1 keeps the loop open after the release (the pull run).
// Monitor log: logic.log in the folder ngspice runs in (the run folder), one line a CKR edge:
//   time_ps state band fine dither sel bin binl code phi_e lock rv
// sampled just before each CKR rising edge takes effect at the logic's flops (ckr_delay after
// the retimer's CKR): sel is the SEL that was applied for this FREF edge; bin, binl and code
// (leading ones of THERM from bit 0) are the inputs the logic reads at this edge, and rv is the
// count it took at CKR's last falling edge (captured by the counter at the previous rising edge,
// less RV_OFS);
// phi_e (sixths of a DCO period, 8 fraction bits) is the port as it stands before this edge
// (with the current rtl, the phase error of the FREF edge three lines up).
module logic_cosim #(
  parameter int NT        = 32,
  parameter int OPEN_LOOP = 0,
  parameter int RV_OFS    = 0,
  parameter int PRESET      = 0,
  parameter int PRESET_BAND = 16,
  parameter int PRESET_YI   = 0,
  parameter int PRESET_EDGE = 3,
  parameter int GATE_EDGE    = 0,
  parameter int RELEASE_EDGE = 0,
  parameter int ALIGN_AFTER  = 2,
  parameter int HOLD_OPEN    = 0,
  // the logic's own parameters that a bench sets (the RTL's defaults): iverilog -P reaches the
  // root module's parameters only, so they are passed down from here
  parameter int FCW_RST = 8,
  parameter int INV_N6  = 23,
  parameter int TDC_OFS = 1520,
  parameter int ALPHA   = 1318,
  parameter int RHO     = 497
) (
  input  wire [20:0]      din,
  input  wire [15:0]      dwd,
  input  wire [31:0]      dthl,
  input  wire [15:0]      dthh,
  output wire [22:0]      dout,
  output wire [16:0]      drd
);
  wire          ckr      = din[20];
  wire          rst_n    = din[19];
  wire          ref_lost = din[18];
  wire          reg_req  = din[17];
  wire          reg_we   = din[16];
  wire [3:0]    reg_addr = din[15:12];
  wire [5:0]    rv    = din[11:6];
  wire [2:0]    bin   = din[5:3];
  wire [2:0]    binl  = din[2:0];
  wire [47:0]   therm_all = {dthh, dthl};
  wire [NT-1:0] therm = therm_all[NT-1:0];

  wire [4:0] band;
  wire [7:0] fine;
  wire       dither, tdc_force, lock, ref_clr, reg_ack;
  wire [15:0] reg_rdata;
  wire [2:0] tdc_win;
  wire [2:0] sel, state;
  wire signed [15:0] phi_e;
  wire [5:0] rv_l = rv + 6'(RV_OFS);

  adpll_logic #(.NT(NT), .FCW_RST(FCW_RST), .INV_N6(INV_N6), .TDC_OFS(TDC_OFS), .ALPHA(ALPHA),
                .RHO(RHO)) u_logic (
    .ckr(ckr), .rst_n(rst_n), .ref_lost(ref_lost), .reg_req(reg_req), .reg_we(reg_we),
    .reg_addr(reg_addr), .reg_wdata(dwd), .reg_ack(reg_ack), .reg_rdata(reg_rdata),
    .rv(rv_l), .bin(bin), .binl(binl), .therm(therm),
    .band(band), .fine(fine), .dither(dither), .sel(sel), .tdc_force(tdc_force),
    .tdc_win(tdc_win), .lock(lock), .ref_clr(ref_clr),
    .state(state), .phi_e(phi_e));

  // open-loop hold for the slide test: codes frozen at the first LOCK
  reg       held = 1'b0;
  reg [4:0] band_h = 5'd0;
  reg [7:0] fine_h = 8'd0;
  always @(posedge ckr)
    if (OPEN_LOOP != 0 && !held && lock) begin
      held   <= 1'b1;
      band_h <= band;
      fine_h <= fine;
    end
  // start in TRACK from preset codes
  localparam int PRESET_FINE = 128 + (PRESET_YI >>> 16);
  integer edges = 0;
  integer fd_rel, n_rel, yi_rel;
  reg     preset_done = (PRESET == 0);
  reg     force_hold  = (PRESET != 0 && RELEASE_EDGE > 0);
  always @(posedge ckr) if (rst_n && PRESET != 0) begin
    edges = edges + 1;
    #1;
    if (edges == PRESET_EDGE) begin
      u_logic.u_seq.state   = 3'd5;
      u_logic.u_regs.band_ovr = 5'(PRESET_BAND);
      u_logic.u_regs.ovr_band = 1'b1;
      u_logic.u_pi.yi_q     = 26'(PRESET_YI);
      u_logic.u_pi.intg_q   = '0;
      u_logic.u_pi.acc_q    = '0;
      u_logic.u_pi.fine     = 8'(PRESET_FINE);
      u_logic.u_pd.align_q  = 1'b1;
      if (RELEASE_EDGE > 0) u_logic.u_regs.open_loop = 1'b1;
      preset_done = 1'b1;
    end
    if (edges == GATE_EDGE) force_hold = 1'b0;
    if (RELEASE_EDGE > 0 && edges == RELEASE_EDGE) begin
      fd_rel = $fopen("release.txt", "r");
      if (fd_rel == 0) $fatal(1, "logic_cosim: no release.txt at the release edge");
      n_rel = $fscanf(fd_rel, "%d", yi_rel);
      $fclose(fd_rel);
      if (n_rel != 1) $fatal(1, "logic_cosim: release.txt holds no integrator value");
      u_logic.u_pi.yi_q    = 26'(yi_rel);
      u_logic.u_pi.intg_q  = '0;
    end
    if (RELEASE_EDGE > 0 && edges == RELEASE_EDGE + ALIGN_AFTER) u_logic.u_pd.align_q = 1'b1;
    // the capture made while R_R is aligned reaches the filter two edges on, so the phase error
    // is let in after it
    if (RELEASE_EDGE > 0 && HOLD_OPEN == 0 && edges == RELEASE_EDGE + ALIGN_AFTER + 2)
      u_logic.u_regs.open_loop = 1'b0;
  end

  wire [4:0] band_o   = held ? band_h : !preset_done ? 5'(PRESET_BAND) : band;
  wire [7:0] fine_o   = held ? fine_h : !preset_done ? 8'(PRESET_FINE) : fine;
  wire       dither_o = held ? 1'b0   : !preset_done ? 1'b0 : dither;
  wire       force_o  = force_hold | tdc_force;

  assign dout = {band_o, fine_o, dither_o, sel, force_o, tdc_win, lock, ref_clr};
  assign drd  = {reg_ack, reg_rdata};

  // monitor: one line per CKR rising edge
  integer fd;
  initial begin
    fd = $fopen("logic.log", "w");
    $fdisplay(fd, "# time_ps state band fine dither sel bin binl code phi_e lock rv");
    $fdisplay(fd, "# logic FCW_RST %0d INV_N6 %0d TDC_OFS %0d ALPHA %0d RHO %0d", u_logic.FCW_RST,
              u_logic.INV_N6, u_logic.TDC_OFS, u_logic.ALPHA, u_logic.RHO);
  end

  function automatic integer lead_ones(input [NT-1:0] t);
    integer i;
    begin
      lead_ones = NT;
      for (i = NT - 1; i >= 0; i = i - 1)
        if (!t[i]) lead_ones = i;
    end
  endfunction

  always @(posedge ckr) begin
    $fdisplay(fd, "%0t %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, state, band_o, fine_o,
              dither_o, sel, bin, binl, lead_ones(therm), phi_e, lock, 6'(u_logic.u_pd.rv_f - 6'(RV_OFS)));
    $fflush(fd);
  end
endmodule
