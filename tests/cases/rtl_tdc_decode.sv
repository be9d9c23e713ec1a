// Unit bench: tdc_decode. Clean thermometer codes of 0..32 ones give e = ones - 16 (32 ones
// saturate to +15); codes with bubbles (a one and a zero swapped next to the edge, a lone one
// above it, a lone zero below it) give the count of ones, not the first zero; random words give
// their count. e must follow the taps only after a ckr edge (the taps are registered).
`timescale 1ns/1ps
module rtl_tdc_decode;
  localparam int NQ = 32, EW = 5, E_MAX = NQ / 2 - 1;
  logic ckr = 1'b0, rst_n = 1'b0;
  logic [NQ-1:0] tdc_q = '0;
  logic signed [EW-1:0] e;
  int errors = 0, n = 0;

  tdc_decode dut (.*);

  always #2 ckr = ~ckr;

  function automatic logic [NQ-1:0] thermo(input int k);
    return (k >= NQ) ? '1 : ((NQ'(1) << k) - NQ'(1));
  endfunction

  task automatic apply(input logic [NQ-1:0] q, input int want, input string what);
    logic signed [EW-1:0] e_old;
    @(negedge ckr);
    e_old = e;
    tdc_q = q;
    #0.5;
    if (e != e_old) begin
      $display("FAIL %s: e changed before the ckr edge", what); errors++;
    end
    @(posedge ckr); #0.5;
    n++;
    if (int'(e) != want) begin
      $display("FAIL %s: q %h gives e %0d, expected %0d", what, q, e, want); errors++;
    end
  endtask

  logic [NQ-1:0] q;
  int k, seed;
  initial begin
    seed = 32'h0dec_0de5;
    #5 rst_n = 1'b1;
    // the sign: 20 ones is a late divider edge, +4; 12 ones is -4; 19 and 13 in both orders
    apply(thermo(20), 4, "20 ones");
    apply(thermo(12), -4, "12 ones");
    apply(thermo(13), -3, "13 ones");
    apply(thermo(19), 3, "19 ones");
    for (k = 0; k <= NQ; k++) apply(thermo(k), (k == NQ) ? E_MAX : k - NQ / 2, "thermometer");
    for (k = 2; k < NQ - 1; k++) begin
      q = thermo(k); q[k-1] = 1'b0; q[k] = 1'b1;            // swap across the edge
      apply(q, k - NQ / 2, "swapped bubble");
      q = thermo(k); q[k+1] = 1'b1;                         // a lone one above the edge
      apply(q, k + 1 - NQ / 2, "lone one");
      q = thermo(k); q[0] = 1'b0;                           // a lone zero below the edge
      apply(q, k - 1 - NQ / 2, "lone zero");
    end
    for (int i = 0; i < 500; i++) begin
      q = $urandom(seed);
      k = $countones(q);
      apply(q, (k == NQ) ? E_MAX : k - NQ / 2, "random");
    end
    // unknown taps (a tap left floating) must not read as a phase error of zero
    apply(thermo(16), 0, "16 ones");
    @(negedge ckr); tdc_q = {NQ{1'bx}}; @(posedge ckr); #0.5;
    if (!$isunknown(e)) begin
      $display("FAIL unknown taps give e %0d", e); errors++;
    end
    $display("rtl_tdc_decode: %0d codes", n);
    if (errors != 0) $fatal(1, "rtl_tdc_decode: %0d errors", errors);
    $display("PASS rtl_tdc_decode");
    $finish;
  end
endmodule
