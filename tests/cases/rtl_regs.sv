// Unit bench: regs. Reset values from the straps (here unlike the defaults: N 20, CTRL 8'h05,
// PRESET_C 9, PRESET_F 100, M24 300, GF 90, KCKF 77, BW 12); every RW register written and read
// back (unequal values), M24 and GF as 9 bits (low byte at 7 and 8, bit 8 at 11 and 12, each
// write leaving the other part), RO registers unchanged by a write; N: 11 and 25 refused (N kept,
// NERR set), 12 and 24 taken; STATUS: lock, cal_fail and state read through, lol and NERR
// sticky, cleared by writing 1 to their bit (not by 0, not by writing the other bit), an event
// in the same cycle as the clear wins; RECAL cleared when taken; the normalisation's write and
// the learning's write win over a bus write in the same cycle, GF's early write alone too;
// addresses 13..15 read 0; mg_bus_we high in exactly the cycles that write address 7, 8, 11 or
// 12 (M24 or GF by the bus).
`timescale 1ns/1ps
module rtl_regs;
  logic ckr = 1'b0, rst_n = 1'b1;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic reg_we = 1'b0;
  logic lock = 1'b0, cal_fail = 1'b0, lol_set = 1'b0, recal_ack = 1'b0, cal_we = 1'b0, kc_we = 1'b0;
  logic gf_we = 1'b0;
  logic [3:0] state = 4'd9;
  logic [5:0] coarse = 6'd17;
  logic [7:0] fine = 8'd201, cal_kckf = 8'd99, kc_new = 8'd88;
  logic [8:0] cal_m24 = 9'd290, cal_gf = 9'd260, m24, gf;
  logic en, band_off, norm_off, lol_off, hold, recal, lol, nerr;
  logic [4:0] n_reg, n_reg_nx;
  logic norm_off_nx, mg_bus_we;
  logic [7:0] kckf_nx;
  logic [5:0] preset_c;
  logic [7:0] preset_f, kckf, bw;
  int errors = 0;

  // N and NORM_OFF after each edge are what n_reg_nx and norm_off_nx gave before it
  logic [4:0] n_nx_q;
  logic [7:0] kc_nx_q;
  logic no_nx_q, nx_ok = 1'b0;
  always @(posedge ckr) begin
    n_nx_q <= n_reg_nx; no_nx_q <= norm_off_nx; kc_nx_q <= kckf_nx; nx_ok <= rst_n;
  end
  always @(negedge ckr)
    if (nx_ok && rst_n && (n_reg !== n_nx_q || norm_off !== no_nx_q || kckf !== kc_nx_q)) begin
      $display("FAIL N %0d, NORM_OFF %b, KCKF %0d after the edge; before it the next values were %0d, %b, %0d",
               n_reg, norm_off, kckf, n_nx_q, no_nx_q, kc_nx_q);
      errors++;
    end

  // mg_bus_we against the bus write of the same cycle
  always @(posedge ckr)
    if (rst_n && mg_bus_we !== (reg_we && (reg_addr == 4'd7 || reg_addr == 4'd8 || reg_addr == 4'd11 ||
                                           reg_addr == 4'd12))) begin
      $display("FAIL mg_bus_we %b with reg_we %b at address %0d", mg_bus_we, reg_we, reg_addr);
      errors++;
    end

  regs #(.N_RST(20), .CTRL_RST(8'h05), .PRESET_C_RST(9), .PRESET_F_RST(100), .M24_RST(300),
         .GF_RST(90), .KCKF_RST(77), .BW_RST(12)) dut (.*);

  always #2 ckr = ~ckr;

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge ckr); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ckr); reg_we = 1'b0;
  endtask

  task automatic expect_rd(input logic [3:0] a, input logic [7:0] v, input string what);
    reg_addr = a; #0.1;
    if (reg_rdata !== v) begin
      $display("FAIL %s: address %0d reads %h, expected %h", what, a, reg_rdata, v); errors++;
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    expect_rd(0, 8'h05, "CTRL strap");
    expect_rd(1, 8'd20, "N strap");
    expect_rd(2, 8'h90, "STATUS at reset");
    expect_rd(3, 8'd17, "COARSE");
    expect_rd(4, 8'd201, "FINE");
    expect_rd(5, 8'd9, "PRESET_C strap");
    expect_rd(6, 8'd100, "PRESET_F strap");
    expect_rd(7, 8'd44, "M24 strap, low byte");
    expect_rd(11, 8'd1, "M24 strap, bit 8");
    expect_rd(12, 8'd0, "GF strap, bit 8");
    expect_rd(8, 8'd90, "GF strap");
    expect_rd(9, 8'd77, "KCKF strap");
    expect_rd(10, 8'd12, "BW strap");
    if (!en || band_off || !norm_off || lol_off || hold || recal) begin
      $display("FAIL CTRL bits from 8'h05"); errors++;
    end
    // RW registers
    wr(0, 8'h1a); expect_rd(0, 8'h1a, "CTRL write");
    if (en || !band_off || norm_off || !lol_off || !hold) begin $display("FAIL CTRL bits from 8'h1a"); errors++; end
    wr(5, 8'd31); expect_rd(5, 8'd31, "PRESET_C write");
    wr(6, 8'd7);  expect_rd(6, 8'd7, "PRESET_F write");
    wr(7, 8'd201); expect_rd(7, 8'd201, "M24 write"); expect_rd(11, 8'd1, "M24 bit 8 kept");
    wr(11, 8'hfe); expect_rd(11, 8'd0, "M24 bit 8 write"); expect_rd(7, 8'd201, "M24 low byte kept");
    wr(8, 8'd45); expect_rd(8, 8'd45, "GF write");
    wr(12, 8'h01); expect_rd(12, 8'd1, "GF bit 8 write"); expect_rd(8, 8'd45, "GF low byte kept");
    if (gf != 9'd301) begin $display("FAIL GF output %0d, 301 expected", gf); errors++; end
    wr(12, 8'h00);
    wr(9, 8'd120); expect_rd(9, 8'd120, "KCKF write");
    wr(10, 8'd32); expect_rd(10, 8'd32, "BW write");
    if (preset_c != 6'd31 || preset_f != 8'd7 || m24 != 9'd201 || gf != 9'd45 || kckf != 8'd120 || bw != 8'd32) begin
      $display("FAIL register outputs"); errors++;
    end
    // RO registers
    wr(3, 8'h55); expect_rd(3, 8'd17, "COARSE after a write");
    wr(4, 8'h55); expect_rd(4, 8'd201, "FINE after a write");
    for (int a = 13; a < 16; a++) begin wr(4'(a), 8'hff); expect_rd(4'(a), 8'h00, "unused address"); end
    // N
    wr(1, 8'd11); expect_rd(1, 8'd20, "N = 11 refused"); expect_rd(2, 8'h98, "NERR after 11");
    wr(2, 8'h00); expect_rd(2, 8'h98, "NERR kept by a write of 0");
    wr(2, 8'h02); expect_rd(2, 8'h98, "NERR kept by a write to lol's bit");
    wr(2, 8'h08); expect_rd(2, 8'h90, "NERR cleared");
    wr(1, 8'd25); expect_rd(1, 8'd20, "N = 25 refused"); expect_rd(2, 8'h98, "NERR after 25");
    wr(2, 8'h08);
    wr(1, 8'd12); expect_rd(1, 8'd12, "N = 12 taken"); expect_rd(2, 8'h90, "no NERR after 12");
    wr(1, 8'd24); expect_rd(1, 8'd24, "N = 24 taken");
    if (n_reg != 5'd24) begin $display("FAIL n_reg"); errors++; end
    // STATUS read-through and lol
    lock = 1'b1; cal_fail = 1'b1; state = 4'd5;
    expect_rd(2, 8'h55, "STATUS lock, cal_fail, state 5");
    @(negedge ckr) lol_set = 1'b1;
    @(negedge ckr) lol_set = 1'b0;
    expect_rd(2, 8'h57, "lol set");
    if (!lol) begin $display("FAIL lol output"); errors++; end
    repeat (3) @(negedge ckr);
    expect_rd(2, 8'h57, "lol sticky");
    // clear and event in the same cycle: the event wins
    @(negedge ckr); reg_addr = 4'd2; reg_wdata = 8'h02; reg_we = 1'b1; lol_set = 1'b1;
    @(negedge ckr); reg_we = 1'b0; lol_set = 1'b0;
    expect_rd(2, 8'h57, "lol set and cleared in one cycle");
    wr(2, 8'h02); expect_rd(2, 8'h55, "lol cleared");
    // RECAL
    wr(0, 8'h21); expect_rd(0, 8'h21, "RECAL set");
    @(negedge ckr) recal_ack = 1'b1;
    @(negedge ckr) recal_ack = 1'b0;
    expect_rd(0, 8'h01, "RECAL cleared when taken");
    // internal writes win
    @(negedge ckr); reg_addr = 4'd8; reg_wdata = 8'd11; reg_we = 1'b1; cal_we = 1'b1;
    @(negedge ckr); reg_we = 1'b0; cal_we = 1'b0;
    expect_rd(7, 8'd34, "M24 from the normalisation, low byte");
    expect_rd(11, 8'd1, "M24 from the normalisation, bit 8");
    expect_rd(8, 8'd4, "GF from the normalisation, over a bus write");
    expect_rd(12, 8'd1, "GF from the normalisation, bit 8");
    expect_rd(9, 8'd99, "KCKF from the normalisation");
    // GF's early write: GF alone, over a bus write to GF's bit 8; M24 and KCKF stay
    cal_gf = 9'd77; cal_m24 = 9'd5;
    @(negedge ckr); reg_addr = 4'd12; reg_wdata = 8'd1; reg_we = 1'b1; gf_we = 1'b1;
    @(negedge ckr); reg_we = 1'b0; gf_we = 1'b0;
    expect_rd(8, 8'd77, "GF's early write");
    expect_rd(12, 8'd0, "GF's early write, bit 8");
    expect_rd(7, 8'd34, "M24 kept at GF's early write");
    expect_rd(9, 8'd99, "KCKF kept at GF's early write");
    @(negedge ckr); reg_addr = 4'd9; reg_wdata = 8'd11; reg_we = 1'b1; kc_we = 1'b1;
    @(negedge ckr); reg_we = 1'b0; kc_we = 1'b0;
    expect_rd(9, 8'd88, "KCKF learned, over a bus write");
    // reset brings the straps back
    rst_n = 1'b0; #0.5 rst_n = 1'b1;
    expect_rd(1, 8'd20, "N strap after reset");
    expect_rd(9, 8'd77, "KCKF strap after reset");
    if (errors != 0) $fatal(1, "rtl_regs: %0d errors", errors);
    $display("PASS rtl_regs");
    $finish;
  end
endmodule
