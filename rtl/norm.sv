// The normalisation, at N = 24 in lock: M24, GF and K_c / K_f measured.
module norm #(
  parameter int unsigned EW     = 5,
  parameter int unsigned E_OFF  = 15,     // -E_OFF codes: -15 + M fits the TDC up to M = 30
  parameter int unsigned T_RAMP = 16,     // cycles a code while the offset is applied
  parameter int unsigned T_OFF  = 512,    // cycles offset, ramp included
  parameter int unsigned NSUM   = 16,     // cycles an error sum
  parameter int unsigned T_SET  = 256,    // cycles to settle before the square wave
  parameter int unsigned SQ     = 16,     // square wave, +-SQ LSB, period 4
  parameter int unsigned NCOR   = 1024,   // cycles correlated
  parameter int unsigned NAVG   = 64,     // cycles the integrator is averaged, before and after
  parameter int unsigned T_KC   = 256,    // cycles to settle after the forced hand-over
  parameter int unsigned SAT_E  = 15,     // |e| at the TDC's ends: saturated
  parameter int unsigned M_LO   = 96,     // 12 codes in 1/8
  parameter int unsigned M_HI   = 248,    // 31 codes
  parameter int unsigned GF_LO  = 32,     // g 0.0625
  parameter int unsigned GF_HI  = 255,
  parameter int unsigned KC_LO  = 48,
  parameter int unsigned KC_HI  = 127,
  parameter int unsigned GF_TYP = 123     // taken after a failed normalisation
) (
  input  logic                 ckr,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 stall,       // HOLD
  input  logic signed [EW-1:0] e,
  input  logic [11:0]          integ16,     // the integrator, 1/16 LSB
  input  logic [11:0]          w16,         // the fine word into the modulator, 1/16 LSB
  input  logic [7:0]           m24,
  input  logic [7:0]           kckf,
  input  logic                 c_top,
  input  logic                 c_bottom,
  output logic [3:0]           sub,
  output logic                 f_run,
  output logic signed [EW:0]   e_off,       // the filter takes e - e_off
  output logic signed [8:0]    w_add,       // square wave, whole LSBs
  output logic                 ho_en,
  output logic                 force_up,
  output logic                 force_dn,
  output logic                 swallow,
  output logic                 done,
  output logic                 cal_we,
  output logic [7:0]           m24_new,
  output logic [7:0]           gf_new,
  output logic [7:0]           kc_new,
  output logic                 cal_fail,
  output logic                 kc_hi_we,    // the ratio stored with the results
  output logic                 kc_hi_bad    // the normalisation failed
);

  typedef enum logic [3:0] {
    N_IDLE = 4'd0, N_OFFSET = 4'd6, N_MPRE = 4'd7, N_SWAL = 4'd8, N_MPOST = 4'd9,
    N_GF = 4'd10, N_KC = 4'd11, N_CALC = 4'd12
  } sub_e;

  localparam int unsigned CW = 12;          // cycle counter, up to 4095

  sub_e           sub_q;
  logic [CW-1:0]  cnt_q;
  logic [1:0]     ph_q;                     // square wave phase
  logic signed [9:0]  sum_q;                // error sums, NSUM x 16 at most
  logic signed [9:0]  pre1_q, pre2_q;
  logic signed [12:0] msum;                 // 16 M: post - pre2 - 2 (pre2 - pre1)
  logic [8:0]     m8_q;
  logic signed [15:0] a_q;
  logic signed [24:0] b_q;
  logic [11:0]    u1_q, u2_q, u3_q;
  logic           s1_q, s2_q, s3_q;
  logic signed [EW-1:0] ep_q;
  logic [17:0]    isum_q, ibef_q;
  logic           up_q, fail_q, swal_q, dstart, isat_q;
  logic [15:0]    gq;
  logic           dbusy, ddone, dgo_q;
  logic [7:0]     kc_meas_q;
  logic signed [18:0] di;
  logic [31:0]    dnum;
  logic [23:0]    dden;

  logic s_now, wave_on, corr_on;
  logic signed [1:0] r;
  logic signed [EW:0] de;

  // M = (post - pre2 - 2 (pre2 - pre1)) / NSUM: the frozen loop's residual frequency error drifts
  // the phase linearly, and the second difference takes it out. g_f: de(j) = e(j) - e(j-1) is
  // correlated with r(j), the wave's sign in the two codes c(j-2), c(j-1) the step sees (0 where
  // they differ): GF = -16384 A / B, A = sum r de, B = sum r (u3 + u2) in 1/16 LSB, so the loop's
  // own response is measured, not assumed.
  always_comb begin
    s_now   = !ph_q[1];                                      // +, +, -, -
    wave_on = (sub_q == N_GF) && (cnt_q >= CW'(T_SET));
    corr_on = wave_on && (cnt_q >= CW'(T_SET + 16));
    r       = (s2_q != s3_q) ? 2'sd0 : (s2_q ? 2'sd1 : -2'sd1);
    de      = $signed({e[EW-1], e}) - $signed({ep_q[EW-1], ep_q});
    di      = $signed({1'b0, ibef_q}) - $signed({1'b0, isum_q});  // before - after, x NAVG
    msum    = 13'(sum_q + 10'(e)) - 13'sd3 * 13'(pre2_q) + 13'sd2 * 13'(pre1_q);
    dnum    = (a_q < 0) ? (32'(-a_q) << 14) : 32'd0;
    dden    = (b_q > 0) ? b_q[23:0] : 24'd0;
  end

  sdiv #(.NW(32), .DW(24), .QW(16)) u_div (
    .ckr, .rst_n, .start(dstart), .num(dnum), .den(dden), .busy(dbusy), .done(ddone), .q(gq)
  );
  assign dstart = dgo_q && !dbusy && !ddone;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      sub_q <= N_IDLE; cnt_q <= '0; ph_q <= '0; sum_q <= '0; pre1_q <= '0; pre2_q <= '0; m8_q <= '0;
      a_q <= '0; b_q <= '0; u1_q <= '0; u2_q <= '0; u3_q <= '0; s1_q <= 1'b0; s2_q <= 1'b0;
      s3_q <= 1'b0; ep_q <= '0; isum_q <= '0; ibef_q <= '0; up_q <= 1'b0; fail_q <= 1'b0;
      swal_q <= 1'b0; dgo_q <= 1'b0; kc_meas_q <= '0; isat_q <= 1'b0;
    end else if (!stall) begin
      // histories for the correlation
      u1_q <= w16;   u2_q <= u1_q;  u3_q <= u2_q;
      s1_q <= wave_on ? s_now : 1'b0;  s2_q <= s1_q;  s3_q <= s2_q;
      ep_q <= e;
      swal_q <= 1'b0;
      cnt_q <= cnt_q + 1'b1;
      unique case (sub_q)
        N_IDLE: begin
          cnt_q <= '0;
          if (start) sub_q <= N_OFFSET;
        end
        N_OFFSET:
          if (cnt_q == CW'(T_OFF - 1)) begin sub_q <= N_MPRE; cnt_q <= '0; sum_q <= '0; end
        N_MPRE: begin
          if (cnt_q >= 2) sum_q <= sum_q + 10'(e);
          if (cnt_q == CW'(NSUM + 1)) begin
            pre1_q <= sum_q + 10'(e);
            sum_q  <= '0;
          end
          if (cnt_q == CW'(2 * NSUM + 1)) begin
            pre2_q <= sum_q + 10'(e);
            sub_q  <= N_SWAL; cnt_q <= '0; swal_q <= 1'b1;
          end
        end
        N_SWAL:
          if (cnt_q == CW'(NSUM - 1)) begin sub_q <= N_MPOST; cnt_q <= '0; sum_q <= '0; end
        N_MPOST: begin
          sum_q <= sum_q + 10'(e);
          if (cnt_q == CW'(NSUM - 1)) begin
            m8_q  <= 9'(msum >>> 1);
            if (msum < 0 || msum > 13'sd511) m8_q <= '0;
            sub_q <= N_GF; cnt_q <= '0; a_q <= '0; b_q <= '0; ph_q <= '0;
          end
        end
        N_GF: begin
          if (wave_on) ph_q <= ph_q + 1'b1;
          if (corr_on) begin
            a_q <= a_q + 16'(r * de);
            b_q <= b_q + 25'(r * $signed({2'b0, u2_q} + {2'b0, u3_q}));
          end
          if (cnt_q == CW'(T_SET + 16 + NCOR - 1)) begin
            sub_q <= N_KC; cnt_q <= '0; isum_q <= '0; isat_q <= 1'b0;
          end
        end
        N_KC: begin
          // 0..63 settle from the wave; 64..127 average; 128 force; 129..384 settle; 385..448
          if ((cnt_q >= CW'(NAVG) && cnt_q < CW'(2 * NAVG)) ||
              (cnt_q >= CW'(2 * NAVG + 1 + T_KC) && cnt_q < CW'(3 * NAVG + 1 + T_KC)))
            isum_q <= isum_q + 18'(integ16);
          // the integrator at an end of its range, or the error at the TDC's ends, after the
          // forced hand-over: saturated, not settled
          if (cnt_q >= CW'(2 * NAVG + 1 + T_KC) && cnt_q < CW'(3 * NAVG + 1 + T_KC) &&
              (integ16 == '0 || integ16 == '1 || e >= $signed(EW'(SAT_E)) ||
               e <= -$signed(EW'(SAT_E))))
            isat_q <= 1'b1;
          if (cnt_q == CW'(2 * NAVG)) begin
            ibef_q <= isum_q;
            isum_q <= '0;
            up_q   <= (integ16 >= 12'd2048 && !c_top) || c_bottom;
          end
          if (cnt_q == CW'(3 * NAVG + T_KC)) begin
            sub_q <= N_CALC; cnt_q <= '0; dgo_q <= 1'b1;
          end
        end
        N_CALC: begin
          if (cnt_q == CW'(1)) begin
            // NAVG = 64 samples of 1/16 LSB: LSBs = sum / 1024, rounded
            kc_meas_q <= 8'(((up_q ? di : -di) + 19'sd512) >>> 10);
            if ((up_q ? di : -di) < 0 || (((up_q ? di : -di) + 19'sd512) >>> 10) > 19'sd255 ||
                isat_q)
              kc_meas_q <= '0;
          end
          if (ddone) begin
            dgo_q <= 1'b0;
            sub_q <= N_IDLE;
          end
        end
        default: sub_q <= N_IDLE;
      endcase
    end

  // the result, one cycle: written with cal_we, cal_fail kept until the next normalisation. A
  // result out of range fails it all: GF takes GF_TYP, M24 and KCKF stay, the loop stays closed.
  logic ok_m, ok_g, ok_k, fin;
  assign fin  = (sub_q == N_CALC) && ddone && !stall;
  assign ok_m = m8_q >= 9'(M_LO) && m8_q <= 9'(M_HI);
  assign ok_g = gq >= 16'(GF_LO) && gq <= 16'(GF_HI) && b_q > 0 && a_q < 0;
  assign ok_k = kc_meas_q >= 8'(KC_LO) && kc_meas_q <= 8'(KC_HI);

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)   fail_q <= 1'b0;
    else if (fin) fail_q <= !(ok_m && ok_g && ok_k);

  assign sub      = sub_q;
  assign f_run    = (sub_q != N_MPRE) && (sub_q != N_SWAL) && (sub_q != N_MPOST) && (sub_q != N_CALC);
  // the offset, one code every T_RAMP cycles (a ramp the type-2 loop follows without a lag,
  // where a step would throw the phase past the TDC's end and leave it there)
  logic [CW-1:0] ramp;
  assign ramp     = cnt_q / CW'(T_RAMP);
  assign e_off    = (sub_q != N_OFFSET)          ? '0 :
                    (ramp >= CW'(E_OFF))         ? -(EW+1)'(E_OFF) : -(EW+1)'(ramp);
  assign w_add    = wave_on ? (s_now ? 9'(SQ) : -9'(SQ)) : '0;
  assign ho_en    = !((sub_q == N_GF && wave_on) || sub_q == N_KC || sub_q == N_CALC);
  assign force_up = (sub_q == N_KC) && cnt_q == CW'(2 * NAVG) && !stall &&
                    ((integ16 >= 12'd2048 && !c_top) || c_bottom);
  assign force_dn = (sub_q == N_KC) && cnt_q == CW'(2 * NAVG) && !stall && !force_up;
  assign swallow  = swal_q;
  assign done     = fin;
  assign cal_we   = fin;
  assign kc_hi_we  = fin && ok_m && ok_g && ok_k;
  assign kc_hi_bad = fin && !(ok_m && ok_g && ok_k);
  assign m24_new  = (ok_m && ok_g && ok_k) ? m8_q[7:0] : m24;
  assign gf_new   = (ok_m && ok_g && ok_k) ? gq[7:0] : 8'(GF_TYP);
  assign kc_new   = (ok_m && ok_g && ok_k) ? kc_meas_q : kckf;
  assign cal_fail = fail_q;

  logic unused;
  assign unused = ^{s1_q, dbusy};

endmodule
