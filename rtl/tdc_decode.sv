// The TDC's sampled taps to the signed phase error e, the count of ones less NQ/2.
module tdc_decode #(
  // NQ: taps of the TDC line, 32 steps (the short line that keeps the transistor loop's
  //     device count in reach); zero phase error reads NQ/2 = 16 ones
  parameter int unsigned NQ = 32,
  // EW = log2(NQ) = 5: e spans -NQ/2 .. NQ/2-1 = -16..+15 in two's complement
  parameter int unsigned EW = $clog2(NQ)
) (
  input  logic                 ckr,
  input  logic                 rst_n,
  input  logic [NQ-1:0]        tdc_q,  // at ckr, the reference's falling edge: settled
  output logic signed [EW-1:0] e       // > 0: divider edge late, DCO slow
);

  // E_MAX = NQ/2 - 1: NQ ones (NQ/2 above zero) saturate to the largest positive code
  localparam int E_MAX = NQ / 2 - 1;

  logic [EW:0]          ones;   // 0 .. NQ
  logic signed [EW+1:0] diff;   // -NQ/2 .. +NQ/2
  logic signed [EW-1:0] e_d, e_q;

  // Count the ones rather than find the first zero: a bubble moves e by its own size only.
  // The count is taken before the register (EW flops, not NQ), so e starts each cycle settled.
  always_comb begin
    ones = '0;
    for (int i = 0; i < NQ; i++) ones = ones + (EW+1)'(tdc_q[i]);
    diff = $signed({1'b0, ones}) - $signed((EW+2)'(NQ / 2));
    if (diff > $signed((EW+2)'(E_MAX))) e_d = EW'(E_MAX);
    else                                e_d = diff[EW-1:0];
  end

  // reset: no ones, e = -16, as the taps' register read before
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) e_q <= EW'(-(NQ / 2));
    else        e_q <= e_d;

  assign e = e_q;

endmodule
