// dsm1: first-order modulator of the fine word's fraction, and the fine code register.
//
//   acc(n) + dith(n) 2^FW = acc(n-1) + frac(n) + d(n)
//
// The carry out of the FW-bit accumulator drives the single dither unit of the DCO, so the mean
// of dith is frac / 2^FW. d(n) is one bit of a maximal-length LFSR added at the accumulator's
// LSB: it breaks the idle tones of simple fractions (design review R8; architecture, "DCO").
// d has mean 1/2, so the mean of dith is (frac + 1/2) / 2^FW: an offset of 2^-(FW+1) fine LSB
// (4 kHz at K_f = 2 MHz), which the integrator absorbs.
//
// The integer part of the word is registered here too: fine and dith change together at ckr
// edge k+1 for TDC taps sampled at edge k.
module dsm1 #(
  // IW: fine-row integer bits, the 8-bit binary fine row fine[7:0] (span 255 K_f, about
  //     510 MHz at K_f = 2 MHz: at least 2 x the coarse step K_c at any corner)
  parameter int unsigned IW = 8,
  // FW: fractional bits of the fine word (architecture, "Logic": 8)
  parameter int unsigned FW = 8,
  // LFSR: x^16 + x^14 + x^13 + x^11 + 1 (taps at bits 15, 13, 12, 10: mask 16'hB400), maximal:
  //       period 2^16 - 1 = 65535 reference cycles (262 us)
  parameter int unsigned LW = 16,
  parameter logic [LW-1:0] TAPS = 16'hB400,
  parameter logic [LW-1:0] SEED = 16'hACE1  // fixed seed at reset, non-zero
) (
  input  logic          ckr,
  input  logic          rst_n,
  input  logic [IW-1:0] w_int,
  input  logic [FW-1:0] w_frac,
  output logic [IW-1:0] fine,
  output logic          dith
);

  logic [FW-1:0] acc_q, acc_d;
  logic [LW-1:0] lfsr_q, lfsr_d;
  logic [IW-1:0] fine_q;
  logic          dith_q, dith_d;
  logic [FW:0]   sum;

  always_comb begin
    lfsr_d = {lfsr_q[LW-2:0], ^(lfsr_q & TAPS)};
    sum    = {1'b0, acc_q} + {1'b0, w_frac} + (FW+1)'(lfsr_q[0]);
    acc_d  = sum[FW-1:0];
    dith_d = sum[FW];
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      acc_q  <= '0;
      lfsr_q <= SEED;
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
