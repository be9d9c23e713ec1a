// settle_cosim: the loop logic and the behavioural divider in one Verilated model, for the
// settling run (architecture, "Views and simulation budget": behavioural DCO and divider fitted
// at the corner, TDC and logic real). adpll_ctrl drives the divider's p and restart inside the
// model; the divider's output feeds adpll_ctrl's div and leaves as dout[59] for the TDC.
//
// d_cosim gives every output one delay (its delay parameter): set to the divider's fitted
// ck-to-div delay, it also delays the logic's outputs after ckr by that much (tens of ps against
// the 2 ns between ckr and the next div edge), which the loop's latency already counts.
//
// Ports as in adpll_cosim (cut into ports of 8 bits or fewer, most significant first, for
// d_cosim's input shim), with din extended by {ck, ref} and dout by {div}:
//
//   acosim [din96 ... din0] [dout59 ... dout0] settle_model
//
// din (97 bits)                          dout (60 bits)
//   [0]      ckr                           [58:0]   as adpll_cosim (row_on ... dbg_state)
//   [1]      rst_n                         [59]     div (divider_beh)
//   [2]      not used (div comes from the divider inside)
//   [94:3]   as adpll_cosim (tdc_q, n_cfg, preset_coarse, preset_fine, kc_ratio)
//   [95]     ref (the reference, for the divider's restart release)
//   [96]     ck (the DCO's clock into the divider)
//
// Ports: din12 = din[96], din11 = din[95:88], ..., din0 = din[7:0];
//        dout7 = dout[59:56], dout6 = dout[55:48], ..., dout0 = dout[7:0].
module settle_cosim (
  input  [0:0] din12,
  input  [7:0] din11,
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
  output [3:0] dout7,
  output [7:0] dout6,
  output [7:0] dout5,
  output [7:0] dout4,
  output [7:0] dout3,
  output [7:0] dout2,
  output [7:0] dout1,
  output [7:0] dout0
);

  wire [96:0] din = {din12, din11, din10, din9, din8, din7, din6, din5, din4, din3, din2, din1,
                     din0};
  wire [59:0] dout;
  wire        div;
  wire        unused_div_in = din[2];

  assign {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;
  assign dout[59] = div;

  adpll_ctrl u_ctrl (
    .ckr           (din[0]),
    .rst_n         (din[1]),
    .div           (div),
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

  divider_beh u_div (
    .ck      (din[96]),
    .\ref    (din[95]),   // escaped: ref is a SystemVerilog keyword
    .restart (dout[45]),
    .p       (dout[44:40]),
    .div     (div)
  );

endmodule
