// Unit bench: dsm1. For fractions from 1/256 to 255/256 the mean of dith over 8192 cycles equals
// frac/256 within 1/2048 (the bounded accumulator: 2 LSB over 8192 cycles; an offset of half a
// dither step, 1/512, would fail); fine follows the integer part (8 bits, fine[7:0]) one ckr edge
// later; a zero fraction gives at most one dither unit. The dither d = v + 1/2 (in half units
// 2v + 1) over one whole LFSR period (65535 cycles, the LFSR back at its seed then and not
// before): its range is -255 .. +255 half units (+-127.5 of 256: +-1/2 LSB, the quantiser's
// step), its sum is -1 half unit (zero mean but for the missing all-zero state), and it takes
// every value -255, -253, ..., +255.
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
      if (m - want > 1.0 / 2048 || want - m > 1.0 / 2048) begin
        $display("FAIL frac %0d: mean %f", fracs[k], m); errors++;
      end
    end
    mean_of(0, m);
    $display("rtl_dsm1: frac   0/256: mean %.5f", m);
    if (m > 1.0 / 4096) begin
      $display("FAIL frac 0: mean %f", m); errors++;
    end
    // the dither over one LFSR period
    begin
      int d, dmin, dmax, period;
      longint dsum;
      bit seen [512];
      int nseen;
      logic [15:0] seed;
      dmin = 1000; dmax = -1000; dsum = 0; period = 0;
      @(negedge ckr);
      seed = dut.lfsr_q;
      do begin
        d = 2 * int'(dut.v) + 1;
        dsum += d;
        if (d < dmin) dmin = d;
        if (d > dmax) dmax = d;
        seen[d + 256] = 1'b1;
        @(negedge ckr);
        period++;
      end while (dut.lfsr_q != seed && period < 70000);
      nseen = 0;
      foreach (seen[k]) nseen += seen[k];
      $display("rtl_dsm1: dither over %0d cycles: %0d .. %0d half units, sum %0d, %0d values",
               period, dmin, dmax, dsum, nseen);
      if (period != 65535) begin $display("FAIL LFSR period %0d", period); errors++; end
      if (dmin != -255 || dmax != 255) begin $display("FAIL dither range"); errors++; end
      if (dsum != -1) begin $display("FAIL dither sum %0d, expected -1", dsum); errors++; end
      if (nseen != 256) begin $display("FAIL dither values %0d, expected 256", nseen); errors++; end
    end
    if (errors != 0) $fatal(1, "rtl_dsm1: %0d errors", errors);
    $display("PASS rtl_dsm1");
    $finish;
  end
endmodule
