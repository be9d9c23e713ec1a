// Unit bench: freq_counter. ckr at 4 ns; div at 4 ns with its edges mid-way between ckr edges
// (lock): every window counts 64 exactly, windows 64 cycles apart; div at 3 ns: 85 or 86
// (256 / 3 = 85.3) in every window, also across the 9-bit count's wrap; div at 0.96 ns: 266 or 267
// (the DCO's top at N = 12, past an 8-bit count's 255); div at 8 ns: 32; one div
// edge removed in lock (a cycle slip): 63 in that window. The Gray word changes one bit a div
// edge. en low: no count.
`timescale 1ns/1ps
module rtl_freq_counter;
  logic ckr = 1'b0, rst_n = 1'b1, div = 1'b0, en = 1'b0, valid;
  logic [8:0] count;
  real tdiv = 4.0;
  bit skip = 1'b0;
  int errors = 0;

  freq_counter #(.WIN(64), .GW(9)) dut (.rst_div_n(rst_n), .*);

  always #2 ckr = ~ckr;
  initial begin
    #1;
    forever begin
      #(tdiv / 2) if (!skip) div = 1'b1;
      #(tdiv / 2) div = 1'b0;
    end
  end

  // the Gray word: one bit changes at each div edge
  logic [8:0] g_prev = '0;
  always @(posedge div) begin
    int ch;
    #0.1;
    ch = 0;
    for (int i = 0; i < 9; i++) ch += int'(dut.gray_q[i] ^ g_prev[i]);
    if (ch != 1 && rst_n && !skip) begin
      $display("FAIL Gray word %b -> %b", g_prev, dut.gray_q); errors++;
    end
    g_prev = dut.gray_q;
  end

  // n windows: each count in lo..hi, valid every 64 cycles
  task automatic windows(input int n, input int lo, input int hi, input string what);
    int k, gap;
    for (k = 0; k < n; k++) begin
      gap = 0;
      @(posedge ckr); #0.1;
      while (!valid) begin @(posedge ckr); #0.1; gap++; end
      if (count < lo || count > hi) begin
        $display("FAIL %s: count %0d, expected %0d..%0d", what, count, lo, hi); errors++;
      end
      if (k > 0 && gap != 63) begin $display("FAIL %s: windows %0d apart", what, gap + 1); errors++; end
    end
    $display("rtl_freq_counter: %s: last count %0d", what, count);
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #2.5 rst_n = 1'b1;
    repeat (100) @(posedge ckr);
    if (valid) begin $display("FAIL valid with en low"); errors++; end
    @(negedge ckr) en = 1'b1;
    windows(4, 64, 64, "4 ns (lock)");
    tdiv = 3.0;
    windows(1, 0, 511, "settling");
    windows(8, 85, 86, "3 ns");        // 8 windows x 85: the 9-bit count wraps
    tdiv = 0.96;
    windows(1, 0, 511, "settling");
    windows(3, 266, 267, "0.96 ns");   // 266.7 a window: an 8-bit count read 10 or 11
    tdiv = 8.0;
    windows(1, 0, 511, "settling");
    windows(3, 32, 32, "8 ns");
    tdiv = 4.0;
    windows(2, 0, 511, "settling");
    windows(2, 64, 64, "4 ns again");
    // one edge swallowed
    repeat (10) @(posedge ckr);
    @(posedge div);
    #0.1 skip = 1'b1;
    #(tdiv) skip = 1'b0;
    windows(1, 63, 63, "a slip");
    windows(1, 64, 64, "after the slip");
    @(negedge ckr) en = 1'b0;
    repeat (130) begin
      @(posedge ckr); #0.1;
      if (valid) begin $display("FAIL valid after en fell"); errors++; end
    end
    if (errors != 0) $fatal(1, "rtl_freq_counter: %0d errors", errors);
    $display("PASS rtl_freq_counter");
    $finish;
  end
endmodule
