// settle_cosim: the loop logic and the behavioural divider in one Verilated model, for the
// settling run (architecture, "Views and simulation budget": behavioural DCO and divider fitted
// at the corner, TDC and logic real). adpll_ctrl drives the divider's p and restart inside the
// model; the divider's output feeds adpll_ctrl's div and leaves as dout[54] for the TDC.
//
// d_cosim gives every output one delay (its delay parameter): set to the divider's fitted
// ck-to-div delay, it also delays the logic's outputs after ckr by that much (tens of ps against
// the 2 ns between ckr and the next div edge), which the loop's latency already counts.
//
// Ports as in adpll_cosim (cut into ports of 8 bits or fewer, most significant first, for
// d_cosim's input shim), with din extended by {ck, ref} and dout by {div}:
//
//   acosim [din63 ... din0] [dout54 ... dout0] settle_model
//
//   din = {ck, ref, kc_ratio, preset_fine, preset_coarse, n_cfg, tdc_q, div, rst_n, ckr}
//   dout = {div, dbg_i, dbg_state, dbg_e, cal_fail, lol, lock, restart, p, dith, fine, col, row_sel,
//           row_on}
//
// din (64 bits)                          dout (55 bits)
//   [0]      ckr                           [53:0]   as adpll_cosim (row_on ... dbg_i)
//   [1]      rst_n                         [54]     div (divider_beh)
//   [2]      not used (div comes from the divider inside)
//   [61:3]   as adpll_cosim (tdc_q, n_cfg, preset_coarse, preset_fine, kc_ratio)
//   [62]     ref (the reference, for the divider's restart release)
//   [63]     ck (the DCO's clock into the divider)
//
// Ports: din7 = din[63:56], din6 = din[55:48], ..., din0 = din[7:0];
//        dout6 = dout[54:48], dout5 = dout[47:40], ..., dout0 = dout[7:0].
module settle_cosim (
  input  [7:0] din7,
  input  [7:0] din6,
  input  [7:0] din5,
  input  [7:0] din4,
  input  [7:0] din3,
  input  [7:0] din2,
  input  [7:0] din1,
  input  [7:0] din0,
  output [6:0] dout6,
  output [7:0] dout5,
  output [7:0] dout4,
  output [7:0] dout3,
  output [7:0] dout2,
  output [7:0] dout1,
  output [7:0] dout0
);

  wire [63:0] din = {din7, din6, din5, din4, din3, din2, din1, din0};
  wire [54:0] dout;
  wire        div;
  wire        unused_div_in = din[2];

  assign {dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;
  assign dout[54] = div;

  adpll_ctrl u_ctrl (
    .ckr           (din[0]),
    .rst_n         (din[1]),
    .div           (div),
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

  divider_beh u_div (
    .ck      (din[63]),
    .\ref    (din[62]),   // escaped: ref is a SystemVerilog keyword
    .restart (dout[30]),
    .p       (dout[29:25]),
    .div     (div)
  );

endmodule
