// Unit bench: gains. At reset (straps GF 113, N 24, BW 16, M24 182): q16 = 1024 x 182 / 113 = 1649,
// alpha 2596, beta 74, within 1 % of the first cut's 2607 and 74. The line's q16 at N (q_n) is q16
// here (a flat K_f) but in one case: alpha and beta follow g(N) = 48 M24 / (N q_n). Recomputed when
// an input changes, alpha and beta together within 76 cycles (112 when M24 or GF changed: q16
// first): N 12 at GF 123: alpha 1192, beta 34 (half of N = 24's, not double); BW 32: twice; GF 200
// (ff), N 24, M24 238: alpha 1467, beta 42, q16 1219. The 9-bit registers at the accepted ranges'
// ends: GF 307 (g 0.60) with M24 296 (37 codes): alpha 955, beta 27, q16 987; GF 15 (g 0.029) with
// M24 63 (7.9 codes): alpha 19559 (over 14 bits), beta 560, q16 4301 (over 12 bits). A K_f 10 %
// lower at N than at the 6 GHz code (q_n 1814 against q16 1649, N 24, GF 113): alpha 2856, beta 82,
// 10 % up. Every value against the real-valued formula, to 0.5 % and one count.
// The gear's alpha: 2 alpha, capped at 263 N while the gains are not normalised (the straps, a GF
// written by the bus, NORM_OFF): 5192 at reset, 6312 at GF 15 against 2 x 19559; once the
// normalisation writes a passing GF, 2 alpha (39118 at GF 15). The normalisation's readings (M 47.6
// codes clamped to M24 296, GF 256, the swallows' q16 1521 and the M it and GF give, 381): q16
// 1521, alpha 1144, beta 33 (g from GF), not 1184 from the clamped M24; with NORM_OFF the registers
// rule (q16 1184, alpha 1146, the gear capped), and again the readings when it clears; a bus write
// to M24 drops them (q16 1200 at M24 300).
`timescale 1ns/1ps
module rtl_gains;
  logic ckr = 1'b0, rst_n = 1'b1, busy;
  logic [4:0] n = 5'd24;
  logic [8:0] gf = 9'd113, m24 = 9'd182;
  logic [7:0] bw = 8'd16;
  logic [14:0] alpha;
  logic [9:0] beta;
  logic [15:0] q16, q16_nx;
  logic [12:0] q_n, q_line = '0;          // q_line: a K_f slope's q16 at N; 0: flat (q_n = q16)
  logic norm_off = 1'b0, nm_gf_we = 1'b0, nm_gf_ok = 1'b0, nm_q_we = 1'b0, nm_q_ok = 1'b0, bus_we = 1'b0;
  logic [12:0] nm_q16 = '0;
  logic [8:0] nm_m24 = '0;
  logic [15:0] alpha_g;
  int errors = 0;

  // q16 after each edge is what q16_nx gave before it
  logic [15:0] q16_nx_q;
  logic nx_ok = 1'b0;
  always @(posedge ckr) begin q16_nx_q <= q16_nx; nx_ok <= rst_n; end
  always @(negedge ckr)
    if (nx_ok && rst_n && q16 !== q16_nx_q) begin
      $display("FAIL q16 %0d after the edge; before it q16_nx was %0d", q16, q16_nx_q);
      errors++;
    end
  int lim = 76;

  assign q_n = (q_line != '0) ? q_line : ((q16 > 16'd8191) ? 13'd8191 : q16[12:0]);

  gains #(.N_RST(24), .GF_RST(113), .BW_RST(16), .M24_RST(182)) dut (.*);

  always #2 ckr = ~ckr;

  function automatic bit near(input int got, input real want);
    return (got - want <= 0.005 * want + 1.0) && (want - got <= 0.005 * want + 1.0);
  endfunction

  task automatic check(input string what);
    real a, b, qq, k;
    qq = 1024.0 * m24 / gf;
    k  = (q_line != '0) ? q_line / qq : 1.0;     // K_f at the 6 GHz code over K_f at N
    a  = 4096.0 * 0.14 * bw / 16.0 / (gf / 512.0 * 24.0 / n) * k;
    b  = 4096.0 * 0.004 * bw / 16.0 / (gf / 512.0 * 24.0 / n) * k;
    if (!near(alpha, a) || !near(beta, b) || !near(q16, qq)) begin
      $display("FAIL %s: alpha %0d beta %0d q16 %0d, the formula gives %.1f %.2f %.1f", what,
               alpha, beta, q16, a, b, qq);
      errors++;
    end
  endtask

  task automatic settle(input int a_want, input int b_want, input int q_want, input string what);
    int k = 0;
    @(negedge ckr);
    while (busy && k < 200) begin @(negedge ckr); k++; end
    // alpha and beta in within two divisions of 36 cycles after a new N, BW or q_n, three after
    // a new M24 or GF (q16 first)
    if (k > lim) begin $display("FAIL %s: %0d cycles (at most %0d)", what, k, lim); errors++; end
    if (alpha != 15'(a_want) || beta != 10'(b_want)) begin
      $display("FAIL %s: alpha %0d beta %0d when busy fell, expected %0d %0d", what, alpha, beta,
               a_want, b_want);
      errors++;
    end
    repeat (32) @(negedge ckr);
    if (alpha != 15'(a_want) || beta != 10'(b_want) || q16 != 16'(q_want)) begin
      $display("FAIL %s: alpha %0d beta %0d q16 %0d, expected %0d %0d %0d", what, alpha, beta,
               q16, a_want, b_want, q_want);
      errors++;
    end
    check(what);
  endtask

  // alpha, beta, q16 and the gear's alpha, exactly, once busy has fallen and 32 cycles on
  task automatic settle_g(input int a_want, input int b_want, input int q_want, input int ag_want,
                          input string what);
    int k = 0;
    @(negedge ckr);
    while (busy && k < 200) begin @(negedge ckr); k++; end
    repeat (32) @(negedge ckr);
    if (k > lim || alpha != 15'(a_want) || beta != 10'(b_want) || q16 != 16'(q_want) ||
        alpha_g != 16'(ag_want)) begin
      $display("FAIL %s: alpha %0d beta %0d q16 %0d alpha_g %0d after %0d cycles, expected %0d %0d %0d %0d",
               what, alpha, beta, q16, alpha_g, k, a_want, b_want, q_want, ag_want);
      errors++;
    end
  endtask

  // one cycle of a write by the normalisation (GF alone, or its results); the registers GF and
  // M24 take it at the same edge, as regs does
  task automatic nm_write(input bit results, input logic [8:0] gf_v, input logic [8:0] m24_v);
    @(negedge ckr);
    nm_gf_we = 1'b1; nm_gf_ok = 1'b1; nm_q_we = results;
    @(negedge ckr);
    nm_gf_we = 1'b0; nm_q_we = 1'b0; gf = gf_v; m24 = m24_v;
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    if (alpha != 15'd2596 || beta != 10'd74 || q16 != 16'd1649) begin
      $display("FAIL reset values %0d %0d %0d", alpha, beta, q16); errors++;
    end
    if (alpha < 0.99 * 2607 || alpha > 1.01 * 2607) begin $display("FAIL alpha against 2607"); errors++; end
    if (alpha_g != 16'd5192) begin $display("FAIL the gear's alpha at reset %0d, 5192", alpha_g); errors++; end
    check("reset");
    gf = 9'd123; n = 5'd12;
    #0.1;
    if (!busy) begin $display("FAIL no recompute"); errors++; end
    lim = 112;
    settle(1192, 34, 1515, "GF 123, N 12");
    bw = 8'd32;
    lim = 76;
    settle(2385, 68, 1515, "BW 32");
    bw = 8'd16; gf = 9'd200; n = 5'd24; m24 = 9'd238;
    lim = 112;
    settle(1467, 42, 1219, "GF 200, N 24, M24 238");
    gf = 9'd307; m24 = 9'd296;
    lim = 112;
    settle(955, 27, 987, "GF 307, M24 296");
    gf = 9'd15; m24 = 9'd63;
    lim = 112;
    settle(19559, 560, 4301, "GF 15, M24 63");
    if (alpha_g != 16'd6312) begin $display("FAIL the gear's alpha %0d at GF 15, capped at 6312", alpha_g); errors++; end
    nm_write(1'b0, 9'd15, 9'd63);
    lim = 112;
    settle_g(19559, 560, 4301, 39118, "GF 15 written by the normalisation, passing");
    gf = 9'd113; m24 = 9'd182;
    lim = 112;
    settle(2596, 74, 1649, "GF 113, M24 182");
    q_line = 13'd1814;
    #0.1;
    if (!busy) begin $display("FAIL no recompute on a new q_n"); errors++; end
    lim = 76;
    settle(2856, 82, 1649, "q_n 1814 (K_f 10 % lower at N)");
    // the normalisation's results with M failed: M24 clamped to 296, the readings kept
    q_line = '0;
    lim = 76;
    settle(2596, 74, 1649, "q_n back to q16");
    nm_q16 = 13'd1521; nm_m24 = 9'd381; nm_q_ok = 1'b1;
    nm_write(1'b1, 9'd256, 9'd296);
    lim = 112;
    settle_g(1144, 33, 1521, 2288, "M failed, q16 1521 kept");
    norm_off = 1'b1;
    settle_g(1146, 33, 1184, 2292, "NORM_OFF: the registers");
    norm_off = 1'b0;
    settle_g(1144, 33, 1521, 2288, "NORM_OFF cleared: the readings");
    @(negedge ckr); bus_we = 1'b1; m24 = 9'd300;
    @(negedge ckr); bus_we = 1'b0;
    settle_g(1146, 33, 1200, 2292, "M24 written by the bus");
    if (errors != 0) $fatal(1, "rtl_gains: %0d errors", errors);
    $display("PASS rtl_gains");
    $finish;
  end
endmodule
