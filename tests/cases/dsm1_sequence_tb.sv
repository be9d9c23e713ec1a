// Prints dith of rtl/dsm1.sv for one fraction (+FRAC=k, k/256) over +CYCLES=n reference cycles
// from reset, one bit a line, sampled just before each ckr rising edge: the code sequence that
// benches/dither_tone.py models (tests/test_dither_tone.py compares the two).
`timescale 1ns/1ps
module dsm1_sequence_tb;
  logic ckr = 1'b0, rst_n = 1'b1;
  logic [7:0] w_int = 8'd100, fine;
  logic [7:0] w_frac;
  logic dith;
  int frac, cycles;

  dsm1 dut (.*);

  initial begin
    if (!$value$plusargs("FRAC=%d", frac) || !$value$plusargs("CYCLES=%d", cycles)) begin
      $display("ERROR: +FRAC and +CYCLES are needed");
      $finish;
    end
    w_frac = 8'(frac);
    #1 rst_n = 1'b0;   // the asynchronous reset acts on its falling edge
    #2 rst_n = 1'b1;
    repeat (cycles + 1) begin
      #1.9 $display("%0d", dith);
      #0.1 ckr = 1'b1;
      #2 ckr = 1'b0;
    end
    $finish;
  end
endmodule
