// Unit bench: tdc_decode. Clean thermometer codes of 0..64 ones give e = ones - 32 (64 ones
// saturate to +31); codes with bubbles (a one and a zero swapped next to the edge, a lone one
// above it, a lone zero below it) give the count of ones, not the first zero; random words give
// their count. e must follow the taps only after a ckr edge (the taps are registered).
`timescale 1ns/1ps
module rtl_tdc_decode;
  logic ckr = 1'b0, rst_n = 1'b0;
  logic [63:0] tdc_q = '0;
  logic signed [5:0] e;
  int errors = 0, n = 0;

  tdc_decode dut (.*);

  always #2 ckr = ~ckr;

  function automatic logic [63:0] thermo(input int k);
    return (k >= 64) ? '1 : ((64'd1 << k) - 64'd1);
  endfunction

  task automatic apply(input logic [63:0] q, input int want, input string what);
    logic signed [5:0] e_old;
    @(negedge ckr);
    e_old = e;
    tdc_q = q;
    #0.5;
    if (e != e_old) begin
      $display("FAIL %s: e changed e_old the ckr edge", what); errors++;
    end
    @(posedge ckr); #0.5;
    n++;
    if (e != 6'(want)) begin
      $display("FAIL %s: q %h gives e %0d, expected %0d", what, q, e, want); errors++;
    end
  endtask

  logic [63:0] q;
  int k, seed;
  initial begin
    seed = 32'h0dec_0de5;
    #5 rst_n = 1'b1;
    // the sign: 40 ones is a late divider edge, +8; 24 ones is -8
    apply(thermo(40), 8, "40 ones");
    apply(thermo(24), -8, "24 ones");
    for (k = 0; k <= 64; k++) apply(thermo(k), (k == 64) ? 31 : k - 32, "thermometer");
    for (k = 2; k < 63; k++) begin
      q = thermo(k); q[k-1] = 1'b0; q[k] = 1'b1;            // swap across the edge
      apply(q, k - 32, "swapped bubble");
      q = thermo(k); q[k+1] = 1'b1;                         // a lone one above the edge
      apply(q, k + 1 - 32, "lone one");
      q = thermo(k); q[0] = 1'b0;                           // a lone zero below the edge
      apply(q, k - 1 - 32, "lone zero");
    end
    for (int i = 0; i < 500; i++) begin
      q[63:32] = $urandom(seed);
      q[31:0]  = $urandom(seed);
      k = $countones(q);
      apply(q, (k == 64) ? 31 : k - 32, "random");
    end
    $display("rtl_tdc_decode: %0d codes", n);
    if (errors != 0) $fatal(1, "rtl_tdc_decode: %0d errors", errors);
    $display("PASS rtl_tdc_decode");
    $finish;
  end
endmodule
