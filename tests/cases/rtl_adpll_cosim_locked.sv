// Unit bench: adpll_cosim built to start in lock holds the preset state at time zero and blanks
// two ckr edges after its first falling edge, its level at time zero not counting as an edge.
module rtl_adpll_cosim_locked;

  logic        ckr = 1'b1;                    // high at time zero, as ref is low
  logic [31:0] tdc_q = 32'h000f_ffff;         // 20 ones: e = +4
  logic [53:0] dout;
  int errors = 0;

  wire [61:0] din = {8'd91, 8'd83, 6'd15, 5'd24, tdc_q, 1'b0, 1'b1, ckr};

  adpll_cosim #(.START_LOCKED(1), .N_CFG(24), .PRESET_COARSE(15), .PRESET_FINE(83),
                .PRESET_FRAC(2914)) dut (
    .din7(din[61:56]), .din6(din[55:48]), .din5(din[47:40]), .din4(din[39:32]),
    .din3(din[31:24]), .din2(din[23:16]), .din1(din[15:8]), .din0(din[7:0]),
    .dout6(dout[53:48]), .dout5(dout[47:40]), .dout4(dout[39:32]), .dout3(dout[31:24]),
    .dout2(dout[23:16]), .dout1(dout[15:8]), .dout0(dout[7:0])
  );

  task automatic fail(input string what);
    $display("FAIL %s (fine %0d, integrator %0d/16)", what, dout[23:16], dout[53:42]);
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
    if (dout[53:42] != 12'd1339) fail("integrator is not 83 + 2914/4096 (1339/16)");
    if (dout[29:25] != 5'd24 || dout[30] || !dout[31]) fail("p 24, restart low, lock high expected");
    if (dout[41:39] != 3'd5) fail("state is not LOCKED");
    edge_up();
    edge_up();
    if (dout[23:16] != 8'd83 || dout[53:42] != 12'd1339) fail("an update in the two blanked edges");
    edge_up();
    // e = +4 without the gear: fine 83.71 + 0.636 x 4 + 0.018 x 4 = 86.3, integrator +0.07 LSB
    if (dout[23:16] != 8'd86) fail("the first update did not move fine to 86");
    if (dout[53:42] != 12'd1340) fail("the first update did not move the integrator 1/16 up");
    if (errors != 0) $fatal(1, "rtl_adpll_cosim_locked: %0d errors", errors);
    $display("PASS rtl_adpll_cosim_locked");
    $finish;
  end

endmodule
