// The loop filter's gains and the band search's fine step, from the registers.
module gains #(
  parameter int unsigned N_RST  = 24,
  parameter int unsigned GF_RST = 123,   // 1/512, 1..511
  parameter int unsigned BW_RST = 16,
  parameter int unsigned M24_RST = 182,  // 1/8 code, 0..511
  parameter int unsigned AW = 15,        // alpha bits (12 fractional), up to 32767: 4096 x 0.14 / g
                                         // at the smallest g accepted (0.029) and N = 24 is 19,600
  parameter int unsigned BTW = 10,       // beta bits (12 fractional), up to 1023
  parameter int unsigned QW = 16         // q16 bits
) (
  input  logic           ckr,
  input  logic           rst_n,
  input  logic [4:0]     n,
  input  logic [8:0]     gf,
  input  logic [7:0]     bw,
  input  logic [8:0]     m24,
  input  logic [12:0]    q_n,         // q16 at N (the band search's line; q16 until both points exist)
  output logic [AW-1:0]  alpha,       // 4096 a / g(N), a = 0.14 BW / 16
  output logic [BTW-1:0] beta,        // 4096 b / g(N), b = 0.004 BW / 16
  output logic [QW-1:0]  q16,         // fine LSBs of one N step in 1/16 at N = 24: 1024 M24 / GF
  output logic [QW-1:0]  q16_nx,      // q16 after this edge (the sequencer's line is registered from it)
  output logic           busy         // alpha and beta of a new set not in yet (2 x 34 cycles)
);

  // g(N) = K_f(N) M(N) / f_ref with K_f(N) / f_ref = 16 / q_n and M(N) = M24 / 8 x 24 / N:
  // g(N) = 48 M24 / (N q_n), so K_f's slope over the codes, which the line of q16 through N = 24
  // and N = 12 carries, reaches the gains too. With the line flat (q_n = q16 = 1024 M24 / GF) it
  // is GF / 512 x 24 / N.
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

  logic [4:0]     n_q;
  logic [7:0]     bw_q;
  logic [8:0]     gf_q, m24_q, gfn, m24n;
  logic [12:0]    qn_q;
  logic [1:0]     step_q;          // 0 idle, 1 q16, 2 alpha, 3 beta
  logic [AW-1:0]  alpha_q, a_tmp_q;
  logic [BTW-1:0] beta_q;
  logic [QW-1:0]  q16_q;
  logic           start, d_busy, d_done, changed, regs_changed;
  logic [NW-1:0]  num;
  logic [DW-1:0]  den;
  logic [QW-1:0]  quo;

  assign gfn          = (gf_q == '0) ? 9'd1 : gf_q;
  assign m24n         = (m24_q == '0) ? 9'd1 : m24_q;
  assign regs_changed = (gf != gf_q) || (m24 != m24_q);
  assign changed      = (n != n_q) || (bw != bw_q) || regs_changed || (q_n != qn_q);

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
      2'd1: begin den = DW'(gfn);          num = (NW'(m24_q) << 10) + NW'(den >> 1); end
      2'd2: begin den = DW'(m24n) << 8;    num = cq + NW'(den >> 1); end
      2'd3: begin den = DW'(m24n) << 13;   num = cq + NW'(den >> 1); end
      default: ;
    endcase
  end

  // a divider start in each step, once the divider is idle and has not just finished
  assign start = (step_q != 2'd0) && !d_busy && !d_done;

  // den comes from gf_q and m24_q, which hold through a set: the divider reads it directly
  sdiv #(.NW(NW), .DW(DW), .QW(QW), .DEN_HELD(1'b1)) u_div (
    .ckr, .rst_n, .start, .num, .den, .busy(d_busy), .done(d_done), .q(quo)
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
    end else if (step_q == 2'd0) begin
      if (changed) begin
        n_q    <= n;
        gf_q   <= gf;
        bw_q   <= bw;
        m24_q  <= m24;
        step_q <= regs_changed ? 2'd1 : 2'd2;
      end
    end else if (start && step_q == 2'd2) begin
      qn_q <= q_n;
    end else if (d_done) begin
      unique case (step_q)
        2'd1: q16_q <= quo;
        2'd2: ;
        default: begin
          // alpha and beta change together
          alpha_q <= a_tmp_q;
          beta_q  <= (quo > QW'((1 << BTW) - 1)) ? '1 : quo[BTW-1:0];
        end
      endcase
      step_q <= step_q + 2'd1;        // 3 -> 0: the set is complete
    end

  // alpha held while beta is divided (no reset: written before it is read)
  always_ff @(posedge ckr)
    if (step_q == 2'd2 && d_done) a_tmp_q <= (quo > QW'((1 << AW) - 1)) ? '1 : quo[AW-1:0];

  assign alpha = alpha_q;
  assign beta  = beta_q;
  assign q16   = q16_q;
  assign q16_nx = (step_q == 2'd1 && d_done) ? quo : q16_q;
  assign busy  = (step_q != 2'd0) || changed;

endmodule
