// Unit bench: adpll_ctrl closed around a behavioural loop (DCO f = f0 + k1 u + k2 u^2 +
// K_f (fine + dith), u the units on; TDC of 32 steps, e = round(dt / step) with the sign wrap
// at +-T_ref / 2; divider counting p DCO cycles, p taken at each div edge, restart held at ref's
// rising edge and released one division after; 0.3-step random TDC noise, fixed seed), at the
// corners' figures: tt (step 7.31 ps, K_f 2.63 MHz, K_c 259 MHz at 6 GHz: K_c / K_f 98, not the
// strap's 91), ss (10.08 ps, 1.75 MHz, 6 GHz at 23 units, 8 from PRESET_C), ff (5.60 ps,
// 3.27 MHz, 6 GHz near 11 units), and one that cannot normalise (K_f 8 MHz: K_c / K_f 32,
// below 48, and g_f 0.73, above 0.60).
// From reset with the straps (CTRL = EN, N = 24, PRESET_C 15): band search, lock, normalisation,
// lock high only after it, at 6 GHz: cal_fail 0, M24 within 8 % of 8 T_dco / step, GF within
// 8 % of 512 K_f M / f_ref, KCKF within 2 of K_c / K_f at the coarse code of the forced
// hand-over (the failing DCO: cal_fail 1, GF and KCKF clamped to their ranges' ends, 307 and
// 48, and the band search's step 1024 M24 / GF within 5 % of 16 f_ref / K_f, its swallows'
// reading kept; and lock all the same). Then
// N = 12 (3 GHz) and back to 24, each locked within 1,000 cycles at its frequency (0.1 %);
// writes of N = 11 and 25 refused (N kept, NERR set, cleared by a write of 1); a 3 % jump of
// the DCO in lock: loss of lock (STATUS.lol, sticky), and lock again at 6 GHz. At tt the
// hand-over's learning: KCKF written to 92 (the DCO's is 96 to 100 there: a hand-over leaves
// up to 20 MHz), the DCO drifting 0.1 MHz a cycle (paused while the logic reads a hand-over's
// settled change): the first update moves it up, and after three it is within 3 of the DCO's
// K_c / K_f at the units then on (93 to 100 over the drift), never below 92; lock held.
`timescale 1ps/1fs
module rtl_adpll_loop;
  localparam real T = 4000.0;            // reference period, ps
  real STEP = 7.31, F0 = 1.92e9, KC1 = 300e6, KC2 = -1.4e6, KF = 2.63e6;  // the corner

  logic ckr = 1'b0, rst_n = 1'b1, div = 1'b0;
  logic [31:0] tdc_q = 32'h0000_ffff;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic reg_we = 1'b0;
  logic [3:0] row_on, row_sel, dbg_state;
  logic [7:0] col, fine;
  logic dith, restart, lock, lol, cal_fail;
  logic [4:0] p, dbg_e;
  logic [11:0] dbg_i;
  int errors = 0;

  adpll_ctrl dut (.*);

  real jump = 0.0;                       // a step of the DCO's frequency, Hz
  bit ramp = 1'b0;                       // jump falls 0.1 MHz a cycle, held while the logic learns
  always @(posedge ckr) if (ramp && !dut.u_seq.lrn_on_q) jump = jump - 0.1e6;
  real theta = 0.0, f_hz = 6e9, t_now = 0.0, next_div = 1e9, last_div = -1e9;
  bit held = 1'b1;
  int j = 0;
  int seed = 7;

  function automatic int units();
    int n = 0;
    for (int r = 0; r < 4; r++)
      for (int c = 0; c < 8; c++)
        if (row_on[r] | (row_sel[r] & col[c])) n++;
    return n;
  endfunction

  function automatic real f_of(input int u, input real fw);
    return F0 + KC1 * u + KC2 * u * u + KF * fw + jump;
  endfunction

  // the DCO's phase to time t (ps), with div edges on the way
  task automatic advance(input real t_to);
    while (!held && theta + f_hz * 1e-12 * (t_to - t_now) >= next_div) begin
      real te;
      te = t_now + (next_div - theta) / (f_hz * 1e-12);
      #(te - $realtime);
      theta = next_div; t_now = te;
      div = 1'b1; last_div = te;
      next_div = next_div + ((p > 5'd1) ? p : 5'd24);   // the next division counts p cycles
      fork begin #1000 div = 1'b0; end join_none
    end
    #(t_to - $realtime);
    theta = theta + f_hz * 1e-12 * (t_to - t_now);
    t_now = t_to;
  endtask

  // the loop, one reference period a turn: ref rising at j T, ckr at (j + 1/2) T
  initial begin
    real dt, noise;
    int ones;
    #10;
    forever begin
      advance(j * T + 10);
      // ref's rising edge: the divider's restart flop
      if (restart !== 1'b0) held = 1'b1;
      else if (held) begin
        held = 1'b0;
        next_div = $ceil(theta) + p - 1;
      end
      advance(j * T + T / 2 - 2.0);
      // the TDC: the div edge nearest this ref edge (none near: the middle code)
      dt = last_div - j * T;
      if (dt > T / 2) dt = dt - T;
      if (held || dt < -T / 2) ones = 16;
      else begin
        noise = ($urandom(seed) % 1000) / 1000.0 * 0.6 - 0.3;
        seed = seed + 1;
        ones = 16 + $rtoi($floor(dt / STEP + noise + 0.5));
        if (ones < 0) ones = 0;
        if (ones > 32) ones = 32;
      end
      tdc_q = (ones >= 32) ? '1 : ((32'd1 << ones) - 32'd1);
      advance(j * T + T / 2);
      ckr = 1'b1;
      advance(j * T + T / 2 + 1);
      f_hz = f_of(units(), fine + dith);
      advance(j * T + T - 1);
      ckr = 1'b0;
      j++;
    end
  end

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge ckr); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ckr); reg_we = 1'b0; reg_addr = 4'd2;
  endtask

  // a register read, the way the bus reads it: reg_addr set, reg_rdata after it settles
  logic [7:0] rv;
  task automatic rd(input logic [3:0] a);
    reg_addr = a; #1; rv = reg_rdata;
  endtask

  task automatic wait_lock(input int n_max, input string what, output int took);
    int k = 0;
    while (!lock && k < n_max) begin @(posedge ckr); k++; end
    took = k;
    if (!lock) begin
      $display("FAIL %s: no lock in %0d cycles (state %0d, units %0d, fine %0d, p %0d)", what,
               n_max, dbg_state, units(), fine, p);
      errors++;
    end
  endtask

  // the mean frequency over 64 cycles against N x 250 MHz: within 0.1 %
  task automatic check_f(input int n, input string what);
    real f_sum = 0.0, want;
    repeat (64) begin @(posedge ckr); #2; f_sum += f_hz; end
    want = n * 250e6;
    $display("rtl_adpll_loop: %s: f %.4f GHz, want %.4f", what, f_sum / 64 / 1e9, want / 1e9);
    if ((f_sum / 64 - want) / want > 1e-3 || (want - f_sum / 64) / want > 1e-3) begin
      $display("FAIL %s: frequency", what); errors++;
    end
  endtask

  int took, u_ho, k, m24, gf, kc;
  real q16_true;
  real kckf_true, m_true, g_true;

  task automatic corner(input string name, input real step, input real f0, input real k1,
                        input real k2, input real kf, input bit fails, input bit learn);
    STEP = step; F0 = f0; KC1 = k1; KC2 = k2; KF = kf; jump = 0.0;
    @(negedge ckr); rst_n = 1'b0;
    repeat (2) @(negedge ckr);
    rst_n = 1'b1;
    // cold start: band search, lock, normalisation, lock
    k = 0;
    while (dbg_state != 4'd6 && k < 5000) begin @(posedge ckr); k++; end
    $display("rtl_adpll_loop: %s: NORM after %0d cycles, lock %b", name, k, lock);
    if (lock || dbg_state != 4'd6) begin $display("FAIL %s: no NORM, or lock before it", name); errors++; end
    while (dbg_state != 4'd10 && k < 20000) begin @(posedge ckr); k++; end
    u_ho = units();
    wait_lock(20000, {name, " cold start"}, took);
    kckf_true = (KC1 + KC2 * (2 * u_ho + 1)) / KF;   // the step u_ho -> u_ho + 1
    m_true = 1e12 / 6e9 / STEP;
    g_true = KF * m_true / 250e6;
    rd(4'd7); m24 = rv;
    rd(4'd11); m24 += 256 * rv;
    rd(4'd8); gf = rv;
    rd(4'd12); gf += 256 * rv;
    q16_true = 16 * 250e6 / KF;
    rd(4'd9); kc = rv;
    $display("rtl_adpll_loop: %s: M24 %0d (%.0f), GF %0d (%.0f), KCKF %0d (%.1f at %0d units), cal_fail %b",
             name, m24, 8 * m_true, gf, 512 * g_true, kc, kckf_true, u_ho, cal_fail);
    if (fails) begin
      if (!cal_fail || gf != 307 || kc != 48) begin
        $display("FAIL %s: cal_fail 1, GF 307 and KCKF 48 expected", name); errors++;
      end
      if (1024.0 * m24 / gf < 0.95 * q16_true || 1024.0 * m24 / gf > 1.05 * q16_true) begin
        $display("FAIL %s: 1024 M24 / GF %.0f against 16 f_ref / K_f %.0f", name, 1024.0 * m24 / gf, q16_true);
        errors++;
      end
    end else begin
      if (cal_fail) begin $display("FAIL %s: cal_fail", name); errors++; end
      if (m24 < 0.92 * 8 * m_true || m24 > 1.08 * 8 * m_true) begin $display("FAIL %s: M24", name); errors++; end
      if (gf < 0.92 * 512 * g_true || gf > 1.08 * 512 * g_true) begin $display("FAIL %s: GF", name); errors++; end
      if (kc < kckf_true - 2 || kc > kckf_true + 2) begin $display("FAIL %s: KCKF", name); errors++; end
    end
    check_f(24, {name, " cold start"});

    // the hand-over's learning: K_c / K_f set to 92 by a write, the DCO drifting down (hand-overs
    // up in lock); three learned updates bring it toward the DCO's ratio, never below 92
    if (learn) begin
      int n_learn = 0, kmin = 255, kprev;
      wr(4'd9, 8'd92);
      kprev = 92;
      ramp = 1'b1;
      k = 0;
      while (n_learn < 3 && k < 20000) begin
        @(posedge ckr); #1; k++;
        if (dut.kckf != 8'(kprev)) begin
          n_learn++;
          if (n_learn == 1 && dut.kckf <= 8'(kprev)) begin
            $display("FAIL %s: the first update did not move K_c / K_f up", name); errors++;
          end
          $display("rtl_adpll_loop: %s: learned K_c / K_f %0d at %0d units (DCO %.1f), lock %b", name,
                   dut.kckf, units(), (KC1 + KC2 * (2 * units() - 1)) / KF, lock);
          kprev = dut.kckf;
        end
        if (dut.kckf < kmin) kmin = dut.kckf;
      end
      ramp = 1'b0;
      kckf_true = (KC1 + KC2 * (2 * units() - 1)) / KF;
      if (n_learn < 3 || kmin < 92 || dut.kckf < kckf_true - 3 || dut.kckf > kckf_true + 3 || !lock) begin
        $display("FAIL %s: learning: %0d updates, K_c / K_f %0d (lowest %0d), lock %b", name, n_learn,
                 dut.kckf, kmin, lock);
        errors++;
      end
      jump = 0.0;
      wait_lock(1000, {name, " after the drift"}, took);
    end

    // N = 12 and back
    wr(4'd1, 8'd12);
    @(posedge ckr); #1;
    if (lock) begin $display("FAIL %s: lock high after the N write", name); errors++; end
    wait_lock(1000, {name, " 24 -> 12"}, took);
    $display("rtl_adpll_loop: %s: 24 -> 12: lock after %0d cycles", name, took);
    check_f(12, {name, " N = 12"});
    wr(4'd1, 8'd24);
    @(posedge ckr); #1;
    wait_lock(1000, {name, " 12 -> 24"}, took);
    $display("rtl_adpll_loop: %s: 12 -> 24: lock after %0d cycles", name, took);
    check_f(24, {name, " N = 24"});

    // refused writes
    wr(4'd1, 8'd11);
    rd(4'd2);
    if (dut.u_regs.n_q != 5'd24 || !rv[3]) begin $display("FAIL N = 11 not refused"); errors++; end
    wr(4'd2, 8'h08);
    rd(4'd2);
    if (rv[3]) begin $display("FAIL NERR not cleared"); errors++; end
    wr(4'd1, 8'd25);
    rd(4'd2);
    if (dut.u_regs.n_q != 5'd24 || !rv[3]) begin $display("FAIL N = 25 not refused"); errors++; end
    if (!lock) begin $display("FAIL lock lost by a refused write"); errors++; end

    // loss of lock: the DCO jumps 3 %
    jump = 0.03 * 6e9;
    k = 0;
    while (!lol && k < 200) begin @(posedge ckr); k++; end
    $display("rtl_adpll_loop: %s: 3 %% jump: lol after %0d cycles", name, k);
    if (!lol) begin $display("FAIL %s: no loss of lock", name); errors++; end
    wait_lock(2000, {name, " after the loss of lock"}, took);
    rd(4'd2);
    if (!rv[1]) begin $display("FAIL %s: STATUS.lol not sticky", name); errors++; end
    check_f(24, {name, " relock"});

    // RECAL at N = 12: a step to 24, the normalisation again, back to 12 and lock; RECAL cleared
    // (not with the DCO that cannot normalise: its band search works from the typical K_f, a
    // third of its own, and need not converge)
    if (fails) return;
    wr(4'd1, 8'd12);
    wait_lock(1000, {name, " 24 -> 12 before RECAL"}, took);
    wr(4'd0, 8'h21);
    k = 0;
    while (dbg_state != 4'd6 && k < 2000) begin @(posedge ckr); k++; end
    if (dbg_state != 4'd6 || lock) begin $display("FAIL %s: RECAL: no NORM, or lock in it", name); errors++; end
    if (p != 5'd24) begin $display("FAIL %s: RECAL: NORM at N = %0d", name, p); errors++; end
    // the normalisation (about 4,000 cycles), the step to N = 12, the swallows there (about
    // 2,200) and the ratio's second point, then 12 again
    wait_lock(10000, {name, " after RECAL"}, took);
    rd(4'd0);
    if (rv != 8'h01 || p != 5'd12) begin $display("FAIL %s: RECAL: CTRL %h, p %0d", name, rv, p); errors++; end
    check_f(12, {name, " after RECAL"});
  endtask

  initial begin
    #1 rst_n = 1'b0;
    corner("tt", 7.31, 1.92e9, 300e6, -1.4e6, 2.63e6, 1'b0, 1'b1);
    corner("ss", 10.08, 1.41e9, 231e6, -1.0e6, 1.75e6, 1'b0, 1'b0);
    corner("ff", 5.60, 2.32e9, 312e6, -1.4e6, 3.27e6, 1'b0, 1'b0);
    corner("no K_c/K_f", 7.31, 1.92e9, 300e6, -1.4e6, 8.0e6, 1'b1, 1'b0);
    if (errors != 0) $fatal(1, "rtl_adpll_loop: %0d errors", errors);
    $display("PASS rtl_adpll_loop");
    $finish;
  end

  initial begin
    #(T * 200000);
    $fatal(1, "rtl_adpll_loop: timeout");
  end
endmodule
