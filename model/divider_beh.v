// divider_beh: cycle model of analog/divider.sp for the loop's settling run (ngspice d_cosim).
//
// The same state machine as the transistors, flop for flop, with zero delay: ngspice adds the
// fitted ck-to-div delay (divider bench, div_delay_ps) outside this module.
//   restart  -> r0 at the rising edge of ref (static flop XR0)
//   r0 -> h1 -> h2 = hold at rising edges of ck (flops Xh1, Xh2)
//   cell 1 at ck:   q1 <= ~(q1 | q2 | hold)
//                   q2 <= p0 & (hold | q1 & modin1)
//                   dv <= modin1 & ~hold & (q1 | dv)          (div, 2 + p0 ck periods wide)
//   cell i = 2..4 at the rising edge of the previous cell's q1, loaded while hold is high:
//                   q1 <= ~(q1 | q2);  q2 <= q1 & modin & p;  m <= q1 & modin
//   modin1 = m2, modin2 = m3, modin3 = m4 | ~p4, modin4 = 1
//   restart load (N - 2 in the pending-swallow bits): cell 2 q2 = ~p1, cell 3 q2 = ~(p2 ^ p1),
//   cell 4 q1 = ~(p3 | p2 | p1), every other bit 0.
// So div rises every N ck edges, and after a release the first div edge comes N - 1 ck edges after
// the first ck edge that comes at least RESTART_DELAY after the releasing ref edge. In the
// transistors RESTART_DELAY is the restart path's aperture d: the reference delay into the restart
// flop, its clock-to-q and h1's setup, about 75 ps at tt, 100 ss, 55 ff from the ref port (divider
// bench, APERTURE less the drivers' delays); the loop's settling run sets it from the divider bench.
// With the default 0 any ck edge after ref takes the release.
module divider_beh #(
  parameter integer RESTART_DELAY = 0   // in the including scope's time unit
) (
  input        ck,
  input        \ref ,         // escaped: ref is a SystemVerilog keyword
  input        restart,
  input  [4:0] p,
  output       div
);
  reg r0 = 1'b0;
  reg h1 = 1'b0, h2 = 1'b0;
  reg c1_q1 = 1'b0, c1_q2 = 1'b0, c1_dv = 1'b0;
  reg c2_q1 = 1'b0, c2_q2 = 1'b0, c2_m = 1'b0;
  reg c3_q1 = 1'b0, c3_q2 = 1'b0, c3_m = 1'b0;
  reg c4_q1 = 1'b0, c4_q2 = 1'b0, c4_m = 1'b0;

  wire hold   = h2;
  wire modin1 = c2_m;
  wire modin2 = c3_m;
  wire modin3 = c4_m | ~p[4];

  always @(posedge \ref ) r0 <= #(RESTART_DELAY) restart;

  // All four cells step at the edges of ck: a cell i > 1 moves when the cell before it has just
  // raised its q1 (the transistors' ripple, with zero delay here), and while hold is high the
  // restart load holds cells 2 to 4 at every ck edge, as the transistors' load holds them for as
  // long as hold is high (so a p that changes while the divider is held is loaded too).
  // Cell 1 sees hold as it is before the edge; cells 2 to 4, rippling after it, as it is after.
  always @(posedge ck) begin : step
    reg n1_q1, n1_q2, n2_q1, n2_q2, n2_m, n3_q1, n3_q2, n3_m;
    reg hold_n;
    hold_n = h1;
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
    h1 <= r0;
    h2 <= h1;
  end

  assign div = c1_dv;
endmodule
