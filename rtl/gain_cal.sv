`timescale 1ps/1ps
// =================================================================================================
// gain_cal.sv   loop-gain calibration: K_DCO, N6, alpha and rho
// =================================================================================================
// The open-loop slide s = 6*(f/f_R - FCW) sixths a cycle is measured from the phase error as
// D = sum of wrapped per-cycle steps of phi over a window of M edges, so s = -D/(256*M).
// Slides are carried in Q12 sixths a cycle; K12 is the slide per fine LSB in the same unit.
module gain_cal #(
  parameter int ALPHA_DEF = 1318,      // Q8 LSB/sixth
  parameter int RHO_DEF   = 497,       // Q12
  parameter int INV_DEF   = 88,        // Q10, 1024/11.6
  parameter int SETTLE    = 4,         // CKR edges from a FINE change to the first phase read
  parameter int S_TGT     = 1024,      // slide commanded for the N6 window, Q12 (1/4 sixth a cycle)
  parameter int S_LO      = 512,       // its window, Q12 (1/8 .. 3/8)
  parameter int S_HI      = 1536,
  parameter int S_LO_RAIL = 256,       // lower bound when the command is clamped at code 255
  parameter int S_GROSS   = 1024,      // a try this far off after 8 edges is re-commanded at once
  parameter int M1        = 16,        // coarse window, edges (power of two, 8..64)
  parameter int TRIES     = 4,         // slide re-commands before ERR
  parameter int ALPHA_N   = 3590,      // normalised alpha, Q16 (0.0548): 1.5 MHz with the proportional path at z^-4
  parameter int RHO_N     = 787,       // normalised rho, Q20 (0.000750 = alpha_n^2/4)
  parameter int K_MIN     = 256,       // K_hat range, MHz/LSB Q12 (0.0625 .. 1.0)
  parameter int K_MAX     = 4095,
  parameter int K1_MIN    = 164,       // coarse K range, Q12 (0.04 .. 1.5)
  parameter int K1_MAX    = 6144,
  parameter int INV_MIN   = 21,        // N6_hat 48 taps
  parameter int INV_MAX   = 256,       // N6_hat 4 taps
  parameter int N1_MIN    = 8,         // SEL moves needed in the N6 window
  parameter int RAIL      = 8          // lock code at least this far from either rail
) (
  input  logic               ckr, rst_n,
  input  logic               start,
  input  logic [3:0]         fcw,
  input  logic signed [17:0] m_phi,
  input  logic               m_valid,
  input  logic [5:0]         m_code,
  input  logic               m_code_ok,
  input  logic [2:0]         m_sel,
  output logic               busy,
  output logic [7:0]         fine,
  output logic               done,
  output logic               ok,
  output logic               err,
  output logic [9:0]         inv_n6,
  output logic [11:0]        alpha,
  output logic [9:0]         rho,
  output logic [9:0]         n6_hat,
  output logic [11:0]        k_hat,
  output logic signed [15:0] lock_code,
  output logic [2:0]         cal_step    // debug: 1 coarse K, 2 slide and N6, 3 fine K, 4 gains
);
  // ---------------------------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------------------------
  localparam int M2     = 16;          // slide check: s (Q12) = -D
  localparam int NN6    = 256;         // N6 window: s (Q16) = -D
  localparam int M3     = 32;          // fine K windows
  localparam int SPAN3  = 32;          // codes between the fine K points
  localparam int LG_M1  = $clog2(M1);
  localparam int C1_LO  = 96;
  localparam int C1_HI  = 160;
  // Rc = 2^16/K12, K12 = dD1*16/(M1*64)
  localparam int NUM_RC = (1 << 18) * M1;
  // K in MHz/LSB Q12 = dD*f_R/(6*256*M*span)*4096, as a Q16 multiplier
  localparam int KMUL1  = int'((409600 * 65536.0) / (1536.0 * M1 * 64));
  localparam int KMUL3  = int'((409600 * 65536.0) / (1536.0 * M3 * SPAN3));
  localparam int NUM_A  = ALPHA_N * M3 * SPAN3;        // alpha Q8 = NUM_A/dD3
  localparam int NUM_R  = RHO_N * M3 * SPAN3;          // rho Q12 = NUM_R/dD3
  localparam logic signed [19:0] PHI_WRAP = 20'sd98304;   // 384 sixths
  localparam logic signed [19:0] PHI_HALF = 20'sd49152;
  // 2*D8 + S_TGT outside +-S_GROSS, as bounds on D8
  localparam int GROSS_HI = (S_GROSS - S_TGT) >>> 1;
  localparam int GROSS_LO = -((S_GROSS + S_TGT) >>> 1);
  localparam int LOCK_LO  = (RAIL - 128) * 256;
  localparam int LOCK_HI  = (127 - RAIL) * 256;

  typedef enum logic [4:0] {
    IDLE, C1_LO_M, C1_HI_M, C1_DIFF, C1_DIV,
    CMD_MUL, CMD_SET, S2_TRY, S2_LONG, S2_PROD, S2_LOCK, S2_DIV,
    S3_INV, S3_LO_M, S3_HI_M, S3_DIFF, S4_DIV, S4_END
  } state_t;
  state_t state;

  // ---------------------------------------------------------------------------------------------
  // Arithmetic
  // ---------------------------------------------------------------------------------------------
  // a + b + k through one carry chain: the constant is folded in by a carry-save row, so that
  // several offsets of the same sum run side by side instead of in series
  function automatic logic [19:0] add3(input logic [19:0] a, input logic [19:0] b, input logic [19:0] k);
    return (a ^ b ^ k) + 20'(((a & b) | (a & k) | (b & k)) << 1);
  endfunction

  // a + b + c0 (c0 a carry-in folded into the constants) wrapped into (-192, 192] sixths
  function automatic logic signed [19:0] wrap_sum(input logic [19:0] a, input logic [19:0] b, input int c0);
    logic [19:0] sum, sum_lo, sum_hi, above, below;
    sum    = add3(a, b, 20'(c0));
    sum_lo = add3(a, b, 20'(c0) - PHI_WRAP);
    sum_hi = add3(a, b, 20'(c0) + PHI_WRAP);
    above  = add3(a, b, 20'(c0) - PHI_HALF - 20'sd1);
    below  = add3(a, b, 20'(c0) + PHI_HALF - 20'sd1);
    return !above[19] ? sum_lo : below[19] ? sum_hi : sum;
  endfunction

  // radix-4 Booth digits of an unsigned b, three bits each: one, two, negative
  function automatic logic [20:0] booth_of(input logic [12:0] b);
    logic [14:0] bb;
    logic [20:0] d;
    bb = {1'b0, b, 1'b0};
    for (int j = 0; j < 7; j++) begin
      d[3*j]     = bb[2*j + 1] ^ bb[2*j];
      d[3*j + 1] = (bb[2*j + 2] & !bb[2*j + 1] & !bb[2*j]) | (!bb[2*j + 2] & bb[2*j + 1] & bb[2*j]);
      d[3*j + 2] = bb[2*j + 2] & !(bb[2*j + 1] & bb[2*j]);
    end
    return d;
  endfunction

  // signed a by unsigned b (as its Booth digits), plus k, as a sum row and a carry row (mod 2^30):
  // each digit selects 0, +-a or +-2a, the negated rows' +1s share one row, and the nine rows with
  // k are reduced in a Wallace tree
  function automatic logic [59:0] mul_cs(input logic signed [15:0] a, input logic [20:0] bd,
                                         input logic [29:0] k);
    logic [29:0] row [9];
    logic [29:0] u, v, w, mag, corr;
    int n, m;
    corr = '0;
    for (int j = 0; j < 7; j++) begin
      mag  = bd[3*j] ? 30'(a) : bd[3*j + 1] ? 30'(a) << 1 : 30'd0;
      row[j] = (bd[3*j + 2] ? ~mag : mag) << (2 * j);
      corr[2 * j] = bd[3*j + 2];
    end
    row[7] = corr;
    row[8] = k;
    n = 9;
    while (n > 2) begin
      m = 0;
      for (int i = 0; i + 2 < n; i += 3) begin
        u = row[i]; v = row[i + 1]; w = row[i + 2];
        row[m]     = u ^ v ^ w;
        row[m + 1] = ((u & v) | (u & w) | (v & w)) << 1;
        m += 2;
      end
      for (int i = n - n % 3; i < n; i++) begin
        row[m] = row[i];
        m++;
      end
      n = m;
    end
    return {row[0], row[1]};
  endfunction

  // the offset that gives base + round(product/2^16) in bits 28:16 of the rows' sum
  function automatic logic [29:0] code_k(input logic signed [12:0] base);
    return {14'(base), 16'h8000};
  endfunction

  // the code in bits 28:16 of s + c, clamped to 0..hi. The compare with hi is the sign of its own
  // three-row sum, beside the code's carry chain rather than after it; it is read only for a code
  // that is not negative, where the 13-bit difference cannot wrap.
  function automatic logic [7:0] clamp_code(input logic [29:0] s, input logic [29:0] c, input int hi);
    logic [29:0] sum, k, over;
    sum  = s + c;
    k    = 30'(-(hi + 1)) << 16;
    over = (s ^ c ^ k) + (((s & c) | (s & k) | (c & k)) << 1);
    return sum[28] ? 8'd0 : !over[28] ? 8'(hi) : sum[23:16];
  endfunction

  // a + b < k for unsigned a and b, as the sign of a + b - k in one carry chain
  function automatic logic below(input logic [21:0] a, input logic [20:0] b, input int k);
    logic [23:0] x, y, z, sum;
    x   = 24'(a);
    y   = 24'(b);
    z   = 24'(-k);
    sum = (x ^ y ^ z) + (((x & y) | (x & z) | (y & z)) << 1);
    return sum[23];
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Phase window
  // ---------------------------------------------------------------------------------------------
  // Two stages: the wrapped step of edge n is decided at CKR n into diff_prev and summed into
  // dacc at CKR n+1, so taps and the end of a window come one cycle after the last edge.
  logic                    m_arm, m_run, m_tap, m_tap8, m_end, m_okonly, m_stat, m_seen, arm_okonly, arm_stat;
  logic                    m_open;
  logic [2:0]              m_wait, m_patience;
  logic [8:0]              m_cnt, m_len, arm_len;
  logic signed [17:0]      phi_prev, diff_prev;
  logic signed [19:0]      dacc, d_tap, d_tap8, dsum;
  logic signed [17:0]      diff, phi_next;
  logic                    good, start_ok;
  logic                    acc_run, acc_tap, acc_tap8, acc_last;

  assign good     = m_valid && (m_code_ok || !m_okonly || !m_seen);
  assign start_ok = m_valid && (m_code_ok || !arm_okonly);
  assign m_open   = m_arm && m_wait == 0 && !m_run && (start_ok || m_patience == 0);
  assign diff     = good ? 18'(wrap_sum(20'(m_phi), ~20'(phi_prev), 1)) : diff_prev;
  // a missed code is bridged by the last decided step, so a window's sum still telescopes; until
  // one exists (slides near a sixth a cycle miss on most edges) the sampler's bin is used instead
  assign phi_next = good ? m_phi : 18'(wrap_sum(20'(phi_prev), 20'(diff_prev), 0));
  assign dsum     = dacc + 20'(diff_prev);

  // N6 statistics: code steps of consecutive decided edges, by the SEL move between them
  logic [5:0]              code_prev;
  logic [2:0]              sel_prev, sel_next;
  logic                    ok_prev, stat_same, stat_next;
  logic signed [6:0]       cstep, cstep_q;
  logic signed [13:0]      s0, s1;
  logic [8:0]              n0, n1;

  assign cstep    = $signed({1'b0, m_code}) - $signed({1'b0, code_prev});
  assign sel_next = (sel_prev == 3'd5) ? 3'd0 : sel_prev + 3'd1;

  // ---------------------------------------------------------------------------------------------
  // Dividers, multipliers
  // ---------------------------------------------------------------------------------------------
  logic               da_start, db_start, dc_start, da_done, db_done, dc_done;
  logic               da_busy, db_busy, dc_busy;
  logic [24:0]        da_num;
  logic [23:0]        da_den;
  logic [12:0]        da_q;
  logic [27:0]        db_num;
  logic [23:0]        db_den;
  logic [9:0]         db_q;
  logic [27:0]        dc_num;
  logic [16:0]        dc_den;
  logic [14:0]        dc_q;

  udiv #(.WN(25), .WD(24), .WQ(13)) u_div_a (.ckr, .rst_n, .start(da_start), .num(da_num), .den(da_den),
                                             .busy(da_busy), .done(da_done), .q(da_q));
  udiv #(.WN(28), .WD(24), .WQ(10)) u_div_b (.ckr, .rst_n, .start(db_start), .num(db_num), .den(db_den),
                                             .busy(db_busy), .done(db_done), .q(db_q));
  udiv #(.WN(28), .WD(17), .WQ(15)) u_div_c (.ckr, .rst_n, .start(dc_start), .num(dc_num), .den(dc_den),
                                             .busy(dc_busy), .done(dc_done), .q(dc_q));

  // command and N6 products, carry-save one cycle and summed the next
  logic signed [15:0] cmd_x;           // slide error, Q12
  logic        [20:0] rc;              // fine LSB per Q12 slide, Q16, as Booth digits
  logic        [29:0] prod_s, prod_c;
  logic        [23:0] pa_s, pa_c, pb_s, pb_c;
  logic        [17:0] nn_s, nn_c;
  logic        [59:0] pa_cs, pb_cs, nn_cs;
  logic signed [12:0] base_lo;
  logic        [29:0] lo_sum;
  logic        [7:0]  cmd_base, c2, c_lo;

  // The command's offset is summed with the product's rows, so that FINE follows one carry chain.
  // For the N6 product the rows carry base_lo's offset, and the lock code, 16 above it, is checked
  // against its rails less 16 (a lock code that wraps past 4095 fails both ways).
  assign pa_cs    = mul_cs(16'(s0), booth_of(13'(n1)), '0);
  assign pb_cs    = mul_cs(16'(s1), booth_of(13'(n0)), '0);
  assign nn_cs    = mul_cs(16'(n0), booth_of(13'(n1)), '0);
  assign lo_sum   = prod_s + prod_c;

  // K = dD*KMUL/2^16, radix 4 over the constant's digits while the dividers run
  localparam int KQ_STEPS = 9;
  localparam logic [2*KQ_STEPS-1:0] KDIG1 = (2*KQ_STEPS)'(KMUL1);
  localparam logic [2*KQ_STEPS-1:0] KDIG3 = (2*KQ_STEPS)'(KMUL3);
  logic        [19:0] kq_x;
  logic        [20:0] kq_x3, kq_add;
  logic        [21:0] kq_acc, kq_sum;
  logic        [3:0]  kq_step;
  logic [2*KQ_STEPS-1:0] kq_dig;
  logic        [2:0]  kq_sel;
  logic               kq_busy, kq_valid;
  logic        [12:0] kq;
  logic               kq_out1, kq_out3;   // the final kq outside the coarse and the fine K range,
                                          // set at the product's last step

  // the digit's select is decoded a step ahead, so that it leaves a register
  function automatic logic [2:0] digit_sel(input logic [1:0] d);
    return {d == 2'd3, d == 2'd2, d == 2'd1};
  endfunction
  assign kq_add   = kq_sel[2] ? kq_x3 : kq_sel[1] ? {kq_x, 1'b0} : kq_sel[0] ? 21'(kq_x) : '0;
  assign kq_sum   = kq_acc + 22'(kq_add);
  assign kq       = (kq_acc > 22'd8191) ? 13'd8191 : kq_acc[12:0];

  // ---------------------------------------------------------------------------------------------
  // Measurements and results
  // ---------------------------------------------------------------------------------------------
  logic signed [19:0] d_a, d_lo;
  logic signed [19:0] dd;
  logic        [2:0]  tries;
  logic signed [23:0] num6;
  logic        [17:0] nn;
  logic signed [12:0] c_lock;          // the predicted lock code less 16
  logic               lock_neg;
  logic signed [16:0] lock_w, lock_base;
  logic signed [17:0] q_min, q_max;
  logic        [13:0] d_lo_mag;

  assign lock_base = $signed({1'b0, c_lo, 8'h00}) - 17'sd32768;
  assign lock_w    = lock_base + ($signed({2'b00, dc_q}) ^ {17{lock_neg}}) + 17'(lock_neg);

  task automatic arm(input int wait_edges, input int len, input bit okonly, input bit stat);
    m_arm      <= 1'b1;
    m_wait     <= 3'(wait_edges - 1);
    m_patience <= 3'd7;
    arm_len    <= 9'(len);
    arm_okonly <= okonly;
    arm_stat   <= stat;
  endtask

  task automatic kq_begin(input bit fine_k);
    kq_x     <= dd;
    kq_x3    <= 21'(dd) + 21'({dd, 1'b0});
    kq_acc   <= '0;
    kq_step  <= '0;
    kq_busy  <= 1'b1;
    kq_valid <= 1'b0;
    kq_dig   <= fine_k ? KDIG3 : KDIG1;
    kq_sel   <= digit_sel(fine_k ? KDIG3[1:0] : KDIG1[1:0]);
  endtask

  task automatic fail();
    err       <= 1'b1;
    done      <= 1'b1;
    busy      <= 1'b0;
    m_run     <= 1'b0;
    m_arm     <= 1'b0;
    inv_n6    <= 10'(INV_DEF);
    lock_code <= '0;
    cal_step  <= '0;
    state     <= IDLE;
  endtask

  // ---------------------------------------------------------------------------------------------
  // Clock gate
  // ---------------------------------------------------------------------------------------------
  // Between calibrations only the inputs' copies (code_prev, sel_prev, ok_prev, cstep_q) would
  // move, and a window reads them only after the SETTLE edges that follow a start. The clock runs
  // on for the edge that clears done and FINE, and for the window's sum stage and the taps it
  // sets when a failure stops a window.
  logic gclk, clock_en;
  assign clock_en = start || busy || done || acc_run || m_tap || m_tap8 || m_end;
  clock_gate u_gate (.ckr, .rst_n, .en(clock_en), .gclk);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      busy <= 1'b0; fine <= 8'd128; done <= 1'b0; ok <= 1'b0; err <= 1'b0;
      inv_n6 <= 10'(INV_DEF); alpha <= 12'(ALPHA_DEF); rho <= 10'(RHO_DEF);
      n6_hat <= '0; k_hat <= '0; lock_code <= '0; cal_step <= '0;
      m_arm <= 1'b0; m_run <= 1'b0; m_seen <= 1'b0; m_tap <= 1'b0; m_tap8 <= 1'b0; d_tap8 <= '0; m_end <= 1'b0; m_okonly <= 1'b0; m_stat <= 1'b0;
      arm_okonly <= 1'b0; arm_stat <= 1'b0; arm_len <= '0;
      m_wait <= '0; m_patience <= '0; m_cnt <= '0; m_len <= '0;
      phi_prev <= '0; diff_prev <= '0; dacc <= '0; d_tap <= '0;
      acc_run <= 1'b0; acc_tap <= 1'b0; acc_tap8 <= 1'b0; acc_last <= 1'b0;
      code_prev <= '0; sel_prev <= '0; ok_prev <= 1'b0; s0 <= '0; s1 <= '0; n0 <= '0; n1 <= '0;
      cstep_q <= '0; stat_same <= 1'b0; stat_next <= 1'b0;
      da_start <= 1'b0; db_start <= 1'b0; dc_start <= 1'b0;
      da_num <= '0; da_den <= '0; db_num <= '0; db_den <= '0; dc_num <= '0; dc_den <= '0;
      cmd_x <= '0; rc <= '0; cmd_base <= '0; base_lo <= '0; c2 <= '0; c_lo <= '0;
      prod_s <= '0; prod_c <= '0; pa_s <= '0; pa_c <= '0; pb_s <= '0; pb_c <= '0; nn_s <= '0; nn_c <= '0;
      kq_x <= '0; kq_x3 <= '0; kq_acc <= '0; kq_step <= '0; kq_busy <= 1'b0; kq_valid <= 1'b0; kq_dig <= '0;
      kq_sel <= '0; kq_out1 <= 1'b0; kq_out3 <= 1'b0;
      d_a <= '0; d_lo <= '0; dd <= '0; tries <= '0;
      num6 <= '0; nn <= '0; c_lock <= '0; lock_neg <= 1'b0; q_min <= '0; q_max <= '0; d_lo_mag <= '0;
    end else begin
      done     <= 1'b0;
      m_tap    <= 1'b0;
      m_tap8   <= 1'b0;
      m_end    <= 1'b0;
      da_start <= 1'b0;
      db_start <= 1'b0;
      dc_start <= 1'b0;

      // phase window, edge stage: settle, first decided read, then M wrapped steps
      code_prev <= m_code;
      sel_prev  <= m_sel;
      ok_prev   <= m_code_ok;
      acc_run   <= m_run;
      acc_tap8  <= m_run && m_cnt == 9'(M2 / 2 - 1);
      acc_tap   <= m_run && m_cnt == 9'(M2 - 1);
      acc_last  <= m_run && m_cnt == m_len - 9'd1;
      cstep_q   <= cstep;
      stat_same <= m_run && m_stat && ok_prev && m_code_ok && m_sel == sel_prev;
      stat_next <= m_run && m_stat && ok_prev && m_code_ok && m_sel != sel_prev && m_sel == sel_next;
      if (m_arm && m_wait != 0)
        m_wait <= m_wait - 3'd1;
      else if (m_open) begin
        m_arm    <= 1'b0;
        m_run    <= 1'b1;
        m_cnt    <= '0;
        m_len    <= arm_len;
        m_okonly <= arm_okonly;
        m_stat   <= arm_stat;
        phi_prev <= m_phi;
        diff_prev <= '0;
        m_seen   <= 1'b0;
        dacc     <= '0;
        s0 <= '0; s1 <= '0; n0 <= '0; n1 <= '0;
      end else if (m_arm && !m_run)
        m_patience <= m_patience - 3'd1;
      if (m_run) begin
        phi_prev  <= phi_next;
        diff_prev <= diff;
        if (m_valid && m_code_ok) m_seen <= 1'b1;
        m_cnt     <= m_cnt + 9'd1;
        if (m_cnt == m_len - 9'd1) m_run <= 1'b0;
      end

      // phase window, sum stage
      if (acc_run) begin
        dacc <= dsum;
        if (acc_tap8) begin
          m_tap8 <= 1'b1;
          d_tap8 <= dsum;
        end
        if (acc_tap) begin
          m_tap <= 1'b1;
          d_tap <= dsum;
        end
        if (acc_last) m_end <= 1'b1;
        if (stat_same) begin
          s0 <= s0 + 14'(cstep_q);
          n0 <= n0 + 9'd1;
        end
        if (stat_next) begin
          s1 <= s1 + 14'(cstep_q);
          n1 <= n1 + 9'd1;
        end
      end

      // K multiplier
      if (kq_busy) begin
        kq_acc  <= (kq_step == 4'(KQ_STEPS - 1)) ? kq_sum : kq_sum >> 2;
        kq_step <= kq_step + 4'd1;
        kq_dig  <= kq_dig >> 2;
        kq_sel  <= digit_sel(kq_dig[3:2]);
        if (kq_step == 4'(KQ_STEPS - 1)) begin
          kq_busy  <= 1'b0;
          kq_valid <= 1'b1;
          kq_out1  <= below(kq_acc, kq_add, K1_MIN) || !below(kq_acc, kq_add, K1_MAX + 1);
          kq_out3  <= below(kq_acc, kq_add, K_MIN) || !below(kq_acc, kq_add, K_MAX + 1);
        end
      end

      d_lo_mag <= (d_lo > 20'sd16383 || d_lo < -20'sd16383) ? 14'h3fff : 14'(d_lo < 0 ? -d_lo : d_lo);

      // sequence
      case (state)
        IDLE: ;

        // (1) coarse K from FINE = 128 -+ 32, the next FINE set two edges before the window ends
        C1_LO_M: begin
          if (m_run && m_cnt == 9'(M1 - 3)) begin
            fine <= 8'(C1_HI);
            arm(SETTLE, M1, 1'b0, 1'b0);
          end
          if (m_end) begin
            d_a   <= dacc;
            state <= C1_HI_M;
          end
        end
        C1_HI_M: if (m_end) begin
          dd       <= d_a - dacc;
          cmd_x    <= 16'(S_TGT) + 16'((dacc <<< 4) >>> LG_M1);
          cmd_base <= 8'(C1_HI);
          state    <= C1_DIFF;
        end
        // the division starts before K is known and K is checked when it ends
        C1_DIFF: begin
          if (dd <= 0) fail();
          else begin
            da_num   <= 25'(NUM_RC);
            da_den   <= 24'(dd);
            da_start <= 1'b1;
            kq_begin(1'b0);
            state    <= C1_DIV;
          end
        end
        C1_DIV: if (da_done) begin
          if (kq_out1) fail();
          else begin
            k_hat <= (kq > 13'd4095) ? 12'd4095 : kq[11:0];
            rc    <= booth_of(da_q);
            tries <= '0;
            state <= CMD_MUL;
          end
        end

        // (2) FINE for a slide of 1/8 sixth a cycle, re-commanded until the slide is in its window
        CMD_MUL: begin
          {prod_s, prod_c} <= mul_cs(cmd_x, rc, code_k(13'(cmd_base)));
          state <= CMD_SET;
        end
        CMD_SET: begin
          fine  <= clamp_code(prod_s, prod_c, 255);
          c2    <= clamp_code(prod_s, prod_c, 255);
          cal_step <= 3'd2;
          arm(SETTLE, NN6, 1'b1, 1'b1);
          state <= S2_TRY;
        end
        S2_TRY: if (m_tap8 && (d_tap8 > 20'(GROSS_HI) || d_tap8 < 20'(GROSS_LO))) begin
          if (tries == 3'(TRIES)) fail();
          else begin
            tries    <= tries + 3'd1;
            m_run    <= 1'b0;
            cmd_x    <= 16'(S_TGT) + 16'(d_tap8 <<< 1);
            cmd_base <= c2;
            state    <= CMD_MUL;
          end
        end else if (m_tap) begin
          if (d_tap <= (c2 == 8'd255 ? -20'(S_LO_RAIL) : -20'(S_LO)) && d_tap >= -20'(S_HI))
            state <= S2_LONG;
          else if (tries == 3'(TRIES)) fail();
          else begin
            tries    <= tries + 3'd1;
            m_run    <= 1'b0;
            cmd_x    <= 16'(S_TGT) + 16'(d_tap);
            cmd_base <= c2;
            state    <= CMD_MUL;
          end
        end
        S2_LONG: if (m_end) begin
          cmd_x    <= 16'(dacc >>> 4);
          cmd_base <= c2;
          base_lo  <= 13'(c2) - 13'(SPAN3 / 2);
          state    <= S2_PROD;
        end
        S2_PROD: begin
          {pa_s, pa_c} <= {pa_cs[53:30], pa_cs[23:0]};
          {pb_s, pb_c} <= {pb_cs[53:30], pb_cs[23:0]};
          {nn_s, nn_c} <= {nn_cs[47:30], nn_cs[17:0]};
          {prod_s, prod_c} <= mul_cs(cmd_x, rc, code_k(base_lo));
          state <= S2_LOCK;
        end
        S2_LOCK: begin
          num6   <= pa_s + pa_c - pb_s - pb_c;
          nn     <= nn_s + nn_c;
          c_lock <= lo_sum[28:16];
          c_lo   <= clamp_code(prod_s, prod_c, 255 - SPAN3);
          fine   <= clamp_code(prod_s, prod_c, 255 - SPAN3);
          state  <= S2_DIV;
        end
        S2_DIV: begin
          if (n1 < 9'(N1_MIN) || num6 <= 0 ||
              c_lock < 13'(RAIL - SPAN3 / 2) || c_lock > 13'(255 - RAIL - SPAN3 / 2)) fail();
          else begin
            db_num   <= 28'({nn, 10'd0}) + 28'(num6 >>> 1);
            db_den   <= 24'(num6);
            db_start <= 1'b1;
            dc_num   <= 28'({num6, 4'd0}) + 28'(nn >> 1);
            dc_den   <= 17'(nn);
            dc_start <= 1'b1;
            state    <= S3_INV;
          end
        end

        // (3) fine K about the predicted lock code, the phase read with the measured N6
        S3_INV: if (db_done) begin
          if (db_q < 10'(INV_MIN) || db_q > 10'(INV_MAX)) fail();
          else begin
            inv_n6 <= db_q;
            cal_step <= 3'd3;
            arm(4, M3, 1'b1, 1'b0);
            state  <= S3_LO_M;
          end
        end
        S3_LO_M: begin
          if (m_run && m_cnt == 9'(M3 - 3)) begin
            fine <= c_lo + 8'(SPAN3);
            arm(SETTLE, M3, 1'b1, 1'b0);
          end
          if (m_end) begin
            d_lo  <= dacc;
            state <= S3_HI_M;
          end
        end
        S3_HI_M: if (m_end) begin
          dd    <= d_lo - dacc;
          state <= S3_DIFF;
        end

        // (4) alpha, rho and the lock code, the divisions started before K is known
        S3_DIFF: begin
          n6_hat <= (dc_q > 15'd1023) ? 10'd1023 : dc_q[9:0];
          if (dd <= 0) fail();
          else begin
            da_num   <= 25'(NUM_A) + 25'(dd >>> 1);
            da_den   <= 24'(dd);
            da_start <= 1'b1;
            db_num   <= 28'(NUM_R) + 28'(dd >>> 1);
            db_den   <= 24'(dd);
            db_start <= 1'b1;
            dc_num   <= 28'({d_lo_mag, 13'd0}) + 28'(dd >>> 1);
            dc_den   <= 17'(dd);
            dc_start <= 1'b1;
            lock_neg <= d_lo < 0;
            kq_begin(1'b1);
            state    <= S4_DIV;
          end
        end
        // lock_w's limits as limits on the quotient, so that the last check is one compare
        S4_DIV: begin
          q_min <= lock_neg ? 18'(lock_base) - 18'(LOCK_HI) : 18'(LOCK_LO) - 18'(lock_base);
          q_max <= lock_neg ? 18'(lock_base) - 18'(LOCK_LO) : 18'(LOCK_HI) - 18'(lock_base);
          if (kq_valid && kq_out3) fail();
          else if (kq_valid) begin
            k_hat    <= kq[11:0];
            cal_step <= 3'd4;
            if (!da_busy && !db_busy && !dc_busy && !dc_start) state <= S4_END;
          end
        end
        S4_END: begin
          if ($signed({3'b000, dc_q}) < q_min || $signed({3'b000, dc_q}) > q_max
              || da_q > 13'd4095 || db_q == 10'd1023) fail();
          else begin
            alpha     <= da_q[11:0];
            rho       <= db_q;
            lock_code <= 16'(lock_w);
            ok        <= 1'b1;
            done      <= 1'b1;
            busy      <= 1'b0;
            cal_step  <= '0;
            state     <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase

      if (start) begin
        state  <= C1_LO_M;
        busy   <= 1'b1;
        cal_step <= 3'd1;
        ok     <= 1'b0;
        err    <= 1'b0;
        done   <= 1'b0;
        fine   <= 8'(C1_LO);
        inv_n6 <= 10'(INV_DEF);
        alpha  <= 12'(ALPHA_DEF);
        rho    <= 10'(RHO_DEF);
        n6_hat <= '0;
        k_hat  <= '0;
        lock_code <= '0;
        m_run  <= 1'b0;
        kq_busy  <= 1'b0;
        kq_valid <= 1'b0;
        arm(SETTLE, M1, 1'b0, 1'b0);
      end
      if (!busy && !start) fine <= 8'd128;
    end

`ifndef SYNTHESIS
  // the phase detector's copies of code, its flag and SEL run only while busy, valid from the
  // third edge after a start
  initial assert (SETTLE >= 3) else $error("gain_cal: SETTLE %0d below the detector's 3 edges", SETTLE);
  initial assert (KMUL1 < (1 << 2 * KQ_STEPS) && KMUL3 < (1 << 2 * KQ_STEPS))
    else $error("gain_cal: K multiplier constant exceeds %0d digits", KQ_STEPS);

  always @(posedge ckr) if (rst_n) begin
    assert (!(ok && err)) else $error("gain_cal: ok and err both set");
    assert (!busy || state != IDLE || start) else $error("gain_cal: busy while idle");
    assert (!m_run || m_cnt < m_len) else $error("gain_cal: phase window overran");
    assert (!(m_open && acc_run)) else $error("gain_cal: window opened over the last step's sum");
    assert (!(state == C1_DIV && da_done && !kq_valid)) else $error("gain_cal: K not ready at the division's end");
  end
`endif
endmodule
