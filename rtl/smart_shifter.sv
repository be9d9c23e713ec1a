// Coarse tuning word held as the DCO matrix state itself, moved by the smart shifter of
// "Frequency Synthesis in Wireless and Wireline Systems", chapter VII (no accumulator, no decoder).
module smart_shifter #(
  // NR, NC: matrix rows and columns, 4 x 8 = 32 units a stage (K_c about 220 MHz at tt)
  parameter int unsigned NR = 4,
  parameter int unsigned NC = 8,
  // SW = log2(NC) = 3: shift stages of 1, 2, 4 columns; |dx| <= 2^SW - 1 = 7 < NC, so one
  //      update never crosses more than one row boundary
  parameter int unsigned SW = $clog2(NC)
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic signed [SW:0] dx,      // units to add, -7..+7 (-8 acts as -7)
  output logic [NR-1:0]     row_on,   // rows fully on; unit (r, c): row_on | row_sel & col
  output logic [NR-1:0]     row_sel,  // one-hot, the partly filled row
  output logic [NC-1:0]     col,      // thermometer of the selected row, filled from col[0] up
  output logic              at_top,   // NR x NC units on
  output logic              at_bottom // no unit on
);

  logic [NR-1:0] row_on_q, row_on_d, row_sel_q, row_sel_d;
  logic [NC-1:0] col_q, col_d;

  logic          up, at_end, rowshift;
  logic [SW-1:0] s;                    // shift magnitude
  logic [SW:0]   neg;
  logic [NC-1:0] x0, x_sh;             // left shifter's input and output words
  logic [SW-1:0] mc;                   // stage i wrapped to the next row
  logic [NC-1:0] x_out;

  function automatic logic [NC-1:0] bitrev(input logic [NC-1:0] v);
    for (int i = 0; i < NC; i++) bitrev[i] = v[NC-1-i];
  endfunction

  // Sign and magnitude; -2^SW = -8 is clamped to -7 (the shifter's range is +-(2^SW - 1)).
  always_comb begin
    up  = !dx[SW];
    neg = -dx;
    if (up)          s = dx[SW-1:0];
    else if (neg[SW]) s = '1;
    else             s = neg[SW-1:0];
  end

  // Bit-reverse and invert in front of the left shifter for a move down: ones shifted in at the
  // left of the inverted word are zeros shifted in at the right (section D.1, Fig. 71).
  assign x0 = up ? col_q : ~bitrev(col_q);

  for (genvar i = 0; i < SW; i++) begin : g_stage
    localparam int unsigned S = 1 << i;
    logic [NC-1:0] xi, xo;
    logic          chk;
    if (i == 0) begin : g_in0
      assign xi = x0;
    end else begin : g_ini
      assign xi = g_stage[i-1].xo;
    end
    // eq. 7.6 on a thermometer word: fewer than S zeros left <=> bit NC-S is one; the bit
    // S/2 further left is checked as well against a bubble (Fig. 69)
    if (i == 0) begin : g_chk0
      assign chk = xi[NC-1];
    end else begin : g_chki
      assign chk = xi[NC-S] | xi[NC-S/2];
    end
    assign mc[i] = s[i] & chk;
    always_comb begin
      if (!s[i])       xo = xi;                                   // IN2: pass
      else if (!mc[i]) xo = {xi[NC-1-S:0], {S{1'b1}}};            // IN1: shift S ones in
      else             xo = {{(NC-S){1'b0}}, xi[NC-1 -: S]};      // IN3: next row
    end
  end

  assign x_sh = g_stage[SW-1].xo;

  // One row shift at most (|dx| < NC); at the end of the matrix the word saturates instead.
  always_comb begin
    at_end   = up ? row_sel_q[NR-1] : row_sel_q[0];
    rowshift = (|mc) && !at_end;
    x_out    = ((|mc) && at_end) ? '1 : x_sh;
    col_d    = up ? x_out : ~bitrev(x_out);
    if (!rowshift) begin
      row_on_d  = row_on_q;
      row_sel_d = row_sel_q;
    end else if (up) begin
      row_on_d  = row_on_q | row_sel_q;            // eq. 7.7: the full row stays on
      row_sel_d = row_sel_q << 1;                  // eq. 7.8: the next row is selected
    end else begin
      row_on_d  = row_on_q & ~(row_sel_q >> 1);    // the row below is no longer full
      row_sel_d = row_sel_q >> 1;                  // and becomes the selected row
    end
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      row_on_q  <= '0;
      row_sel_q <= NR'(1);
      col_q     <= '0;
    end else begin
      row_on_q  <= row_on_d;
      row_sel_q <= row_sel_d;
      col_q     <= col_d;
    end

  assign row_on    = row_on_q;
  assign row_sel   = row_sel_q;
  assign col       = col_q;
  assign at_top    = row_sel_q[NR-1] & (&col_q);
  assign at_bottom = row_sel_q[0] & ~(|col_q);

endmodule
