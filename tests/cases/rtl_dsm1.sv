// Unit bench: dsm1. For fractions from 1/256 to 255/256 the mean of dith over 8192 cycles equals
// frac/256 (within 1/256: the LFSR dither adds 1/2 LSB, 1/512, to the mean); fine follows the
// integer part (8 bits, fine[7:0]) one ckr edge later; a zero fraction gives a dither unit only
// every ~512 cycles.
`timescale 1ns/1ps
module rtl_dsm1;
  localparam int N = 8192;
  logic ckr = 1'b0, rst_n = 1'b0;
  localparam int IW = 8;
  logic [IW-1:0] w_int = 8'd50, fine;
  logic [7:0] w_frac = '0;
  logic dith;
  int errors = 0;

  dsm1 dut (.*);

  always #2 ckr = ~ckr;

  task automatic mean_of(input int frac, output real m);
    int ones = 0;
    logic [IW-1:0] fine_old;
    @(negedge ckr);
    w_frac = 8'(frac);
    fine_old = fine;
    w_int  = IW'(255 - frac);
    #0.5;
    if (fine != fine_old) begin
      $display("FAIL fine moved to %0d before the edge", fine); errors++;
    end
    @(posedge ckr); #0.5;
    if (fine != IW'(255 - frac)) begin
      $display("FAIL fine %0d after the edge, expected %0d", fine, 255 - frac); errors++;
    end
    for (int i = 0; i < N; i++) begin
      @(posedge ckr); #0.5;
      ones += dith;
    end
    m = real'(ones) / N;
  endtask

  real m, want;
  int fracs [7] = '{1, 3, 37, 64, 128, 200, 255};
  initial begin
    #5 rst_n = 1'b1;
    foreach (fracs[k]) begin
      mean_of(fracs[k], m);
      want = fracs[k] / 256.0;
      $display("rtl_dsm1: frac %3d/256: mean %.5f, expected %.5f", fracs[k], m, want);
      if (m - want > 1.0 / 256 || want - m > 1.0 / 256 || m - want < 0.0) begin
        $display("FAIL frac %0d: mean %f", fracs[k], m); errors++;
      end
    end
    mean_of(0, m);
    $display("rtl_dsm1: frac   0/256: mean %.5f", m);
    if (m > 1.0 / 256) begin
      $display("FAIL frac 0: mean %f", m); errors++;
    end
    if (errors != 0) $fatal(1, "rtl_dsm1: %0d errors", errors);
    $display("PASS rtl_dsm1");
    $finish;
  end
endmodule
