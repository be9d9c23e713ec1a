// Unit bench: kc_line, the ratio along the coarse code through two measured points.
// High point 92 measured on a move up from 15 units (half unit 31), low point 102 on a move down
// from 3 units (half unit 5): the slope is 10 LSB over 26 half units, so a move up from 2 units
// (half unit 5) takes 102, one up from 15 takes 92, one down from 15 (half unit 29) 92.77, one up
// from 28 (half unit 57, beyond the high point) 82; each to 1/8 LSB (the slope's rounding). Before the low point, with
// flat (NORM_OFF) and after a failed normalisation the line is flat at KCKF. The hand-over waits
// (wait_q16) until the new slope is computed. Swapped points (the low one higher) give the slope's
// other sign. near_lo picks the nearer point.
`timescale 1ns/1ps
module rtl_kc_line;
  logic ckr = 1'b0, rst_n = 1'b0;
  logic [5:0] units = 6'd15;
  logic signed [3:0] dx = '0;
  logic [7:0] kckf = 8'd92, meas_kc = '0, lrn_lo = '0, kc_lo;
  wire  [7:0] kckf_nx = kckf;          // KCKF after each edge: held here
  logic flat = 1'b0, meas_ho = 1'b0, meas_up = 1'b0, meas_hi_we = 1'b0, meas_hi_bad = 1'b0;
  logic meas_lo_we = 1'b0, lrn_lo_we = 1'b0, near_lo, wait_q16;
  logic [7:0] meas_x = '0;
  logic [11:0] kc_up16, kc_dn16;
  int errors = 0;

  kc_line dut (.*);

  always #2 ckr = ~ckr;

  task automatic tick(input int n);
    repeat (n) @(negedge ckr);
  endtask

  // the ratios at `u` units, against the expected values in LSB (1/8 LSB of rounding): the units
  // moved there as the shifter moves them, up to 7 an edge with dx (the ratios are registered)
  task automatic check(input int u, input real up, input real dn, input string what);
    int d;
    do begin
      d = u - int'(units);
      d = (d > 7) ? 7 : ((d < -7) ? -7 : d);
      dx = 4'(d);
      tick(1);
      units = 6'(int'(units) + d);
      dx = '0;
    end while (int'(units) != u);
    #0.1;
    if ((kc_up16 / 16.0 - up) > 1.0 / 8 || (up - kc_up16 / 16.0) > 1.0 / 8 ||
        (kc_dn16 / 16.0 - dn) > 1.0 / 8 || (dn - kc_dn16 / 16.0) > 1.0 / 8) begin
      $display("FAIL %s: up %f dn %f, expected %f %f", what, kc_up16 / 16.0, kc_dn16 / 16.0, up, dn);
      errors++;
    end
  endtask

  // the high point: the normalisation's forced move up from 15 units, then its good result
  task automatic measure_hi();
    units = 6'd15; meas_up = 1'b1; meas_ho = 1'b1;
    tick(1);
    meas_ho = 1'b0; meas_hi_we = 1'b1;
    tick(1);
    meas_hi_we = 1'b0;
  endtask

  task automatic measure_lo(input int x, input int r);
    meas_x = 8'(x); meas_kc = 8'(r); meas_lo_we = 1'b1;
    tick(1);
    meas_lo_we = 1'b0;
  endtask

  initial begin
    tick(2);
    rst_n = 1'b1;
    tick(2);
    check(15, 92, 92, "after reset, flat at KCKF");
    measure_hi();
    tick(40);
    check(2, 92, 92, "high point alone, flat");
    measure_lo(5, 102);
    #0.1;
    if (!wait_q16) begin $display("FAIL the hand-over does not wait for the slope"); errors++; end
    tick(40);
    if (wait_q16) begin $display("FAIL still waiting 40 cycles after the low point"); errors++; end
    check(2, 102, 102 + 10.0 * 2 / 26, "up from 2 units: the low point");
    check(15, 92, 92 + 10.0 * 2 / 26, "at the high point");
    check(28, 92 - 10.0 * 26 / 26, 92 - 10.0 * 24 / 26, "beyond the high point");
    units = 6'd3; #0.1;
    if (!near_lo) begin $display("FAIL 3 units not nearer the low point"); errors++; end
    units = 6'd14; #0.1;
    if (near_lo) begin $display("FAIL 14 units nearer the low point"); errors++; end
    flat = 1'b1;
    check(2, 92, 92, "NORM_OFF: flat");
    flat = 1'b0;
    // the low point learned down to 97: the slope follows without waiting
    lrn_lo = 8'd97; lrn_lo_we = 1'b1;
    tick(1);
    lrn_lo_we = 1'b0;
    #0.1;
    if (wait_q16) begin $display("FAIL a learned point makes the hand-over wait"); errors++; end
    tick(40);
    check(2, 97, 97 + 5.0 * 2 / 26, "learned low point");
    // swapped: the low point below the high one
    measure_lo(5, 82);
    tick(40);
    check(2, 82, 82 - 10.0 * 2 / 26, "low point below the high one");
    check(28, 102, 92 + 10.0 * 24 / 26, "beyond the high point, other sign");
    // a failed normalisation: flat again
    meas_hi_bad = 1'b1;
    tick(1);
    meas_hi_bad = 1'b0;
    tick(40);
    check(2, 92, 92, "after a failed normalisation, flat");
    if (errors != 0) $fatal(1, "rtl_kc_line: %0d errors", errors);
    $display("PASS rtl_kc_line");
    $finish;
  end
endmodule
