// Unit bench: adpll_cosim built to start in lock holds the preset state at time zero and blanks
// two ckr edges after its first falling edge, its level at time zero not counting as an edge; the
// first edge reads e = -16, as after a reset.
module rtl_adpll_cosim_locked;

  logic        ckr = 1'b1;                    // high at time zero, as ref is low
  logic [31:0] tdc_q = 32'h000f_ffff;         // 20 ones: e = +4
  logic [62:0] dout;
  int errors = 0;

  // no bus write: reg_we, reg_wdata, reg_addr all 0 (a read of CTRL)
  wire [47:0] din = {1'b0, 8'd0, 4'd0, tdc_q, 1'b0, 1'b1, ckr};

  // the transistor run's build: EN | BAND_OFF | NORM_OFF, GF 113 (g_f 0.22), K_c / K_f 91
  adpll_cosim #(.START_LOCKED(1), .N_RST(24), .CTRL_RST(7), .PRESET_C_RST(15), .PRESET_F_RST(83),
                .PRESET_FRAC(2914), .GF_RST(113), .KCKF_RST(91)) dut (
    .din5(din[47:40]), .din4(din[39:32]),
    .din3(din[31:24]), .din2(din[23:16]), .din1(din[15:8]), .din0(din[7:0]),
    .dout7(dout[62:56]), .dout6(dout[55:48]), .dout5(dout[47:40]), .dout4(dout[39:32]),
    .dout3(dout[31:24]), .dout2(dout[23:16]), .dout1(dout[15:8]), .dout0(dout[7:0])
  );

  task automatic fail(input string what);
    $display("FAIL %s (fine %0d, integrator %0d/16)", what, dout[23:16], dout[54:43]);
    errors++;
  endtask

  task automatic edge_up();
    #1 ckr = 1'b0;
    #1 ckr = 1'b1;
    #0.5;
  endtask

  initial begin
    #0.5;
    if (dout[3:0] != 4'b0001 || dout[7:4] != 4'b0010 || dout[15:8] != 8'h7f) fail("matrix is not 15 units");
    if (dout[23:16] != 8'd83) fail("fine is not 83");
    if (dout[54:43] != 12'd1339) fail("integrator is not 83 + 2914/4096 (1339/16)");
    if (dout[29:25] != 5'd24 || dout[30] || !dout[31]) fail("p 24, restart low, lock high expected");
    if (dout[42:39] != 4'd5) fail("state is not LOCKED");
    if (dout[62:55] != 8'h07) fail("CTRL does not read EN | BAND_OFF | NORM_OFF");
    edge_up();
    // the first edge's e as a reset leaves it (-16, no ones): the events the run sees from it
    if (dout[38:34] !== 5'b10000) fail("the first blanked edge's e is not -16");
    edge_up();
    if (dout[23:16] != 8'd83 || dout[54:43] != 12'd1339) fail("an update in the two blanked edges");
    edge_up();
    // e = +4 without the gear: fine 83.71 + 0.634 x 4 + 0.018 x 4 = 86.3, integrator +0.07 LSB
    // (alpha 2598 and beta 74 at GF 113)
    if (dout[23:16] != 8'd86) fail("the first update did not move fine to 86");
    if (dout[54:43] != 12'd1340) fail("the first update did not move the integrator 1/16 up");
    if (errors != 0) $fatal(1, "rtl_adpll_cosim_locked: %0d errors", errors);
    $display("PASS rtl_adpll_cosim_locked");
    $finish;
  end

endmodule
