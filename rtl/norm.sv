// The normalisation, at N = 24 in lock: GF, M24 and K_c / K_f measured.
module norm #(
  parameter int unsigned EW     = 5,
  parameter int unsigned T_SET  = 256,    // cycles to settle before the wave
  parameter int unsigned SQ     = 8,      // the wave, +-SQ LSB: a step of 3.6 codes at g 0.45
  parameter int unsigned NCOR   = 1024,   // cycles correlated
  parameter int unsigned NGSAT  = 128,    // correlated cycles at the TDC's ends that void g_f: it
                                          // is above the range (the phase's steps too large)
  parameter int unsigned T_G    = 128,    // cycles from GF's write to the first swallow: the
                                          // gains' divider (87 cycles), then the loop on them
  parameter int unsigned NSW    = 8,      // swallows, a power of two: as many up as down
  parameter int unsigned LNSW   = 3,      // log2(NSW)
  parameter int unsigned T_SW   = 256,    // cycles summed after a swallow: the recovery's slow
                                          // pole (25 cycles at the normalised gain) is gone
  parameter int unsigned NAVG   = 64,     // cycles the integrator is averaged, before and after
  parameter int unsigned T_KC   = 256,    // cycles to settle after the forced hand-over
  parameter int unsigned SAT_E  = 15,     // |e| at the TDC's ends: saturated
  parameter int unsigned M_LO   = 63,     // 7.9 codes in 1/8: a 21 ps TDC step at 6 GHz
  parameter int unsigned M_HI   = 296,    // 37 codes: a 4.5 ps step
  parameter int unsigned GF_LO  = 15,     // g 0.029
  parameter int unsigned GF_HI  = 307,    // g 0.60
  parameter int unsigned KC_LO  = 48,
  parameter int unsigned KC_HI  = 127,
  // Q_LO..Q_HI: the swallows' q16 = 16 f_ref / K_f (1/16 LSB) kept at N = 24: from 1024 M24 / GF
  // over the ranges of M and g_f (1024 x 63 / 307 = 210 up) to the band search's 13-bit step
  parameter int unsigned Q_LO   = 210,
  parameter int unsigned Q_HI   = 8191
) (
  input  logic                 ckr,
  input  logic                 rst_n,
  input  logic                 run,         // high while the sequencer is in NORM
  input  logic                 qonly,       // at the start: the swallows alone (q16 at N = 12)
  input  logic                 stall,       // HOLD
  input  logic signed [EW-1:0] e,
  input  logic [11:0]          integ16,     // the integrator, 1/16 LSB
  input  logic [11:0]          w16,         // the fine word into the modulator, 1/16 LSB
  input  logic                 c_top,
  input  logic                 c_bottom,
  output logic [3:0]           sub,
  output logic                 f_run,
  output logic signed [8:0]    w_add,       // the wave, whole LSBs
  output logic                 ho_en,
  output logic                 force_up,
  output logic                 force_dn,
  output logic                 swallow,     // p = N + 1 for one division
  output logic                 swallow_dn,  // p = N - 1 for one division
  output logic                 gf_we,       // GF written alone, before the swallows
  output logic                 gf_ok,       // GF (with gf_we or cal_we) a passing g_f reading
  output logic                 i_load,      // HOLD: the integrator back to its level before the
  output logic [11:0]          i_val,       // wave (1/16 LSB), so the held loop does not drift
  output logic                 done,        // from the cycle after cal_we until run falls
  output logic                 cal_we,
  output logic                 q_we,        // the swallows' q16 alone (qonly), with its value:
  output logic [11:0]          q_new,       // 16 f_ref / K_f, 1/16 LSB
  output logic [8:0]           m24_new,
  output logic                 q24_ok,      // with cal_we: the swallows' q16 passed, and its value and
  output logic [12:0]          q24,         // the M that it and GF give, q16 GF / 1024 (1/8 code,
  output logic [8:0]           m24_g,       // saturated at 511), not clamped to M's range, for the gains
  output logic [8:0]           gf_new,
  output logic [7:0]           kc_new,
  output logic                 cal_fail,
  output logic                 kc_hi_we,    // the ratio stored with the results (with done)
  output logic                 kc_hi_bad    // the normalisation failed (with done)
);

  typedef enum logic [3:0] {
    N_IDLE = 4'd0, N_GF = 4'd6, N_GSET = 4'd7, N_SWUP = 4'd8, N_SWDN = 4'd9, N_KC = 4'd10,
    N_CALC = 4'd11
  } sub_e;

  localparam int unsigned CW = 12;          // cycle counter, up to 4095
  localparam int unsigned AW = 25;          // the swallows' sum: NSW x T_SW x 4095 at most

  sub_e           sub_q;
  logic [CW-1:0]  cnt_q;
  logic [15:0]    pn_q;                     // the wave's sequence
  logic [11:0]    uref_q;                   // the integrator before the wave (or the swallows
                                            // alone): the word's level, and HOLD's restore
  logic signed [15:0] a_q;
  logic signed [24:0] b_q;
  logic [CW-1:0]  gsat_q;                   // correlated cycles with e at the TDC's ends
  logic [11:0]    u1_q, u2_q, u3_q;
  logic           s1_q, s2_q, s3_q;
  logic signed [EW-1:0] ep_q;
  logic           gw_q, okg_q;              // GF written, and whether it passed
  logic [8:0]     gfo_q;
  logic [LNSW-1:0] sw_q;                    // the swallow in progress
  // the sum of +-w16 over the swallows' windows, (acc_h + acc_c) 4096 + acc_l: each cycle's w16
  // meets a 12-bit sum, whose carry (-1, 0, +1) reaches the upper part a cycle later
  logic signed [AW-1:0] acc;
  logic [11:0]    acc_l_q;
  logic signed [1:0]  acc_c_q;
  logic signed [AW-13:0] acc_h_q;
  logic signed [13:0] acc_t;
  logic           msat_q;                   // the integrator at an end of its range meanwhile
  logic signed [18:0] isum_q;               // the integrator summed before the forced move, less
                                            // the sum after it (x NAVG): |sum| < 2^18
  logic [24:0]    mq_q;                     // q16 x GF, a bit of GF a cycle at the ratio's start
  logic [15:0]    q16_q;                    // q16 a cycle later: at qfin the sum has held a cycle
  logic           up_q, isat_q, ibig_q;     // ibig: saturated on the side of a ratio over the move's
  logic           kseen_q, ksat;
  logic [7:0]     kc_raw_q;
  logic           fail_q, done_q, ok_q, qmode_q;
  logic [15:0]    gq;
  logic           dbusy, ddone, dgo_q, dstart;
  logic [31:0]    dnum;
  logic [23:0]    dden;

  logic               wave_on, corr_on, tm_next, last_sw, fin, qfin;
  logic signed [1:0]  r;
  logic signed [EW:0] de;
  logic signed [13:0] du;
  logic signed [18:0] di, dk;
  logic signed [AW-1:0] q16s;
  logic [15:0]        q16, gf_raw;
  logic [8:0]         gf_o, m24_o;
  logic [24:0]        mq;
  logic               ok_m, ok_g, ok_k;

  // g_f, first, on the gains in use: a pseudo-random +-SQ LSB wave on the fine word; the phase's
  // step de(j) = e(j) - e(j-1) is correlated with r(j), the wave's sign in the two codes c(j-2),
  // c(j-1) the step sees (0 where they differ): GF = -16384 A / B, A = sum r de,
  // B = sum r (u3 + u2 - 2 u_ref) in 1/16 LSB, so the loop's own response is measured, not
  // assumed. The wave's random walk spreads the phase over codes, so the TDC's rounding averages
  // out where a periodic wave of under a code (g 0.06) stayed inside one code and read nothing.
  // GF is written at once, so the swallows run on the normalised loop.
  // q16 = 16 f_ref / K_f: a swallow of one DCO period (p = N +- 1 once) is made up by the closed
  // loop, the DCO's phase advancing by exactly one period more or less, so the fine word's
  // excursion summed over the recovery is +-f_ref / K_f LSBs whatever the TDC saturates on the
  // way (M up to the physical 37 codes and past the line's 32). Up and down swallows in
  // Thue-Morse order (+ - - + - + + -) take out the fine word's level and its drift to second
  // order: q16 = sum / NSW. M = q16 g / 16, so M24 = 8 M = q16 GF / 1024.
  always_comb begin
    wave_on = (sub_q == N_GF) && (cnt_q >= CW'(T_SET));
    corr_on = wave_on && (cnt_q >= CW'(T_SET + 16));
    r       = (s2_q != s3_q) ? 2'sd0 : (s2_q ? 2'sd1 : -2'sd1);
    de      = $signed({e[EW-1], e}) - $signed({ep_q[EW-1], ep_q});
    du      = 14'($signed({2'b0, u2_q} + {2'b0, u3_q}) - $signed({1'b0, uref_q, 1'b0}));
    dnum    = (a_q < 0) ? (32'(-a_q) << 14) : 32'd0;
    dden    = (b_q > 0) ? b_q[23:0] : 24'd0;
    gf_raw  = (gsat_q > CW'(NGSAT)) ? 16'hffff : ((a_q < 0 && b_q > 0) ? gq : 16'd0);
    ok_g    = gf_raw >= 16'(GF_LO) && gf_raw <= 16'(GF_HI);
    gf_o    = (gf_raw < 16'(GF_LO)) ? 9'(GF_LO) : ((gf_raw > 16'(GF_HI)) ? 9'(GF_HI) : gf_raw[8:0]);
    tm_next = ^(sw_q + 1'b1);                                // the next swallow is down
    last_sw = (sw_q == LNSW'(NSW - 1));
    acc     = ((AW'(acc_h_q) + AW'(acc_c_q)) <<< 12) + AW'(acc_l_q);
    acc_t   = (sub_q == N_SWUP) ? $signed({2'b0, acc_l_q}) + $signed({2'b0, w16})
                                : $signed({2'b0, acc_l_q}) - $signed({2'b0, w16});
    q16s    = (acc + AW'(NSW / 2)) >>> LNSW;
    q16     = (acc <= 0 || msat_q) ? 16'd0 :
              ((q16s > AW'(16'hffff)) ? 16'hffff : q16s[15:0]);
    mq      = (mq_q + 25'd512) >> 10;
    ok_m    = mq >= 25'(M_LO) && mq <= 25'(M_HI);
    m24_o   = (mq < 25'(M_LO)) ? 9'(M_LO) : ((mq > 25'(M_HI)) ? 9'(M_HI) : mq[8:0]);
    ok_k    = kc_raw_q >= 8'(KC_LO) && kc_raw_q <= 8'(KC_HI) && !isat_q;
    ksat    = integ16 == '0 || integ16 == '1 || e >= $signed(EW'(SAT_E)) ||
              e <= -$signed(EW'(SAT_E));
    di      = isum_q;                                      // before - after, x NAVG
    dk      = up_q ? di : -di;
  end

  sdiv #(.NW(32), .DW(24), .QW(16)) u_div (
    .ckr, .rst_n, .start(dstart), .ld(1'b0), .num(dnum), .den(dden), .busy(dbusy), .done(ddone), .q(gq)
  );
  assign dstart = dgo_q && !dbusy && !ddone;

  // the writes, one cycle each, while run is high and HOLD is not
  assign gf_we = (sub_q == N_GSET) && !gw_q && dgo_q && ddone && run && !stall;
  assign fin   = (sub_q == N_CALC) && cnt_q == CW'(1) && !done_q && run && !stall && !qmode_q;
  assign qfin  = (sub_q == N_CALC) && cnt_q == CW'(1) && !done_q && run && !stall && qmode_q;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      sub_q <= N_IDLE; cnt_q <= '0; pn_q <= 16'hace1;
      s1_q <= 1'b0; s2_q <= 1'b0; s3_q <= 1'b0; ep_q <= '0;
      gw_q <= 1'b0; okg_q <= 1'b0; sw_q <= '0; msat_q <= 1'b0;
      up_q <= 1'b0; isat_q <= 1'b0; ibig_q <= 1'b0; kseen_q <= 1'b0;
      dgo_q <= 1'b0;
      done_q <= 1'b0; ok_q <= 1'b0; qmode_q <= 1'b0;
    end else if (!run) begin
      // run fell (the sequencer left NORM): idle at once, nothing kept but cal_fail
      sub_q <= N_IDLE; cnt_q <= '0; dgo_q <= 1'b0; done_q <= 1'b0;
    end else if (stall) begin
      // HOLD: the measurement in progress starts again after it (the correlation from its
      // settling, the swallows from the wait before them, the ratio from its first average);
      // the wave is off meanwhile and the filter frozen
      unique case (sub_q)
        N_GF: cnt_q <= '0;
        N_GSET, N_SWUP, N_SWDN: if (gw_q) begin sub_q <= N_GSET; cnt_q <= '0; end
        N_KC: begin cnt_q <= '0; isat_q <= 1'b0; ibig_q <= 1'b0; kseen_q <= 1'b0; end
        default: ;
      endcase
    end else begin
      // histories for the correlation
      s1_q <= wave_on ? pn_q[0] : 1'b0;  s2_q <= s1_q;  s3_q <= s2_q;
      ep_q <= e;
      cnt_q <= cnt_q + 1'b1;
      unique case (sub_q)
        N_IDLE: begin
          cnt_q   <= '0;
          qmode_q <= qonly;
          if (qonly) begin
            // the swallows alone, from the wait before them; the integrator's level for HOLD
            sub_q <= N_GSET; gw_q <= 1'b1;
          end else begin
            sub_q <= N_GF; gw_q <= 1'b0;
          end
        end
        N_GF: begin
          // x^16 + x^14 + x^13 + x^11 + 1, one bit a cycle
          if (wave_on) pn_q <= {pn_q[0] ^ pn_q[2] ^ pn_q[3] ^ pn_q[5], pn_q[15:1]};
          if (cnt_q == CW'(T_SET + 16 + NCOR - 1)) begin
            sub_q <= N_GSET; cnt_q <= '0; dgo_q <= 1'b1;
          end
        end
        N_GSET: begin
          if (!gw_q) cnt_q <= '0;
          if (gf_we) begin
            gw_q <= 1'b1; dgo_q <= 1'b0; okg_q <= ok_g;
          end
          if (gw_q && cnt_q == CW'(T_G - 1)) begin
            sub_q <= N_SWUP; cnt_q <= '0; sw_q <= '0; msat_q <= 1'b0;
          end
        end
        N_SWUP, N_SWDN: begin
          if (integ16 == '0 || integ16 == '1) msat_q <= 1'b1;
          if (cnt_q == CW'(T_SW - 1)) begin
            cnt_q <= '0;
            sw_q  <= sw_q + 1'b1;
            if (last_sw && qmode_q) begin
              sub_q <= N_CALC;
            end else if (last_sw) begin
              sub_q <= N_KC; isat_q <= 1'b0; ibig_q <= 1'b0; kseen_q <= 1'b0;
            end else if (tm_next) begin
              sub_q <= N_SWDN;
            end else begin
              sub_q <= N_SWUP;
            end
          end
        end
        N_KC: begin
          // 0..63 settle; 64..127 average; 128 force; 129..384 settle; 385..448 average
          // the integrator at an end of its range, or the error at the TDC's ends, after the
          // forced hand-over: saturated, not settled
          if (cnt_q >= CW'(2 * NAVG + 1 + T_KC) && cnt_q < CW'(3 * NAVG + 1 + T_KC) && ksat)
            isat_q <= 1'b1;
          // the first saturation after the move tells the ratio's side (later the phase may wrap
          // past the TDC's range): after a move up (the integrator less the ratio in use) a
          // larger ratio leaves the DCO fast (e < 0) and pulls the integrator to 0; after a move
          // down, the other way
          if (cnt_q > CW'(2 * NAVG) && ksat && !kseen_q) begin
            kseen_q <= 1'b1;
            ibig_q  <= up_q ? (integ16 == '0 || e <= -$signed(EW'(SAT_E)))
                            : (integ16 == '1 || e >= $signed(EW'(SAT_E)));
          end
          if (cnt_q == CW'(2 * NAVG)) begin
            up_q   <= (integ16 >= 12'd2048 && !c_top) || c_bottom;
          end
          if (cnt_q == CW'(3 * NAVG + T_KC)) begin
            sub_q <= N_CALC; cnt_q <= '0;
          end
        end
        N_CALC: begin
          if (fin) begin
            done_q <= 1'b1;
            ok_q   <= ok_m && okg_q && ok_k;
          end
          if (qfin) done_q <= 1'b1;
        end
        default: sub_q <= N_IDLE;
      endcase
    end

  // M24 = q16 GF / 1024 needs q16 x GF only at the results, with q16 (the swallows' sum) and GF
  // final from the ratio's start: one bit of GF a cycle, most significant first, over its first
  // nine cycles (no reset: taken anew from zero each time)
  always_ff @(posedge ckr)
    if (run && !stall && sub_q == N_KC && cnt_q < CW'(9))
      mq_q <= ((cnt_q == '0) ? '0 : mq_q << 1) + (gfo_q[4'd8 - 4'(cnt_q)] ? 25'(q16) : '0);

  // q16 for the swallows alone, registered: the sum is final from N_CALC's first cycle, and qfin
  // comes at its second (HOLD freezes both), so the register holds the same value there; the
  // sequencer's line then starts from a register (no reset: read only with qfin)
  always_ff @(posedge ckr) q16_q <= q16;

  // The measurements' data, each cleared or loaded before it is read: no reset. They move only
  // while run is high (the sequencer in NORM), in step with the sub-states above.
  always_ff @(posedge ckr)
    if (run && stall) begin
      // HOLD: the correlation's and the ratio's sums start again
      if (sub_q == N_GF) begin a_q <= '0; b_q <= '0; gsat_q <= '0; end
      if (sub_q == N_KC) isum_q <= '0;
    end else if (run) begin
      u1_q <= w16;   u2_q <= u1_q;  u3_q <= u2_q;
      unique case (sub_q)
        N_IDLE: begin
          if (qonly) uref_q <= integ16;
          else begin a_q <= '0; b_q <= '0; gsat_q <= '0; end
        end
        N_GF: begin
          if (cnt_q == CW'(T_SET - 1)) uref_q <= integ16;
          if (corr_on) begin
            // r de and r du: 0, or the step negated for r = -1 (inverted, and one carried in)
            a_q <= a_q + ((r[0] ? 16'(de) : 16'(0)) ^ {16{r[1]}}) + 16'(r[1]);
            b_q <= b_q + ((r[0] ? 25'(du) : 25'(0)) ^ {25{r[1]}}) + 25'(r[1]);
            if (e >= $signed(EW'(SAT_E)) || e <= -$signed(EW'(SAT_E))) gsat_q <= gsat_q + 1'b1;
          end
        end
        N_GSET: begin
          if (gf_we) gfo_q <= gf_o;
          if (gw_q && cnt_q == CW'(T_G - 1)) begin
            acc_l_q <= '0; acc_c_q <= '0; acc_h_q <= '0;
          end
        end
        N_SWUP, N_SWDN: begin
          acc_l_q <= acc_t[11:0];
          acc_c_q <= acc_t[13:12];
          acc_h_q <= acc_h_q + (AW-12)'(acc_c_q);
          if (cnt_q == CW'(T_SW - 1) && last_sw && !qmode_q) isum_q <= '0;
        end
        N_KC: begin
          // 0..63 settle; 64..127 average (added); 128 force; 129..384 settle; 385..448 average
          // (taken off)
          if (cnt_q >= CW'(NAVG) && cnt_q < CW'(2 * NAVG))
            isum_q <= isum_q + 19'(integ16);
          if (cnt_q >= CW'(2 * NAVG + 1 + T_KC) && cnt_q < CW'(3 * NAVG + 1 + T_KC))
            isum_q <= isum_q - 19'(integ16);
        end
        N_CALC: begin
          // NAVG = 64 samples of 1/16 LSB: LSBs = sum / 1024, rounded, 0..255; a saturated
          // reading past the range's end on its side
          if (cnt_q == '0)
            kc_raw_q <= isat_q ? (ibig_q ? 8'd255 : 8'd0) : (dk < 0) ? 8'd0 :
                        ((((dk + 19'sd512) >>> 10) > 19'sd255) ? 8'd255 : 8'((dk + 19'sd512) >>> 10));
        end
        default: ;
      endcase
    end

  // cal_fail: kept until the next normalisation's result
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)   fail_q <= 1'b0;
    else if (fin) fail_q <= !(ok_m && okg_q && ok_k);

  assign sub        = sub_q;
  assign f_run      = (sub_q != N_CALC);
  // every output that acts on the loop is zero once run falls, and while HOLD is set
  assign w_add      = (wave_on && run && !stall) ? (pn_q[0] ? 9'(SQ) : -9'(SQ)) : '0;
  // no hand-over while the fine word is waved, summed or averaged: its K_c / K_f step would read
  // as frequency
  assign ho_en      = !((sub_q == N_GF && wave_on) || sub_q == N_SWUP || sub_q == N_SWDN ||
                        sub_q == N_KC || sub_q == N_CALC);
  assign force_up   = (sub_q == N_KC) && cnt_q == CW'(2 * NAVG) && run && !stall &&
                      ((integ16 >= 12'd2048 && !c_top) || c_bottom);
  assign force_dn   = (sub_q == N_KC) && cnt_q == CW'(2 * NAVG) && run && !stall &&
                      !((integ16 >= 12'd2048 && !c_top) || c_bottom);
  assign swallow    = (sub_q == N_SWUP) && cnt_q == '0 && run && !stall;
  assign swallow_dn = (sub_q == N_SWDN) && cnt_q == '0 && run && !stall;
  // HOLD in the wave, the wait after it or the swallows: the integrator, moved by them, is set
  // back to its level before the wave, and the held DCO stays at the locked frequency
  assign i_load     = run && stall && ((sub_q == N_GF && cnt_q >= CW'(T_SET)) || sub_q == N_GSET ||
                                       sub_q == N_SWUP || sub_q == N_SWDN);
  assign i_val      = uref_q;
  assign cal_we     = fin;
  assign done       = done_q;
  assign kc_hi_we   = done_q && ok_q && !qmode_q;
  assign kc_hi_bad  = done_q && !ok_q && !qmode_q;
  // q16 alone: a reading that could be taken (no saturated integrator, a positive sum), within
  // the field of the band search's step
  assign q_we       = qfin && q16_q != '0 && q16_q <= 16'd4095;
  assign q_new      = q16_q[11:0];
  // a passing reading is kept, a failed one clamped to its range (cal_fail set)
  assign gf_new     = gw_q ? gfo_q : gf_o;
  assign m24_new    = m24_o;
  // the passing readings kept whole for the gains: q16, and g through GF (M24 = q16 GF / 1024)
  assign gf_ok      = gf_we ? ok_g : okg_q;
  assign q24_ok     = q16_q >= 16'(Q_LO) && q16_q <= 16'(Q_HI);
  assign q24        = q16_q[12:0];
  assign m24_g      = (mq > 25'd511) ? 9'd511 : mq[8:0];
  assign kc_new     = (kc_raw_q < 8'(KC_LO)) ? 8'(KC_LO) : ((kc_raw_q > 8'(KC_HI)) ? 8'(KC_HI) : kc_raw_q);
  assign cal_fail   = fail_q;

  logic unused;
  assign unused = ^{s1_q, dbusy, q16s[AW-1], mq[24:9]};

endmodule
