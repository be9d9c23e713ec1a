// Unit bench: pi_filter against its equation w(n) = alpha e(n) + I(n), I(n) = I(n-1) + beta e(n).
// Step responses of +5 and -5 codes from a preset integrator, with and without the gear shift
// (+3 and -4), and single updates at e = -16 and +15, checked against the real-valued equation
// (alpha = 0.14/0.22, beta = 0.004/0.22, the gear x2 and x4) to 0.02 LSB + 1 % of the move, and
// against the same equation at the filter's 2^-12 resolution exactly.
// Hand-over up and down at the window 64..191 (one coarse unit, the integrator takes -kc_up16 or
// +kc_dn16 in 1/16 LSB in the same update; here kc_up16 = 16 kc_ratio and kc_dn16 half an LSB
// more, so each move shows its own ratio), kc_ratio 200 clamped to 127 and 0 raised to 1,
// saturation at both ends of
// the 8-bit word with the matrix at its end.
`timescale 1ns/1ps
module rtl_pi_filter;
  localparam int FI = 12, IW = 8, EW = 5, HO_LO = 64, HO_HI = 191, KC_MAX = HO_HI - HO_LO;
  localparam int ALPHA = 2607, BETA = 74;          // the parameters of pi_filter
  localparam real A_R = 0.14 / 0.22, B_R = 0.004 / 0.22;

  logic ckr = 1'b0, rst_n = 1'b0;
  logic signed [EW-1:0] e = '0;
  logic load = 1'b0, run = 1'b0, gear = 1'b0, c_top = 1'b0, c_bottom = 1'b0;
  logic [IW-1:0] preset_fine = '0, w_int;
  logic [7:0] kc_ratio = 8'd110, w_frac;
  logic [11:0] kc_up16, kc_dn16;
  assign kc_up16 = {kc_ratio, 4'd0};
  assign kc_dn16 = {kc_ratio, 4'd0} + 12'd8;
  logic ho_up, ho_dn;
  logic [IW+FI-1:0] integ;
  int errors = 0;
  int n_up = 0, n_dn = 0;   // hand-overs seen

  // the gains of the first cut (a = 0.14, b = 0.004 at g = 0.22) and the gear's 2 alpha
  logic [13:0] alpha = 14'(ALPHA);
  logic [14:0] alpha_g = 15'(2 * ALPHA);
  logic [9:0] beta = 10'(BETA);
  logic ho_en = 1'b1, force_up = 1'b0, force_dn = 1'b0;
  logic signed [IW:0] w_add = '0;
  pi_filter dut (.ckr, .rst_n, .e, .alpha, .alpha_g, .beta, .load, .load_val({preset_fine, 12'd0}),
                 .run, .gear, .ho_en, .force_up, .force_dn, .w_add, .kc_up16, .kc_dn16, .c_top, .c_bottom,
                 .w_int, .w_frac, .ho_up, .ho_dn, .integ);

  always #2 ckr = ~ckr;

  // the word in LSBs (8 fractional bits)
  function automatic real w_now();
    return w_int + w_frac / 256.0;
  endfunction

  // reference integrator in units of 2^-FI LSB
  int i_ref;
  localparam int W_MAX = (1 << (IW + FI)) - 1;
  function automatic int sat(input int x);
    return (x < 0) ? 0 : ((x > W_MAX) ? W_MAX : x);
  endfunction

  task automatic preset(input int f);
    @(negedge ckr);
    run = 1'b0; gear = 1'b0; load = 1'b1; preset_fine = IW'(f);
    @(negedge ckr);
    load = 1'b0;
    i_ref = f << FI;
    if (w_int != IW'(f) || w_frac != 0) begin
      $display("FAIL preset %0d: w %f", f, w_now()); errors++;
    end
  endtask

  // one update with phase error ee: checks w (exact and real) and the hand-over before the edge
  task automatic update(input int ee, input bit g, input real w_real, input string what);
    int a, b, kcu, kcd, i1, p, w, up, dn;
    real tol;
    e = EW'(ee); gear = g; run = 1'b1;
    #0.5;
    a = g ? 2 * ALPHA : ALPHA;
    b = g ? 4 * BETA : BETA;
    kcu = (kc_up16 > 16 * KC_MAX) ? 16 * KC_MAX : ((kc_up16 < 16) ? 16 : kc_up16);
    kcd = (kc_dn16 > 16 * KC_MAX) ? 16 * KC_MAX : ((kc_dn16 < 16) ? 16 : kc_dn16);
    p  = a * ee;
    i1 = sat(i_ref + b * ee);
    up = (i1 >= ((HO_HI + 1) << FI)) && !c_top;
    dn = (i1 < (HO_LO << FI)) && !c_bottom;
    if (up) i1 = sat(i1 - (kcu << (FI - 4)));
    if (dn) i1 = sat(i1 + (kcd << (FI - 4)));
    w = sat(p + i1);
    n_up = n_up + ho_up;
    n_dn = n_dn + ho_dn;
    if ({w_int, w_frac} != 16'(w >>> (FI - 8)) || ho_up != up || ho_dn != dn) begin
      $display("FAIL %s: w %f ho %b%b, expected %f ho %b%b", what, w_now(), ho_up, ho_dn,
               w / 4096.0, up, dn);
      errors++;
    end
    // 0.02 LSB plus 1 % of the move: the 2^-12 quantisation of alpha and beta, not a factor of 2
    tol = 0.02 + 0.01 * ((w_real > 128.0) ? w_real - 128.0 : 128.0 - w_real);
    if (w_real >= 0.0 && (w_now() - w_real > tol || w_real - w_now() > tol)) begin
      $display("FAIL %s: w %f, the equation gives %f", what, w_now(), w_real); errors++;
    end
    @(posedge ckr); #0.5;
    i_ref = i1;
    if (integ != (IW+FI)'(i_ref)) begin
      $display("FAIL %s: integrator read-back %0d, expected %0d", what, integ, i_ref); errors++;
    end
    @(negedge ckr);
  endtask

  initial begin
    #5 rst_n = 1'b1;

    // step of +5 codes from 128: w(n) = 128 + alpha 5 + n beta 5
    preset(128);
    for (int n = 1; n <= 30; n++) update(5, 0, 128.0 + A_R * 5 + n * B_R * 5, "step +5");
    // step of -5 codes from 128
    preset(128);
    for (int n = 1; n <= 30; n++) update(-5, 0, 128.0 - A_R * 5 - n * B_R * 5, "step -5");
    // the gear shift: alpha x2, beta x4, with +3 and -4 (unequal, both signs)
    preset(128);
    for (int n = 1; n <= 30; n++) update(3, 1, 128.0 + 2 * A_R * 3 + n * 4 * B_R * 3, "gear +3");
    preset(128);
    for (int n = 1; n <= 30; n++) update(-4, 1, 128.0 - 2 * A_R * 4 - n * 4 * B_R * 4, "gear -4");
    // the ends of the error range, -16 and +15, from the middle
    preset(128);
    update(-16, 0, 128.0 - A_R * 16 - B_R * 16, "e = -16");
    preset(128);
    update(15, 0, 128.0 + A_R * 15 + B_R * 15, "e = +15");
    // held: run low keeps the word
    run = 1'b0; e = 5'sd10; #0.5;
    if ({w_int, w_frac} != 16'(i_ref >>> (FI - 8)) || ho_up || ho_dn) begin
      $display("FAIL hold: w %f", w_now()); errors++;
    end
    @(negedge ckr);

    // hand-over up: from 185 with e = +15, beta 0.27 LSB a cycle
    preset(185);
    n_up = 0; n_dn = 0;
    for (int n = 1; n <= 60; n++) begin
      update(15, 0, -1.0, "hand-over up");
      if (dut.integ_q >= ((HO_HI + 1) << FI)) begin
        $display("FAIL hand-over up: integrator %f left the window", dut.integ_q / 4096.0);
        errors++;
      end
    end
    if (n_up != 1 || n_dn != 0) begin
      $display("FAIL hand-over up: %0d up, %0d down", n_up, n_dn); errors++;
    end
    // hand-over down: from 70 with e = -16, kc_ratio 200 clamped to 127
    kc_ratio = 8'd200;
    preset(70);
    n_up = 0; n_dn = 0;
    for (int n = 1; n <= 60 && n_dn == 0; n++)
      update(-16, 0, -1.0, "hand-over down, kc clamped");
    if (n_dn != 1 || n_up != 0) begin
      $display("FAIL hand-over down: %0d up, %0d down", n_up, n_dn); errors++;
    end
    // just below 64, plus 127 (not 200, not 110)
    if (dut.integ_q < (190 << FI) || dut.integ_q >= (HO_HI + 1) << FI) begin
      $display("FAIL hand-over down: integrator %f, expected 190..191", dut.integ_q / 4096.0);
      errors++;
    end
    for (int n = 1; n <= 40; n++) update(-16, 0, -1.0, "after the hand-over down");
    if (n_dn != 1 || n_up != 0) begin
      $display("FAIL after the hand-over down: %0d up, %0d down", n_up, n_dn); errors++;
    end
    // kc_ratio 0 is taken as 1
    kc_ratio = 8'd0;
    preset(64);
    update(-1, 0, -1.0, "hand-over down, kc 0 taken as 1");
    if (dut.integ_q < (64 << FI) || dut.integ_q > (65 << FI)) begin
      $display("FAIL kc 0: integrator %f, expected 64 + 1 - beta", dut.integ_q / 4096.0);
      errors++;
    end
    // one hand-over up with the gear, kc_ratio 110: I = 191 + 1.08 - 110, P = 19.1
    kc_ratio = 8'd110;
    preset(191);
    update(15, 1, -1.0, "one hand-over up");
    if (w_int < 8'd100 || w_int > 8'd102) begin
      $display("FAIL one hand-over up: w %f, expected 101.2", w_now()); errors++;
    end

    // saturation: the matrix at its end, the word pinned, no wrap
    c_top = 1'b1;
    preset(250);
    for (int n = 1; n <= 600; n++) update(15, 1, -1.0, "saturate top");
    if ({w_int, w_frac} != 16'hffff) begin
      $display("FAIL saturate top: w %f", w_now()); errors++;
    end
    c_top = 1'b0; c_bottom = 1'b1;
    preset(8);
    for (int n = 1; n <= 600; n++) update(-16, 1, -1.0, "saturate bottom");
    if ({w_int, w_frac} != 16'h0) begin
      $display("FAIL saturate bottom: w %f", w_now()); errors++;
    end
    c_bottom = 1'b0;

    if (errors != 0) $fatal(1, "rtl_pi_filter: %0d errors", errors);
    $display("PASS rtl_pi_filter");
    $finish;
  end
endmodule
