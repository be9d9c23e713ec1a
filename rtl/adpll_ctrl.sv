// adpll_ctrl: the ADPLL's loop logic, one clock (ckr, the reference's falling edge, buffered).
//
//   tdc_q -> tdc_decode (e) -> pi_filter (w, hand-over) -> dsm1 (fine, dith)
//                                        \-> smart_shifter (row_on, row_sel, col)
//   sequencer: RESET -> PRESET -> TRACK -> LOCKED; p, restart, lock
//
// Latency (architecture, "Loop gains (R1)"): the taps are sampled at ckr edge k and the new
// code (fine, dith, matrix) is registered at ckr edge k+1, 1.5 T_ref after the reference edge
// the TDC measured. Every output comes from a register (lol and cal_fail are constant 0 in this
// cut: loss of lock and normalisation come later). div is the divider's output, for the
// frequency counter of the band search; it is not used in this cut.
//
// Signs: e > 0 (more than NQ/2 = 16 ones: the divider edge is late, the DCO slow) moves the
// fine word and, through the hand-over, the matrix up (more units on, higher frequency).
module adpll_ctrl #(
  // NQ: TDC taps, 32 steps; EW = log2(NQ) = 5: e signed -16..+15
  parameter int unsigned NQ = 32,
  parameter int unsigned EW = $clog2(NQ),
  // NR x NC coarse matrix, 4 x 8 = 32 units (K_c about 220 MHz at tt); SW = log2(NC) = 3 shift
  // stages, +-7 units an update (architecture, "DCO", "Smart shifter")
  parameter int unsigned NR = 4,
  parameter int unsigned NC = 8,
  parameter int unsigned SW = $clog2(NC),
  // CW = log2(NR x NC + 1) = 6: preset_coarse holds 0..32 units
  parameter int unsigned CW = $clog2(NR * NC + 1),
  // IW + FW: fine word, 8 integer (fine[7:0], 255 K_f about 510 MHz >= 2 K_c at any corner)
  // + 8 fractional bits (architecture, "Logic", PI filter)
  parameter int unsigned IW = 8,
  parameter int unsigned FW = 8,
  // KW: kc_ratio = K_c/K_f in fine LSBs (about 110 at tt), up to 2^KW - 1 = 255; the filter
  //     clamps it to 1..127, the hand-over window's width
  parameter int unsigned KW = 8,
  // ALPHA, BETA at FI fractional bits: round(2^12 a/g), round(2^12 b/g) with a = 0.14,
  // b = 0.004, g = 0.22 (architecture, "Loop gains (R1)"); see pi_filter
  parameter int unsigned FI = 12,
  parameter int unsigned ALPHA = 2607,
  parameter int unsigned BETA = 74
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic [NQ-1:0]     tdc_q,
  input  logic              div,
  input  logic [4:0]        n_cfg,
  input  logic [CW-1:0]     preset_coarse,
  input  logic [IW-1:0]     preset_fine,
  input  logic [KW-1:0]     kc_ratio,
  output logic [NR-1:0]     row_on,
  output logic [NR-1:0]     row_sel,
  output logic [NC-1:0]     col,
  output logic [IW-1:0]     fine,
  output logic              dith,
  output logic [4:0]        p,
  output logic              restart,
  output logic              lock,
  output logic              lol,
  output logic              cal_fail,
  output logic [EW-1:0]     dbg_e,      // e, -16..+15, two's complement, one ckr later
  output logic [2:0]        dbg_state,
  output logic [IW+3:0]     dbg_i       // integrator, 1/16 fine LSB (its 8 + 4 top bits)
);

  logic signed [EW-1:0] e;
  logic signed [SW:0]   dx, walk_dx;
  logic [IW-1:0]        w_int;
  logic [FW-1:0]        w_frac;
  logic                 f_load, f_run, f_gear, ho_up, ho_dn, c_top, c_bottom;
  logic [EW-1:0]        dbg_e_q;
  logic [IW+FI-1:0]     integ;

  tdc_decode #(.NQ(NQ), .EW(EW)) u_decode (
    .ckr, .rst_n, .tdc_q, .e
  );

  sequencer #(.NU(NR * NC), .PW(CW), .DW(SW), .EW(EW)) u_seq (
    .ckr, .rst_n, .e, .n_cfg, .preset_coarse,
    .state(dbg_state), .walk_dx, .f_load, .f_run, .f_gear,
    .p, .restart, .lock, .lol, .cal_fail
  );

  pi_filter #(.IW(IW), .FW(FW), .FI(FI), .EW(EW), .ALPHA(ALPHA), .BETA(BETA), .KW(KW)) u_filter (
    .ckr, .rst_n, .e, .load(f_load), .run(f_run), .gear(f_gear), .preset_fine, .kc_ratio,
    .c_top, .c_bottom, .w_int, .w_frac, .ho_up, .ho_dn, .integ
  );

  dsm1 #(.IW(IW), .FW(FW)) u_dsm (
    .ckr, .rst_n, .w_int, .w_frac, .fine, .dith
  );

  // The matrix moves by the preset walk in PRESET and by the hand-over in TRACK and LOCKED.
  always_comb begin
    if (ho_up)      dx = (SW+1)'(1);
    else if (ho_dn) dx = -(SW+1)'(1);
    else            dx = walk_dx;
  end

  smart_shifter #(.NR(NR), .NC(NC), .SW(SW)) u_shifter (
    .ckr, .rst_n, .dx, .row_on, .row_sel, .col, .at_top(c_top), .at_bottom(c_bottom)
  );

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) dbg_e_q <= '0;
    else        dbg_e_q <= e;

  assign dbg_e = dbg_e_q;
  assign dbg_i = integ[IW+FI-1 -: IW+4];

  logic unused_integ;
  assign unused_integ = ^integ[FI-5:0];

  // div is kept as a port for the frequency counter (band search), not in this cut
  logic unused_div;
  assign unused_div = div;

endmodule
