// Unit bench: norm alone, around a loop written out here. The applied word c(j) (w16, 1/16 LSB)
// is the integrator (2100), the wave the block asks for and a proportional path of half an LSB a
// code; the phase moves by -g ((c(j-2) + c(j-1)) / 2 - 2100) / 16 codes a cycle, by +-M codes at
// a swallow (p = N + 1 or N - 1), and e is it rounded with a uniform dither of one step,
// saturated to -16..+15 as the TDC's line. 64 cycles after a forced hand-over up the integrator
// drops K_c/K_f x 16 (its coarse unit keeps the frequency). The known answers: M24 = 8 M,
// GF = 512 g, KCKF = K_c/K_f, within 4 % (the wave's and the swallows' rounding).
// Case 1: M 23 codes, g 0.30, K_c/K_f 95: M24 184, GF 154, KCKF 95, cal_fail 0,
// GF written early (once, before the first swallow), the wave +-8 LSB with the hand-over held
// off, eight swallows, as many up as down. Case 2: M 33 codes, past the 32-step line (e saturates
// at every swallow), g 0.45: M24 264, GF 230, cal_fail 0. Case 3: M 40 codes (over 37), g 0.40:
// cal_fail 1, M24 clamped to 296, GF (205) and KCKF (95) kept. Case 4: run falls during the
// wave and again during the swallows: every output zero in that cycle, idle the next, no result
// written (GF's early write, once the wave's correlation has ended, stays); run again: case 1's
// answers. Case 5: HOLD during the wave, during a swallow's window
// and during the ratio's averaging: no wave, swallow or forced hand-over while held, the
// correlation restarts from its settling, the swallows from the wait before them (eight more
// after the hold), the ratio from its start; the integrator set back to its level before the
// wave while held in the wave and the swallows; case 1's answers. Case 6: the swallows alone
// (qonly, as the cold start's step at N = 12 has them): q16 = 16 M / g = 1227 written alone.
// With the results (cases 1 and 3) the readings kept whole for the gains: GF passed (gf_ok, at the
// early write and at the results), q16 = 16 M / g (1227, 1600) passed, and the M that q16 and GF
// give (184; 320 in case 3, where M24 is clamped to 296), within 4 %.
`timescale 1ns/1ps
module rtl_norm;
  logic ckr = 1'b0, rst_n = 1'b1, run = 1'b0, stall = 1'b0, qonly = 1'b0;
  logic signed [4:0] e = '0;
  logic [11:0] integ16 = 12'd2100, w16;
  logic c_top = 1'b0, c_bottom = 1'b0;
  logic [3:0] sub;
  logic f_run, ho_en, force_up, force_dn, swallow, swallow_dn, gf_we, done, cal_we, cal_fail;
  logic kc_hi_we, kc_hi_bad, i_load, q_we, gf_ok, q24_ok;
  logic [12:0] q24;
  logic [8:0] m24_g;
  logic [11:0] i_val, q_new;
  logic signed [8:0] w_add;
  logic [8:0] m24_new, gf_new;
  logic [7:0] kc_new;
  int errors = 0;
  localparam int T_SET_B = 256;             // norm's T_SET

  norm dut (.*);

  always #2 ckr = ~ckr;

  real g = 0.30, ph = 0.0, m_codes = 23.0;
  real c1 = 2100.0, c2 = 2100.0, c3 = 2100.0;   // c1 = c(j), c2 = c(j-1), c3 = c(j-2)
  int kc_true = 95, seed = 3;
  int n_wave = 0, n_sw_up = 0, n_sw_dn = 0, n_gf_we = 0, n_cal_we = 0, n_force = 0, gf_early = 0;
  int held_bad = 0, n_iload = 0, n_q_we = 0, n_kc_hi = 0, q_got = 0;
  int q24_got = 0, m24g_got = 0;
  bit q24_ok_got = 1'b0, gfok_early = 1'b0, gfok_cal = 1'b0;

  // the proportional path: 8/16 LSB a code (e > 0: the DCO slow, the word up)
  assign w16 = 12'(int'(integ16) + 16 * int'(w_add) + 8 * int'(e));

  // the integrator's loads, as the edge takes them
  always @(posedge ckr)
    if (i_load) begin
      n_iload++;
      if (!stall || i_val != 12'd2100) begin
        $display("FAIL integrator load %0d (HOLD %b), 2100 expected under HOLD alone", i_val, stall); errors++;
      end
    end

  // the loop, after each ckr edge j: e(j) for the cycle that follows
  always @(posedge ckr) begin
    real noise, x;
    #0.2;
    noise = ($urandom(seed) % 1000) / 1000.0 - 0.5;
    seed++;
    if (stall && (w_add != 0 || swallow || swallow_dn || force_up || force_dn)) held_bad++;
    if (w_add != 0) begin
      n_wave++;
      if (ho_en) begin $display("FAIL hand-over allowed during the wave"); errors++; end
      if (w_add != 9'sd8 && w_add != -9'sd8) begin $display("FAIL wave %0d", w_add); errors++; end
    end
    if (swallow) begin ph = ph + m_codes; n_sw_up++; end
    if (swallow_dn) begin ph = ph - m_codes; n_sw_dn++; end
    if (gf_we) begin n_gf_we++; if (n_sw_up + n_sw_dn == 0) gf_early = gf_new; end
    if (cal_we) begin n_cal_we++; q24_got = q24; m24g_got = m24_g; q24_ok_got = q24_ok; gfok_cal = gf_ok; end
    if (gf_we) gfok_early = gf_ok;
    if (q_we) begin n_q_we++; q_got = q_new; end
    if (kc_hi_we || kc_hi_bad) n_kc_hi++;
    if (force_up || force_dn) n_force++;
    ph = ph - g * ((c3 + c2) / 2.0 - 2100.0) / 16.0;
    // the word of cycle j + 1; a hand-over's integrator step is made up by its coarse unit
    c3 = c2; c2 = c1; c1 = w16 - int'(integ16) + 2100;
    x = $floor(ph + noise + 0.5);
    if (x > 15.0) x = 15.0;
    if (x < -16.0) x = -16.0;
    e = 5'($rtoi(x));
    if (force_up) fork begin repeat (64) @(posedge ckr); integ16 = 12'(2100 - 16 * kc_true); end join_none
  end

  task automatic clear();
    integ16 = 12'd2100; ph = 0.0; n_wave = 0; n_sw_up = 0; n_sw_dn = 0; n_gf_we = 0; n_cal_we = 0;
    n_force = 0; gf_early = 0; held_bad = 0; n_iload = 0; n_q_we = 0; n_kc_hi = 0; q_got = 0;
    q24_got = 0; m24g_got = 0; q24_ok_got = 1'b0; gfok_early = 1'b0; gfok_cal = 1'b0;
  endtask

  // run high until done (at most 9000 cycles), then low
  task automatic norm_run(input string what);
    int k = 0;
    @(negedge ckr) run = 1'b1;
    while (!done && k < 9000) begin @(negedge ckr); k++; end
    if (!done) begin $display("FAIL %s: no end", what); errors++; end
    run = 1'b0;
    $display("rtl_norm: %s: %0d cycles, M24 %0d, GF %0d (early %0d), KCKF %0d, cal_fail %b, wave %0d cycles, swallows %0d up %0d down",
             what, k, m24_new, gf_new, gf_early, kc_new, cal_fail, n_wave, n_sw_up, n_sw_dn);
    @(negedge ckr);
  endtask

  task automatic check(input string what, input int m24, input int mtol, input int gf, input int gtol,
                       input int kc, input bit fail);
    if (m24_new < m24 - mtol || m24_new > m24 + mtol) begin
      $display("FAIL %s: M24 %0d, expected %0d", what, m24_new, m24); errors++;
    end
    if (gf_new < gf - gtol || gf_new > gf + gtol) begin
      $display("FAIL %s: GF %0d, expected %0d", what, gf_new, gf); errors++;
    end
    if (kc_new != 8'(kc)) begin $display("FAIL %s: KCKF %0d, expected %0d", what, kc_new, kc); errors++; end
    if (cal_fail != fail) begin $display("FAIL %s: cal_fail %b", what, cal_fail); errors++; end
    if (n_cal_we != 1 || n_gf_we != 1) begin
      $display("FAIL %s: %0d results and %0d early GF writes, one each expected", what, n_cal_we, n_gf_we);
      errors++;
    end
    if (gf_early != gf_new) begin
      $display("FAIL %s: GF %0d written before the swallows, %0d after", what, gf_early, gf_new); errors++;
    end
  endtask

  // the readings kept for the gains, with the results: q16 and the M it and GF give, within 4 %
  task automatic kept(input string what, input int q, input int m);
    if (!gfok_early || !gfok_cal || !q24_ok_got || q24_got < 0.96 * q || q24_got > 1.04 * q ||
        m24g_got < 0.96 * m || m24g_got > 1.04 * m) begin
      $display("FAIL %s: gf_ok %b %b, q16 %0d (ok %b) against %0d, M %0d against %0d", what, gfok_early,
               gfok_cal, q24_got, q24_ok_got, q, m24g_got, m); errors++;
    end
  endtask

  // run falls in the cycle after sub reads s (and cnt has passed c cycles there): all outputs
  // zero in that cycle, idle the next, nothing written
  task automatic abort_at(input logic [3:0] s, input int c);
    int k = 0;
    @(negedge ckr) run = 1'b1;
    while (sub != s && k < 9000) begin @(negedge ckr); k++; end
    repeat (c) @(negedge ckr);
    run = 1'b0; #0.1;
    if (w_add != 0 || swallow || swallow_dn || force_up || force_dn || gf_we || cal_we) begin
      $display("FAIL abort in state %0d: an output on as run fell", s); errors++;
    end
    @(negedge ckr);
    if (sub != 4'd0 || done || kc_hi_we || kc_hi_bad) begin
      $display("FAIL abort in state %0d: state %0d, done %b after run fell", s, sub, done); errors++;
    end
    repeat (8) @(negedge ckr);
    if (w_add != 0 || swallow || swallow_dn || sub != 4'd0) begin
      $display("FAIL abort in state %0d: not idle", s); errors++;
    end
  endtask

  // HOLD for 40 cycles once sub reads s and c cycles have passed there
  task automatic hold_at(input logic [3:0] s, input int c);
    while (sub != s) @(negedge ckr);
    repeat (c) @(negedge ckr);
    stall = 1'b1;
    repeat (40) @(negedge ckr);
    stall = 1'b0;
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    clear();
    norm_run("M 23, g 0.30, K 95");
    check("case 1", 184, 7, 154, 6, 95, 1'b0);
    kept("case 1", 1227, 184);
    if (n_wave < 1024 || n_sw_up != 4 || n_sw_dn != 4 || n_force != 1) begin
      $display("FAIL case 1: %0d wave cycles, %0d and %0d swallows, %0d forced hand-overs", n_wave,
               n_sw_up, n_sw_dn, n_force); errors++;
    end

    clear(); m_codes = 33.0; g = 0.45;
    norm_run("M 33, g 0.45");
    check("case 2", 264, 10, 230, 9, 95, 1'b0);

    clear(); m_codes = 40.0; g = 0.40;
    norm_run("M 40, g 0.40");
    check("case 3", 296, 0, 205, 8, 95, 1'b1);
    kept("case 3", 1600, 320);

    // abort during the wave, then during the swallows; then a whole run
    clear(); m_codes = 23.0; g = 0.30;
    abort_at(4'd6, 400);
    abort_at(4'd8, 3);
    // GF was written once, as the wave's correlation ended (before the second abort)
    if (n_cal_we != 0 || n_gf_we != 1) begin
      $display("FAIL abort: %0d results and %0d early GF writes", n_cal_we, n_gf_we); errors++;
    end
    clear();
    norm_run("after the aborts");
    check("after the aborts", 184, 7, 154, 6, 95, 1'b0);

    // HOLD in the wave, in a swallow's window and in the ratio's first average
    clear();
    fork
      norm_run("with HOLD");
      begin
        int at;
        hold_at(4'd6, 600);
        @(negedge ckr);
        if (sub != 4'd6 || w_add != 0) begin $display("FAIL HOLD: the wave on at once after it"); errors++; end
        repeat (T_SET_B - 2) @(negedge ckr);
        if (w_add != 0) begin $display("FAIL HOLD: the correlation did not restart from its settling"); errors++; end
        hold_at(4'd9, 20);
        @(negedge ckr);
        if (sub != 4'd7) begin $display("FAIL HOLD: the swallows did not restart from their wait (%0d)", sub); errors++; end
        at = n_sw_up + n_sw_dn;
        while (sub != 4'd10) @(negedge ckr);
        if (n_sw_up + n_sw_dn - at != 8) begin
          $display("FAIL HOLD: %0d swallows after it, 8 expected", n_sw_up + n_sw_dn - at); errors++;
        end
        hold_at(4'd10, 70);
      end
    join
    check("with HOLD", 184, 7, 154, 6, 95, 1'b0);
    if (held_bad != 0) begin $display("FAIL HOLD: %0d held cycles with an output on", held_bad); errors++; end
    if (n_force != 1) begin $display("FAIL HOLD: %0d forced hand-overs", n_force); errors++; end
    // the integrator set back to its level before the wave while held in the wave and in the
    // swallows (40 cycles each: the wave's restarts at once, so one cycle there), not in the ratio
    if (n_iload != 41) begin $display("FAIL HOLD: %0d integrator loads, 41 expected", n_iload); errors++; end

    // the swallows alone (qonly, as at N = 12): q16 = 16 M / g = 1227 (+-4 %) written with q_we,
    // nothing else written, no wave and no forced hand-over
    clear(); m_codes = 23.0; g = 0.30; qonly = 1'b1;
    norm_run("swallows alone, M 23, g 0.30");
    qonly = 1'b0;
    $display("rtl_norm: swallows alone: q16 %0d", q_got);
    if (n_q_we != 1 || q_got < 1178 || q_got > 1276) begin
      $display("FAIL swallows alone: %0d q16 writes, q16 %0d, 1227 expected", n_q_we, q_got); errors++;
    end
    if (n_cal_we != 0 || n_gf_we != 0 || n_kc_hi != 0 || n_wave != 0 || n_force != 0 ||
        n_sw_up != 4 || n_sw_dn != 4) begin
      $display("FAIL swallows alone: %0d results, %0d GF writes, %0d ratio writes, %0d wave cycles, %0d forced, %0d + %0d swallows",
               n_cal_we, n_gf_we, n_kc_hi, n_wave, n_force, n_sw_up, n_sw_dn); errors++;
    end

    if (errors != 0) $fatal(1, "rtl_norm: %0d errors", errors);
    $display("PASS rtl_norm");
    $finish;
  end
endmodule
