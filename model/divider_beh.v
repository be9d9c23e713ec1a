// Zero-delay cycle model of the transistor divider, flop for flop, for the settling run.
module divider_beh #(
  parameter integer RESTART_DELAY = 0   // ref to the first ck edge (either polarity) that takes a release, scope's unit
) (
  input        ck,
  input        \ref ,         // escaped: ref is a SystemVerilog keyword
  input        restart,
  input  [4:0] p,
  output       div
);
  // STATE
  reg r0 = 1'b0;
  reg a = 1'b0, b = 1'b0, h2 = 1'b0, sel = 1'b0;
  reg qr = 1'b0, qf = 1'b0;
  reg c1_q1 = 1'b0, c1_q2 = 1'b0, c1_dv = 1'b0;
  reg c2_q1 = 1'b0, c2_q2 = 1'b0, c2_m = 1'b0;
  reg c3_q1 = 1'b0, c3_q2 = 1'b0, c3_m = 1'b0;
  reg c4_q1 = 1'b0, c4_q2 = 1'b0, c4_m = 1'b0;

  wire hold   = h2;
  wire modin1 = c2_m;
  wire modin2 = c3_m;
  wire modin3 = c4_m | ~p[4];

  // RESTART
  // a takes r0 on the rising edge, b on the falling edge; hold follows b at the next rising edge.
  // sel follows a while b is high and keeps it once b has fallen: 1 when the falling edge took the
  // release (div retimed on the rising edge), 0 when the rising edge did (on the falling edge).
  always @(posedge \ref ) r0 <= #(RESTART_DELAY) restart;

  always @(negedge ck) begin
    if (b) sel <= a;
    b  <= r0;
    qf <= c1_dv & ~sel;
  end

  // CELLS
  // Step all four cells at each rising ck edge: a cell i > 1 moves when the cell before it has just
  // raised its q1, the transistors' ripple at zero delay. While hold is high, load N - 2 into
  // cells 2 to 4 at every edge, so a p changed while held is loaded too. Cell 1 sees hold as it is
  // before the edge; cells 2 to 4, rippling after it, as it is after.
  always @(posedge ck) begin : step
    reg n1_q1, n1_q2, n2_q1, n2_q2, n2_m, n3_q1, n3_q2, n3_m;
    reg hold_n;
    hold_n = b;
    n1_q1 = ~(c1_q1 | c1_q2 | hold);
    n1_q2 = p[0] & (hold | (c1_q1 & modin1));
    c1_dv <= modin1 & ~hold & (c1_q1 | c1_dv);
    n2_q1 = c2_q1;  n2_q2 = c2_q2;  n2_m = c2_m;
    n3_q1 = c3_q1;  n3_q2 = c3_q2;  n3_m = c3_m;
    if (hold_n) begin
      n2_q1 = 1'b0;  n2_q2 = ~p[1];  n2_m = 1'b0;
      n3_q1 = 1'b0;  n3_q2 = ~(p[2] ^ p[1]);  n3_m = 1'b0;
      c4_q1 <= ~(p[3] | p[2] | p[1]);  c4_q2 <= 1'b0;  c4_m <= 1'b0;
    end else begin
      if (!c1_q1 && n1_q1) begin
        n2_q1 = ~(c2_q1 | c2_q2);
        n2_q2 = c2_q1 & modin2 & p[1];
        n2_m  = c2_q1 & modin2;
      end
      if (!c2_q1 && n2_q1) begin
        n3_q1 = ~(c3_q1 | c3_q2);
        n3_q2 = c3_q1 & modin3 & p[2];
        n3_m  = c3_q1 & modin3;
      end
      if (!c3_q1 && n3_q1) begin
        c4_q1 <= ~(c4_q1 | c4_q2);
        c4_q2 <= c4_q1 & p[3];
        c4_m  <= c4_q1;
      end
    end
    c1_q1 <= n1_q1;  c1_q2 <= n1_q2;
    c2_q1 <= n2_q1;  c2_q2 <= n2_q2;  c2_m <= n2_m;
    c3_q1 <= n3_q1;  c3_q2 <= n3_q2;  c3_m <= n3_m;
    a  <= r0;
    h2 <= b;
    qr <= c1_dv & sel;
  end

  // OUTPUT: dv retimed a whole ck period (sel = 1) or half of one (sel = 0) later, so that the first
  // div edge comes N - 1/2 ck periods after the edge that took the release; the deck adds the
  // fitted ck-to-div delay
  assign div = qr | qf;
endmodule
