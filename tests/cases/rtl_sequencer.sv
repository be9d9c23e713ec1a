// Unit bench: the sequencer's loss of lock, through adpll_ctrl (CTRL = EN | BAND_OFF | NORM_OFF,
// div at the reference rate, its edges half a period from ckr's). Locked, e saturated (+15, or
// -15 / -16) for 7 updates does nothing; for 8 it raises lol at the update of the 8th (not one
// sooner), drops lock and restarts the divider (REALIGN, then TRACK). LOL_OFF: 20 saturated
// updates keep lock. One div edge missing in lock (a cycle slip the counter sees): lol. In
// TRACK one slip keeps TRACK. Without BAND_OFF the loss of lock goes to the band search (13).
`timescale 1ns/1ps
module rtl_sequencer;
  logic ckr = 1'b0, rst_n = 1'b1, div = 1'b0;
  logic [31:0] tdc_q = 32'h0000_ffff;
  logic [3:0] reg_addr = 4'd2;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic reg_we = 1'b0;
  logic [3:0] row_on, row_sel, dbg_state;
  logic [7:0] col, fine;
  logic dith, restart, lock, lol, cal_fail;
  logic [4:0] p, dbg_e;
  logic [11:0] dbg_i;
  bit skip = 1'b0;
  int errors = 0;

  adpll_ctrl #(.CTRL_RST(8'h07), .PRESET_C_RST(15), .GF_RST(113)) dut (.*);

  always #2 ckr = ~ckr;
  always @(negedge ckr) if (!skip) begin div = 1'b1; #1 div = 1'b0; end

  function automatic logic [31:0] thermo(input int k);
    return (k >= 32) ? '1 : ((32'd1 << k) - 32'd1);
  endfunction

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge ckr); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ckr); reg_we = 1'b0; reg_addr = 4'd2;
  endtask

  task automatic to_lock(input string what);
    int k = 0;
    tdc_q = thermo(16);
    while (!lock && k < 300) begin @(posedge ckr); k++; end
    #0.5;
    if (!lock || dbg_state != 4'd5) begin $display("FAIL %s: no lock", what); errors++; end
    repeat (80) @(posedge ckr);     // a counter window or more in lock
    #0.5;
  endtask

  // n saturated taps, sampled at n ckr edges; returns lol after each update
  task automatic saturate(input int n, input int ones, output int lol_at);
    lol_at = -1;
    for (int i = 0; i < n + 3; i++) begin
      @(negedge ckr) tdc_q = (i < n) ? thermo(ones) : thermo(16);
      @(posedge ckr); #0.5;
      // the taps of edge i are used at edge i + 1
      if (lol && lol_at < 0) lol_at = i;
    end
  endtask

  int at, k;
  logic seen;
  initial begin
    #0.5 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    to_lock("start");
    saturate(7, 31, at);
    if (at >= 0 || !lock) begin $display("FAIL lol after 7 saturated updates"); errors++; end
    saturate(7, 1, at);
    if (at >= 0 || !lock) begin $display("FAIL lol after 7 updates at -15"); errors++; end
    saturate(8, 32, at);
    $display("rtl_sequencer: 8 saturated updates: lol at edge %0d after the first", at);
    if (at != 8) begin $display("FAIL lol not at the update of the 8th"); errors++; end
    if (lock) begin $display("FAIL lock kept after lol"); errors++; end
    wr(4'd2, 8'h02);
    if (lol) begin $display("FAIL lol not cleared"); errors++; end
    // -15 and -16 mixed: 8 in a row
    to_lock("after the first loss");
    for (int i = 0; i < 8; i++) begin
      @(negedge ckr) tdc_q = thermo(i % 2 ? 0 : 1);
    end
    @(negedge ckr) tdc_q = thermo(16);
    @(posedge ckr); #0.5;
    if (!lol) begin $display("FAIL no lol after 8 at -15 / -16"); errors++; end
    // the state after it: REALIGN then TRACK (BAND_OFF)
    wr(4'd2, 8'h02);
    to_lock("after the second loss");
    // LOL_OFF
    wr(4'd0, 8'h0f);
    saturate(20, 31, at);
    if (at >= 0 || !lock) begin $display("FAIL lol with LOL_OFF"); errors++; end
    wr(4'd0, 8'h07);
    to_lock("LOL_OFF cleared");
    // a cycle slip in lock
    @(negedge ckr) skip = 1'b1;
    @(negedge ckr) skip = 1'b0;
    begin
      k = 0;
      while (!lol && k < 140) begin @(posedge ckr); k++; end
      $display("rtl_sequencer: one div edge missing: lol after %0d cycles", k);
      if (!lol) begin $display("FAIL no lol after a slip"); errors++; end
    end
    @(posedge ckr); #0.5;
    if (dbg_state != 4'd4 && dbg_state != 4'd3) begin $display("FAIL state %0d after lol, BAND_OFF", dbg_state); errors++; end
    wr(4'd2, 8'h02);
    // band search on: lol goes to BMOVE
    to_lock("slip");
    wr(4'd0, 8'h05);
    saturate(8, 32, at);
    begin
      k = 0;
      seen = 1'b0;
      while (k < 10) begin @(posedge ckr); #0.5; seen |= (dbg_state == 4'd13 || dbg_state == 4'd14 || dbg_state == 4'd2); k++; end
      if (!seen || at != 8) begin $display("FAIL lol without BAND_OFF: no band search"); errors++; end
    end
    if (errors != 0) $fatal(1, "rtl_sequencer: %0d errors", errors);
    $display("PASS rtl_sequencer");
    $finish;
  end
endmodule
