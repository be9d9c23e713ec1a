// K_c / K_f along the coarse code, a line through the ratios measured at two codes.
module kc_line #(
  parameter int unsigned CW = 6,     // units, 0..32
  parameter int unsigned DXW = 4,    // the shifter's step, -7..7
  parameter int unsigned KC_HI = 127  // the largest ratio, whole LSBs (the hand-over window)
) (
  input  logic          ckr,
  input  logic          rst_n,
  input  logic [CW-1:0] units,        // units on
  input  logic signed [DXW-1:0] dx,   // units moved at this edge (the shifter's step): units + dx next
  input  logic [7:0]    kckf,         // the high point's ratio (register KCKF)
  input  logic [7:0]    kckf_nx,      // KCKF after this edge
  input  logic          flat,         // NORM_OFF: KCKF alone, as before both points exist
  input  logic          meas_ho,      // the normalisation's forced hand-over, this update
  input  logic          meas_up,      // its direction
  input  logic          meas_hi_we,   // a good measurement at N = 24 (KCKF written with it)
  input  logic          meas_hi_bad,  // a failed one
  input  logic          meas_lo_we,   // a good measurement at N = N_LO (sequencer)
  input  logic [7:0]    meas_kc,      // its ratio
  input  logic [CW+1:0] meas_x,       // and its half unit
  input  logic          lrn_lo_we,    // the learning in lock moves the point nearer the hand-over
  input  logic [7:0]    lrn_lo,
  output logic [7:0]    kc_lo,        // the low point's ratio
  output logic          near_lo,      // units nearer the low point than the high one
  output logic [11:0]   kc_up16,      // ratio for a move up from units, 1/16 LSB
  output logic [11:0]   kc_dn16,      // and for a move down
  output logic          wait_q16      // a new point's slope not yet computed: hold the hand-over
);

  localparam int unsigned XW = CW + 2;     // half units, signed
  // PW: 16 (16 KCKF +- qh) + s q (2u - x_hi) + 8: |q| <= 65535 times |2u - x_hi| <= 65 is under
  //     2^22, 256 KCKF + 16 |qh| under 2^17: 24 bits signed
  localparam int unsigned PW = 24;

  logic [XW-1:0]  x_meas_q, x_hi_q, x_lo_q;
  logic [7:0]     r_lo_q, kc_seen_q;
  logic           hi_ok_q, lo_ok_q, dirty_q, go, q_ok_q;
  logic [15:0]    q_q, q_div;
  logic           s_q, busy, done;
  logic signed [XW:0]  dx_p, d_x;
  logic signed [8:0]   dr, dr_abs;
  logic signed [XW:0]  dx_abs;
  logic [15:0]    num;
  logic [7:0]     den;
  logic signed [20:0] r_up, r_dn, qh_n;
  logic [3:0]     dxm;
  logic [8:0][PW-1:0] qsm;
  logic signed [PW-1:0] pq_n, pb, pm, pbu, pbd, pu_q, pd_q, pu_d, pd_d;
  logic signed [16:0] qs_n;
  logic [15:0]    q_n;
  logic           s_n, on, xne_q;
  logic [XW-1:0]  x_hi_n;
  logic signed [XW:0] d_x_n;

  // A move from u to u + 1 units takes the ratio at the half unit x = 2u + 1:
  //   r16(x) = 16 KCKF + s q (x - x_hi) / 16,  q = 256 |r_lo - r_hi| / |x_lo - x_hi|  (s: sign)
  // The ratios up and down before the clamp, 16 r16 + s q (2u - x_hi) + 8 with r16 = 16 KCKF +- qh,
  // are registered, taken each cycle from the next cycle's KCKF, slope, high point and units
  // (units + dx), so they come from a register at every edge, with no multiplier or sum between
  // the units and the filter's hand-over or the band search's moves: only the clamp.
  always_comb begin
    dr   = $signed({1'b0, r_lo_q}) - $signed({1'b0, kckf});
    dx_p = $signed({1'b0, x_lo_q}) - $signed({1'b0, x_hi_q});
    dr_abs = (dr < 0) ? -dr : dr;
    dx_abs = (dx_p < 0) ? -dx_p : dx_p;
    den  = 8'(dx_abs);
    num  = {dr_abs[7:0], 8'd0} + 16'(den >> 1);      // q rounded
    on   = hi_ok_q && lo_ok_q && q_ok_q && !flat && xne_q;
    // the ratio at the current code (x = 2 units), and half a unit either side
    d_x  = $signed({1'b0, units, 1'b0}) - $signed({1'b0, x_hi_q});
    // the next cycle's slope (a division done now) and high point (measured now)
    q_n    = done ? q_div : q_q;
    s_n    = done ? ((dr < 0) != (dx_p < 0)) : s_q;
    x_hi_n = meas_hi_we ? x_meas_q : x_hi_q;
    qs_n   = s_n ? -$signed({1'b0, q_n}) : $signed({1'b0, q_n});
    // at the next units, units + dx: the step, which comes late in the cycle, picks a multiple of
    // 2 s q ready beforehand and meets one sum
    d_x_n  = $signed({1'b0, units, 1'b0}) - $signed({1'b0, x_hi_n});
    pb     = pq_n + PW'(8);
    qsm[0] = '0;
    qsm[1] = PW'(qs_n) <<< 1;
    qsm[2] = PW'(qs_n) <<< 2;
    qsm[3] = (PW'(qs_n) <<< 2) + (PW'(qs_n) <<< 1);
    qsm[4] = PW'(qs_n) <<< 3;
    qsm[5] = (PW'(qs_n) <<< 3) + (PW'(qs_n) <<< 1);
    qsm[6] = (PW'(qs_n) <<< 3) + (PW'(qs_n) <<< 2);
    qsm[7] = (PW'(qs_n) <<< 4) - (PW'(qs_n) <<< 1);
    qsm[8] = PW'(qs_n) <<< 4;
    // KCKF with half a unit's change either side, in 1/256 LSB (the next KCKF and slope), added
    // before the step: the registers hold 16 (16 KCKF +- qh) + s q (2u - x_hi) + 8, and the ratio
    // is their value / 16, floored (a multiple of 16 added commutes with the floor)
    qh_n   = (21'(qs_n) + 21'sd8) >>> 4;             // half a unit's change, 1/16 LSB, rounded
    pbu    = pb + (PW'({kckf_nx, 8'd0}) + PW'(qh_n <<< 4));
    pbd    = pb + (PW'({kckf_nx, 8'd0}) - PW'(qh_n <<< 4));
    dxm    = dx[DXW-1] ? 4'(-dx) : 4'(dx);
    // the multiple, negated for a step down (inverted, and one carried in)
    pm     = $signed(qsm[dxm]) ^ {PW{dx[DXW-1]}};
    pu_d   = pbu + pm + PW'(dx[DXW-1]);
    pd_d   = pbd + pm + PW'(dx[DXW-1]);
    r_up = on ? 21'(pu_q >>> 4) : $signed({9'd0, kckf, 4'd0});
    r_dn = on ? 21'(pd_q >>> 4) : $signed({9'd0, kckf, 4'd0});
  end

  // s q (2u - x_hi) at the next units (Booth on 2u - x_hi: five digits)
  bmul #(.AW(XW+1), .BW(17), .YW(PW)) u_pq (.a(d_x_n), .b(qs_n), .y(pq_n));

  // clamped to 1..KC_HI LSB, the filter's range (it takes them as they come): a ratio written with
  // NORM_OFF is used as written
  function automatic logic [11:0] clamp16(input logic signed [20:0] v);
    if (v < $signed(21'(16)))              return 12'(16);
    else if (v > $signed(21'(KC_HI * 16))) return 12'(KC_HI * 16);
    else                                   return v[11:0];
  endfunction

  assign kc_up16 = clamp16(r_up);
  assign kc_dn16 = clamp16(r_dn);

  // nearer the low point: |2u - x_lo| < |2u - x_hi|
  logic signed [XW:0] d_lo;
  assign d_lo    = $signed({1'b0, units, 1'b0}) - $signed({1'b0, x_lo_q});
  assign near_lo = on && (((d_lo < 0) ? -d_lo : d_lo) < ((d_x < 0) ? -d_x : d_x));
  assign kc_lo   = r_lo_q;
  assign wait_q16 = hi_ok_q && lo_ok_q && !q_ok_q && !flat;

  logic unused;
  assign unused = ^{dr_abs[8], dx_abs[XW]};   // |dr| <= 255, |dx| <= 2^XW - 1

  // the slope, recomputed after a point moves
  sdiv #(.NW(16), .DW(8), .QW(16)) u_div (
    .ckr, .rst_n, .start(go), .ld(1'b0), .num, .den, .busy, .done, .q(q_div)
  );
  assign go = dirty_q && !busy && !done;

  // the ratios before the clamp, x 16: no reset, taken anew at every edge
  always_ff @(posedge ckr) begin
    pu_q <= pu_d;
    pd_q <= pd_d;
  end

  // the slope and the forced move's half unit: no reset, written before they are read (q_ok,
  // meas_hi_we)
  always_ff @(posedge ckr) begin
    if (done) begin
      q_q <= q_div;
      s_q <= (dr < 0) != (dx_p < 0);
    end
    if (meas_ho) x_meas_q <= meas_up ? XW'({units, 1'b1}) : XW'({units, 1'b0}) - XW'(1);
  end

  // the two points at different half units, after this edge (a comparator off the ratios' path)
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) xne_q <= 1'b0;
    else        xne_q <= (meas_lo_we ? meas_x : x_lo_q) != x_hi_n;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      x_hi_q <= '0; x_lo_q <= '0; r_lo_q <= 8'(KC_HI); kc_seen_q <= '0;
      hi_ok_q <= 1'b0; lo_ok_q <= 1'b0; dirty_q <= 1'b0; q_ok_q <= 1'b0;
    end else begin
      kc_seen_q <= kckf;
      if (meas_hi_we) begin
        x_hi_q  <= x_meas_q;
        hi_ok_q <= 1'b1;
        lo_ok_q <= 1'b0;
      end else if (meas_hi_bad) begin
        hi_ok_q <= 1'b0;
        lo_ok_q <= 1'b0;
      end
      if (meas_lo_we) begin
        x_lo_q  <= meas_x;
        r_lo_q  <= meas_kc;
        lo_ok_q <= 1'b1;
      end else if (lrn_lo_we) begin
        r_lo_q  <= lrn_lo;
      end
      if (go) dirty_q <= 1'b0;
      if (meas_hi_we || meas_lo_we || lrn_lo_we || kckf != kc_seen_q) dirty_q <= 1'b1;
      if (done) q_ok_q <= q_ok_q || !dirty_q;
      // a measured point waits for its own slope (a learned one goes on with the last slope)
      if (meas_hi_we || meas_hi_bad || meas_lo_we) q_ok_q <= 1'b0;
    end

endmodule
