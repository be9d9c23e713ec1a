// Unit bench: the reset's release in adpll_ctrl. rst_n asserts at once, with no clock running, in
// the ckr domain and in the frequency counter's div flops; it is released 0.1 ns after a ckr rising
// edge (and after a div one), and the ckr domain leaves reset on the second ckr edge after that:
// the sequencer (EN at reset) leaves RESET on the third ckr edge. The div flops leave reset with
// the ckr domain, while the divider is held (restart high from reset): with div held through the
// release, the first div edge after it counts 1 (a synchroniser clocked by div took the first two).
// A release near an edge then never splits one domain's flops across two cycles.
`timescale 1ns/1ps
module rtl_reset_release;
  logic ckr = 1'b0, rst_n = 1'b1, div = 1'b0, reg_we = 1'b0;
  logic [31:0] tdc_q = 32'h0000_ffff;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic [3:0] row_on, row_sel, dbg_state;
  logic [7:0] col, fine;
  logic dith, restart, lock, lol, cal_fail;
  logic [4:0] p, dbg_e;
  logic [11:0] dbg_i;
  int errors = 0;

  adpll_ctrl dut (.*);

  task automatic fail(input string what);
    $display("FAIL %s", what);
    errors++;
  endtask

  initial begin
    int k;
    // a first reset, released, run into PRESET and beyond
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (20) begin #2 ckr = 1'b1; div = 1'b1; #2 ckr = 1'b0; div = 1'b0; end
    if (dbg_state == 4'd0) fail("the logic never left RESET");
    // asserted with no clock: every domain in reset at once
    #1 rst_n = 1'b0;
    #0.1;
    if (dbg_state !== 4'd0) fail($sformatf("state %0d with rst_n low and no clock edge", dbg_state));
    if (restart !== 1'b1) fail("restart low with rst_n low and no clock edge");
    if (dut.u_count.bin_q !== '0) fail("the div count not cleared with rst_n low");
    // ckr and div edges while held
    repeat (3) begin #2 ckr = 1'b1; div = 1'b1; #2 ckr = 1'b0; div = 1'b0; end
    // release 0.1 ns after a rising edge of each clock
    #2 ckr = 1'b1; div = 1'b1;
    #0.1 rst_n = 1'b1;
    #1.9 ckr = 1'b0; div = 1'b0;
    for (k = 1; k <= 3; k++) begin
      #2 ckr = 1'b1; div = 1'b1;
      #0.1;
      if (k < 3 && dbg_state != 4'd0) fail($sformatf("left RESET on ckr edge %0d after the release", k));
      if (k == 3 && dbg_state == 4'd0) fail("still in RESET on the third ckr edge after the release");
      if (k < 3 && dut.u_count.bin_q != '0) fail($sformatf("div count moved on div edge %0d", k));
      if (k == 3 && dut.u_count.bin_q != 1) fail($sformatf("div count %0d on the third div edge", dut.u_count.bin_q));
      #1.9 ckr = 1'b0; div = 1'b0;
    end
    // div held, as the divider is in restart from reset until the band search's first window:
    // the ckr domain released, then the first div edge is counted
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    if (restart !== 1'b1) fail("restart low after rst_n");
    repeat (4) begin #2 ckr = 1'b1; #2 ckr = 1'b0; end
    if (restart !== 1'b1) fail("restart low four ckr edges after rst_n");
    #1 div = 1'b1;
    #0.1;
    if (dut.u_count.bin_q != 1) fail($sformatf("div count %0d on the first div edge after the release", dut.u_count.bin_q));
    #1 div = 1'b0;
    if (errors != 0) $fatal(1, "rtl_reset_release: %0d errors", errors);
    $display("PASS rtl_reset_release");
    $finish;
  end
endmodule
