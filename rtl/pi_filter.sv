// Proportional-integral loop filter with the coarse hand-over; all arithmetic saturates.
module pi_filter #(
  // IW: fine-row integer bits, the 8-bit binary fine row fine[7:0]
  parameter int unsigned IW = 8,
  // FW: fractional bits to the modulator
  parameter int unsigned FW = 8,
  // FI: integrator fractional bits. beta = 0.018 needs 2^-FI <= 1 % of beta: FI = 12
  //     gives a quantisation error of 0.6 % on beta and 0.02 % on alpha.
  parameter int unsigned FI = 12,
  // EW: phase-error width (tdc_decode: -16..+15)
  parameter int unsigned EW = 5,
  // AW, BTW: widths of alpha (up to 16383 at FI = 12: 4 LSB a code) and beta
  parameter int unsigned AW = 14,
  parameter int unsigned BTW = 10,
  // Gear shift: beta x 2^GB_SH (x4); alpha's comes as alpha_g
  parameter int unsigned GB_SH = 2,
  // Hand-over window on the integer fine word, the middle half of 0..2^IW - 1:
  //   HO_LO = 2^IW / 4 = 64, HO_HI = 3 x 2^IW / 4 - 1 = 191
  parameter int unsigned HO_LO = (1 << IW) / 4,
  parameter int unsigned HO_HI = 3 * (1 << IW) / 4 - 1,
  // KC_MAX = HO_HI - HO_LO = 127, the window's width: a larger K_c/K_f would throw the
  //          integrator across the whole window and back on the next update; the ratios
  //          (typical K_c/K_f 90 to 110, 1/16 LSB) are clamped to 1..KC_MAX
  parameter int unsigned KC_MAX = HO_HI - HO_LO,
  // KC_CLAMP: 0 where the ratios come clamped to 1..KC_MAX already (kc_line's clamp16)
  parameter bit          KC_CLAMP = 1'b1,
  // KW: whole bits of the ratios, up to 255
  parameter int unsigned KW = 8
) (
  input  logic                 ckr,
  input  logic                 rst_n,
  input  logic signed [EW-1:0] e,
  input  logic [AW-1:0]        alpha,
  input  logic [AW:0]          alpha_g,      // proportional gain with the gear shift (up to 2 alpha)
  input  logic [BTW-1:0]       beta,
  input  logic                 load,         // integrator <= load_val
  input  logic [IW+FI-1:0]     load_val,
  input  logic                 run,          // filter updates (TRACK after the blanking, LOCKED)
  input  logic                 gear,         // alpha_g, beta x4
  input  logic                 ho_en,        // hand-over allowed
  input  logic                 force_up,     // forced hand-over up (matrix +1, integrator -K_c/K_f)
  input  logic                 force_dn,     // forced hand-over down
  input  logic signed [IW:0]   w_add,        // added to the fine word, whole LSBs
  input  logic [KW+3:0]        kc_up16,      // K_c/K_f for a move up, 1/16 fine LSB
  input  logic [KW+3:0]        kc_dn16,      // and for a move down
  input  logic                 c_top,        // coarse matrix full: no move up
  input  logic                 c_bottom,     // coarse matrix empty: no move down
  output logic [IW-1:0]        w_int,        // fine word, integer part (registered in dsm1)
  output logic [FW-1:0]        w_frac,       // fine word, fractional bits to the modulator
  output logic                 ho_up,        // coarse +1 unit in this update
  output logic                 ho_dn,        // coarse -1 unit in this update
  output logic [IW+FI-1:0]     integ         // the integrator, for read-back
);

  // UW: the held word, IW integer + FI fractional bits, 0 .. 2^IW - 2^-FI
  localparam int unsigned UW = IW + FI;
  // SW: signed work width, +-2^(IW+2) = +-1024 LSB: holds I (0..256) + alpha x 2 x 16 (20 LSB,
  //     with margin for a larger alpha after normalisation) and I -+ KC_MAX (127 LSB)
  localparam int unsigned SW = UW + 3;
  localparam logic signed [SW-1:0] W_MAX = SW'((64'd1 << UW) - 1);
  localparam logic signed [SW-1:0] LO = SW'(HO_LO) <<< FI;
  localparam logic signed [SW-1:0] HI = SW'(HO_HI + 1) <<< FI;

  logic [UW-1:0] integ_q, integ_d;

  logic signed [SW-1:0] pa, ib, p, i1, i2, kcu, kcd, w, wa;

  logic signed [SW-1:0] pa_m, ib_m;              // alpha e and beta e, exact (under 2^19 and 2^14)
  bmul #(.AW(EW), .BW(AW+2), .YW(SW)) u_pa (.a(e), .b($signed({1'b0, gear ? alpha_g : {1'b0, alpha}})), .y(pa_m));
  bmul #(.AW(EW), .BW(BTW+1), .YW(SW)) u_ib (.a(e), .b($signed({1'b0, beta})), .y(ib_m));

  function automatic logic [KW+3:0] kc_clamp(input logic [KW+3:0] v);
    if (v > (KW+4)'(KC_MAX * 16)) return (KW+4)'(KC_MAX * 16);
    else if (v < (KW+4)'(16))     return (KW+4)'(16);
    else                          return v;
  endfunction

  function automatic logic signed [SW-1:0] sat(input logic signed [SW-1:0] x);
    if (x < 0)          return '0;
    else if (x > W_MAX) return W_MAX;
    else                return x;
  endfunction

  always_comb begin
    // the gains times e (Booth on e: three digits), then the gear shift
    pa   = pa_m;
    ib   = ib_m;
    if (gear) ib = ib <<< GB_SH;
    wa   = SW'(w_add) <<< FI;
    kcu  = SW'(KC_CLAMP ? kc_clamp(kc_up16) : kc_up16) <<< (FI - 4);
    kcd  = SW'(KC_CLAMP ? kc_clamp(kc_dn16) : kc_dn16) <<< (FI - 4);

    p  = run ? pa : '0;
    i1 = run ? sat($signed({{(SW-UW){1'b0}}, integ_q}) + ib)
             : $signed({{(SW-UW){1'b0}}, integ_q});

    // The window is checked on the integrator, not on w: the proportional part swings 10 LSB
    // (20 geared) with the phase error and would move the coarse word back and forth. A move
    // takes -+K_c/K_f from the integrator in the same update, so the frequency stays.
    ho_up = ((run && ho_en && i1 >= HI) || force_up) && !c_top;
    ho_dn = ((run && ho_en && i1 <  LO) || force_dn) && !c_bottom && !ho_up;
    if (ho_up)      i2 = sat(i1 - kcu);
    else if (ho_dn) i2 = sat(i1 + kcd);
    else            i2 = i1;

    w = sat(p + i2 + wa);

    if (load) integ_d = load_val;
    else      integ_d = i2[UW-1:0];
  end

  assign w_int  = w[UW-1:FI];
  assign w_frac = w[FI-1 -: FW];

  // w is saturated to 0 .. 2^IW - 2^-FI: its top bits are zero; the FI - FW bits below the
  // modulator's input are dropped (a bias under 2^-FW LSB, inside the loop's integrator)
  logic unused_w;
  assign unused_w = ^{w[SW-1:UW], w[FI-FW-1:0]};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) integ_q <= '0;
    else        integ_q <= integ_d;

  assign integ = integ_q;

endmodule
