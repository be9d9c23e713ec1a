// Unit bench: smart_shifter against a reference count of enabled units.
// Random moves of -7..+7 (fixed seed), runs biased up and down so that the word crosses every
// row boundary both ways and sits at both ends (0 and 32 units) for a while; directed moves at
// the boundaries. Every update checks the unit count, one-hot row_sel, row_on = all rows below
// the selected one, and a thermometer col. Exits non-zero on the first wrong answer, and when a
// case it must reach (a wrap each way, each saturation) was never reached.
`timescale 1ns/1ps
module rtl_smart_shifter;
  localparam int NR = 4, NC = 8, NU = NR * NC, SW = 3, DMAX = (1 << SW) - 1;

  logic ckr = 1'b0, rst_n = 1'b0;
  logic signed [SW:0] dx = '0;
  logic [NR-1:0] row_on, row_sel;
  logic [NC-1:0] col;
  logic at_top, at_bottom;
  int ref_units, errors, n_up_wrap, n_dn_wrap, n_top, n_bottom, n_moves;
  logic [NR-1:0] sel_prev;

  smart_shifter #(.NR(NR), .NC(NC)) dut (.*);

  always #2 ckr = ~ckr;   // 250 MHz

  function automatic int units(input logic [NR-1:0] ro, input logic [NR-1:0] rs,
                               input logic [NC-1:0] c);
    int n = 0;
    for (int r = 0; r < NR; r++)
      for (int k = 0; k < NC; k++)
        if (ro[r] | (rs[r] & c[k])) n++;
    return n;
  endfunction

  task automatic check(input string what);
    int u = units(row_on, row_sel, col);
    int ones = $countones(col);
    logic [NC-1:0] thermo = (ones == NC) ? '1 : ((NC'(1) << ones) - 1'b1);
    if (u != ref_units) begin
      $display("FAIL %s: units %0d, expected %0d (row_on %b row_sel %b col %b)", what, u,
               ref_units, row_on, row_sel, col);
      errors++;
    end
    if ($countones(row_sel) != 1) begin
      $display("FAIL %s: row_sel %b not one-hot", what, row_sel); errors++;
    end
    if (row_on != row_sel - 1'b1) begin
      $display("FAIL %s: row_on %b is not the rows below row_sel %b", what, row_on, row_sel);
      errors++;
    end
    if (col != thermo) begin
      $display("FAIL %s: col %b is not a thermometer", what, col); errors++;
    end
    if (at_top != (u == NU) || at_bottom != (u == 0)) begin
      $display("FAIL %s: at_top %b at_bottom %b with %0d units", what, at_top, at_bottom, u);
      errors++;
    end
    if (errors > 10) $fatal(1, "rtl_smart_shifter: too many errors");
  endtask

  // one update: drive dx before the edge, check after it
  task automatic move(input int d, input string what);
    sel_prev = row_sel;
    dx = (SW+1)'(d);
    @(posedge ckr); #0.5;
    ref_units = ref_units + d;
    if (ref_units > NU) begin ref_units = NU; n_top++; end
    if (ref_units < 0)  begin ref_units = 0;  n_bottom++; end
    if (row_sel == sel_prev << 1) n_up_wrap++;
    if (row_sel == sel_prev >> 1) n_dn_wrap++;
    if (row_sel != sel_prev && row_sel != sel_prev << 1 && row_sel != sel_prev >> 1) begin
      $display("FAIL %s: row_sel moved by more than one row (%b -> %b)", what, sel_prev, row_sel);
      errors++;
    end
    n_moves++;
    check(what);
  endtask

  int seed, bias, d;
  initial begin
    seed = 32'h5eed_0001;
    errors = 0; n_up_wrap = 0; n_dn_wrap = 0; n_top = 0; n_bottom = 0; n_moves = 0;
    ref_units = 0;
    #5 rst_n = 1'b1;
    @(negedge ckr);
    check("reset");

    // directed: fill row 0 exactly (8), one more wraps, back down across the boundary
    move(7, "0+7");  move(1, "7+1 fills row 0");  move(1, "8+1 wraps");
    move(-2, "9-2 unwraps");  move(-7, "7-7 empties");  move(-1, "0-1 saturates");
    move(-7, "0-7 saturates");
    // directed: a full-row move of 7 from 1 unit into a row, both ways across one boundary
    move(1, "0+1"); move(7, "1+7 fills row 0"); move(7, "8+7 in row 1"); move(-7, "15-7");
    move(-7, "8-7"); move(-1, "1-1 empties");
    // directed: 7 + 7 from 2 units short of a boundary wraps once, lands 5 into the next row
    move(6, "0+6"); move(7, "6+7 wraps"); move(-7, "13-7 unwraps");
    // directed: to the top with +7 steps, saturate there, come back
    for (int i = 0; i < 5; i++) move(7, "walk up");
    move(1, "32+1 saturates"); move(7, "32+7 saturates");
    move(-7, "32-7"); move(-1, "25-1"); move(6, "24+6"); move(3, "30+3 saturates");
    // -8 acts as -7
    dx = -(SW+1)'(1 << SW); @(posedge ckr); #0.5;
    ref_units = ref_units - DMAX; n_moves++; check("-8");

    // random: alternating biased runs (up, down, none) so both ends are visited
    for (int run = 0; run < 60; run++) begin
      bias = (run % 3 == 0) ? 3 : ((run % 3 == 1) ? -3 : 0);
      for (int i = 0; i < 100; i++) begin
        d = int'($urandom(seed) % (2 * DMAX + 1)) - DMAX + bias;
        seed = seed + 1;
        if (d > DMAX) d = DMAX;
        if (d < -DMAX) d = -DMAX;
        @(negedge ckr);
        move(d, "random");
      end
    end

    $display("rtl_smart_shifter: %0d moves, %0d up wraps, %0d down wraps, %0d at 32, %0d at 0",
             n_moves, n_up_wrap, n_dn_wrap, n_top, n_bottom);
    if (n_up_wrap < 50 || n_dn_wrap < 50 || n_top < 10 || n_bottom < 10)
      $fatal(1, "rtl_smart_shifter: the moves did not reach every case");
    if (errors != 0) $fatal(1, "rtl_smart_shifter: %0d errors", errors);
    $display("PASS rtl_smart_shifter");
    $finish;
  end
endmodule
