// Unit bench: sdiv. Known quotients: 1000 / 7 = 142, 7 / 1000 = 0, 2^27 - 1 over 3 saturated to
// 2^16 - 1, 2^20 / 3 = 349525 saturated, 65535 x 5 / 5 = 65535, 100 / 0 = 100 (den 0 taken as
// 1), 4697472 / 1808 = 2598 (alpha at GF 113); done at the edge NW + 1 = 29 after the start
// edge (seen at the 30th falling edge) and q held after;
// a start while busy is ignored; ld while idle takes num as the quotient, done at the next edge
// (1521 and 8191).
`timescale 1ns/1ps
module rtl_sdiv;
  logic ckr = 1'b0, rst_n = 1'b1, start = 1'b0, ld = 1'b0, busy, done;
  logic [27:0] num = '0;
  logic [15:0] den = '0, q;
  int errors = 0;

  sdiv #(.NW(28), .DW(16), .QW(16)) dut (.*);

  always #2 ckr = ~ckr;

  task automatic div_check(input int n, input int d, input int want);
    int cyc = 0;
    @(negedge ckr); num = 28'(n); den = 16'(d); start = 1'b1;
    @(negedge ckr); start = 1'b0; num = 28'd12345; den = 16'd1;   // a start while busy, ignored
    start = 1'b1;
    @(negedge ckr); start = 1'b0;
    cyc = 2;
    while (!done && cyc < 100) begin @(negedge ckr); cyc++; end
    if (q != 16'(want) || cyc != 30) begin
      $display("FAIL %0d / %0d: q %0d after %0d negedges, expected %0d after 30", n, d, q, cyc, want);
      errors++;
    end
    repeat (3) @(negedge ckr);
    if (q != 16'(want)) begin $display("FAIL q not held"); errors++; end
  endtask

  task automatic ld_check(input int n);
    @(negedge ckr); num = 28'(n); ld = 1'b1;
    @(negedge ckr); ld = 1'b0; num = '0;
    if (!done || busy || q != 16'(n)) begin
      $display("FAIL ld %0d: done %b busy %b q %0d at the next edge", n, done, busy, q); errors++;
    end
    @(negedge ckr);
    if (done || q != 16'(n)) begin $display("FAIL ld %0d: done %b q %0d a cycle on", n, done, q); errors++; end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    div_check(1000, 7, 142);
    div_check(7, 1000, 0);
    div_check((1 << 27) - 1, 3, 65535);
    div_check(1 << 20, 3, 65535);
    div_check(65535 * 5, 5, 65535);
    div_check(100, 0, 100);
    div_check(4697472, 1808, 2598);
    ld_check(1521);
    ld_check(8191);
    div_check(1000, 7, 142);
    if (errors != 0) $fatal(1, "rtl_sdiv: %0d errors", errors);
    $display("PASS rtl_sdiv");
    $finish;
  end
endmodule
