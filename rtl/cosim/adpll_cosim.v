// adpll_cosim: adpll_ctrl behind one input word and one output word, for ngspice's d_cosim
// code model (built by ngspice's vlnggen script with Verilator; rtl/cosim/build.sh).
//
// d_cosim sees the ports in the order of the Verilated model's header, which groups them by
// C++ type (8-bit, 16-bit, 32-bit, 64-bit, wide) and keeps the source order inside a group;
// its input shim also sets a bit with an int shift, which fails for ports over 32 bits (and
// does not compile over 64). So the 48-bit din and the 63-bit dout are cut into ports of 8 bits
// or fewer, declared most significant first: all one type, in source order. The d_cosim
// instance then lists din[47] ... din[0] and dout[62] ... dout[0], most significant first:
//
//   acosim [din47 ... din0] [dout62 ... dout0] adpll_model
//
//   din = {reg_we, reg_wdata, reg_addr, tdc_q, div, rst_n, ckr}
//   dout = {reg_rdata, dbg_i, dbg_state, dbg_e, cal_fail, lol, lock, restart, p, dith, fine, col,
//           row_sel, row_on}
//
// din (48 bits)                          dout (63 bits)
//   [0]      ckr                           [3:0]    row_on[3:0]
//   [1]      rst_n                         [7:4]    row_sel[3:0]
//   [2]      div                           [15:8]   col[7:0]
//   [34:3]   tdc_q[31:0]                   [23:16]  fine[7:0]
//   [38:35]  reg_addr[3:0]                 [24]     dith
//   [46:39]  reg_wdata[7:0]                [29:25]  p[4:0]
//   [47]     reg_we                        [30]     restart
//                                          [31]     lock
//                                          [32]     lol
//                                          [33]     cal_fail
//                                          [38:34]  dbg_e[4:0] (two's complement, -16..+15)
//                                          [42:39]  dbg_state[3:0]
//                                          [54:43]  dbg_i[11:0] (integrator, 1/16 LSB)
//                                          [62:55]  reg_rdata[7:0]
//
// Ports: din5 = din[47:40], ..., din0 = din[7:0]; dout7 = dout[62:56], dout6 = dout[55:48],
//        ..., dout0 = dout[7:0].
//
// The register straps are this wrapper's parameters (Verilator -G at build time), so that a
// run needs no bus write: the loop bench's runs take CTRL_RST = EN | BAND_OFF | NORM_OFF (8'h07),
// the corner's preset codes, GF and KCKF.
//
// START_LOCKED = 1 starts the logic in lock at time zero, as .ic starts the analog nodes: LOCKED,
// restart low, p = N_RST, the registers at their straps, the matrix at PRESET_C_RST units, the
// integrator at PRESET_F_RST + PRESET_FRAC / 4096 (the lock point's fine word) and the fine code
// at PRESET_F_RST, with two updates blanked while the divider takes its release. The transistor
// run builds it with its corner's codes (rtl/cosim/build.sh OUT adpll -GSTART_LOCKED=1 ...);
// rst_n must then stay high. With 0 (make's build) the logic starts from its reset.
module adpll_cosim #(
  parameter int START_LOCKED = 0,
  parameter int N_RST = 24,
  parameter int CTRL_RST = 1,         // EN
  parameter int PRESET_C_RST = 15,    // units on, 0..32
  parameter int PRESET_F_RST = 128,
  parameter int PRESET_FRAC = 0,      // 1/4096 fine LSB, 0..4095 (START_LOCKED only)
  parameter int M24_RST = 182,
  parameter int GF_RST = 123,
  parameter int KCKF_RST = 91,
  parameter int BW_RST = 16
) (
  input  [7:0] din5,
  input  [7:0] din4,
  input  [7:0] din3,
  input  [7:0] din2,
  input  [7:0] din1,
  input  [7:0] din0,
  output [6:0] dout7,
  output [7:0] dout6,
  output [7:0] dout5,
  output [7:0] dout4,
  output [7:0] dout3,
  output [7:0] dout2,
  output [7:0] dout1,
  output [7:0] dout0
);

  wire [47:0] din = {din5, din4, din3, din2, din1, din0};
  wire [62:0] dout;

  assign {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;

  // Started in lock, ckr reaches the logic from its first falling edge on: its level at time zero
  // (high, ref being low) would otherwise be taken as a rising edge and cut the blanking short.
  logic armed;
  initial armed = (START_LOCKED == 0);
  always @(negedge din[0]) armed <= 1'b1;

  adpll_ctrl #(.N_RST(N_RST), .CTRL_RST(8'(CTRL_RST)), .PRESET_C_RST(PRESET_C_RST),
               .PRESET_F_RST(PRESET_F_RST), .M24_RST(M24_RST), .GF_RST(GF_RST),
               .KCKF_RST(KCKF_RST), .BW_RST(BW_RST)) u_ctrl (
    .ckr       (din[0] & armed),
    .rst_n     (din[1]),
    .div       (din[2]),
    .tdc_q     (din[34:3]),
    .reg_addr  (din[38:35]),
    .reg_wdata (din[46:39]),
    .reg_we    (din[47]),
    .row_on    (dout[3:0]),
    .row_sel   (dout[7:4]),
    .col       (dout[15:8]),
    .fine      (dout[23:16]),
    .dith      (dout[24]),
    .p         (dout[29:25]),
    .restart   (dout[30]),
    .lock      (dout[31]),
    .lol       (dout[32]),
    .cal_fail  (dout[33]),
    .dbg_e     (dout[38:34]),
    .dbg_state (dout[42:39]),
    .dbg_i     (dout[54:43]),
    .reg_rdata (dout[62:55])
  );

  localparam int ROWS = PRESET_C_RST / 8;
  localparam int COLS = PRESET_C_RST % 8;

  initial
    if (START_LOCKED != 0) begin
      // the registers at their straps (rst_n never falls in this run)
      u_ctrl.u_regs.ctrl_q = 6'(CTRL_RST);
      u_ctrl.u_regs.n_q    = 5'(N_RST);
      u_ctrl.u_regs.pc_q   = 6'(PRESET_C_RST);
      u_ctrl.u_regs.pf_q   = 8'(PRESET_F_RST);
      u_ctrl.u_regs.m24_q  = 8'(M24_RST);
      u_ctrl.u_regs.gf_q   = 8'(GF_RST);
      u_ctrl.u_regs.kc_q   = 8'(KCKF_RST);
      u_ctrl.u_regs.bw_q   = 8'(BW_RST);
      u_ctrl.u_gains.n_q     = 5'(N_RST);
      u_ctrl.u_gains.gf_q    = 8'(GF_RST);
      u_ctrl.u_gains.bw_q    = 8'(BW_RST);
      u_ctrl.u_gains.m24_q   = 8'(M24_RST);
      u_ctrl.u_gains.alpha_q = 14'(u_ctrl.u_gains.ALPHA_RST);
      u_ctrl.u_gains.beta_q  = 10'(u_ctrl.u_gains.BETA_RST);
      u_ctrl.u_gains.q16_q   = 16'(u_ctrl.u_gains.Q16_RST);
      u_ctrl.u_gains.u_div.d_q = 16'd1;
      // S_LOCKED: Icarus (the unit bench) has no type cast; Verilator misreads the enum reference
`ifdef VERILATOR
      u_ctrl.u_seq.state_q     = type(u_ctrl.u_seq.state_q)'(4'd5);
`else
      u_ctrl.u_seq.state_q     = u_ctrl.u_seq.S_LOCKED;
`endif
      u_ctrl.u_seq.trk_q       = '0;                                  // blank two updates
      u_ctrl.u_seq.lock_q      = 1'b1;
      u_ctrl.u_seq.restart_q   = 1'b0;
      u_ctrl.u_seq.p_q         = 5'(N_RST);
      u_ctrl.u_seq.n_act_q     = 5'(N_RST);
      u_ctrl.u_seq.cold_q      = 1'b0;                                // no normalisation pending
      // the smart shifter's state for PRESET_C_RST units: full rows on, the next selected
      u_ctrl.u_shifter.row_on_q  = (ROWS >= 4) ? 4'b0111 : 4'((1 << ROWS) - 1);
      u_ctrl.u_shifter.row_sel_q = (ROWS >= 4) ? 4'b1000 : 4'(1 << ROWS);
      u_ctrl.u_shifter.col_q     = (ROWS >= 4) ? 8'hff : 8'((1 << COLS) - 1);
      u_ctrl.u_filter.integ_q  = {8'(PRESET_F_RST), 12'(PRESET_FRAC)};
      u_ctrl.u_dsm.fine_q      = 8'(PRESET_F_RST);
      u_ctrl.u_dsm.lfsr_q      = u_ctrl.u_dsm.SEED;
    end

endmodule
