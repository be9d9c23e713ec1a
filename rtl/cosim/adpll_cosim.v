// adpll_cosim: adpll_ctrl behind one input word and one output word, for ngspice's d_cosim
// code model (built by ngspice's vlnggen script with Verilator; rtl/cosim/build.sh).
//
// d_cosim sees the ports in the order of the Verilated model's header, which groups them by
// C++ type (8-bit, 16-bit, 32-bit, 64-bit, wide) and keeps the source order inside a group;
// its input shim also sets a bit with an int shift, which fails for ports over 32 bits (and
// does not compile over 64). So the 62-bit din and the 54-bit dout are cut into ports of 8 bits
// or fewer, declared most significant first: all one type, in source order. The d_cosim
// instance then lists din[61] ... din[0] and dout[53] ... dout[0], most significant first:
//
//   acosim [din61 ... din0] [dout53 ... dout0] adpll_model
//
//   din = {kc_ratio, preset_fine, preset_coarse, n_cfg, tdc_q, div, rst_n, ckr}
//   dout = {dbg_i, dbg_state, dbg_e, cal_fail, lol, lock, restart, p, dith, fine, col, row_sel, row_on}
//
// din (62 bits)                          dout (54 bits)
//   [0]      ckr                           [3:0]    row_on[3:0]
//   [1]      rst_n                         [7:4]    row_sel[3:0]
//   [2]      div                           [15:8]   col[7:0]
//   [34:3]   tdc_q[31:0]                   [23:16]  fine[7:0]
//   [39:35]  n_cfg[4:0]                    [24]     dith
//   [45:40]  preset_coarse[5:0]            [29:25]  p[4:0]
//   [53:46]  preset_fine[7:0]              [30]     restart
//   [61:54]  kc_ratio[7:0]                 [31]     lock
//                                          [32]     lol
//                                          [33]     cal_fail
//                                          [38:34]  dbg_e[4:0] (two's complement, -16..+15)
//                                          [41:39]  dbg_state[2:0]
//                                          [53:42]  dbg_i[11:0] (integrator, 1/16 LSB)
//
// Ports: din7 = din[61:56], din6 = din[55:48], ..., din0 = din[7:0];
//        dout6 = dout[53:48], dout5 = dout[47:40], ..., dout0 = dout[7:0].
//
// START_LOCKED = 1 starts the logic in lock at time zero, as .ic starts the analog nodes: LOCKED,
// restart low, p = N_CFG, the matrix at PRESET_COARSE units, the integrator at PRESET_FINE +
// PRESET_FRAC / 4096 (the lock point's fine word) and the fine code at PRESET_FINE, with two
// updates blanked while the divider takes its release. The transistor
// run builds it with its corner's codes (rtl/cosim/build.sh OUT adpll -GSTART_LOCKED=1 ...);
// rst_n must then stay high. With 0 (make's build) the logic starts from its reset.
module adpll_cosim #(
  parameter int START_LOCKED = 0,
  parameter int N_CFG = 24,
  parameter int PRESET_COARSE = 0,   // units on, 0..32
  parameter int PRESET_FINE = 128,
  parameter int PRESET_FRAC = 0      // 1/4096 fine LSB, 0..4095
) (
  input  [5:0] din7,
  input  [7:0] din6,
  input  [7:0] din5,
  input  [7:0] din4,
  input  [7:0] din3,
  input  [7:0] din2,
  input  [7:0] din1,
  input  [7:0] din0,
  output [5:0] dout6,
  output [7:0] dout5,
  output [7:0] dout4,
  output [7:0] dout3,
  output [7:0] dout2,
  output [7:0] dout1,
  output [7:0] dout0
);

  wire [61:0] din = {din7, din6, din5, din4, din3, din2, din1, din0};
  wire [53:0] dout;

  assign {dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;

  // Started in lock, ckr reaches the logic from its first falling edge on: its level at time zero
  // (high, ref being low) would otherwise be taken as a rising edge and cut the blanking short.
  logic armed;
  initial armed = (START_LOCKED == 0);
  always @(negedge din[0]) armed <= 1'b1;

  adpll_ctrl u_ctrl (
    .ckr           (din[0] & armed),
    .rst_n         (din[1]),
    .div           (din[2]),
    .tdc_q         (din[34:3]),
    .n_cfg         (din[39:35]),
    .preset_coarse (din[45:40]),
    .preset_fine   (din[53:46]),
    .kc_ratio      (din[61:54]),
    .row_on        (dout[3:0]),
    .row_sel       (dout[7:4]),
    .col           (dout[15:8]),
    .fine          (dout[23:16]),
    .dith          (dout[24]),
    .p             (dout[29:25]),
    .restart       (dout[30]),
    .lock          (dout[31]),
    .lol           (dout[32]),
    .cal_fail      (dout[33]),
    .dbg_e         (dout[38:34]),
    .dbg_state     (dout[41:39]),
    .dbg_i         (dout[53:42])
  );

  localparam int ROWS = PRESET_COARSE / 8;
  localparam int COLS = PRESET_COARSE % 8;

  initial
    if (START_LOCKED != 0) begin
      // S_LOCKED: Icarus (the unit bench) has no type cast; Verilator misreads the enum reference
`ifdef VERILATOR
      u_ctrl.u_seq.state_q     = type(u_ctrl.u_seq.state_q)'(3'd5);
`else
      u_ctrl.u_seq.state_q     = u_ctrl.u_seq.S_LOCKED;
`endif
      u_ctrl.u_seq.trk_q       = '0;                                  // blank two updates
      u_ctrl.u_seq.lock_q      = 1'b1;
      u_ctrl.u_seq.restart_q   = 1'b0;
      u_ctrl.u_seq.p_q         = 5'(N_CFG);
      // the smart shifter's state for PRESET_COARSE units: full rows on, the next selected
      u_ctrl.u_shifter.row_on_q  = (ROWS >= 4) ? 4'b0111 : 4'((1 << ROWS) - 1);
      u_ctrl.u_shifter.row_sel_q = (ROWS >= 4) ? 4'b1000 : 4'(1 << ROWS);
      u_ctrl.u_shifter.col_q     = (ROWS >= 4) ? 8'hff : 8'((1 << COLS) - 1);
      u_ctrl.u_filter.integ_q  = {8'(PRESET_FINE), 12'(PRESET_FRAC)};
      u_ctrl.u_dsm.fine_q      = 8'(PRESET_FINE);
      u_ctrl.u_dsm.lfsr_q      = u_ctrl.u_dsm.SEED;
    end

endmodule
