`timescale 1ps/1ps
// =================================================================================================
// regs.sv   register block behind a req/ack port
// =================================================================================================
// The port's master runs on its own clock. It sets addr, we and wdata, raises req and holds them
// until ack rises; the block answers one access a req, with rdata valid while ack is high, and
// drops ack once req has fallen (four-phase handshake). req passes a two-flop synchroniser, so an
// access takes about four CKR cycles and needs FREF: without CKR the port does not answer.
module regs #(
  parameter int FCW_RST   = 8,
  parameter int ALPHA_RST = 1318,
  parameter int RHO_RST   = 497,
  parameter int BAND_MIN  = 0
) (
  input  logic               ckr,
  input  logic               rst_n,

  // port
  input  logic               req,
  input  logic               we,
  input  logic [3:0]         addr,
  input  logic [15:0]        wdata,
  output logic               ack,
  output logic [15:0]        rdata,

  // control
  output logic               enable,
  output logic               restart,       // one cycle
  output logic               open_loop,
  output logic [3:0]         fcw,
  output logic               fcw_change,    // one cycle: an accepted new FCW
  output logic               ovr_band,
  output logic               ovr_fine,
  output logic               ovr_alpha,
  output logic               ovr_rho,
  output logic               ovr_int,
  output logic [4:0]         band_ovr,
  output logic [7:0]         fine_ovr,
  output logic [11:0]        alpha_ovr,
  output logic [9:0]         rho_ovr,
  output logic signed [15:0] int_ovr,       // fine LSBs, 8 fraction bits
  output logic [4:0]         band_min,
  output logic               ref_clr,       // CLR of ref_watch

  // status
  input  logic [2:0]         state,
  input  logic               locked,
  input  logic               loss,          // one cycle
  input  logic               ref_lost,      // synchronised
  input  logic               err_set,       // one cycle
  input  logic               cal_valid,
  input  logic [11:0]        k_hat,
  input  logic [9:0]         n6_hat,
  input  logic [4:0]         band,
  input  logic [7:0]         fine,
  input  logic signed [15:0] phi_e,
  input  logic [11:0]        alpha,
  input  logic [9:0]         rho
);
  localparam logic [3:0] A_CTRL = 4'd0, A_STATUS = 4'd1, A_FCW = 4'd2, A_OVR = 4'd3,
                         A_BAND = 4'd4, A_FINE = 4'd5, A_ALPHA = 4'd6, A_RHO = 4'd7,
                         A_INT = 4'd8, A_KDCO = 4'd9, A_N6 = 4'd10, A_CODES = 4'd11,
                         A_PHI = 4'd12, A_BMIN = 4'd13, A_GALPHA = 4'd14, A_GRHO = 4'd15;

  logic [2:0] req_sync;
  logic       access, loss_q, err_q;
  logic [1:0] clr_cnt;
  logic       illegal_fcw;

  // req synchroniser and edge
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) req_sync <= '0;
    else        req_sync <= {req_sync[1:0], req};

  assign access      = req_sync[1] && !req_sync[2] && !ack;
  assign illegal_fcw = (wdata[15:4] != '0) || (wdata[3:0] < 4'd6) || (wdata[3:0] > 4'd8);

  // handshake, pulses, sticky bits and CLR
  // These run on CKR itself: LOSS is a one-cycle pulse on the edge that leaves TRACK, and the
  // synchroniser above must see REQ while the rest of the block is gated.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      ack <= 1'b0; restart <= 1'b0; fcw_change <= 1'b0;
      loss_q <= 1'b0; err_q <= 1'b0; clr_cnt <= 2'd3; ref_clr <= 1'b1;
    end else begin
      restart    <= 1'b0;
      fcw_change <= 1'b0;
      if (loss)    loss_q <= 1'b1;
      if (err_set) err_q  <= 1'b1;

      // CLR is held two cycles after a clear, and from reset
      if (clr_cnt != 2'd0) clr_cnt <= clr_cnt - 2'd1;
      ref_clr <= (clr_cnt != 2'd0);

      if (!req_sync[1]) ack <= 1'b0;
      else if (access) begin
        ack <= 1'b1;
        if (we) begin
          case (addr)
            A_CTRL:   restart <= wdata[1];
            A_STATUS: begin
              if (wdata[4]) loss_q  <= 1'b0;
              if (wdata[5]) clr_cnt <= 2'd2;
              if (wdata[6]) err_q   <= 1'b0;
            end
            A_FCW:
              if (illegal_fcw) err_q <= 1'b1;
              else             fcw_change <= (wdata[3:0] != fcw);
            default: ;
          endcase
        end
      end
    end

  // clock gate
  logic gclk;
  clock_gate u_gate (.ckr, .rst_n, .en(access), .gclk);

  // control registers and read data, loaded by an access alone
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      rdata <= '0;
      enable <= 1'b1; open_loop <= 1'b0; fcw <= 4'(FCW_RST);
      {ovr_int, ovr_rho, ovr_alpha, ovr_fine, ovr_band} <= '0;
      band_ovr <= 5'd16; fine_ovr <= 8'd128; alpha_ovr <= 12'(ALPHA_RST); rho_ovr <= 10'(RHO_RST);
      int_ovr <= '0; band_min <= 5'(BAND_MIN);
    end else if (access) begin
      if (we) begin
        case (addr)
          A_CTRL: begin
            enable    <= wdata[0];
            open_loop <= wdata[2];
          end
          A_FCW:   if (!illegal_fcw) fcw <= wdata[3:0];
          A_OVR:   {ovr_int, ovr_rho, ovr_alpha, ovr_fine, ovr_band} <= wdata[4:0];
          A_BAND:  band_ovr  <= wdata[4:0];
          A_FINE:  fine_ovr  <= wdata[7:0];
          A_ALPHA: alpha_ovr <= wdata[11:0];
          A_RHO:   rho_ovr   <= wdata[9:0];
          A_INT:   int_ovr   <= wdata;
          A_BMIN:  band_min  <= wdata[4:0];
          default: ;
        endcase
      end
      case (addr)
        A_CTRL:   rdata <= {13'd0, open_loop, 1'b0, enable};
        A_STATUS: rdata <= {8'd0, cal_valid, err_q, ref_lost, loss_q, locked, state};
        A_FCW:    rdata <= {12'd0, fcw};
        A_OVR:    rdata <= {11'd0, ovr_int, ovr_rho, ovr_alpha, ovr_fine, ovr_band};
        A_BAND:   rdata <= {11'd0, band_ovr};
        A_FINE:   rdata <= {8'd0, fine_ovr};
        A_ALPHA:  rdata <= {4'd0, alpha_ovr};
        A_RHO:    rdata <= {6'd0, rho_ovr};
        A_INT:    rdata <= int_ovr;
        A_KDCO:   rdata <= {4'd0, k_hat};
        A_N6:     rdata <= {6'd0, n6_hat};
        A_CODES:  rdata <= {fine, 3'd0, band};
        A_PHI:    rdata <= phi_e;
        A_BMIN:   rdata <= {11'd0, band_min};
        A_GALPHA: rdata <= {4'd0, alpha};
        default:  rdata <= {6'd0, rho};
      endcase
    end
endmodule
