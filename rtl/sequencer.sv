// The loop's modes: preset walk, band search, lock and loss of lock, the hand-over's learning.
module sequencer #(
  // NU = NR x NC: units in the coarse matrix (4 x 8 = 32); PRESET_C above NU walks to NU
  parameter int unsigned NU = 32,
  // PW = log2(NU + 1) = 6: PRESET_C holds 0..NU
  parameter int unsigned PW = $clog2(NU + 1),
  // DW = log2(NC) = 3 shift stages; DX_MAX = 2^DW - 1 = 7: the walk's step
  parameter int unsigned DW = 3,
  // BLANK: updates skipped after restart is released. restart falls at ckr edge k; the divider
  //        leaves restart at the ref rising edge T_ref/2 later, and its first edge comes one
  //        T_ref after that; the taps sampled at edges k and k+1 hold no divider edge: BLANK = 2
  parameter int unsigned BLANK = 2,
  // GEAR_N: updates with the gear shift (the first 40 of TRACK on the new N's gains, and while
  //         |e| is saturated)
  parameter int unsigned GEAR_N = 40,
  // LOCK_E, LOCK_N: lock when |e| <= 4 for 32 updates in a row (128 ns); LOCK_E2 where the TDC's
  // step is over 11.9 ps (M24 under M_COARSE, 14 codes; ss reads 16.5): the window stays 24 to
  // 42 ps wide up to a 21 ps step, where four codes of a long step let lock rise at over 100 ppm
  parameter int unsigned LOCK_E = 4,
  parameter int unsigned LOCK_E2 = 2,
  parameter int unsigned M_COARSE = 112,
  parameter int unsigned LOCK_N = 32,
  // SAT_E, SAT_N: loss of lock after 8 updates in a row with |e| >= 15 (the TDC's ends)
  parameter int unsigned SAT_E = 15,
  parameter int unsigned SAT_N = 8,
  // WIN: the counter's window (freq_counter)
  parameter int unsigned WIN = 64,
  // WAIT_N: BWAIT's cycles, restart raised at their start and the window after them. restart
  //         falls at ckr edge k (BWAIT's first), the divider leaves restart at the ref rising edge
  //         T_ref/2 later and its edges come at k + 1/2 + j T_ref. The counter's first sample, at
  //         k + WAIT_N = k + 3, reads the count of edge k + 1 (its two synchronising flops), before
  //         the first div edge; its last, 64 cycles on, reads the count of k + 65: 64 edges at
  //         f_ref, each count 1 / 64.5 of f_div, the count's steps half a count either side of it
  parameter int unsigned WAIT_N = 3,
  // CNW: the counter's count bits (freq_counter GW: up to 8 x WIN, no wrap below the DCO's top)
  parameter int unsigned CNW = 9,
  // BAND_MAX: counter windows of one band search at most
  parameter int unsigned BAND_MAX = 4,
  // ONE_E: a first window whose remainder is within +-ONE_E counts ends the search (the
  //        search is meant to take one window: the preset from it leaves at most a count, 1.6 %,
  //        for TRACK); a larger one (a prediction or a K_f far off) takes more windows
  parameter int unsigned ONE_E = 4,
  // FW_LO..FW_HI: the fine word a window's correction keeps without a coarse move (1/8 and 7/8
  //               of the row: a move of K_c/K_f <= 127 from past either end lands inside)
  parameter int unsigned FW_LO = 32,
  parameter int unsigned FW_HI = 224,
  // LEARN_N: updates after a hand-over in lock before its settled change is read
  parameter int unsigned LEARN_N = 256,
  // KC_LO..KC_HI: K_c / K_f kept by the learning
  parameter int unsigned KC_LO = 48,
  parameter int unsigned KC_HI = 127,
  // N_NORM: the N of the normalisation; N_LO: the N of the cold start's second K_c / K_f point
  // (3 GHz, the bottom of the output range); N_RST: the N strap (p at reset)
  parameter int unsigned N_NORM = 24,
  parameter int unsigned N_LO = 12,
  parameter int unsigned N_RST = 24,
  // EW: phase-error width (tdc_decode: -16..+15)
  parameter int unsigned EW = 5
) (
  input  logic                 ckr,
  input  logic                 rst_n,
  input  logic signed [EW-1:0] e,
  input  logic                 en,
  input  logic                 band_off,
  input  logic                 norm_off,
  input  logic                 lol_off,
  input  logic                 hold,        // freezes the state in TRACK, LOCKED and NORM
  input  logic                 recal,
  input  logic [4:0]           n_reg,
  input  logic [PW-1:0]        preset_c,
  input  logic [PW-1:0]        units,       // units on (the matrix state)
  input  logic [7:0]           preset_f,
  input  logic [7:0]           kckf,
  input  logic [8:0]           m24,         // M at N = 24, 1/8 code (the TDC's step against T_dco)
  input  logic [11:0]          kc_up16,     // K_c / K_f for a move up from the units on, 1/16 LSB
  input  logic [11:0]          kc_dn16,     // and down (kc_line)
  input  logic                 near_lo,     // the units on nearer the line's low point
  input  logic [7:0]           kc_lo,       // its ratio
  input  logic [15:0]          q16_nx,      // fine LSBs of one N step, 1/16 LSB, after this edge (gains)
  input  logic [4:0]           n_reg_nx,    // N and NORM_OFF after this edge (regs)
  input  logic                 norm_off_nx,
  input  logic [11:0]          integ16,     // the integrator, 1/16 LSB
  input  logic                 ho_up,       // hand-over in this update
  input  logic                 ho_dn,
  input  logic                 c_top,
  input  logic                 c_bottom,
  input  logic                 fc_valid,    // counter window done
  input  logic [CNW-1:0]       fc_count,
  input  logic                 nm_done,     // normalisation ended
  input  logic                 nm_bad,      // a whole normalisation failed (with nm_done)
  input  logic [3:0]           nm_sub,      // its sub-state
  input  logic                 nm_swallow,  // p = N + 1 from the next edge, for one cycle
  input  logic                 nm_swallow_dn, // p = N - 1 from the next edge, for one cycle
  input  logic                 g_busy,      // the filter's gains of a new N not in yet
  input  logic                 nm_qwe,      // the swallows' q16 at N_LO measured
  input  logic [11:0]          nm_q,        // its value, 1/16 LSB
  output logic                 fc_en,
  output logic [12:0]          q_n,         // q16 at the N in use, on the line (the gains' K_f at N)
  output logic                 nm_go,       // normalisation runs; falls with an abort (EN, RECAL, NORM_OFF)
  output logic                 nm_active,
  output logic                 nm_qonly,    // the normalisation at N_LO: the swallows alone
  output logic [3:0]           state,
  output logic signed [DW:0]   walk_dx,     // smart shifter move in PRESET and BMOVE
  output logic                 f_load,      // integrator <= load_val
  output logic [19:0]          load_val,
  output logic                 f_run,       // filter updates
  output logic                 f_gear,      // gear shift
  output logic [4:0]           p,
  output logic [4:0]           n_act,       // the N in use (p but for the swallow)
  output logic                 restart,
  output logic                 lock,        // locked at the N register, cold start over
  output logic                 lol_set,
  output logic                 recal_ack,
  output logic                 kc_we,
  output logic [7:0]           kc_new,
  output logic                 lrn_lo_we,   // the learning moves the line's low point
  output logic [7:0]           lrn_lo,
  output logic                 lo_we,       // the cold start's second K_c / K_f point measured
  output logic [7:0]           lo_kc,       // its ratio
  output logic [PW+1:0]        lo_x,        // its half unit
  output logic                 lo_fail,     // its measurement failed (cal_fail)
  output logic                 ho_hold      // the hand-over held off (while it is measured)
);

  typedef enum logic [3:0] {
    S_RESET   = 4'd0,   // restart held; the matrix keeps its state, so the walk counts from it
    S_PRESET  = 4'd1,   // walk to PRESET_C, DX_MAX a cycle; restart held for the band search
    S_BAND    = 4'd2,   // one counter window from the release: t = I + (64 - count) x N x q16 / 64
    S_REALIGN = 4'd3,   // restart for one cycle: the divider restarts at the next reference edge
    S_TRACK   = 4'd4,   // filter after BLANK, geared for GEAR_N; two slips: back to BAND
    S_LOCKED  = 4'd5,   // loss of lock: SAT_N saturated updates or a slip; a new N: a step
    S_NORM    = 4'd6,   // norm's sub-states 6..11 in dbg_state
    S_BMOVE   = 4'd13,  // up to DX_MAX units a cycle until t is in the row's middle, then I <= t
    S_BWAIT   = 4'd14   // restart for a cycle, the divider released WAIT_N cycles before the window
  } state_e;

  localparam int unsigned DX_MAX = (1 << DW) - 1;
  localparam int unsigned TN = BLANK + GEAR_N;
  localparam int unsigned TW = $clog2(TN + 1);
  localparam int unsigned LW = $clog2(LOCK_N + 1);
  // XW: the band target t, signed, 1/16 LSB: a window's target is within 4095 + 63 x 31 x 8191 / 64
  //     (254,063), an N step's 4095 + 31 x 16382 / 2; a visit's moves then take it at most 32 units
  //     of 14,128 further (a unit's change with the ratios clamped to 127 LSB): under 2^20
  localparam int unsigned XW = 21;
  // QW: the line's product (qhi - qlo) x 2731 x (N - N_LO), qhi - qlo held to +-2047 (the fine
  //     row of tristate units reads K_f 1.8 times larger at the 3 GHz code than at 6 GHz at ss,
  //     qhi - qlo about 1,100 of 2,400): 2047 x 2731 x 12 and a sign in 28 bits
  localparam int unsigned QW = 28;
  localparam int signed   QD_MAX = 2047;
  localparam int unsigned RW = $clog2(LEARN_N + 1);
  localparam logic signed [XW-1:0] MID = XW'(128 * 16);

  state_e        state_q, state_d;
  logic signed [PW:0] rem_q, rem_d;             // units still to walk, signed
  logic [TW-1:0] trk_q, trk_d;
  logic [5:0]    gcnt_q, gcnt_d;                   // geared updates, counted on the new gains
  logic [LW-1:0] lcnt_q, lcnt_d;
  logic [3:0]    sat_q, sat_d;
  logic [1:0]    slip_q, slip_d;
  logic [2:0]    win_q, win_d;
  logic [4:0]    n_act_q, n_act_d;
  logic          restart_q, restart_d, lock_q, lock_d, cold_q, cold_d, lo_q, lo_d;
  logic [4:0]    p_q;
  logic signed [XW-1:0] t_q, t_d;
  logic [RW-1:0] lrn_q, lrn_d;
  logic          lrn_up_q, lrn_up_d, lrn_on_q, lrn_on_d;
  // the second point: lph 1 averages the integrator, 2 moves one unit (band search without
  // other moves, realign, track, lock), 3 averages again
  logic [1:0]    lph_q, lph_d;
  logic [5:0]    pcnt_q, pcnt_d;
  logic [17:0]   lsum_q, lsum_d, li0_q, li0_d;
  logic          lup_q, lup_d, frc_q, frc_d, lsat_q, lsat_d, lfail_q, lfail_d;
  // an average of the second point held by HOLD: it starts again once the loop is back in its band
  logic          hres_q, hres_d;
  // the loop on the cold start's own leg at N_LO, until its step back: the cold start's steps take
  // the band search whatever BAND_OFF says (realign alone cannot pull in half the frequency)
  logic          lleg_q, lleg_d;
  // the band search's step at N_LO: measured by the swallows (lqd: in this cold start's second
  // point), and its line to q16 at N_NORM
  logic          lqd_q, lqd_d, qlo_ok_q, qlo_ok_d;
  logic [11:0]   qlo_q;
  // the line's q16 at the N in use and at the N aimed at, -2047 .. 8191 (1/16 LSB)
  // each as the base both share (qlo on the line, else q16: 0 .. 8191) and the line's offset from
  // it at N (-2047 .. 2047), registered apart and added after the registers
  logic signed [13:0] q_act, q_tgt;
  logic [12:0]   qb_n, qb_q;
  logic signed [11:0] qoa_n, qot_n, qoa_q, qot_q;
  logic [12:0]   q16c_n;
  logic [11:0]   qlo_n;
  logic          line_n;
  logic [4:0]    n_tgt_n;
  logic signed [13:0] qd_n, qdc_n;                 // qhi - qlo, and held to +-QD_MAX
  logic [QW-1:0] qm_n, qx5_n;                    // qm, and 5 qd on the way to it
  logic [QW-1:0] qma_n, qmt_n;                   // qm x (N - N_LO) at both N
  // the product that t_win and t_step share (the band's window and an N step come in different
  // states): err (-63 .. 63) times N q16 at N (N x -8192 .. 8191), or dn (-31 .. 31) times the
  // sum at both ends (-2048 .. 16382); 26 bits signed
  logic signed [6:0]  m_a;                         // the Booth-coded factor: four digits
  logic signed [18:0] m_b, q_nn;                   // q_nn: N q16 at N, exact
  logic signed [25:0] m_p;
  logic [1:0]    mdir_q, mdir_d;                   // this coarse move's direction so far: up, down
  logic [PW+1:0] lx_q, lx_d;
  logic signed [18:0] ldi;                         // the change in the move's direction
  logic [17:0]   lsa;                              // the sum with this sample
  logic [18:0]   lrat;
  logic [11:0]   lrn_i0_q, lrn_i0_d;
  logic signed [DW:0] step;
  logic [EW-1:0] lock_e;
  logic          small_e, sat_e, slip, big_err, one_err, mv_up, mv_dn, b_last;
  logic [4:0]    n_tgt;
  logic signed [CNW:0] err_w;                      // 64 - count
  logic signed [8:0]  err;                         // 64 - count, clamped
  logic signed [XW-1:0] kcu, kcd, t_win, t_step, t_cor, t_new;
  logic signed [5:0]  dn;                          // n_tgt - n_act: -31 .. 31
  logic signed [13:0] r16, r_rnd;
  logic signed [9:0]  kc_est;
  logic [7:0]    kc_base;
  logic [11:0]   t_fine;
  // The band search's moves. w: twice t's distance past the reference in the move's direction,
  // that distance held to -2^17 .. 2^17 - 1 (DY = 18 bits): the ratios are clamped to 1 .. 127
  // LSB, so the thresholds are within +-98,992 (13 x 2032 + 36 x 2016), and a w beyond +-2^18
  // passes or fails all of them as the whole one did. kx: unit 1's change, dm: the change's step
  // a unit (the line's slope); kam[a] = a kx, the multiples of kx and dm that the thresholds and
  // the sums of units take. YW = 20 bits: w less a threshold stays within +-361,136.
  localparam int unsigned DY = 18;
  localparam int unsigned YW = 20;
  logic signed [XW:0]   d_ref;                   // t - ref, whole
  logic signed [DY-1:0] d_sat;                   // and held to DY bits
  logic signed [YW-1:0] w, kx, sl, dm, kx3, kx5, kx7, kx9, dm3, dm5, dm9, dm15;
  logic signed [XW-1:0] ref_t, t_mv, sa, sb;
  logic [13:0][YW-1:0]  kam;
  logic [DX_MAX:1][YW-1:0] tha, thb;
  logic [DX_MAX:0][YW-1:0] smb;
  logic [DX_MAX:1]      cond;
  logic [DW:0]   km;
  logic          okm, centre, m_up;
  logic [PW-1:0] room;

  // A move of j units: unit j up from the units on takes kc_up16 + (j - 1) sl, down
  // kc_dn16 - (j - 1) sl, sl = kc_up16 - kc_dn16 the line's change a unit, and j units move the
  // fine word by sm[j], the sum of units 1 .. j. The move takes the most units, up to DX_MAX
  // (the shifter's step, one row wrap at most) and the matrix's end, each of which the one-unit
  // rule would take: to the middle, unit j while t - sm[j - 1] is past half of unit j; between
  // windows, while t - sm[j - 1] is outside FW_LO..FW_HI. Its direction is known beforehand (t
  // above the middle, or above FW_HI: up), so one chain serves both. Compared at twice their
  // size, so that the half is exact: with it rounded, an odd ratio and t on the half took a unit
  // up and the same unit down, cycle after cycle.
  // In the move's direction, w = 2 (t - ref) up and 2 (ref - t) - 1 down (ref: the middle, FW_HI
  // or FW_LO); unit j's change is rm_j = kx + (j - 1) dm, the units 1 .. j sum to
  // sm[j] = j kx + j (j - 1) / 2 dm, and unit j is taken while w >= 2 sm[j - 1] + c rm_j (c: to
  // the middle), that is w >= (2j - 2 + c) kx + (j - 1) (j - 2 + c) dm: seven comparisons side by
  // side on shared multiples, none waiting for another.
  always_comb begin
    centre = (win_q == '0) || b_last;
    m_up   = centre ? (t_q >= MID) : (t_q >= $signed(XW'(FW_HI * 16)));
    ref_t  = centre ? MID : (m_up ? XW'(FW_HI * 16) : XW'(FW_LO * 16));
    d_ref  = (XW+1)'(t_q) - (XW+1)'(ref_t);
    d_sat  = (d_ref > (XW+1)'((1 << (DY - 1)) - 1)) ? DY'((1 << (DY - 1)) - 1) :
             ((d_ref < -$signed((XW+1)'(1 << (DY - 1)))) ? DY'(1 << (DY - 1)) : d_ref[DY-1:0]);
    w      = (YW'(d_sat) <<< 1) ^ {YW{!m_up}};   // down: 2 (ref - t) - 1, 2 (t - ref) inverted
    room   = m_up ? PW'(NU) - units : units;
    kx     = m_up ? YW'(kcu) : YW'(kcd);
    sl     = YW'(kcu) - YW'(kcd);
    dm     = m_up ? sl : -sl;
    kx3    = (kx <<< 1) + kx;
    kx5    = (kx <<< 2) + kx;
    kx7    = (kx <<< 3) - kx;
    kx9    = (kx <<< 3) + kx;
    dm3    = (dm <<< 1) + dm;
    dm5    = (dm <<< 2) + dm;
    dm9    = (dm <<< 3) + dm;
    dm15   = (dm <<< 4) - dm;
    kam    = {(kx <<< 4) - kx3, kx3 <<< 2, kx9 + (kx <<< 1), kx5 <<< 1, kx9, kx <<< 3, kx7,
              kx3 <<< 1, kx5, kx <<< 2, kx3, kx <<< 1, kx, YW'(0)};
    // the thresholds' dm parts, (j - 1)^2 to the middle, (j - 1) (j - 2) between windows
    thb[1] = '0;
    thb[2] = centre ? dm : '0;
    thb[3] = centre ? dm <<< 2 : dm <<< 1;
    thb[4] = centre ? dm9 : dm3 <<< 1;
    thb[5] = centre ? dm <<< 4 : dm3 <<< 2;
    thb[6] = centre ? (dm <<< 4) + dm9 : dm5 <<< 2;
    thb[7] = centre ? dm9 <<< 2 : dm15 <<< 1;
    for (int j = 1; j <= DX_MAX; j++) begin
      tha[j]  = kam[2 * j - 2 + int'(centre)];
      cond[j] = (w - $signed(tha[j]) - $signed(thb[j])) >= 0;
    end
    km  = '0;
    okm = 1'b1;
    for (int j = 1; j <= DX_MAX; j++) begin
      okm = okm && cond[j] && (PW'(j) <= room);
      if (okm) km = (DW+1)'(j);
    end
    // sm[km] = km kx + km (km - 1) / 2 dm
    smb  = {(dm <<< 4) + dm5, dm15, dm5 <<< 1, dm3 <<< 1, dm3, dm, YW'(0), YW'(0)};
    sa   = XW'($signed(kam[km]));
    sb   = XW'($signed(smb[km]));
    // t less sm[km] up, plus it down: the sum inverted and one carried in for up
    t_mv = t_q + ((sa + sb) ^ {XW{m_up}}) + XW'(m_up);
  end

  // q16 at N on the line through (N_LO, qlo) and (N_NORM, qhi): (N - N_LO) / 12 as x 2731 / 2^15,
  // qm = (qhi - qlo) x 2731 taken once for both N, qhi - qlo held to +-QD_MAX (past it the line
  // keeps that slope)
  // the offset from qlo at N from qm x (N - N_LO) (0 off the line and at N_LO and below)
  function automatic logic signed [11:0] q_off(input logic [4:0] n, input logic line,
                                               input logic [QW-1:0] qmk);
    logic [QW-1:0] m;
    m     = qmk + QW'(16384);
    q_off = (!line || n <= 5'(N_LO)) ? '0 : 12'($signed(m) >>> 15);
  endfunction

  // q16 at the N moved to (q_tgt) or locked at (q_act): on the line through q16 at N_LO and
  // at N_NORM once both are measured (K_f at the 3 GHz code is up to 14 % above K_f at the 6 GHz
  // code, at ss), else q16 alone. Both are registered from the next cycle's N, q16, qlo and line,
  // so that they hold the line at the registers' present values at every edge (no lag), and no
  // multiplier stands between these registers and the band search, the N step or the gains.
  assign n_tgt = (cold_q && !norm_off) ? (lo_q ? 5'(N_LO) : 5'(N_NORM)) : n_reg;
  always_comb begin
    q16c_n  = (q16_nx > 16'd8191) ? 13'd8191 : q16_nx[12:0];
    qlo_n   = (nm_qwe && lo_q) ? nm_q : qlo_q;
    line_n  = (qlo_ok_d || (nm_qwe && lo_q)) && !norm_off_nx;
    n_tgt_n = (cold_d && !norm_off_nx) ? (lo_d ? 5'(N_LO) : 5'(N_NORM)) : n_reg_nx;
    // signed: qlo above qhi (a flat K_f read with noise) makes the difference negative, and the
    // arithmetic shift must keep its sign
    qd_n    = $signed({1'b0, q16c_n}) - $signed({2'b0, qlo_n});
    qdc_n   = (qd_n > 14'(QD_MAX)) ? 14'(QD_MAX) : ((qd_n < -14'(QD_MAX)) ? -14'(QD_MAX) : qd_n);
    qx5_n   = QW'(qdc_n) + (QW'(qdc_n) << 2);
    qm_n    = ((qx5_n + (qx5_n << 4) + (qx5_n << 8)) << 1) + QW'(qdc_n);  // 2731 = 2 x 5 x 273 + 1
    qb_n    = line_n ? {1'b0, qlo_n} : q16c_n;
    qoa_n   = q_off(n_act_d, line_n, qma_n);
    qot_n   = q_off(n_tgt_n, line_n, qmt_n);
  end

  bmul #(.AW(6), .BW(14), .YW(19)) u_qn (.a($signed({1'b0, n_act_q})), .b(q_act), .y(q_nn));
  bmul #(.AW(7), .BW(19), .YW(26)) u_mp (.a(m_a), .b(m_b), .y(m_p));

  // qm x (N - N_LO) at both N, mod 2^QW (N - N_LO wraps below N_LO, where q_off takes 0)
  bmul #(.AW(6), .BW(QW), .YW(QW)) u_qma (
    .a($signed({1'b0, 5'(n_act_d - 5'(N_LO))})), .b($signed(qm_n)), .y(qma_n)
  );
  bmul #(.AW(6), .BW(QW), .YW(QW)) u_qmt (
    .a($signed({1'b0, 5'(n_tgt_n - 5'(N_LO))})), .b($signed(qm_n)), .y(qmt_n)
  );

  // no reset: taken anew at every edge (the reset's edges give the straps' q16)
  always_ff @(posedge ckr) begin
    qb_q  <= qb_n;
    qoa_q <= qoa_n;
    qot_q <= qot_n;
  end

  assign q_act = $signed({1'b0, qb_q}) + 14'(qoa_q);
  assign q_tgt = $signed({1'b0, qb_q}) + 14'(qot_q);
  assign q_n   = q_act[12:0];

  always_comb begin
    lock_e  = (m24 < 9'(M_COARSE)) ? EW'(LOCK_E2) : EW'(LOCK_E);
    small_e = (e <= $signed(lock_e)) && (e >= -$signed(lock_e));
    sat_e   = (e >= $signed(EW'(SAT_E))) || (e <= -$signed(EW'(SAT_E)));
    step    = (rem_q > $signed((PW+1)'(DX_MAX))) ? $signed((DW+1)'(DX_MAX)) :
              ((rem_q < -$signed((PW+1)'(DX_MAX))) ? -$signed((DW+1)'(DX_MAX)) : rem_q[DW:0]);
    // the band search's moves take the ratio at each move's half unit (clamped in kc_line)
    kcu     = $signed({{(XW-12){1'b0}}, kc_up16});
    kcd     = $signed({{(XW-12){1'b0}}, kc_dn16});
    // the counter's remainder in counts, and the fine target it gives
    err_w   = $signed((CNW+1)'(WIN)) - $signed({1'b0, fc_count});
    err     = (err_w > (CNW+1)'(63)) ? 9'sd63 : ((err_w < -$signed((CNW+1)'(63))) ? -9'sd63 : err_w[8:0]);
    slip    = fc_valid && (fc_count != CNW'(WIN));
    big_err = (err > 9'sd1) || (err < -9'sd1);
    one_err = (err <= $signed(9'(ONE_E))) && (err >= -$signed(9'(ONE_E)));
    dn      = $signed({1'b0, n_tgt}) - $signed({1'b0, n_act_q});
    m_a     = (state_q == S_BAND) ? 7'(err) : 7'(dn);
    m_b     = (state_q == S_BAND) ? q_nn : 19'(q_tgt) + 19'(q_act);
    // the window's and the step's targets, I plus a correction, on one sum (BAND and LOCKED)
    t_win   = XW'((m_p + 26'sd32) >>> 6);           // the window's correction
    // the step's fine target over the whole path: the line's q16 at its two ends averaged (the
    // line is straight in N), not the target's alone (10 % off over 24 -> 12 at ss)
    t_step  = XW'(m_p >>> 1);
    // the first window's correction whole, later ones halved
    t_cor   = (state_q != S_BAND) ? t_step : ((win_q == '0) ? t_win : t_win >>> 1);
    t_new   = $signed({{(XW-12){1'b0}}, integ16}) + t_cor;
    t_fine  = (t_q < 0) ? '0 : ((t_q > XW'(4095)) ? 12'd4095 : t_q[11:0]);
    // before the first window, and after the last, the fine word is centred (within K_c/K_f / 2
    // of the middle); between windows a correction moves the matrix only when the fine word
    // would leave FW_LO..FW_HI, so that a K_c/K_f off by some percent does not make the
    // correction jump between two units, the counter's resolution apart, window after window
    b_last = (win_q != '0) && (!big_err || win_q == 3'(BAND_MAX) || (win_q == 3'd1 && one_err));
    mv_up  = m_up && (km != '0);
    mv_dn  = !m_up && (km != '0);
    // learning: the integrator's settled change after a hand-over, in 1/16 LSB
    r16     = $signed({2'b0, integ16}) - $signed({2'b0, lrn_i0_q});
    r_rnd   = (r16 + 14'sd32) >>> 6;                // a quarter of the change, in whole LSBs
    kc_base = near_lo ? kc_lo : kckf;              // the line's point nearer the move
    // the second point: the integrator's settled change over the move, 64 samples of 1/16 LSB
    // taken in the move's direction: before less after up, after less before down (one subtraction)
    lsa     = lsum_q + 18'(integ16);
    ldi     = $signed({1'b0, lup_q ? li0_q : lsa}) - $signed({1'b0, lup_q ? lsa : li0_q});
    lrat    = 19'((ldi + 19'sd512) >>> 10);
    // the ratio less the change up, plus it down (inverted, and one carried in for up)
    kc_est  = $signed({2'b0, kc_base}) + (10'(r_rnd) ^ {10{lrn_up_q}}) + 10'(lrn_up_q);

    state_d   = state_q;
    rem_d     = rem_q;
    trk_d     = trk_q;
    gcnt_d    = gcnt_q;
    lcnt_d    = lcnt_q;
    sat_d     = sat_q;
    slip_d    = slip_q;
    win_d     = win_q;
    n_act_d   = n_act_q;
    restart_d = restart_q;
    cold_d    = cold_q;
    lo_d      = lo_q;
    lph_d     = lph_q;
    pcnt_d    = pcnt_q;
    lsum_d    = lsum_q;
    li0_d     = li0_q;
    lup_d     = lup_q;
    frc_d     = frc_q;
    mdir_d    = mdir_q;
    lsat_d    = lsat_q;
    lfail_d   = lfail_q;
    hres_d    = hres_q;
    lleg_d    = lleg_q;
    lqd_d     = lqd_q;
    qlo_ok_d  = qlo_ok_q;
    lx_d      = lx_q;
    lo_we     = 1'b0;
    t_d       = t_q;
    lrn_d     = lrn_q;
    lrn_up_d  = lrn_up_q;
    lrn_on_d  = lrn_on_q;
    lrn_i0_d  = lrn_i0_q;
    walk_dx   = '0;
    f_load    = 1'b0;
    load_val  = {preset_f, 12'd0};
    f_run     = 1'b0;
    f_gear    = 1'b0;
    fc_en     = 1'b0;
    nm_go     = 1'b0;
    lrn_lo_we = 1'b0;
    lol_set   = 1'b0;
    recal_ack = 1'b0;
    kc_we     = 1'b0;
    kc_new    = kckf;
    lrn_lo    = kc_lo;

    unique case (state_q)
      S_RESET: begin
        f_load    = 1'b1;
        n_act_d   = n_tgt;
        rem_d     = $signed({1'b0, (preset_c > PW'(NU)) ? PW'(NU) : preset_c})
                  - $signed({1'b0, units});
        restart_d = 1'b1;
        mdir_d    = '0;
        if (en) state_d = S_PRESET;
      end
      S_PRESET: begin
        f_load  = 1'b1;
        walk_dx = step;
        rem_d   = rem_q - (PW+1)'(step);
        if (rem_q == '0) begin
          restart_d = !band_off;                     // the band search releases it in BWAIT
          trk_d     = '0;
          gcnt_d    = '0;
          lcnt_d    = '0;
          slip_d    = '0;
          win_d     = '0;
          t_d       = XW'({preset_f, 4'd0});
          if (band_off) state_d = S_TRACK;
          else          state_d = S_BMOVE;
        end
      end
      S_BMOVE: begin
        if (frc_q) begin
          // the second point's one-unit move; no other move in its search
          frc_d   = 1'b0;
          walk_dx = lup_q ? (DW+1)'(1) : -(DW+1)'(1);
          t_d     = lup_q ? t_q - kcu : t_q + kcd;
        end else if (mv_up && !c_top && lph_q == '0 && !mdir_q[1]) begin
          // a move goes one way within a visit: two half-unit ratios a rounding LSB apart
          // would otherwise leave a t that takes a unit up and the same unit down for good
          walk_dx = $signed(km);
          t_d     = t_mv;
          mdir_d  = 2'b01;
        end else if (mv_dn && !c_bottom && lph_q == '0 && !mdir_q[0]) begin
          walk_dx = -$signed(km);
          t_d     = t_mv;
          mdir_d  = 2'b10;
        end else begin
          mdir_d    = '0;
          f_load    = 1'b1;
          load_val  = {t_fine, 8'd0};
          trk_d     = '0;
          gcnt_d    = '0;
          restart_d = 1'b1;
          if (b_last) state_d = S_REALIGN;
          else        state_d = S_BWAIT;
        end
      end
      S_BWAIT: begin
        restart_d = 1'b0;
        trk_d     = trk_q + 1'b1;
        if (trk_q == TW'(WAIT_N - 1)) state_d = S_BAND;
      end
      S_BAND: begin
        fc_en = 1'b1;
        if (fc_valid) begin
          win_d   = win_q + 1'b1;
          // the first window's correction whole, later ones halved: a K_f off by a factor up
          // to 3 (a failed normalisation) still converges instead of swinging
          t_d     = t_new;
          state_d = S_BMOVE;
        end
      end
      S_REALIGN: begin
        restart_d = 1'b0;
        trk_d     = '0;
        gcnt_d    = '0;
        lcnt_d    = '0;
        slip_d    = '0;
        state_d   = S_TRACK;
      end
      S_TRACK, S_LOCKED: begin
        f_run  = (trk_q >= TW'(BLANK));
        // geared for GEAR_N updates, and on while the TDC is saturated in TRACK: a pull-in past
        // the TDC's range slews at the geared integrator's rate, not a quarter of it. Never on
        // another N's gains: while a new N's set is computed (about 60 updates after the step)
        // the filter runs ungeared on the old set, and the gear's count waits.
        f_gear = f_run && (state_q == S_TRACK) && !g_busy && ((gcnt_q < 6'(GEAR_N)) || sat_e);
        if (f_gear && gcnt_q < 6'(GEAR_N)) gcnt_d = gcnt_q + 1'b1;
        fc_en  = (trk_q >= TW'(BLANK + 2));   // the divider's first edge after a restart is in
        if (trk_q < TW'(TN)) trk_d = trk_q + 1'b1;
        if (f_run && state_q == S_TRACK) begin
          if (!small_e)                  lcnt_d = '0;
          else if (lcnt_q < LW'(LOCK_N)) lcnt_d = lcnt_q + 1'b1;
          if (small_e && lcnt_q == LW'(LOCK_N - 1)) begin
            sat_d    = '0;
            lrn_on_d = 1'b0;
            state_d  = S_LOCKED;
          end
          if (slip) slip_d = (slip_q == 2'd3) ? 2'd3 : slip_q + 1'b1;
          if (slip && slip_q != 2'd0 && !band_off) begin
            win_d   = '0;
            t_d     = $signed({{(XW-12){1'b0}}, integ16});
            state_d = S_BMOVE;
          end
        end
        if (f_run && state_q == S_LOCKED) begin
          sat_d = sat_e ? ((sat_q == 4'(SAT_N)) ? sat_q : sat_q + 1'b1) : '0;
          // the hand-over's learning
          if (ho_up || ho_dn) begin
            lrn_on_d = 1'b1;
            lrn_up_d = ho_up;
            lrn_d    = '0;
          end else if (lrn_on_q) begin
            if (lrn_q == RW'(0)) lrn_i0_d = integ16;   // the integrator just after the move
            lrn_d = lrn_q + 1'b1;
            if (lrn_q == RW'(LEARN_N - 1)) begin
              lrn_on_d  = 1'b0;
              kc_we     = (r_rnd != '0) && !near_lo;
              lrn_lo_we = (r_rnd != '0) && near_lo;
              kc_new    = (kc_est < 10'(KC_LO)) ? 8'(KC_LO) :
                          ((kc_est > 10'(KC_HI)) ? 8'(KC_HI) : kc_est[7:0]);
              lrn_lo    = kc_new;
            end
          end
          if (!lol_off && ((sat_e && sat_q == 4'(SAT_N - 1)) || slip)) begin
            lol_set = 1'b1;
            lph_d   = '0;                              // the second point starts again
            win_d   = '0;
            t_d     = $signed({{(XW-12){1'b0}}, integ16});
            if (band_off) begin
              restart_d = 1'b1;
              state_d   = S_REALIGN;
            end else begin
              state_d = S_BMOVE;
            end
          end else if (n_tgt != n_act_q) begin
            n_act_d = n_tgt;
            win_d   = '0;
            t_d     = t_new;
            lleg_d  = 1'b0;
            if (band_off && !cold_q && !lleg_q) begin
              restart_d = 1'b1;
              state_d   = S_REALIGN;
            end else begin
              state_d = S_BMOVE;
            end
          end else if (recal && !norm_off) begin
            recal_ack = 1'b1;
            cold_d    = 1'b1;
            lo_d      = 1'b0;
          end else if (cold_q) begin
            if (norm_off) begin
              cold_d = 1'b0;
              lo_d   = 1'b0;
            end else if (!lo_q || !lqd_q) begin
              // normalisation 32 updates after lock (64 after the lock window's start): the
              // pull-in's tail has died down before M is swallowed and g_f correlated (at ff it
              // read M 8 % low when it started at lock); at N_LO, first the band search's step
              // the same way: the normalisation's swallows alone
              pcnt_d = pcnt_q + 1'b1;
              if (pcnt_q == 6'd31) begin
                pcnt_d  = '0;
                nm_go   = 1'b1;
                state_d = S_NORM;
              end
            end else begin
              // the second point at N_LO: the integrator averaged, one unit moved (the band
              // search pulls the loop in, whatever the ratio), locked, averaged again; the
              // hand-over held off meanwhile
              pcnt_d = pcnt_q + 1'b1;
              if (hres_q) begin
                // after a hold in an average: the filter was frozen, the phase drifted and the
                // integrator had not settled; the average starts again from its first sample once
                // |e| has stayed within the lock window for LOCK_N updates (lock's own rule)
                pcnt_d = '0;
                lsum_d = '0;
                lsat_d = 1'b0;
                lcnt_d = small_e ? lcnt_q + 1'b1 : '0;
                if (small_e && lcnt_q == LW'(LOCK_N - 1)) hres_d = 1'b0;
              end else if (lph_q == 2'd0 || lph_q == 2'd2) begin
                lph_d  = lph_q + 1'b1;
                pcnt_d = '0;
                lsum_d = '0;
                lsat_d = 1'b0;
              end else begin
                lsum_d = lsa;
                if (integ16 == '0 || integ16 == '1 || sat_e) lsat_d = 1'b1;
              end
              if (lph_q == 2'd1 && pcnt_q == '1 && !hres_q) begin
                li0_d   = lsa;
                lup_d   = (integ16 >= 12'd2048 && !c_top) || c_bottom;
                lx_d    = ((integ16 >= 12'd2048 && !c_top) || c_bottom) ? {1'b0, units, 1'b1}
                                                                          : {1'b0, units, 1'b0} - 1'b1;
                lph_d   = 2'd2;
                frc_d   = 1'b1;
                win_d   = '0;
                t_d     = $signed({{(XW-12){1'b0}}, integ16});
                state_d = S_BMOVE;
              end
              if (lph_q == 2'd3 && pcnt_q == '1 && !hres_q) begin
                lo_we   = !lsat_q && !lsat_d && lrat >= 19'(KC_LO) && lrat <= 19'(KC_HI);
                lfail_d = !lo_we;
                lph_d   = '0;
                lo_d    = 1'b0;
                cold_d  = 1'b0;
              end
            end
          end
        end
      end
      S_NORM: begin
        nm_go = 1'b1;
        if (norm_off) begin
          // abandoned: the loop tracks on with the registers as they are; the cold start ends
          nm_go  = 1'b0;
          cold_d = 1'b0;
          lo_d   = 1'b0;
          state_d = S_TRACK;
        end else if (recal) begin
          // taken: the measurement stops and starts again from lock, as a cold start's
          nm_go     = 1'b0;
          recal_ack = 1'b1;
          cold_d    = 1'b1;
          lo_d      = 1'b0;
          state_d   = S_TRACK;
        end else if (nm_done && lo_q) begin
          // the swallows at N_LO: on to the ratio's second point
          lqd_d   = 1'b1;
          state_d = S_TRACK;
        end else if (nm_done) begin
          // after the normalisation at N_NORM, the ratio's second point at N_LO (not after a
          // failed one); after that, the cold start has ended. The step at N_LO is measured
          // again there.
          lqd_d    = 1'b0;
          qlo_ok_d = 1'b0;
          lo_d    = !nm_bad;
          cold_d  = !nm_bad;
          lph_d   = '0;
          lfail_d = 1'b0;
          state_d = S_TRACK;
        end
      end
      default: state_d = S_RESET;
    endcase

    // every way out of NORM goes on in TRACK, ungeared, its lock and slip counts from zero
    if (state_q == S_NORM && state_d == S_TRACK) begin
      trk_d  = TW'(TN);
      gcnt_d = 6'(GEAR_N);
      lcnt_d = '0;
      slip_d = '0;
    end
    if (hold && (state_q == S_TRACK || state_q == S_LOCKED || state_q == S_NORM)) begin
      state_d = state_q; rem_d = rem_q; trk_d = trk_q; gcnt_d = gcnt_q; lcnt_d = lcnt_q; sat_d = sat_q;
      slip_d = slip_q; win_d = win_q; n_act_d = n_act_q; restart_d = restart_q; cold_d = cold_q;
      t_d = t_q; lrn_d = lrn_q; lrn_up_d = lrn_up_q; lrn_on_d = lrn_on_q; lrn_i0_d = lrn_i0_q;
      lo_d = lo_q; lph_d = lph_q; pcnt_d = pcnt_q; lsum_d = lsum_q; li0_d = li0_q; lup_d = lup_q;
      frc_d = frc_q; lsat_d = lsat_q; lfail_d = lfail_q; lx_d = lx_q; lo_we = 1'b0;
      lqd_d = lqd_q;
      f_run = 1'b0; fc_en = 1'b0; lol_set = 1'b0; nm_go = (state_q == S_NORM);
      // held in one of the second point's averages (LOCKED, phase 1 or 3): it starts again after
      if (state_q == S_LOCKED && lph_q[0] && cold_q && lo_q && lqd_q) begin
        hres_d = 1'b1;
        lcnt_d = '0;
      end
      recal_ack = 1'b0; kc_we = 1'b0; lrn_lo_we = 1'b0; walk_dx = '0; f_load = 1'b0;
    end
    if (!en) begin
      state_d   = S_RESET;
      restart_d = 1'b1;
      cold_d    = 1'b1;
      lo_d      = 1'b0;
      nm_go     = 1'b0;
      mdir_d    = '0;
    end
    // The second K_c / K_f point lives only within its cold start: any branch that ends it (EN,
    // RECAL, NORM_OFF, a failed point) ends the point too, so that coarse moves and hand-overs,
    // which wait for it, go on.
    if (!(cold_d && lo_d) || norm_off) begin
      lph_d = '0;
      frc_d = 1'b0;
      lqd_d = 1'b0;
    end
    if (state_d != S_LOCKED || lph_d == '0) hres_d = 1'b0;
    if (lo_d) lleg_d = 1'b1;
    if (state_d == S_RESET) lleg_d = 1'b0;
    // the counts of the wait before normalisation and of the point's averaging restart whenever
    // the loop leaves lock
    if (state_d != S_LOCKED) pcnt_d = '0;
    lock_d = (state_d == S_LOCKED) && (n_act_d == n_reg) && !(cold_d && !norm_off);
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state_q   <= S_RESET;
      rem_q     <= '0;
      trk_q     <= '0;
      gcnt_q    <= '0;
      lcnt_q    <= '0;
      sat_q     <= '0;
      slip_q    <= '0;
      win_q     <= '0;
      n_act_q   <= 5'(N_RST);
      restart_q <= 1'b1;
      lock_q    <= 1'b0;
      p_q       <= 5'(N_RST);
      cold_q    <= 1'b1;
      lo_q      <= 1'b0;
      lph_q     <= '0;
      pcnt_q    <= '0;
      lup_q     <= 1'b0;
      frc_q     <= 1'b0;
      mdir_q    <= '0;
      lsat_q    <= 1'b0;
      lfail_q   <= 1'b0;
      hres_q    <= 1'b0;
      lleg_q    <= 1'b0;
      lqd_q     <= 1'b0;
      qlo_ok_q  <= 1'b0;
      lrn_q     <= '0;
      lrn_up_q  <= 1'b0;
      lrn_on_q  <= 1'b0;
    end else begin
      state_q   <= state_d;
      rem_q     <= rem_d;
      trk_q     <= trk_d;
      gcnt_q    <= gcnt_d;
      lcnt_q    <= lcnt_d;
      sat_q     <= sat_d;
      slip_q    <= slip_d;
      win_q     <= win_d;
      n_act_q   <= n_act_d;
      restart_q <= restart_d;
      lock_q    <= lock_d;
      // a swallow only while normalising
      p_q       <= n_act_d + 5'(nm_swallow && nm_go) - 5'(nm_swallow_dn && nm_go);
      cold_q    <= cold_d;
      lo_q      <= lo_d;
      lph_q     <= lph_d;
      pcnt_q    <= pcnt_d;
      lup_q     <= lup_d;
      frc_q     <= frc_d;
      mdir_q    <= mdir_d;
      lsat_q    <= lsat_d;
      lfail_q   <= lfail_d;
      hres_q    <= hres_d;
      lleg_q    <= lleg_d;
      lqd_q     <= lqd_d;
      qlo_ok_q  <= qlo_ok_d || (nm_qwe && lo_q);
      lrn_q     <= lrn_d;
      lrn_up_q  <= lrn_up_d;
      lrn_on_q  <= lrn_on_d;
    end

  // the data the states load before they read it (the band target, the second point's sums and
  // half unit, the learning's start, the step at N_LO behind qlo_ok): no reset
  always_ff @(posedge ckr) begin
    t_q      <= t_d;
    lsum_q   <= lsum_d;
    li0_q    <= li0_d;
    lx_q     <= lx_d;
    lrn_i0_q <= lrn_i0_d;
    // the swallows' q16 at N_LO, as norm writes it (a write there needs run high)
    if (nm_qwe && lo_q) qlo_q <= nm_q;
  end

  assign nm_active = (state_q == S_NORM);
  assign state     = (state_q == S_NORM) ? nm_sub : state_q;
  assign p         = p_q;
  assign n_act     = n_act_q;
  assign restart   = restart_q;
  assign lock      = lock_q;
  assign lo_kc     = (lrat > 19'd255) ? 8'd255 : lrat[7:0];
  assign lo_x      = lx_q;
  assign lo_fail   = lfail_q;
  assign ho_hold   = (lph_q != '0);
  assign nm_qonly  = lo_q;

endmodule
