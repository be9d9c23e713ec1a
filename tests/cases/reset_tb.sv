// Reset test: adpll_ctrl with every input unknown (x) before reset; rst_n then asserted, the
// inputs given known values (ckr and div running, the taps at zero phase error, the register bus
// idle), rst_n released, RUN ckr cycles run; then every bit of every output port still x or z is
// counted and printed as `unknown_outputs = K`.
`timescale 1ns/1ps
module reset_tb;
  localparam int RUN = 200;
  logic ckr, rst_n, div, reg_we;
  logic [31:0] tdc_q;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [3:0] row_on, row_sel, dbg_state;
  logic [7:0] col, fine;
  logic dith, restart, lock, lol, cal_fail;
  logic [4:0] p, dbg_e;
  logic [11:0] dbg_i;

  adpll_ctrl dut (.*);

  function automatic int unknown(input logic [63:0] v, input int w);
    int n = 0;
    for (int i = 0; i < w; i++) if (v[i] === 1'bx || v[i] === 1'bz) n++;
    return n;
  endfunction

  initial begin
    int k;
    {ckr, rst_n, div, reg_we, tdc_q, reg_addr, reg_wdata} = 'x;
    #10 rst_n = 1'b0;
    #5;
    ckr = 1'b0; div = 1'b0; reg_we = 1'b0; reg_addr = 4'd2; reg_wdata = 8'd0;
    tdc_q = 32'h0000_ffff;
    #10 rst_n = 1'b1;
    fork
      repeat (2 * RUN) #2 ckr = ~ckr;
      repeat (2 * RUN) #2 div = ~div;
    join
    #1;
    k = unknown(64'(reg_rdata), 8) + unknown(64'(row_on), 4) + unknown(64'(row_sel), 4)
      + unknown(64'(col), 8) + unknown(64'(fine), 8) + unknown(64'(dith), 1)
      + unknown(64'(p), 5) + unknown(64'(restart), 1) + unknown(64'(lock), 1)
      + unknown(64'(lol), 1) + unknown(64'(cal_fail), 1) + unknown(64'(dbg_e), 5)
      + unknown(64'(dbg_state), 4) + unknown(64'(dbg_i), 12);
    $display("unknown_outputs = %0d", k);
    $finish;
  end
endmodule
