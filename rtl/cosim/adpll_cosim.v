// adpll_cosim: adpll_ctrl behind one input word and one output word, for ngspice's d_cosim
// code model (built by ngspice's vlnggen script with Verilator; rtl/cosim/build.sh).
//
// d_cosim sees the ports in the order of the Verilated model's header, which groups them by
// C++ type (8-bit, 16-bit, 32-bit, 64-bit, wide) and keeps the source order inside a group;
// its input shim also sets a bit with an int shift, which fails for ports over 32 bits (and
// does not compile over 64). So the 62-bit din and the 42-bit dout are cut into ports of 8 bits
// or fewer, declared most significant first: all one type, in source order. The d_cosim
// instance then lists din[61] ... din[0] and dout[41] ... dout[0], most significant first:
//
//   acosim [din61 ... din0] [dout41 ... dout0] adpll_model
//
//   din = {kc_ratio, preset_fine, preset_coarse, n_cfg, tdc_q, div, rst_n, ckr}
//   dout = {dbg_state, dbg_e, cal_fail, lol, lock, restart, p, dith, fine, col, row_sel, row_on}
//
// din (62 bits)                          dout (42 bits)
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
//
// Ports: din7 = din[61:56], din6 = din[55:48], ..., din0 = din[7:0];
//        dout5 = dout[41:40], dout4 = dout[39:32], ..., dout0 = dout[7:0].
module adpll_cosim (
  input  [5:0] din7,
  input  [7:0] din6,
  input  [7:0] din5,
  input  [7:0] din4,
  input  [7:0] din3,
  input  [7:0] din2,
  input  [7:0] din1,
  input  [7:0] din0,
  output [1:0] dout5,
  output [7:0] dout4,
  output [7:0] dout3,
  output [7:0] dout2,
  output [7:0] dout1,
  output [7:0] dout0
);

  wire [61:0] din = {din7, din6, din5, din4, din3, din2, din1, din0};
  wire [41:0] dout;

  assign {dout5, dout4, dout3, dout2, dout1, dout0} = dout;

  adpll_ctrl u_ctrl (
    .ckr           (din[0]),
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
    .dbg_state     (dout[41:39])
  );

endmodule
