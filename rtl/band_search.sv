`timescale 1ps/1ps
// band_search: binary band search at FINE = 128 (architecture.md "Logic").
// Each trial: settle SETTLE_CYC cycles, then count 16 cycles: cnt = sum of the per-cycle
// steps of R_V - c_int(BINL) (mod 64, so R_V may wrap), then one cycle to judge it (timing).
// cnt > 16*FCW: the DCO is too fast, the trial bit is cleared. Five steps MSB first give b; one of b and b+1 was the last trial,
// the other is measured, and the band whose count is nearest 16*FCW is kept with its count.
module band_search #(
  parameter int SETTLE_CYC = 4
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        run,          // BAND_SEARCH
  input  logic [3:0]  fcw,
  input  logic [5:0]  rv_int,       // R_V - c_int(BINL) of this edge
  output logic [4:0]  band,
  output logic        done,
  output logic [9:0]  cnt_best      // count of the kept band
);
  localparam int LAST = SETTLE_CYC + 15;   // timer value of the last counted cycle
  localparam int EVAL = LAST + 1;          // the count is judged from the register

  typedef enum logic [1:0] {IDLE, BINARY, NEIGH, DONE} st_t;
  st_t        st_q;
  logic [2:0] bit_q;                // trial bit of the binary step
  logic [4:0] tmr_q;                 // 0..EVAL
  logic [9:0] acc_q, total, tgt;
  logic [5:0] rv_prev_q, step;
  logic [4:0] kb_q;                 // the already measured one of b, b+1
  logic [9:0] kc_q, errk_q;           // count of the kept band and its distance to 16*FCW
  logic [4:0] b_res;
  logic       fast;
  logic [9:0] err_new;

  assign step     = rv_int - rv_prev_q;            // mod 64
  assign total    = acc_q + {4'b0, step};
  assign tgt      = {2'b00, fcw, 4'b0000};          // 16*FCW
  assign fast     = acc_q > tgt;
  assign b_res    = fast ? (band & ~(5'd1 << bit_q)) : band;
  assign err_new  = fast ? acc_q - tgt : tgt - acc_q;

  // clock gate
  // The search idles from the edge that returns it to IDLE. rv_prev_q then goes stale, and the
  // edge that starts the next search reloads it before any count reads it.
  logic gclk;
  clock_gate u_gate (.ckr, .rst_n, .en(run || st_q != IDLE), .gclk);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      st_q <= IDLE; bit_q <= 3'd4; tmr_q <= '0; acc_q <= '0; rv_prev_q <= '0;
      band <= 5'b10000; done <= 1'b0; cnt_best <= '0; kb_q <= '0; kc_q <= '0; errk_q <= '0;
    end else begin
      rv_prev_q <= rv_int;
      if (!run) begin
        st_q <= IDLE; done <= 1'b0; tmr_q <= '0; acc_q <= '0;
      end else case (st_q)
        IDLE: begin
          st_q <= BINARY; bit_q <= 3'd4; band <= 5'b10000; tmr_q <= '0; acc_q <= '0;
        end
        BINARY, NEIGH: begin
          tmr_q <= (tmr_q == 5'(EVAL)) ? 5'd0 : tmr_q + 5'd1;
          acc_q <= (tmr_q < 5'(SETTLE_CYC) || tmr_q == 5'(EVAL)) ? 10'd0 :
                   total;
          if (tmr_q == 5'(EVAL)) begin
            if (st_q == BINARY) begin
              if (bit_q != 3'd0) begin
                band  <= b_res | (5'd1 << (bit_q - 3'd1));
                bit_q <= bit_q - 3'd1;
              end else if (fast) begin          // trial was b+1: keep it, measure b
                kb_q <= band; kc_q <= acc_q; errk_q <= err_new; band <= b_res; st_q <= NEIGH;
              end else if (band != 5'd31) begin // trial was b: keep it, measure b+1
                kb_q <= band; kc_q <= acc_q; errk_q <= err_new; band <= band + 5'd1; st_q <= NEIGH;
              end else begin                    // b = 31 has no neighbour above
                cnt_best <= acc_q; st_q <= DONE; done <= 1'b1;
              end
            end else begin                      // NEIGH: nearest to 16*FCW, the lower on a tie
              if (err_new < errk_q || (err_new == errk_q && band < kb_q)) begin
                cnt_best <= acc_q;
              end else begin
                band <= kb_q; cnt_best <= kc_q;
              end
              st_q <= DONE; done <= 1'b1;
            end
          end
        end
        default: ;                              // DONE: hold until the sequencer moves on
      endcase
    end

`ifndef SYNTHESIS
  // band is stable outside BAND_SEARCH
  logic [4:0] band_d;
  logic       run_d, chk;
  always @(posedge ckr or negedge rst_n)
    if (!rst_n) begin chk <= 1'b0; band_d <= 5'b10000; run_d <= 1'b0; end
    else begin
      if (chk && !run_d)
        assert (band == band_d) else $error("band_search: band changed outside BAND_SEARCH");
      band_d <= band; run_d <= run; chk <= 1'b1;
    end
`endif
endmodule
