// Unit bench: norm alone, against a loop written out here. The bench holds the applied fine word
// (w16: 128 LSB plus the square wave the block asks for, 1/16 LSB), the integrator (2100/16 LSB,
// above the middle; 64 cycles after a forced hand-over up it drops K_c/K_f x 16), and the error:
// -15 codes during the offset lock, +M after the swallow, and during the wave
// e(j) = e(j-1) - g ((c(j-2) + c(j-1)) / 2 - c0), c(j) the word of cycle j, rounded with a
// uniform dither of one step (no rounding bias). Case 1: M = 23 codes, g = 0.30,
// K_c / K_f = 95: M24 184, GF 154 (within 3 %), KCKF 95, cal_fail 0, and the wave is +-16 LSB of
// period 4 with the hand-over held off. Case 2: M = 9 codes (below 12): cal_fail 1, GF 123, M24
// and KCKF kept (170, 91).
`timescale 1ns/1ps
module rtl_norm;
  logic ckr = 1'b0, rst_n = 1'b1, start = 1'b0, stall = 1'b0;
  logic signed [4:0] e = '0;
  logic [11:0] integ16 = 12'd2100, w16;
  logic [7:0] m24 = 8'd170, kckf = 8'd91;
  logic c_top = 1'b0, c_bottom = 1'b0;
  logic [3:0] sub;
  logic f_run, ho_en, force_up, force_dn, swallow, done, cal_we, cal_fail, kc_hi_we, kc_hi_bad;
  logic signed [5:0] e_off;
  logic signed [8:0] w_add;
  logic [7:0] m24_new, gf_new, kc_new;
  int errors = 0;

  norm dut (.*);

  always #2 ckr = ~ckr;

  real g = 0.30, ph = 0.0, c1 = 2048.0, c2 = 2048.0, c3 = 2048.0;  // c1 = c(j), c2 = c(j-1), c3 = c(j-2)
  int m_codes = 23, kc_true = 95, seed = 3;
  bit swallowed = 1'b0;
  int n_wave = 0, n_plus = 0;
  logic [8:0] w_prev = '0;

  assign w16 = 12'(2048 + 16 * w_add);

  // the loop, after each ckr edge j: e(j) for the cycle that follows
  always @(posedge ckr) begin
    real noise, cnow;
    #0.2;
    noise = ($urandom(seed) % 1000) / 1000.0 - 0.5;
    seed++;
    cnow = w16 / 1.0;
    if (sub == 4'd10 && w_add != 0) begin
      ph = ph - g * ((c3 + c2) / 2.0 - 2048.0) / 16.0;
      n_wave++;
      if (w_add > 0) n_plus++;
      if (ho_en) begin $display("FAIL hand-over allowed during the wave"); errors++; end
      if (w_add != 9'sd16 && w_add != -9'sd16) begin $display("FAIL wave %0d", w_add); errors++; end
    end else if (swallow) begin
      swallowed = 1'b1;
    end
    if (sub == 4'd6) ph = -15.0;
    else if (sub == 4'd7 || sub == 4'd8) ph = -15.0;
    else if (sub == 4'd9) ph = -15.0 + m_codes;
    else if (sub != 4'd10) ph = 0.0;
    if (sub == 4'd10 && w_add == 0) ph = 0.0;
    c3 = c2; c2 = c1; c1 = cnow;            // cnow: the word of cycle j + 1
    e = 5'($rtoi($floor(ph + noise + 0.5)));
    if (force_up) fork begin repeat (64) @(posedge ckr); integ16 = 12'(2100 - 16 * kc_true); end join_none
  end

  task automatic run(input string what);
    int k = 0;
    integ16 = 12'd2100; swallowed = 1'b0; n_wave = 0; n_plus = 0;
    @(negedge ckr) start = 1'b1;
    @(negedge ckr) start = 1'b0;
    while (!done && k < 5000) begin @(negedge ckr); k++; end
    if (!done) begin $display("FAIL %s: no end", what); errors++; end
    $display("rtl_norm: %s: %0d cycles, M24 %0d, GF %0d, KCKF %0d, wave %0d cycles, %0d up",
             what, k, m24_new, gf_new, kc_new, n_wave, n_plus);
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    run("M 23, g 0.30, K 95");
    if (m24_new != 8'd184) begin $display("FAIL M24 %0d, expected 184", m24_new); errors++; end
    if (gf_new < 149 || gf_new > 159) begin $display("FAIL GF %0d, expected 154", gf_new); errors++; end
    if (kc_new != 8'd95) begin $display("FAIL KCKF %0d, expected 95", kc_new); errors++; end
    if (!cal_we) begin $display("FAIL no write"); errors++; end
    @(negedge ckr);
    if (cal_fail) begin $display("FAIL cal_fail"); errors++; end
    if (n_wave < 1024 || n_plus != n_wave / 2) begin $display("FAIL wave: %0d cycles, %0d up", n_wave, n_plus); errors++; end
    m_codes = 9;
    run("M 9");
    if (m24_new != 8'd170 || gf_new != 8'd123 || kc_new != 8'd91) begin
      $display("FAIL failed normalisation: M24 %0d GF %0d KCKF %0d, expected 170 123 91", m24_new, gf_new, kc_new);
      errors++;
    end
    @(negedge ckr);
    if (!cal_fail) begin $display("FAIL cal_fail not set"); errors++; end
    if (errors != 0) $fatal(1, "rtl_norm: %0d errors", errors);
    $display("PASS rtl_norm");
    $finish;
  end
endmodule
