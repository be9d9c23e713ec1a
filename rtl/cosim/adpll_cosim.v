// adpll_ctrl behind one input word and one output word, for ngspice's d_cosim.
module adpll_cosim #(
  parameter int START_LOCKED = 0,    // 1: in lock at time zero, like .ic; rst_n stays high
  parameter int N_RST = 24,          // straps set by Verilator -G, so a run needs no bus write
  parameter int CTRL_RST = 1,         // EN
  parameter int PRESET_C_RST = 15,    // units on, 0..32
  parameter int PRESET_F_RST = 128,
  parameter int PRESET_FRAC = 0,      // 1/4096 fine LSB, 0..4095 (START_LOCKED only)
  parameter int M24_RST = 182,
  parameter int GF_RST = 123,
  parameter int KCKF_RST = 91,
  parameter int BW_RST = 16
) (
  // Ports of 8 bits or fewer, most significant first: d_cosim orders ports by C++ type and its
  // input shim fails over 32 bits. The instance lists din[47] ... din[0], dout[62] ... dout[0].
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

  // START_LOCKED: the lock point's state (integrator at PRESET_F_RST + PRESET_FRAC / 4096), two
  // updates blanked while the divider takes its release.
  localparam int ROWS = PRESET_C_RST / 8;
  localparam int COLS = PRESET_C_RST % 8;

  initial
    if (START_LOCKED != 0) begin
      // the reset synchroniser released (the ckr domain's, which releases the frequency counter's
      // div flops too), the registers at their straps (rst_n never falls in this run)
      u_ctrl.u_rs_ckr.q_q = 2'b11;
      u_ctrl.u_regs.ctrl_q = 6'(CTRL_RST);
      u_ctrl.u_regs.n_q    = 5'(N_RST);
      u_ctrl.u_regs.pc_q   = 6'(PRESET_C_RST);
      u_ctrl.u_regs.pf_q   = 8'(PRESET_F_RST);
      u_ctrl.u_regs.m24_q  = 9'(M24_RST);
      u_ctrl.u_regs.gf_q   = 9'(GF_RST);
      u_ctrl.u_regs.kc_q   = 8'(KCKF_RST);
      u_ctrl.u_regs.bw_q   = 8'(BW_RST);
      // the decoder's e at its reset value (-16, no ones), as the taps' register read at zero: the
      // first blanked update's dbg_e, and with it the co-simulation's events, as a reset leaves them
      u_ctrl.u_decode.e_q  = 5'(-16);
      u_ctrl.u_gains.n_q     = 5'(N_RST);
      u_ctrl.u_gains.gf_q    = 9'(GF_RST);
      u_ctrl.u_gains.bw_q    = 8'(BW_RST);
      u_ctrl.u_gains.m24_q   = 9'(M24_RST);
      u_ctrl.u_gains.alpha_q = 15'(u_ctrl.u_gains.ALPHA_RST);
      u_ctrl.u_gains.beta_q  = 10'(u_ctrl.u_gains.BETA_RST);
      u_ctrl.u_gains.q16_q   = 16'(u_ctrl.u_gains.Q16_RST);
      u_ctrl.u_gains.qn_q    = 13'(u_ctrl.u_gains.QN_RST);
      u_ctrl.u_gains.alpha_g_q = 16'(u_ctrl.u_gains.AG_RST);
      u_ctrl.u_gains.step_q  = '0;                                  // no set being computed
      u_ctrl.u_gains.cap_l   = 1'b1;                                // the straps: not normalised
      u_ctrl.u_gains.qm_l    = 1'b0;
      u_ctrl.u_gains.gn_q    = 1'b0;
      u_ctrl.u_gains.qm_q    = 1'b0;
      u_ctrl.u_gains.qp_q    = 1'b0;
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
      u_ctrl.u_seq.hres_q      = 1'b0;
      u_ctrl.u_seq.qb_q        = 13'(u_ctrl.u_gains.QN_RST);         // the line's q16: flat, q16
      u_ctrl.u_seq.qoa_q       = '0;
      u_ctrl.u_seq.qot_q       = '0;
      // the smart shifter's state for PRESET_C_RST units: full rows on, the next selected
      u_ctrl.u_shifter.row_on_q  = (ROWS >= 4) ? 4'b0111 : 4'((1 << ROWS) - 1);
      u_ctrl.u_shifter.row_sel_q = (ROWS >= 4) ? 4'b1000 : 4'(1 << ROWS);
      u_ctrl.u_shifter.col_q     = (ROWS >= 4) ? 8'hff : 8'((1 << COLS) - 1);
      u_ctrl.u_filter.integ_q  = {8'(PRESET_F_RST), 12'(PRESET_FRAC)};
      u_ctrl.u_dsm.fine_q      = 8'(PRESET_F_RST);
      u_ctrl.u_dsm.lfsr_q      = u_ctrl.u_dsm.SEED_R;
    end

endmodule
