// Unit bench: adpll_ctrl from reset to lock. The preset walk (at most 7 units a cycle, restart
// held), restart released into TRACK, p = n_cfg; the code's latency (taps sampled at ckr edge
// k, fine changes at edge k+1) and its sign (more than 16 ones moves fine, and through the
// hand-over the matrix, UP); the hand-over takes kc_ratio = 110 fine LSBs; lock after 32
// updates with |e| <= 4 and not one update sooner; a preset above 32 units walks to 32; the
// geared alpha's cap at N = 24 and 12.
`timescale 1ns/1ps
module rtl_adpll_ctrl;
  logic ckr = 1'b0, rst_n = 1'b0, div = 1'b0;
  localparam int NQ = 32, NR = 4, NC = 8, NU = NR * NC, KC = 110, PF = 128;
  logic [NQ-1:0] tdc_q;
  logic [4:0] p;
  logic [7:0] fine;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic reg_we = 1'b0;
  logic [NR-1:0] row_on, row_sel;
  logic [NC-1:0] col;
  logic dith, restart, lock, lol, cal_fail;
  logic [4:0] dbg_e;
  logic [3:0] dbg_state;
  logic [11:0] dbg_i, i_prev;
  int errors = 0;

  // the first cut's start: EN | BAND_OFF | NORM_OFF, N 24, preset 20 units at fine 128, GF 113
  adpll_ctrl #(.CTRL_RST(8'h07), .N_RST(24), .PRESET_C_RST(20), .PRESET_F_RST(PF), .GF_RST(113),
               .KCKF_RST(KC)) dut (.*);

  // a bus write at the next ckr edge
  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge ckr); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ckr); reg_we = 1'b0;
  endtask

  task automatic check_gear(input int a, input int ag, input string what);
    repeat (300) @(posedge ckr);
    #0.5;
    if (dut.alpha != 14'(a) || dut.alpha_g != 14'(ag))
      fail($sformatf("gear %s: alpha %0d, geared %0d, expected %0d, %0d", what, dut.alpha,
                     dut.alpha_g, a, ag));
  endtask

  // a new preset: PRESET_C written, EN low for a cycle (RESET), EN high again
  task automatic restart_at(input logic [7:0] pc);
    wr(4'd5, pc);
    wr(4'd0, 8'h06);
    wr(4'd0, 8'h07);
  endtask

  always #2 ckr = ~ckr;

  function automatic logic [NQ-1:0] thermo(input int k);
    return (k >= NQ) ? '1 : ((NQ'(1) << k) - NQ'(1));
  endfunction

  function automatic int units();
    int n = 0;
    for (int r = 0; r < NR; r++)
      for (int c = 0; c < NC; c++)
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
    tdc_q = thermo(NQ / 2);
    #1;
    if (dbg_state != 4'd0 || !restart || lock || units() != 0) fail("reset state");
    #4 rst_n = 1'b1;

    // the reset's synchroniser: two ckr edges still in RESET
    tick(); tick();
    if (dbg_state != 4'd0 || !restart) fail("RESET left before the synchroniser's second edge");
    // RESET -> PRESET: the walk to 20 units, 7 a cycle at most (7, 7, 6), restart held
    tick();
    if (dbg_state != 4'd1 || !restart) fail("PRESET not entered");
    if (p != 5'd24) fail("p is not N");
    u_prev = units();
    n = 0;
    while (dbg_state == 3'd1 && n < 20) begin
      tick(); n++;
      if (units() - u_prev > 7 || units() < u_prev) fail("walk step");
      if (fine != 8'(PF)) fail("fine not held at preset_fine");
      u_prev = units();
    end
    if (units() != 20) fail("walk did not reach 20 units");
    if (n != 4) fail("walk did not take 3 moves and the release");
    if (dbg_state != 4'd4 || restart) fail("TRACK with restart released not entered");

    // blanking: two updates hold the word whatever the taps say
    tdc_q = thermo(NQ);
    tick(); tick();
    if (fine != 8'(PF) || units() != 20) fail("blanking");
    if (dbg_i != {8'(PF), 4'd0}) fail("integrator read-back is not preset_fine");
    tdc_q = thermo(NQ / 2);
    tick(); tick();

    // latency and sign: 24 ones (e = +8) sampled at edge k moves fine up at edge k+1
    @(negedge ckr); f_prev = fine; i_prev = dbg_i; tdc_q = thermo(24);
    tick();                                               // edge k: taps sampled
    if (fine != f_prev) fail("code moved at the sampling edge");
    @(negedge ckr); tdc_q = thermo(NQ / 2);
    tick();                                               // edge k+1: new code
    if ($signed(dbg_e) != 5'sd8) fail("dbg_e is not +8");
    if (fine <= f_prev) fail("e > 0 did not move fine up");
    if (fine - f_prev < 8 || fine - f_prev > 12) fail("e = +8 with the gear: fine did not move 10");
    // the integrator's read-back: beta x 4 x 8 = 0.58 LSB up, 9 sixteenths
    if (dbg_i - i_prev < 12'd8 || dbg_i - i_prev > 12'd10) fail("e = +8: integrator did not move 9/16 up");
    tick();
    // e < 0 moves it down (gear: alpha 1.27 a code); -7 and +8, unequal
    @(negedge ckr); f_prev = fine; tdc_q = thermo(9);
    tick(); tick();
    if ($signed(dbg_e) != -5'sd7) fail("dbg_e is not -7");
    if (fine >= f_prev) fail("e < 0 did not move fine down");

    // a held positive error integrates up until the hand-over moves the matrix up one unit
    u0 = units();
    tdc_q = thermo(24);                                   // e = +8: P = 5 or 10 LSB, no clipping
    n = 0;
    while (units() == u0 && n < 1000) begin f_prev = fine; tick(); n++; end
    if (units() != u0 + 1) fail("hand-over up: matrix did not move up one unit");
    // in the same update the fine word takes kc_ratio = 110 LSB off (less one beta step)
    if (fine + 8'(KC - 2) > f_prev || fine + 8'(KC + 1) < f_prev)
      fail("hand-over up: fine did not drop 110");

    // lock: 32 updates with |e| <= 4 (alternating -4 and +4), not 31
    for (int i = 0; i < 31; i++) begin
      @(negedge ckr); tdc_q = thermo(i % 2 ? 12 : 20);
    end
    @(negedge ckr); tdc_q = thermo(21);                   // e = +5 breaks the run
    for (int i = 0; i < 31; i++) begin
      @(negedge ckr); tdc_q = thermo(i % 2 ? 12 : 20);
      if (i == 30) begin tick(); tick(); if (lock) fail("lock after 31 updates"); end
    end
    @(negedge ckr); tdc_q = thermo(NQ / 2);
    tick(); tick();
    if (!lock || dbg_state != 4'd5) fail("no lock after 32 updates");
    // lock is held once reached; lol and cal_fail are 0 in this cut
    tdc_q = thermo(0);
    repeat (5) tick();
    if (!lock || lol || cal_fail) fail("lock not held, or lol / cal_fail set");

    // a preset above the matrix walks to 32 units (50, and the largest, 63)
    // (bus writes wait two ckr edges for the reset's synchroniser)
    rst_n = 1'b0; #1 rst_n = 1'b1;
    tdc_q = thermo(NQ / 2);
    tick(); tick();
    restart_at(8'd50);
    repeat (10) tick();
    if (units() != NU || dbg_state != 4'd4) fail("preset 50 did not end at 32 units");
    rst_n = 1'b0; #1 rst_n = 1'b1;
    tick(); tick();
    restart_at(8'd63);
    repeat (10) tick();
    if (units() != NU || dbg_state != 4'd4) fail("preset 63 did not end at 32 units");
    // and 32 exactly, from the walk 7, 7, 7, 7, 4
    rst_n = 1'b0; #1 rst_n = 1'b1;
    tick(); tick();
    restart_at(8'd32);
    repeat (10) tick();
    if (units() != NU || dbg_state != 4'd4) fail("preset 32 did not end at 32 units");

    // the gear's alpha: 2 alpha, capped at 263 N (a = 0.6 at g = 0.39 x 24 / N): at GF 113,
    // N 24: 2 x 2596 = 5192 (under 6312); BW 32: alpha 5192, geared 6312 (capped); N 12, BW 32:
    // alpha 2596, geared 3156 (capped); N 12, BW 16: alpha 1298, geared 2596
    check_gear(2596, 5192, "N 24, BW 16");
    wr(4'd10, 8'd32);
    check_gear(5192, 6312, "N 24, BW 32");
    wr(4'd1, 8'd12);
    check_gear(2596, 3156, "N 12, BW 32");
    wr(4'd10, 8'd16);
    check_gear(1298, 2596, "N 12, BW 16");

    if (errors != 0) $fatal(1, "rtl_adpll_ctrl: %0d errors", errors);
    $display("PASS rtl_adpll_ctrl");
    $finish;
  end
endmodule
