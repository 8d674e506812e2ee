`timescale 1ps/1ps
// sequencer: RESET -> SETTLE -> BAND_SEARCH -> CAL -> ACQUIRE -> TRACK (architecture.md "Logic").
// CAL passes straight through in this issue (gains are parameters). ACQUIRE -> TRACK on LOCKED.
// preset marks the edge that enters ACQUIRE (R_R and integrator preset, R3).
module sequencer #(
  parameter int SETTLE_CYC = 32
) (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       bs_done,
  input  logic       locked,
  output logic [2:0] state,
  output logic       bs_run,      // BAND_SEARCH
  output logic       preset,      // this edge enters ACQUIRE
  output logic       run          // ACQUIRE or TRACK: the loop is closed
);
  localparam logic [2:0] RESET = 3'd0, SETTLE = 3'd1, BAND_SEARCH = 3'd2, CAL = 3'd3,
                         ACQUIRE = 3'd4, TRACK = 3'd5;
  localparam int TW = $clog2(SETTLE_CYC + 1);
  logic [TW-1:0] tmr_q;

  assign bs_run = (state == BAND_SEARCH);
  assign preset = (state == CAL);
  assign run    = (state == ACQUIRE) || (state == TRACK);

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;
      tmr_q <= '0;
    end else begin
      case (state)
        RESET:       state <= SETTLE;
        SETTLE: begin
          tmr_q <= tmr_q + 1'b1;
          if (tmr_q == TW'(SETTLE_CYC - 1)) state <= BAND_SEARCH;
        end
        BAND_SEARCH: if (bs_done) state <= CAL;
        CAL:         state <= ACQUIRE;
        ACQUIRE:     if (locked) state <= TRACK;
        TRACK:       ;
        default:     state <= RESET;
      endcase
    end

`ifndef SYNTHESIS
  always @(posedge ckr) if (rst_n)
    assert (state <= TRACK) else $error("sequencer: illegal state %0d", state);
`endif
endmodule
