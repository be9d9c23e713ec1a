// Unit bench: adpll_ctrl from reset to lock. The preset walk (at most 15 units a cycle, restart
// held), restart released into TRACK, p = n_cfg; the code's latency (taps sampled at ckr edge
// k, fine changes at edge k+1) and its sign (more than 32 ones moves fine, and through the
// hand-over the matrix, UP); lock after 64 updates with |e| <= 4 and not one update sooner; a
// preset above 128 units walks to 128.
`timescale 1ns/1ps
module rtl_adpll_ctrl;
  logic ckr = 1'b0, rst_n = 1'b0, div = 1'b0;
  logic [63:0] tdc_q;
  logic [4:0] n_cfg = 5'd24, p;
  logic [7:0] preset_coarse = 8'd70, kc_ratio = 8'd27;
  logic [6:0] preset_fine = 7'd64, fine;
  logic [7:0] row_on, row_sel;
  logic [15:0] col;
  logic dith, restart, lock, lol, cal_fail;
  logic [6:0] dbg_e;
  logic [2:0] dbg_state;
  int errors = 0;

  adpll_ctrl dut (.*);

  always #2 ckr = ~ckr;

  function automatic logic [63:0] thermo(input int k);
    return (k >= 64) ? '1 : ((64'd1 << k) - 64'd1);
  endfunction

  function automatic int units();
    int n = 0;
    for (int r = 0; r < 8; r++)
      for (int c = 0; c < 16; c++)
        if (row_on[r] | (row_sel[r] & col[c])) n++;
    return n;
  endfunction

  task automatic fail(input string what);
    $display("FAIL %s (state %0d units %0d fine %0d)", what, dbg_state, units(), fine);
    errors++;
  endtask

  // advance to just after the next ckr edge
  task automatic tick();
    @(posedge ckr); #0.5;
  endtask

  int u_prev, f_prev, u0, n;
  initial begin
    tdc_q = thermo(32);
    #1;
    if (dbg_state != 3'd0 || !restart || lock || units() != 0) fail("reset state");
    #4 rst_n = 1'b1;

    // RESET -> PRESET: the walk to 70 units, 15 a cycle at most, restart held
    tick();
    if (dbg_state != 3'd1 || !restart) fail("PRESET not entered");
    if (p != 5'd24) fail("p is not n_cfg");
    u_prev = units();
    n = 0;
    while (dbg_state == 3'd1 && n < 20) begin
      tick(); n++;
      if (units() - u_prev > 15 || units() < u_prev) fail("walk step");
      if (fine != 7'd64) fail("fine not held at preset_fine");
      u_prev = units();
    end
    if (units() != 70) fail("walk did not reach 70 units");
    if (dbg_state != 3'd4 || restart) fail("TRACK with restart released not entered");

    // blanking: two updates hold the word whatever the taps say
    tdc_q = thermo(64);
    tick(); tick();
    if (fine != 7'd64 || units() != 70) fail("blanking");
    tdc_q = thermo(32);
    tick(); tick();

    // latency and sign: 40 ones (e = +8) sampled at edge k moves fine up at edge k+1
    @(negedge ckr); f_prev = fine; tdc_q = thermo(40);
    tick();                                               // edge k: taps sampled
    if (fine != f_prev) fail("code moved at the sampling edge");
    @(negedge ckr); tdc_q = thermo(32);
    tick();                                               // edge k+1: new code
    if ($signed(dbg_e) != 7'sd8) fail("dbg_e is not +8");
    if (fine <= f_prev) fail("e > 0 did not move fine up");
    tick();
    // e < 0 moves it down (gear: alpha 1.27 a code)
    @(negedge ckr); f_prev = fine; tdc_q = thermo(24);
    tick(); tick();
    if ($signed(dbg_e) != -7'sd8) fail("dbg_e is not -8");
    if (fine >= f_prev) fail("e < 0 did not move fine down");

    // a held positive error integrates up until the hand-over moves the matrix up one unit
    u0 = units();
    tdc_q = thermo(40);                                   // e = +8: P = 5 or 10 LSB, no clipping
    n = 0;
    while (units() == u0 && n < 400) begin f_prev = fine; tick(); n++; end
    if (units() != u0 + 1) fail("hand-over up: matrix did not move up one unit");
    // in the same update the fine word takes kc_ratio = 27 LSB off (plus a beta step back)
    if (fine + 7'd25 > f_prev || fine + 7'd28 < f_prev) fail("hand-over up: fine did not drop 27");

    // lock: 64 updates with |e| <= 4 (alternating -4 and +4), not 63
    for (int i = 0; i < 63; i++) begin
      @(negedge ckr); tdc_q = thermo(i % 2 ? 28 : 36);
    end
    @(negedge ckr); tdc_q = thermo(37);                   // e = +5 breaks the run
    for (int i = 0; i < 63; i++) begin
      @(negedge ckr); tdc_q = thermo(i % 2 ? 28 : 36);
      if (i == 62) begin tick(); tick(); if (lock) fail("lock after 63 updates"); end
    end
    @(negedge ckr); tdc_q = thermo(32);
    tick(); tick();
    if (!lock || dbg_state != 3'd5) fail("no lock after 64 updates");
    // lock is held once reached; lol and cal_fail are 0 in this cut
    tdc_q = thermo(0);
    repeat (5) tick();
    if (!lock || lol || cal_fail) fail("lock not held, or lol / cal_fail set");

    // a preset above the matrix walks to 128 units
    rst_n = 1'b0; preset_coarse = 8'd200; #1 rst_n = 1'b1;
    tdc_q = thermo(32);
    repeat (14) tick();
    if (units() != 128 || dbg_state != 3'd4) fail("preset 200 did not end at 128 units");

    if (errors != 0) $fatal(1, "rtl_adpll_ctrl: %0d errors", errors);
    $display("PASS rtl_adpll_ctrl");
    $finish;
  end
endmodule
