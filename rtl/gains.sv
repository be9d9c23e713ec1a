// The loop filter's gains and the band search's fine step, from the registers and the
// normalisation's readings.
module gains #(
  parameter int unsigned N_RST  = 24,
  parameter int unsigned GF_RST = 123,   // 1/512, 1..511
  parameter int unsigned BW_RST = 16,
  parameter int unsigned M24_RST = 182,  // 1/8 code, 0..511
  parameter int unsigned AW = 15,        // alpha bits (12 fractional), up to 32767: 4096 x 0.14 / g
                                         // at the smallest g accepted (0.029) and N = 24 is 19,600
  parameter int unsigned BTW = 10,       // beta bits (12 fractional), up to 1023
  parameter int unsigned QW = 16,        // q16 bits
  // GCAP: the geared alpha's cap per unit of N where the gains are not normalised, alpha_g <=
  //       GCAP x N: a = 0.6 at the largest g before normalisation, g = 0.39 x 24 / N (ff):
  //       4096 x 0.6 / (0.39 x 24) = 263
  parameter int unsigned GCAP = 263
) (
  input  logic           ckr,
  input  logic           rst_n,
  input  logic [4:0]     n,
  input  logic [8:0]     gf,
  input  logic [7:0]     bw,
  input  logic [8:0]     m24,
  input  logic [12:0]    q_n,         // q16 at N (the band search's line; q16 until both points exist)
  input  logic           norm_off,    // NORM_OFF: the registers as written rule
  input  logic           nm_gf_we,    // the normalisation writes GF (at once, and with its results)
  input  logic           nm_gf_ok,    // that GF a passing g_f reading
  input  logic           nm_q_we,     // its results at N = 24, with
  input  logic           nm_q_ok,     // the swallows' q16 passing,
  input  logic [12:0]    nm_q16,      // q16 = 16 f_ref / K_f (1/16 LSB),
  input  logic [8:0]     nm_m24,      // and the M that q16 and GF give, q16 GF / 1024 (1/8 code),
                                      // not clamped to M's range (saturated at 511)
  input  logic           bus_we,      // M24 or GF written by the bus
  output logic [AW-1:0]  alpha,       // 4096 a / g(N), a = 0.14 BW / 16
  output logic [AW:0]    alpha_g,     // the gear's: 2 alpha (at most GCAP x N where not normalised)
  output logic [BTW-1:0] beta,        // 4096 b / g(N), b = 0.004 BW / 16
  output logic [QW-1:0]  q16,         // fine LSBs of one N step in 1/16 at N = 24
  output logic [QW-1:0]  q16_nx,      // q16 after this edge (the sequencer's line is registered from it)
  output logic           busy         // alpha and beta of a new set not in yet (2 x 34 cycles)
);

  // g(N) = K_f(N) M(N) / f_ref with K_f(N) / f_ref = 16 / q_n and M(N) = M24 / 8 x 24 / N:
  // g(N) = 48 M24 / (N q_n), so K_f's slope over the codes, which the line of q16 through N = 24
  // and N = 12 carries, reaches the gains too. With the line flat (q_n = q16 = 1024 M24 / GF) it
  // is GF / 512 x 24 / N.
  // q16 and M24: after a normalisation whose swallows passed, the q16 they read and the M that it
  // and GF give (a failed M reading clamps the register M24, not this one: every passing reading is
  // kept, and g stays GF's); else, with NORM_OFF, or after M24 or GF is written by the bus, the
  // registers: q16 = 1024 M24 / GF.
  //   alpha = 4096 a / g(N) = 0.74667 BW N q_n / M24   = CA BW N q_n / (2^8 M24),  CA = 191 (0.08 %)
  //   beta  = 4096 b / g(N) = 0.021333 BW N q_n / M24  = CB BW N q_n / (2^13 M24), CB = 175 (0.13 %)
  localparam int unsigned CA = 191;
  localparam int unsigned CB = 175;
  localparam int unsigned NW = 34, DW = 22;

  // Each quotient is rounded (half the denominator added) and saturated.
  function automatic int unsigned quot(input longint unsigned num, input longint unsigned den,
                                       input longint unsigned qmax);
    longint unsigned d, q;
    d = (den == 0) ? 1 : den;
    q = (num + d / 2) / d;
    return int'((q > qmax) ? qmax : q);
  endfunction

  // The reset values are the straps' quotients, so the gains are right from the first update.
  localparam int unsigned GF0 = (GF_RST == 0) ? 1 : GF_RST;
  localparam int unsigned M0  = (M24_RST == 0) ? 1 : M24_RST;
  localparam int unsigned Q16_RST   = quot(64'(1024 * M24_RST), 64'(GF0), 64'((1 << QW) - 1));
  localparam int unsigned QN_RST    = (Q16_RST > 8191) ? 8191 : Q16_RST;
  localparam int unsigned ALPHA_RST = quot(64'(CA) * 64'(BW_RST) * 64'(N_RST) * 64'(QN_RST),
                                           64'(M0) << 8, 64'((1 << AW) - 1));
  localparam int unsigned BETA_RST  = quot(64'(CB) * 64'(BW_RST) * 64'(N_RST) * 64'(QN_RST),
                                           64'(M0) << 13, 64'((1 << BTW) - 1));
  // the straps are not normalised: the gear's alpha capped
  localparam int unsigned ACAP_RST  = GCAP * N_RST;
  localparam int unsigned AG_RST    = (2 * ALPHA_RST > ACAP_RST) ? ACAP_RST : 2 * ALPHA_RST;

  logic [4:0]     n_q;
  logic [7:0]     bw_q;
  logic [8:0]     gf_q, m24_q, gfn, m24n;
  logic [12:0]    qn_q;
  logic [1:0]     step_q;          // 0 idle, 1 q16, 2 alpha, 3 beta
  logic [AW-1:0]  alpha_q, a_tmp_q;
  logic [BTW-1:0] beta_q;
  logic [QW-1:0]  q16_q;
  logic           start, ld, d_busy, d_done, changed, regs_changed;
  // the normalisation's readings: GF a passing g_f (gn), its q16 and M (qm) in use
  logic           gn_q, qm_q, qp_q, cap_l, qm_l, capped, use_m;
  logic [12:0]    q16m_q;
  logic [8:0]     mm_q, m24e;
  logic [AW:0]    alpha_g_q, a_two, a_cap;
  logic [NW-1:0]  num;
  logic [DW-1:0]  den;
  logic [QW-1:0]  quo;

  // the gains are normalised while GF is a passing g_f reading and NORM_OFF is clear; else the
  // gear's alpha is capped
  assign use_m        = qm_q && !norm_off;
  assign capped       = !(gn_q && !norm_off);
  assign m24e         = use_m ? mm_q : m24;
  assign gfn          = (gf_q == '0) ? 9'd1 : gf_q;
  assign m24n         = (m24_q == '0) ? 9'd1 : m24_q;
  assign regs_changed = (gf != gf_q) || (m24e != m24_q) || (use_m != qm_l) || qp_q;
  assign changed      = (n != n_q) || (bw != bw_q) || regs_changed || (q_n != qn_q) || (capped != cap_l);

  // the readings: set by the normalisation's writes, cleared by a failed one or a bus write
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      gn_q <= 1'b0;
      qm_q <= 1'b0;
      qp_q <= 1'b0;
    end else begin
      if (nm_gf_we)    gn_q <= nm_gf_ok;
      else if (bus_we) gn_q <= 1'b0;
      if (nm_q_we)                qm_q <= nm_q_ok;
      else if (nm_gf_we || bus_we) qm_q <= 1'b0;
      // a new reading is taken by the next set, whatever else changed
      if (nm_q_we)                       qp_q <= 1'b1;
      else if (step_q == 2'd0 && changed) qp_q <= 1'b0;
    end

  // no reset: read only behind qm_q
  always_ff @(posedge ckr)
    if (nm_q_we) begin
      q16m_q <= nm_q16;
      mm_q   <= nm_m24;
    end

  // one product BW N q_n for both (q_n live at alpha's start, as taken for beta)
  logic [25:0] bnq;                          // under 255 x 31 x 8191 < 2^26: exact
  logic signed [18:0] nq;                    // N q_n, under 2^18
  bmul #(.AW(6), .BW(14), .YW(19)) u_nq (
    .a($signed({1'b0, n_q})), .b($signed({1'b0, (step_q == 2'd2) ? q_n : qn_q})), .y(nq)
  );
  bmul #(.AW(9), .BW(19), .YW(26)) u_bnq (.a($signed({1'b0, bw_q})), .b(nq), .y(bnq));

  // CA = 191 = 128 + 64 - 1 and CB = 175 = 128 + 48 - 1: one sum, alpha's or beta's middle term
  logic [NW-1:0] bq, cq;
  always_comb begin
    bq  = NW'(bnq);
    cq  = (bq << 7) - bq + ((step_q == 2'd2) ? (bq << 6) : (bq << 5) + (bq << 4));
    num = '0;
    den = DW'(1);
    unique case (step_q)
      // q16: 1024 M24 / GF, or the reading (taken by the divider at once, as its quotient)
      2'd1: begin den = DW'(gfn);          num = qm_l ? NW'(q16m_q) : (NW'(m24_q) << 10) + NW'(den >> 1); end
      2'd2: begin den = DW'(m24n) << 8;    num = cq + NW'(den >> 1); end
      2'd3: begin den = DW'(m24n) << 13;   num = cq + NW'(den >> 1); end
      default: ;
    endcase
  end

  // a divider start in each step, once the divider is idle and has not just finished; q16 read by
  // the normalisation is loaded as the quotient, with no division
  assign ld    = (step_q == 2'd1) && qm_l && !d_busy && !d_done;
  assign start = (step_q != 2'd0) && !d_busy && !d_done && !ld;

  // den comes from gf_q and m24_q, which hold through a set: the divider reads it directly
  sdiv #(.NW(NW), .DW(DW), .QW(QW), .DEN_HELD(1'b1)) u_div (
    .ckr, .rst_n, .start, .ld, .num, .den, .busy(d_busy), .done(d_done), .q(quo)
  );

  // q16 first when M24 or GF changed (q_n follows it a cycle later, before alpha's division
  // starts); a new N or BW starts at alpha. q_n is taken with alpha's start and beta uses the
  // same; a q_n that moves meanwhile starts a new set.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      n_q     <= 5'(N_RST);
      gf_q    <= 9'(GF_RST);
      bw_q    <= 8'(BW_RST);
      m24_q   <= 9'(M24_RST);
      qn_q    <= 13'(QN_RST);
      step_q  <= 2'd0;
      alpha_q <= AW'(ALPHA_RST);
      beta_q  <= BTW'(BETA_RST);
      q16_q   <= QW'(Q16_RST);
      alpha_g_q <= (AW+1)'(AG_RST);
      cap_l   <= 1'b1;
      qm_l    <= 1'b0;
    end else if (step_q == 2'd0) begin
      if (changed) begin
        n_q    <= n;
        gf_q   <= gf;
        bw_q   <= bw;
        m24_q  <= m24e;
        cap_l  <= capped;
        qm_l   <= use_m;
        step_q <= regs_changed ? 2'd1 : 2'd2;
      end
    end else if (start && step_q == 2'd2) begin
      qn_q <= q_n;
    end else if (d_done) begin
      unique case (step_q)
        2'd1: q16_q <= quo;
        2'd2: ;
        default: begin
          // alpha and beta change together, and the gear's alpha with them
          alpha_q <= a_tmp_q;
          alpha_g_q <= (cap_l && a_two > a_cap) ? a_cap : a_two;
          beta_q  <= (quo > QW'((1 << BTW) - 1)) ? '1 : quo[BTW-1:0];
        end
      endcase
      step_q <= step_q + 2'd1;        // 3 -> 0: the set is complete
    end

  // alpha held while beta is divided (no reset: written before it is read)
  always_ff @(posedge ckr)
    if (step_q == 2'd2 && d_done) a_tmp_q <= (quo > QW'((1 << AW) - 1)) ? '1 : quo[AW-1:0];

  // the gear's proportional gain: 2 alpha once the gains are normalised, so that the geared loop
  // keeps the ungeared one's damping (2 a, 4 b) at any g; capped at GCAP x N, a <= 0.6 at the
  // largest g, only where they are not (straps, NORM_OFF, a failed g_f reading). The set's N.
  assign a_two = {a_tmp_q, 1'b0};
  assign a_cap = (AW+1)'(GCAP) * (AW+1)'(n_q);

  assign alpha = alpha_q;
  assign alpha_g = alpha_g_q;
  assign beta  = beta_q;
  assign q16   = q16_q;
  assign q16_nx = (step_q == 2'd1 && d_done) ? quo : q16_q;
  assign busy  = (step_q != 2'd0) || changed;

endmodule
