// Serial restoring divider, q = floor(num / den), one quotient bit a ckr cycle.
module sdiv #(
  parameter int unsigned NW = 28,   // numerator bits
  parameter int unsigned DW = 16,   // denominator bits
  parameter int unsigned QW = 16,   // quotient bits kept (saturating)
  // DEN_HELD: 1 where the user holds den from start to done (read directly, no register)
  parameter bit          DEN_HELD = 1'b0
) (
  input  logic          ckr,
  input  logic          rst_n,
  input  logic          start,    // loads num and den while idle
  input  logic          ld,       // while idle: num taken as the quotient at once (done the next
                                  // cycle, no division; num under 2^QW)
  input  logic [NW-1:0] num,
  input  logic [DW-1:0] den,      // 0 is taken as 1
  output logic          busy,
  output logic          done,     // one cycle, NW + 1 cycles after start
  output logic [QW-1:0] q         // saturated to 2^QW - 1, held until the next result
);

  localparam int unsigned CW = $clog2(NW + 1);

  // n_q: the numerator, shifted out at the top one bit a cycle while the quotient's bits come in
  // at the bottom, so that after NW cycles it holds the quotient
  logic [NW-1:0] n_q;
  logic [DW-1:0] d;                 // the divisor in use
  logic [DW-1:0] r_q;               // remainder, below den
  logic [DW:0]   r_sh;
  logic [DW-1:0] r_sub;
  logic [CW-1:0] cnt_q;
  logic          busy_q, done_q;
  logic [QW-1:0] q_q;
  logic          ge;

  if (DEN_HELD) begin : g_held
    assign d = (den == '0) ? DW'(1) : den;
  end else begin : g_reg
    logic [DW-1:0] d_q;
    always_ff @(posedge ckr)
      if (!busy_q && start) d_q <= (den == '0) ? DW'(1) : den;
    assign d = d_q;
  end

  always_comb begin
    r_sh = {r_q[DW-1:0], n_q[NW-1]};          // remainder shifted, next numerator bit in
    ge   = r_sh >= {1'b0, d};
    r_sub = r_sh[DW-1:0] - d;          // taken only when r_sh >= d: r_sh - d < d
  end

  // the numerator and remainder: loaded at start, no reset
  always_ff @(posedge ckr)
    if (!busy_q && start) begin
      n_q <= num;
      r_q <= '0;
    end else if (busy_q && cnt_q != '0) begin
      r_q <= ge ? r_sub : r_sh[DW-1:0];
      n_q <= {n_q[NW-2:0], ge};
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      cnt_q  <= '0;
      busy_q <= 1'b0;
      done_q <= 1'b0;
      q_q    <= '0;
    end else begin
      done_q <= 1'b0;
      if (!busy_q) begin
        if (ld) begin
          done_q <= 1'b1;
          q_q    <= num[QW-1:0];
        end else if (start) begin
          cnt_q  <= CW'(NW);
          busy_q <= 1'b1;
        end
      end else if (cnt_q != '0) begin
        cnt_q <= cnt_q - 1'b1;
      end else begin
        busy_q <= 1'b0;
        done_q <= 1'b1;
        if (NW > QW && |(n_q >> QW)) q_q <= '1;
        else                         q_q <= n_q[QW-1:0];
      end
    end

  assign busy = busy_q;
  assign done = done_q;
  assign q    = q_q;

endmodule
