// The loop filter's gains and the band search's fine step, from the registers.
module gains #(
  parameter int unsigned N_RST  = 24,
  parameter int unsigned GF_RST = 123,
  parameter int unsigned BW_RST = 16,
  parameter int unsigned M24_RST = 182,
  parameter int unsigned AW = 14,        // alpha bits (12 fractional), up to 16383
  parameter int unsigned BTW = 10,       // beta bits (12 fractional), up to 1023
  parameter int unsigned QW = 16         // q16 bits
) (
  input  logic           ckr,
  input  logic           rst_n,
  input  logic [4:0]     n,
  input  logic [7:0]     gf,
  input  logic [7:0]     bw,
  input  logic [7:0]     m24,
  output logic [AW-1:0]  alpha,       // 4096 a / g(N), a = 0.14 BW / 16, g(N) = GF x 24 / N / 512
  output logic [BTW-1:0] beta,        // 4096 b / g(N), b = 0.004 BW / 16
  output logic [QW-1:0]  q16,         // fine LSBs of one N step in 1/16: 16 x 64 x M24 / GF
  output logic           busy         // alpha and beta of a new set not in yet (2 x 30 cycles)
);

  localparam int unsigned CA = 12233;   // round(16 x 4096 x 0.14 x 512 / (16 x 24))
  localparam int unsigned CB = 1398;    // round(64 x 4096 x 0.004 x 512 / (16 x 24))
  localparam int unsigned NW = 28, DW = 16;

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
  localparam longint unsigned GFL = 64'(GF0);
  localparam int unsigned ALPHA_RST = quot(64'(CA * BW_RST * N_RST), 16 * GFL, 64'((1 << AW) - 1));
  localparam int unsigned BETA_RST  = quot(64'(CB * BW_RST * N_RST), 64 * GFL, 64'((1 << BTW) - 1));
  localparam int unsigned Q16_RST   = quot(64'(1024 * M24_RST), GFL, 64'((1 << QW) - 1));

  logic [4:0]     n_q;
  logic [7:0]     gf_q, bw_q, m24_q, gfn;
  logic [1:0]     step_q;          // 0 idle, 1 alpha, 2 beta, 3 q16
  logic [AW-1:0]  alpha_q, a_tmp_q;
  logic [BTW-1:0] beta_q;
  logic [QW-1:0]  q16_q;
  logic           start, d_busy, d_done, changed;
  logic [NW-1:0]  num;
  logic [DW-1:0]  den;
  logic [QW-1:0]  quo;

  assign gfn     = (gf_q == '0) ? 8'd1 : gf_q;
  assign changed = (n != n_q) || (gf != gf_q) || (bw != bw_q) || (m24 != m24_q);

  always_comb begin
    num = '0;
    den = DW'(1);
    unique case (step_q)
      2'd1: begin den = DW'(gfn) << 4; num = NW'(CA) * NW'(bw_q) * NW'(n_q) + NW'(den >> 1); end
      2'd2: begin den = DW'(gfn) << 6; num = NW'(CB) * NW'(bw_q) * NW'(n_q) + NW'(den >> 1); end
      2'd3: begin den = DW'(gfn);      num = (NW'(m24_q) << 10) + NW'(den >> 1); end
      default: ;
    endcase
  end

  // a divider start in each step, once the divider is idle and has not just finished
  assign start = (step_q != 2'd0) && !d_busy && !d_done;

  sdiv #(.NW(NW), .DW(DW), .QW(QW)) u_div (
    .ckr, .rst_n, .start, .num, .den, .busy(d_busy), .done(d_done), .q(quo)
  );

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      n_q     <= 5'(N_RST);
      gf_q    <= 8'(GF_RST);
      bw_q    <= 8'(BW_RST);
      m24_q   <= 8'(M24_RST);
      step_q  <= 2'd0;
      alpha_q <= AW'(ALPHA_RST);
      beta_q  <= BTW'(BETA_RST);
      q16_q   <= QW'(Q16_RST);
      a_tmp_q <= '0;
    end else if (step_q == 2'd0) begin
      if (changed) begin
        n_q    <= n;
        gf_q   <= gf;
        bw_q   <= bw;
        m24_q  <= m24;
        step_q <= 2'd1;
      end
    end else if (d_done) begin
      // alpha and beta change together, as soon as both are in; q16 (no N in it) follows
      unique case (step_q)
        2'd1: a_tmp_q <= (quo > QW'((1 << AW) - 1)) ? '1 : quo[AW-1:0];
        2'd2: begin
          alpha_q <= a_tmp_q;
          beta_q  <= (quo > QW'((1 << BTW) - 1)) ? '1 : quo[BTW-1:0];
        end
        default: q16_q <= quo;
      endcase
      step_q <= step_q + 2'd1;        // 3 -> 0: the set is complete
    end

  assign alpha = alpha_q;
  assign beta  = beta_q;
  assign q16   = q16_q;
  assign busy  = step_q == 2'd1 || step_q == 2'd2 || changed;

endmodule
