// The loop logic and the behavioural divider in one d_cosim model, for the settling run.
module settle_cosim #(
  parameter int N_RST = 24,          // straps set by Verilator -G, so a run needs no bus write
  parameter int CTRL_RST = 1,
  parameter int PRESET_C_RST = 15,
  parameter int PRESET_F_RST = 128,
  parameter int M24_RST = 182,
  parameter int GF_RST = 123,
  parameter int KCKF_RST = 91,
  parameter int BW_RST = 16
) (
  // Ports as in adpll_cosim (8 bits or fewer, most significant first), din extended by
  // {ck, ref} at [49:48], dout by div at [63].
  input  [1:0] din6,
  input  [7:0] din5,
  input  [7:0] din4,
  input  [7:0] din3,
  input  [7:0] din2,
  input  [7:0] din1,
  input  [7:0] din0,
  output [7:0] dout7,
  output [7:0] dout6,
  output [7:0] dout5,
  output [7:0] dout4,
  output [7:0] dout3,
  output [7:0] dout2,
  output [7:0] dout1,
  output [7:0] dout0
);

  wire [49:0] din = {din6, din5, din4, din3, din2, din1, din0};
  wire [63:0] dout;
  wire        div;
  wire        unused_div_in = din[2];   // div comes from the divider inside

  assign {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;
  assign dout[63] = div;

  adpll_ctrl #(.N_RST(N_RST), .CTRL_RST(8'(CTRL_RST)), .PRESET_C_RST(PRESET_C_RST),
               .PRESET_F_RST(PRESET_F_RST), .M24_RST(M24_RST), .GF_RST(GF_RST),
               .KCKF_RST(KCKF_RST), .BW_RST(BW_RST)) u_ctrl (
    .ckr       (din[0]),
    .rst_n     (din[1]),
    .div       (div),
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

  // d_cosim gives every output one delay: set to the divider's ck-to-div delay, it also delays
  // the logic's outputs: tens of ps against 2 ns to the next div edge, in the loop's latency.
  divider_beh u_div (
    .ck      (din[49]),
    .\ref    (din[48]),   // escaped: ref is a SystemVerilog keyword
    .restart (dout[30]),
    .p       (dout[29:25]),
    .div     (div)
  );

endmodule
