// Signed product a x b on radix-4 Booth digits of a: half the rows of a shift-add array.
module bmul #(                                 // y = a x b mod 2^YW, a in radix-4 Booth digits
  parameter int unsigned AW = 7,                // a's bits, signed (an unsigned a: one 0 above it)
  parameter int unsigned BW = 19,               // b's bits, signed
  parameter int unsigned YW = 26                // the product's bits kept
) (
  input  logic signed [AW-1:0] a,
  input  logic signed [BW-1:0] b,
  output logic signed [YW-1:0] y
);

  localparam int unsigned ND = (AW + 1) / 2;   // digits: half the rows of a shift-add array

  logic signed [AW:0]   a0;                     // a with a 0 below it
  logic signed [2*ND:0] ax;                     // and sign-extended to 2 ND + 1 bits
  logic [ND-1:0] ng;                            // digit i negative
  logic [YW-1:0] b1, b2, s, c;

  always_comb begin
    a0 = {a, 1'b0};
    ax = (2*ND+1)'(a0);
    b1 = YW'(b);
    b2 = YW'(b) << 1;
    s  = '0;
    c  = '0;
    for (int i = 0; i < ND; i++) begin
      logic [YW-1:0] v;
      unique case (ax[2*i +: 3])                // digit -2 .. 2 from bits 2i + 1, 2i, 2i - 1
        3'b001, 3'b010, 3'b101, 3'b110: v = b1;
        3'b011, 3'b100:                 v = b2;
        default:                        v = '0;
      endcase
      ng[i] = ax[2*i+2] && !(ax[2*i+1] && ax[2*i]);
      s = s + ((v ^ {YW{ng[i]}}) << (2 * i));   // a negative row inverted here ...
      c = c | (YW'(ng[i]) << (2 * i));          // ... and its one carried in with the others
    end
    y = s + c;
  end

endmodule
