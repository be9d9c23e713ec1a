// adpll_cosim: adpll_ctrl behind one input word and one output word, for ngspice's d_cosim
// code model (built by ngspice's vlnggen script with Verilator; rtl/cosim/build.sh).
//
// d_cosim sees the ports in the order of the Verilated model's header, which groups them by
// C++ type (8-bit, 16-bit, 32-bit, 64-bit, wide) and keeps the source order inside a group;
// its input shim also sets a bit with an int shift, which fails for ports over 32 bits (and
// does not compile over 64). So the 95-bit din and the 59-bit dout are cut into ports of 8 bits
// or fewer, declared most significant first: all one type, in source order. The d_cosim
// instance then lists din[94] ... din[0] and dout[58] ... dout[0], most significant first:
//
//   acosim [din94 ... din0] [dout58 ... dout0] adpll_model
//
// din (95 bits)                          dout (59 bits)
//   [0]      ckr                           [7:0]    row_on[7:0]
//   [1]      rst_n                         [15:8]   row_sel[7:0]
//   [2]      div                           [31:16]  col[15:0]
//   [66:3]   tdc_q[63:0]                   [38:32]  fine[6:0]
//   [71:67]  n_cfg[4:0]                    [39]     dith
//   [79:72]  preset_coarse[7:0]            [44:40]  p[4:0]
//   [86:80]  preset_fine[6:0]              [45]     restart
//   [94:87]  kc_ratio[7:0]                 [46]     lock
//                                          [47]     lol
//                                          [48]     cal_fail
//                                          [55:49]  dbg_e[6:0]
//                                          [58:56]  dbg_state[2:0]
//
// Ports: din11 = din[94:88], din10 = din[87:80], ..., din0 = din[7:0];
//        dout7 = dout[58:56], dout6 = dout[55:48], ..., dout0 = dout[7:0].
module adpll_cosim (
  input  [6:0] din11,
  input  [7:0] din10,
  input  [7:0] din9,
  input  [7:0] din8,
  input  [7:0] din7,
  input  [7:0] din6,
  input  [7:0] din5,
  input  [7:0] din4,
  input  [7:0] din3,
  input  [7:0] din2,
  input  [7:0] din1,
  input  [7:0] din0,
  output [2:0] dout7,
  output [7:0] dout6,
  output [7:0] dout5,
  output [7:0] dout4,
  output [7:0] dout3,
  output [7:0] dout2,
  output [7:0] dout1,
  output [7:0] dout0
);

  wire [94:0] din = {din11, din10, din9, din8, din7, din6, din5, din4, din3, din2, din1, din0};
  wire [58:0] dout;

  assign {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;

  adpll_ctrl u_ctrl (
    .ckr           (din[0]),
    .rst_n         (din[1]),
    .div           (din[2]),
    .tdc_q         (din[66:3]),
    .n_cfg         (din[71:67]),
    .preset_coarse (din[79:72]),
    .preset_fine   (din[86:80]),
    .kc_ratio      (din[94:87]),
    .row_on        (dout[7:0]),
    .row_sel       (dout[15:8]),
    .col           (dout[31:16]),
    .fine          (dout[38:32]),
    .dith          (dout[39]),
    .p             (dout[44:40]),
    .restart       (dout[45]),
    .lock          (dout[46]),
    .lol           (dout[47]),
    .cal_fail      (dout[48]),
    .dbg_e         (dout[55:49]),
    .dbg_state     (dout[58:56])
  );

endmodule
