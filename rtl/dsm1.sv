// First-order dithered modulator of the fine word's fraction, and the fine code register.
module dsm1 #(
  // IW: fine-row integer bits, the 8-bit binary fine row fine[7:0]
  parameter int unsigned IW = 8,
  // FW: fractional bits of the fine word
  parameter int unsigned FW = 8,
  // LFSR: x^16 + x^14 + x^13 + x^11 + 1 (taps at bits 15, 13, 12, 10: mask 16'hB400), maximal:
  //       period 2^16 - 1 = 65535 reference cycles (262 us). It steps FW times a cycle, so
  //       successive v share no bits; FW = 8 is prime to the period: every state is visited.
  parameter int unsigned LW = 16,
  parameter logic [LW-1:0] TAPS = 16'hB400,
  parameter logic [LW-1:0] SEED = 16'hACE1  // the LFSR's state at reset (0 is taken as 1)
) (
  input  logic          ckr,
  input  logic          rst_n,
  input  logic [IW-1:0] w_int,
  input  logic [FW-1:0] w_frac,
  output logic [IW-1:0] fine,
  output logic          dith    // one fine LSB, with fine: edge k+1 for taps of k
);

  // AW: the accumulator and acc + frac, signed: -2^(FW-1) .. 5 x 2^(FW-1): FW + 3 bits
  localparam int unsigned AW = FW + 3;
  // SEED_R: the reset state; zero is outside the LFSR's cycle and would hold it at zero
  localparam logic [LW-1:0] SEED_R = (SEED == '0) ? LW'(1) : SEED;

  logic signed [AW-1:0] acc_q, acc_d, v_sum;
  logic [LW-1:0] lfsr_q, lfsr_d;
  logic [IW-1:0] fine_q;
  logic          dith_q, dith_d;
  logic signed [AW+1:0] dec;
  logic signed [FW-1:0] v;

  // The dither d = v + 1/2 (v the LFSR's low FW bits, signed: d within +-1/2 of a step, zero mean)
  // enters the decision only, not the accumulator, so the error stays first-order shaped and
  // the mean of dith is frac / 2^FW exactly. Decided in half units so the 1/2 needs no extra bit.
  always_comb begin
    lfsr_d = lfsr_q;
    for (int i = 0; i < FW; i++) lfsr_d = {lfsr_d[LW-2:0], ^(lfsr_d & TAPS)};
    v      = $signed(lfsr_q[FW-1:0]);
    v_sum  = acc_q + $signed({3'b000, w_frac});
    dec    = $signed({v_sum[AW-1], v_sum, 1'b0}) + $signed({{(AW+1-FW){v[FW-1]}}, v, 1'b1});
    dith_d = dec >= $signed((AW+2)'(1 << (FW + 1)));
    acc_d  = dith_d ? v_sum - $signed(AW'(1 << FW)) : v_sum;
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      acc_q  <= '0;
      lfsr_q <= SEED_R;
      fine_q <= '0;
      dith_q <= 1'b0;
    end else begin
      acc_q  <= acc_d;
      lfsr_q <= lfsr_d;
      fine_q <= w_int;
      dith_q <= dith_d;
    end

  assign fine = fine_q;
  assign dith = dith_q;

endmodule
