`timescale 1ps/1ps
// =================================================================================================
// band_step.sv   band steps and loop-gain tracking in TRACK
// =================================================================================================
module band_step #(
  parameter int ALPHA_N    = 3590,   // normalised alpha, Q16 (gain_cal's)
  parameter int RHO_N      = 787,    // normalised rho, Q20 (gain_cal's)
  parameter int HI         = 224,    // FINE at or above: step the band up
  parameter int LO         = 31,     // FINE at or below: step the band down
  parameter int PERSIST    = 64,     // cycles beyond a threshold before acting
  parameter int K_MOVE     = 8,      // FINE codes moved since the last gain burst that start another
  parameter int PROBE_D    = 16,     // code offset of a gain probe
  parameter int STEP_GUESS = 76      // band step in fine codes used by the first step probes
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               track,       // TRACK, loop closed, no code or integrator override
  input  logic               keep,        // ACQUIRE, TRACK or HOLD: offset and gains kept
  input  logic [4:0]         band_base,   // the band search's or the override's band
  input  logic [4:0]         band_min,
  input  logic [7:0]         fine,        // the filter's FINE
  input  logic signed [17:0] phi,
  input  logic               phi_valid,
  output logic [4:0]         band,        // band_base plus the offset, and the probe's
  output logic               band_on,     // band differs from band_base
  output logic               probe,       // probe_fine is on the pins for this cycle
  output logic [7:0]         probe_fine,
  output logic               int_step,    // the integrator moves by int_step_val at the next edge
  output logic signed [15:0] int_step_val,
  output logic               gains_ok,    // alpha and rho below hold the tracked gains
  output logic [11:0]        alpha,
  output logic [9:0]         rho
);
  // ---------------------------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------------------------
  localparam int SLOT   = 32;                     // cycles a probe: the loop's answer to the last has died down
  localparam int RAIL   = 8;                      // lock_detect's RAIL_GAP
  localparam int N_K    = 64;                     // gain probes a burst
  localparam int N_E    = 32;                     // step probes a round
  localparam int NUM_A  = ALPHA_N * N_K * PROBE_D;
  localparam int NUM_R  = RHO_N * N_K * PROBE_D;
  localparam int E_MUL  = 256 * N_K * PROBE_D / N_E;   // Q8 codes = |S_E|*E_MUL/S_K
  localparam int LG_EM  = $clog2(E_MUL);
  localparam int T_SET  = 2;                      // slot cycle whose edge puts the probe out
  localparam int T_R1   = 0;                      // reads phi of edges P-5, P-1 and P+3
  localparam int T_R2   = 4;
  localparam int T_R3   = 8;

  typedef enum logic [3:0] {
    IDLE, K_RUN, K_DIV_A, K_DIV_R, S_RUN, S_DIV, S_FIX, S_APPLY, S_WAIT
  } st_t;
  st_t st;

  // ---------------------------------------------------------------------------------------------
  // Divider, shared by the gains and the step
  // ---------------------------------------------------------------------------------------------
  logic        dv_start, dv_busy, dv_done;
  logic [27:0] dv_num;
  logic [15:0] dv_den;
  logic [15:0] dv_q;
  udiv #(.WN(28), .WD(16), .WQ(16)) u_div (.ckr, .rst_n, .start(dv_start), .num(dv_num), .den(dv_den),
                                           .busy(dv_busy), .done(dv_done), .q(dv_q));

  // ---------------------------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------------------------
  logic signed [5:0]  ofs;                        // band offset from band_base
  logic [4:0]         tk;                         // cycle in the slot
  logic [6:0]         n;                          // probes counted
  logic               sgn, psg;                   // gain probe: 1 for -D; psg the one put out
  logic signed [17:0] r1, r2;
  logic               v1, v2;
  logic signed [20:0] d2;
  logic signed [19:0] s_k, s_e;
  logic [15:0]        s_k_use;                    // the gains' and the step's scale
  logic [15:0]        s_k_last;                   // the last burst's own sum, and its band
  logic               k_have;
  logic [16:0]        s_k_mean;
  logic               dir;                        // 1 up, 0 down
  logic [1:0]         round;
  logic [15:0]        step_up, step_dn;           // band steps, fine codes Q8
  logic [15:0]        step_try;                   // the probes' step, Q8, an integer
  logic [15:0]        step_new, step_prev;
  logic [6:0]         hi_n, lo_n, mv_n;
  logic [8:0]         ref_hi, ref_lo;             // the last burst's code +-K_MOVE
  logic               k_req, was_track;
  logic               moved;
  logic signed [5:0]  ofs_dir;
  logic [5:0]         band_dir;
  logic               up_ok, dn_ok;
  logic [7:0]         fine_up, fine_dn;

  // after a third round the step is the mean of the last two, whose probes sat within a few codes
  logic [15:0] step_fin;
  assign step_fin = (round == 2'd2) ? 16'((17'(step_prev) + 17'(step_new) + 17'd1) >> 1) : step_new;
  assign s_k_mean = 17'(s_k_last) + 17'(s_k[15:0]) + 17'd1;
  assign ofs_dir  = dir ? 6'sd1 : -6'sd1;
  assign band_dir = 6'(band_base) + 6'(ofs) + 6'(ofs_dir);
  assign up_ok    = 6'(band_base) + 6'(ofs) < 6'd31;
  assign dn_ok    = 6'(band_base) + 6'(ofs) > 6'(band_min);
  // FINE K_MOVE or more from the last burst's code, against bounds kept beside it (no subtract)
  assign moved    = {1'b0, fine} >= ref_hi || $signed({1'b0, fine}) <= $signed(ref_lo);
  assign d2       = 21'(phi) - 21'(r2) - 21'(r2) + 21'(r1);
  // a gain probe turns back before it comes within RAIL of either rail (the loss detector's gap)
  assign fine_up  = (fine > 8'(255 - RAIL - PROBE_D)) ? fine - 8'(PROBE_D) : fine + 8'(PROBE_D);
  assign fine_dn  = (fine < 8'(RAIL + PROBE_D))       ? fine + 8'(PROBE_D) : fine - 8'(PROBE_D);

  function automatic logic [7:0] shift_code(input logic [7:0] c, input logic [15:0] s, input logic up);
    logic signed [9:0] v;
    v = up ? 10'(c) - 10'(s[15:8]) : 10'(c) + 10'(s[15:8]);
    return (v < 0) ? 8'd0 : (v > 10'sd255) ? 8'd255 : v[7:0];
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Clock gates
  // ---------------------------------------------------------------------------------------------
  // The probes, sums, divider operands and steps move only out of IDLE, on the edge that starts a
  // burst or a step, on the edges that clear the offset and gains outside ACQUIRE, TRACK and HOLD,
  // and on the edge that enters TRACK (the bursts' reference code). dv_start, probe and int_step
  // keep it open for the edge that clears them, because a return to IDLE on losing track can
  // leave dv_start set. In IDLE the slot's counters and sums go stale instead of zero, and the
  // edge that starts the next burst or step clears them before any read.
  logic start_k, start_up, start_dn, run_en, clear_en;
  assign start_k  = track && (k_req || mv_n == 7'(PERSIST));
  assign start_up = track && hi_n == 7'(PERSIST) && up_ok && gains_ok;
  assign start_dn = track && lo_n == 7'(PERSIST) && dn_ok && gains_ok;
  assign clear_en = !keep && (ofs != 0 || gains_ok || k_req || k_have);
  assign run_en   = st != IDLE || start_k || start_up || start_dn || clear_en || (track && !was_track)
                    || dv_start || probe || int_step;

  // The persistence counters, the band and was_track are clocked only on an edge that changes
  // them, so a held FINE in TRACK stops both gates.
  logic [6:0] hi_nx, lo_nx, mv_nx;
  logic [4:0] band_nx;
  logic       band_on_nx, watch_en;
  always_comb begin
    hi_nx = (track && fine >= 8'(HI)) ? ((hi_n == 7'(PERSIST)) ? hi_n : hi_n + 7'd1) : '0;
    lo_nx = (track && fine <= 8'(LO)) ? ((lo_n == 7'(PERSIST)) ? lo_n : lo_n + 7'd1) : '0;
    mv_nx = (track && moved) ? ((mv_n == 7'(PERSIST)) ? mv_n : mv_n + 7'd1) : '0;

    // the next band up or down for a step probe and from the step's edge on
    band_nx    = 5'(6'(band_base) + 6'(ofs));
    band_on_nx = (ofs != 0);
    if ((st == S_RUN && tk == 5'(T_SET)) || st == S_WAIT) begin
      band_nx    = 5'(band_dir);
      band_on_nx = 1'b1;
    end
    if (!keep) begin
      band_nx    = band_base;
      band_on_nx = 1'b0;
    end
  end
  // The counters' term takes track last, because it arrives late from the top's decodes; a
  // saturated counter keeps the gate open.
  assign watch_en = hi_n != '0 || lo_n != '0 || mv_n != '0 ||
                    (track && (fine >= 8'(HI) || fine <= 8'(LO) || moved)) ||
                    {band_nx, band_on_nx, track} != {band, band_on, was_track};

  logic run_clk, watch_clk;
  clock_gate u_run_gate   (.ckr, .rst_n, .en(run_en),   .gclk(run_clk));
  clock_gate u_watch_gate (.ckr, .rst_n, .en(watch_en), .gclk(watch_clk));

  // persistence beyond the thresholds and away from the last burst's code, the band
  always_ff @(posedge watch_clk or negedge rst_n)
    if (!rst_n) begin
      hi_n <= '0; lo_n <= '0; mv_n <= '0; band <= '0; band_on <= 1'b0; was_track <= 1'b0;
    end else begin
      hi_n      <= hi_nx;
      lo_n      <= lo_nx;
      mv_n      <= mv_nx;
      band      <= band_nx;
      band_on   <= band_on_nx;
      was_track <= track;
    end

  always_ff @(posedge run_clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; ofs <= '0; probe <= 1'b0; probe_fine <= 8'd128;
      int_step <= 1'b0; int_step_val <= '0; gains_ok <= 1'b0; alpha <= '0; rho <= '0;
      dv_start <= 1'b0; dv_num <= '0; dv_den <= '0;
      tk <= '0; n <= '0; sgn <= 1'b0; psg <= 1'b0; r1 <= '0; r2 <= '0; v1 <= 1'b0; v2 <= 1'b0;
      s_k <= '0; s_e <= '0; s_k_use <= '0; s_k_last <= '0; k_have <= 1'b0; dir <= 1'b0; round <= '0;
      step_up <= 16'(STEP_GUESS * 256); step_dn <= 16'(STEP_GUESS * 256);
      step_try <= '0; step_new <= '0; step_prev <= '0;
      ref_hi <= 9'(128 + K_MOVE); ref_lo <= 9'(128 - K_MOVE); k_req <= 1'b0;
    end else begin
      dv_start  <= 1'b0;
      int_step  <= 1'b0;

      // gain bursts start from the code held on entry: K drifts with the ring, not with time
      if (track && !was_track && !gains_ok) begin
        ref_hi <= 9'(fine) + 9'(K_MOVE);
        ref_lo <= 9'(fine) - 9'(K_MOVE);
      end

      // the probe slot: reads at T_R1 and T_R2, the probe's edge at T_SET, the sum at T_R3
      if (st == K_RUN || st == S_RUN) begin
        tk <= tk + 5'd1;
        if (tk == 5'(T_R1)) begin r1 <= phi; v1 <= phi_valid; end
        if (tk == 5'(T_R2)) begin r2 <= phi; v2 <= phi_valid; end
        if (tk == 5'(T_SET)) begin
          probe <= 1'b1;
          if (st == K_RUN) begin
            probe_fine <= sgn ? fine_dn : fine_up;
            psg        <= sgn ? (fine >= 8'(RAIL + PROBE_D)) : (fine > 8'(255 - RAIL - PROBE_D));
          end
          else probe_fine <= shift_code(fine, step_try, dir);
        end
        if (tk == 5'(T_SET + 1)) probe <= 1'b0;
      end

      case (st)
        IDLE: begin
          tk <= '0; n <= '0; s_k <= '0; s_e <= '0; round <= '0;
          if (start_k) begin
            k_req <= 1'b0;
            st    <= K_RUN;
          end else if (start_up) begin
            dir <= 1'b1; step_try <= {step_up[15:8] + 8'(step_up[7]), 8'h00}; st <= S_RUN;
          end else if (start_dn) begin
            dir <= 1'b0; step_try <= {step_dn[15:8] + 8'(step_dn[7]), 8'h00}; st <= S_RUN;
          end
        end

        // gains: alternate +-D probes; s_k is the phase they take, sign-corrected
        K_RUN: if (tk == 5'(T_R3)) begin
          if (v1 && v2 && phi_valid) begin
            s_k <= psg ? s_k + 20'(d2) : s_k - 20'(d2);
            sgn <= !sgn;
            n   <= n + 7'd1;
          end
        end else if (tk == 5'(SLOT - 1) && n == 7'(N_K)) begin
          // two bursts in one band are averaged: their spread is +-5 %, and the ring moves the
          // slide per code by at most ~3 % between them
          if (s_k > 20'sd64 && s_k < 20'sd65535) begin
            dv_num   <= 28'(NUM_A);
            dv_den   <= k_have ? s_k_mean[16:1] : 16'(s_k);
            dv_start <= 1'b1;
            s_k_use  <= k_have ? s_k_mean[16:1] : 16'(s_k);
            s_k_last <= 16'(s_k);
            k_have   <= 1'b1;
            st       <= K_DIV_A;
          end else st <= IDLE;
          ref_hi   <= 9'(fine) + 9'(K_MOVE);
          ref_lo   <= 9'(fine) - 9'(K_MOVE);
        end
        K_DIV_A: if (dv_done) begin
          alpha    <= (dv_q > 16'd4095) ? 12'd4095 : dv_q[11:0];
          dv_num   <= 28'(NUM_R);
          dv_start <= 1'b1;
          st       <= K_DIV_R;
        end
        K_DIV_R: if (dv_done) begin
          rho      <= (dv_q > 16'd1023) ? 10'd1023 : dv_q[9:0];
          gains_ok <= 1'b1;
          st       <= IDLE;
        end

        // step: probes in the next band at FINE -+ the step; s_e is the phase they take
        S_RUN: if (tk == 5'(T_R3)) begin
          if (v1 && v2 && phi_valid) begin
            s_e <= s_e + 20'(d2);
            n   <= n + 7'd1;
          end
        end else if (tk == 5'(SLOT - 1) && n == 7'(N_E)) begin
          dv_num   <= 28'((s_e < 0) ? -28'(s_e) : 28'(s_e)) << LG_EM;
          dv_den   <= s_k_use;
          dv_start <= 1'b1;
          st       <= S_DIV;
        end
        // a faster probe (s_e < 0) wants a larger step up or a smaller step down
        S_DIV: if (dv_done) begin
          step_new <= ((s_e < 0) == dir) ? step_try + dv_q : step_try - dv_q;
          step_prev <= step_new;
          st       <= S_FIX;
        end
        // another round, up to three, while the probes are more than 2 codes off
        S_FIX: begin
          if (step_new < 16'd8192 || step_new > 16'd32767) st <= IDLE;
          else if (round != 2'd2 && dv_q > 16'd512) begin
            round    <= round + 2'd1;
            step_try <= {step_new[15:8] + 8'(step_new[7]), 8'h00};
            n <= '0; s_e <= '0; tk <= '0;
            st <= S_RUN;
          end else begin
            if (dir) step_up <= step_fin;
            else     step_dn <= step_fin;
            int_step     <= 1'b1;
            int_step_val <= dir ? -$signed(step_fin) : $signed(step_fin);
            st <= S_APPLY;
          end
        end
        // the integrator moves at the edge after int_step, FINE one edge later: the band with it.
        // The filter takes the step only while track holds, so a step lost to HOLD leaves the band.
        S_APPLY: if (track) st <= S_WAIT;
                 else       st <= IDLE;
        S_WAIT:  begin
          ofs    <= ofs + ofs_dir;
          k_have <= 1'b0;
          k_req  <= 1'b1;
          st     <= IDLE;
        end
        default: st <= IDLE;
      endcase

      // once the integrator has its step the band follows, whatever the state
      if (!track && st != IDLE && st != S_APPLY && st != S_WAIT) begin
        st <= IDLE; probe <= 1'b0; int_step <= 1'b0;
      end
      if (!keep) begin
        ofs <= '0; gains_ok <= 1'b0; k_req <= 1'b0; k_have <= 1'b0;
      end
    end

`ifndef SYNTHESIS
  always @(posedge ckr) if (rst_n) begin
    assert (!(probe && int_step)) else $error("band_step: a probe over the band step");
    assert (6'(band_base) + 6'(ofs) <= 6'd31) else $error("band_step: band beyond 31");
  end
`endif
endmodule
