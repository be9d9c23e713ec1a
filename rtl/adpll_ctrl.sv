// The ADPLL's loop logic, on one clock: ckr, the reference's falling edge, buffered.
module adpll_ctrl #(
  // register reset values (straps): after reset the IP starts by itself at N_RST when CTRL's EN
  // is set (CTRL_RST bit 0)
  parameter int unsigned N_RST        = 24,
  parameter logic [7:0]  CTRL_RST     = 8'h01,
  parameter int unsigned PRESET_C_RST = 15,    // units: 6 GHz at tt
  parameter int unsigned PRESET_F_RST = 128,
  parameter int unsigned M24_RST      = 182,   // 22.8 codes, tt (1/8 code, 9 bits)
  parameter int unsigned GF_RST       = 123,   // g_f 0.24, tt (1/512, 9 bits)
  parameter int unsigned KCKF_RST     = 78,    // K_c / K_f in use at the first point's forced move: near the low end of the 67 to 104 read over the corners and doubled wires, where K_f is largest (doc/failures/logic-kckf-strap-forced-move.md)
  parameter int unsigned BW_RST       = 16,
  // DSM_SEED: the fine modulator's LFSR state at reset (dsm1 SEED; 0 is taken as 1)
  parameter logic [15:0] DSM_SEED     = 16'hACE1,
  // NQ: TDC taps, 32 steps; EW = log2(NQ) = 5: e signed -16..+15
  parameter int unsigned NQ = 32,
  parameter int unsigned EW = $clog2(NQ),
  // NR x NC coarse matrix, 4 x 8 = 32 units; SW = log2(NC) = 3 shift stages, +-7 units an update
  parameter int unsigned NR = 4,
  parameter int unsigned NC = 8,
  parameter int unsigned SW = $clog2(NC),
  // CW = log2(NR x NC + 1) = 6: coarse counts 0..32 units
  parameter int unsigned CW = $clog2(NR * NC + 1),
  // IW + FW: fine word, 8 integer + 8 fractional bits
  parameter int unsigned IW = 8,
  parameter int unsigned FW = 8,
  // FI: the integrator's fractional bits (12)
  parameter int unsigned FI = 12,
  // AW, BTW: alpha and beta widths at FI fractional bits (alpha up to 19,600 at the smallest g
  //          normalisation accepts)
  parameter int unsigned AW = 15,
  parameter int unsigned BTW = 10,
  // GCAP: the geared alpha's cap per unit of N where the gains are not normalised (gains),
  //       alpha_g <= GCAP x N: a = 0.6 at the largest g before normalisation, g = 0.39 x 24 / N
  //       (ff): 4096 x 0.6 / (0.39 x 24) = 263
  parameter int unsigned GCAP = 263
) (
  input  logic              ckr,
  input  logic              rst_n,      // asynchronous; released in each clock domain by its synchroniser
  input  logic [NQ-1:0]     tdc_q,      // e > 0: divider late, DCO slow; code goes up
  input  logic              div,        // divider output, for the frequency counter only
  input  logic [3:0]        reg_addr,
  input  logic [7:0]        reg_wdata,
  input  logic              reg_we,
  output logic [7:0]        reg_rdata,  // combinational read; every other output is a register
  output logic [NR-1:0]     row_on,
  output logic [NR-1:0]     row_sel,
  output logic [NC-1:0]     col,
  output logic [IW-1:0]     fine,       // with dith and matrix: edge k+1 for taps of k
  output logic              dith,
  output logic [4:0]        p,
  output logic              restart,
  output logic              lock,
  output logic              lol,
  output logic              cal_fail,
  output logic [EW-1:0]     dbg_e,      // e, -16..+15, two's complement, one ckr later
  output logic [3:0]        dbg_state,
  output logic [IW+3:0]     dbg_i       // integrator, 1/16 fine LSB (its 8 + 4 top bits)
);

  logic signed [EW-1:0] e;
  logic signed [SW:0]   dx, dx_app, walk_dx;
  logic [IW-1:0]        w_int;
  logic [FW-1:0]        w_frac;
  logic                 f_load, f_run, f_gear, ho_up, ho_dn, c_top, c_bottom;
  logic [EW-1:0]        dbg_e_q;
  logic [IW+FI-1:0]     integ;
  logic [CW-1:0]        units;
  logic                 en, band_off, norm_off, lol_off, hold, recal, lol_q, nerr;
  logic [4:0]           n_reg, n_act;
  logic [5:0]           preset_c;
  logic [7:0]           preset_f, kckf, bw;
  logic [8:0]           m24, gf;
  logic [AW-1:0]        alpha;
  logic [AW:0]          alpha_g;
  logic [BTW-1:0]       beta;
  logic [15:0]          q16, q16_nx;
  logic [4:0]           n_reg_nx;
  logic                 norm_off_nx;
  logic [7:0]           kckf_nx;
  logic [12:0]          q_n;
  logic                 g_busy;
  logic                 fc_en, fc_valid, nm_go, nm_active, nm_done, nm_swallow, nm_swallow_dn, nm_run;
  logic                 nm_ho_en, nm_up, nm_dn, cal_we, nm_gf_we, kc_we, lol_set, recal_ack, s_load;
  localparam int unsigned FCW = 9;  // the frequency counter's count bits: up to 8 x 64 a window
  logic [FCW-1:0]       fc_count;
  logic [7:0]           cal_kckf, kc_new;
  logic [8:0]           cal_m24, cal_gf, nm_m24g;
  logic                 nm_gf_ok, nm_q24_ok, mg_bus_we;
  logic [12:0]          nm_q24;
  logic                 nm_iload, nm_qonly, nm_qwe;
  logic [11:0]          nm_q;
  logic [11:0]          nm_ival;
  logic [3:0]           nm_sub;
  logic signed [IW:0]   w_add;
  logic [IW+FI-1:0]     load_val, s_val;
  logic                 kc_hi_we, kc_hi_bad, lo_we, lo_fail, ho_hold, near_lo, lrn_lo_we, nm_fail;
  logic [7:0]           lo_kc, kc_lo, lrn_lo;
  logic [CW+1:0]        lo_x;
  logic                 kc_wait;
  logic [11:0]          kc_up16, kc_dn16;

  // reset: asserted at once, released on the second ckr edge after rst_n rises. The frequency
  // counter's div flops take the same released reset: the divider is held in restart from rst_n
  // (restart's reset value) until the band search's wait, so no div edge comes near the release,
  // and the first window counts every div edge (a synchroniser clocked by div took its first two)
  logic rst_ckr_n;
  rst_sync u_rs_ckr (.ck(ckr), .rst_n, .rst_sync_n(rst_ckr_n));

  regs #(.N_RST(N_RST), .CTRL_RST(CTRL_RST), .PRESET_C_RST(PRESET_C_RST),
         .PRESET_F_RST(PRESET_F_RST), .M24_RST(M24_RST), .GF_RST(GF_RST), .KCKF_RST(KCKF_RST),
         .BW_RST(BW_RST)) u_regs (
    .ckr, .rst_n(rst_ckr_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .lock, .cal_fail, .state(dbg_state), .coarse(6'(units)), .fine(integ[IW+FI-1 -: IW]),
    .lol_set, .recal_ack, .cal_we(cal_we && nm_go), .gf_we(nm_gf_we && nm_go), .cal_m24, .cal_gf,
    .cal_kckf, .kc_we, .kc_new,
    .en, .band_off, .norm_off, .lol_off, .hold, .recal, .n_reg, .preset_c, .preset_f, .m24, .gf,
    .kckf, .bw, .lol(lol_q), .nerr,
    .n_reg_nx, .norm_off_nx, .kckf_nx, .mg_bus_we
  );

  gains #(.N_RST(N_RST), .GF_RST(GF_RST), .BW_RST(BW_RST), .M24_RST(M24_RST), .AW(AW),
          .BTW(BTW), .GCAP(GCAP)) u_gains (
    .ckr, .rst_n(rst_ckr_n), .n(n_act), .gf, .bw, .m24, .q_n, .norm_off,
    .nm_gf_we((nm_gf_we || cal_we) && nm_go), .nm_gf_ok, .nm_q_we(cal_we && nm_go), .nm_q_ok(nm_q24_ok),
    .nm_q16(nm_q24), .nm_m24(nm_m24g), .bus_we(mg_bus_we),
    .alpha, .alpha_g, .beta, .q16, .q16_nx, .busy(g_busy)
  );

  tdc_decode #(.NQ(NQ), .EW(EW)) u_decode (
    .ckr, .rst_n(rst_ckr_n), .tdc_q, .e
  );

  freq_counter #(.WIN(64), .GW(FCW)) u_count (
    .ckr, .rst_n(rst_ckr_n), .rst_div_n(rst_ckr_n), .div, .en(fc_en), .valid(fc_valid), .count(fc_count)
  );

  sequencer #(.NU(NR * NC), .PW(CW), .DW(SW), .EW(EW), .CNW(FCW), .N_RST(N_RST)) u_seq (
    .ckr, .rst_n(rst_ckr_n), .e, .en, .band_off, .norm_off, .lol_off, .hold, .recal, .n_reg, .preset_c,
    .preset_f, .units, .kckf, .m24, .kc_up16, .kc_dn16, .near_lo, .kc_lo, .q16_nx, .n_reg_nx, .norm_off_nx,
    .integ16(integ[IW+FI-1 -: 12]), .ho_up, .ho_dn, .c_top, .c_bottom, .fc_valid, .fc_count,
    .nm_done, .nm_bad(kc_hi_bad), .nm_sub, .nm_swallow, .nm_swallow_dn, .g_busy, .nm_qwe, .nm_q,
    .fc_en, .q_n, .nm_go, .nm_active, .nm_qonly, .state(dbg_state), .walk_dx, .f_load, .load_val, .f_run, .f_gear, .p, .n_act,
    .restart, .lock, .lol_set, .recal_ack, .kc_we, .kc_new, .lrn_lo_we, .lrn_lo, .lo_we, .lo_kc, .lo_x, .lo_fail, .ho_hold
  );

  norm #(.EW(EW)) u_norm (
    .ckr, .rst_n(rst_ckr_n), .run(nm_go), .qonly(nm_qonly), .stall(hold), .e, .integ16(integ[IW+FI-1 -: 12]),
    .w16({w_int, w_frac[FW-1 -: 4]}), .c_top, .c_bottom, .sub(nm_sub),
    .f_run(nm_run), .w_add, .ho_en(nm_ho_en), .force_up(nm_up), .force_dn(nm_dn),
    .swallow(nm_swallow), .swallow_dn(nm_swallow_dn), .gf_we(nm_gf_we), .gf_ok(nm_gf_ok), .i_load(nm_iload),
    .i_val(nm_ival), .done(nm_done), .cal_we, .q_we(nm_qwe), .q_new(nm_q),
    .m24_new(cal_m24), .q24_ok(nm_q24_ok), .q24(nm_q24), .m24_g(nm_m24g), .gf_new(cal_gf),
    .kc_new(cal_kckf), .cal_fail(nm_fail), .kc_hi_we, .kc_hi_bad
  );

  // cal_fail: the normalisation failed, or the cold start's second K_c / K_f point
  assign cal_fail = nm_fail || lo_fail;

  kc_line #(.CW(CW), .DXW(SW+1)) u_kc (
    .ckr, .rst_n(rst_ckr_n), .units, .dx(dx_app), .kckf, .kckf_nx, .flat(norm_off), .meas_ho(nm_active && (nm_up || nm_dn) && !hold),
    .meas_up(nm_up), .meas_hi_we(kc_hi_we && nm_go), .meas_hi_bad(kc_hi_bad && nm_go), .meas_lo_we(lo_we),
    .meas_kc(lo_kc), .meas_x(lo_x), .lrn_lo_we, .lrn_lo, .kc_lo, .near_lo, .kc_up16, .kc_dn16,
    .wait_q16(kc_wait)
  );

  // the integrator's loads: the sequencer's presets, and the normalisation's level under HOLD
  assign s_load = f_load || (nm_active && nm_iload);
  assign s_val  = (nm_active && nm_iload) ? {nm_ival, (IW + FI - 12)'(0)} : load_val;

  // the ratios come clamped to 1..127 LSB from kc_line, as the filter would clamp them
  pi_filter #(.IW(IW), .FW(FW), .FI(FI), .EW(EW), .AW(AW), .BTW(BTW), .KC_CLAMP(1'b0)) u_filter (
    .ckr, .rst_n(rst_ckr_n), .e, .alpha, .alpha_g, .beta, .load(s_load), .load_val(s_val),
    .run(((nm_active ? nm_run : f_run)) && !hold), .gear(f_gear),
    .ho_en((!nm_active || nm_ho_en) && !ho_hold && !kc_wait), .force_up(nm_active && nm_up),
    .force_dn(nm_active && nm_dn), .w_add(nm_active ? w_add : '0), .kc_up16, .kc_dn16, .c_top,
    .c_bottom, .w_int, .w_frac, .ho_up, .ho_dn, .integ
  );

  dsm1 #(.IW(IW), .FW(FW), .SEED(DSM_SEED)) u_dsm (
    .ckr, .rst_n(rst_ckr_n), .w_int, .w_frac, .fine, .dith
  );

  // The matrix moves by the preset walk in PRESET and by the hand-over in TRACK and LOCKED.
  always_comb begin
    if (ho_up)      dx = (SW+1)'(1);
    else if (ho_dn) dx = -(SW+1)'(1);
    else            dx = walk_dx;
  end

  // the units the shifter moves at this edge: -8 acts as -7 there; no move asks past the matrix's
  // ends (the walk and the band search's moves stop at them, a hand-over waits at c_top and
  // c_bottom), so units + dx_app are the units on after the edge
  assign dx_app = (dx == -(SW+1)'(1 << SW)) ? -(SW+1)'((1 << SW) - 1) : dx;

  smart_shifter #(.NR(NR), .NC(NC), .SW(SW)) u_shifter (
    .ckr, .rst_n(rst_ckr_n), .dx, .row_on, .row_sel, .col, .at_top(c_top), .at_bottom(c_bottom)
  );

  // units on: NC x (rows on) + (columns on in the selected row)
  always_comb begin
    units = '0;
    for (int r = 0; r < NR; r++) units = units + (row_on[r] ? CW'(NC) : CW'(0));
    for (int c = 0; c < NC; c++) units = units + CW'(col[c]);
  end

  always_ff @(posedge ckr or negedge rst_ckr_n)
    if (!rst_ckr_n) dbg_e_q <= '0;
    else        dbg_e_q <= e;

  assign dbg_e = dbg_e_q;
  assign dbg_i = integ[IW+FI-1 -: IW+4];

  assign lol = lol_q;          // STATUS.lol, sticky until written 1

  logic unused;
  assign unused = ^{integ[FI-5:0], nerr, q16, w_frac[FW-5:0]};

endmodule
