# divider: first div edge after restart up to 0.66 T_dco early (R3 asks 0.5)

**Seen:** divider bench, restart runs with ck = N x 250 MHz and the releasing reference edge midway
between two ck source edges: tt -164 ps (-0.66 T_dco) at N = 16, -122 ps (-0.46) at N = 15,
-39 ps (-0.23) at N = 24, +45 ps (+0.13) at N = 12; ss -0.64 and ff -0.66, both at N = 16
(`signoff sim signoff/adpll.toml divider --corner tt|ss|ff`).

**Cause:** the release is quantised by the first ck flop: the first div edge lies in
[L - T_dco, L) around the reference edge it should meet, L = d + t_div, with d (restart flop
clock-to-q plus h1 set-up) and t_div (ck to div). A release-phase sweep in 16 steps of a 4 GHz ck
put the aperture d at 26 to 42 ps (tt), 41 to 56 (ss), 11 to 26 (ff) from the ref port, and t_div
is 18 to 23 ps, so L was about 55 ps (tt), 75 (ss), 35 (ff): the window sat early, at 3 GHz
[-0.84, 0.16) T_dco at tt and about [-0.9, 0.1) at ff. The window is a whole T_dco wide, so no
fixed latency keeps |error| <= T_dco/2 at every phase.

**Second attempt (fixed delay):** the worst case over phases is max(L/T, 1 - L/T); over
T = 167 to 333 ps it is least at L = 111 ps (0.67) for one corner. With the corners (L scales about
0.8x at ff and 1.3x at ss, sizing tables, inverter delay) the early edge at N = 12, ff and the late
edge at N = 24, ss balance at a delay of about 43 ps at tt, worst about 0.77. Four two-high stacked
one-fin inverters on ref ahead of the restart flop add 45 ps at tt (r0 falls 66 ps after ref
instead of 22). The bench now releases at the two worst phases, 8 ps either side of the aperture
(the first ck edge takes the release, or just misses it), and checks which edge took it:

| corner | N = 12 taken | N = 15 missed | N = 16 taken | N = 24 missed |
|---|---|---|---|---|
| tt | -228 ps (-0.68) | +89 (+0.34) | -144 (-0.58) | +90 (+0.54) |
| ss | -193 (-0.58) | +124 (+0.46) | -110 (-0.44) | +124 (+0.75) |
| ff | -250 (-0.75) | +67 (+0.25) | -167 (-0.67) | +68 (+0.41) |

(bench decks div_restart at tt, ss, ff; the figures restart_err_frac_min and _max.) At the aperture
itself the extremes are about 8 ps further out: -0.77 (N = 12, ff) and +0.79 (N = 24, ss). Before
the delay the same phases would give about -0.89 at N = 12, ff.

**Why |frac| <= 0.5 is out of reach with a fixed latency:** at N = 12 (T = 333 ps) the early edge
needs L >= 167 ps, at N = 24 (T = 167 ps) the late edge needs L <= 83 ps; no single L meets both,
and the corner spread of L (35 to 75 ps before the delay) widens the gap. Every error stays far
inside the TDC's sign wrap (+-2 ns), which was R3's failing case.

**Fix (third attempt, either ck polarity):** the release is taken by the first ck edge of either
polarity after it, so the window is T_dco/2 wide, and the reference delay is gone. Beside the
rising-edge flop a (h1) sits a falling-edge flop b on r0 (the complement of the TSPC flop); hold
follows b at the next rising edge; a static latch, transparent while b is high, keeps a as b falls
(sel: whether a falling edge took the release). dv from cell 1 is retimed by one of two flops that
sel picks: on the falling edge (T_dco/2) after a rising-edge release, on the rising edge (T_dco)
after a falling-edge one, and div = either flop's output through a NAND, one pull-up device as
the inverter it replaces. The first div edge then comes N - 1/2 ck periods after the edge that took
the release, and lies in [L - T_dco/2, L) around its reference edge, L = d + t_div: every L from 0
to T_dco/2 meets R3 at every N, and L is now about 35 (ff), 44 (tt) and 57 ps (ss), against 83 ps
at 6 GHz.

a first took r0 itself: its stage 1 pulls x up through the clocked device, which stops pulling at
the rising edge, while b's x rises through a device no clock gates; a's aperture was 10 to 17 ps
longer than b's (28 ps at ss with doubled wires, where the latest edge reached +0.51 T_dco). a now
takes r0 through an inverter and its x falls through its unclocked device: the apertures differ
by 5 to 7 ps.

Apertures from release-phase sweeps at N = 24 (scratch decks of the bench's own drivers, 21
December 2026; ps before the ck source's step): rising 31 to 32 (tt), 40 to 41 (ss), 25 to 26
(ff); falling 24.7 to 26.7, 32.7 to 34.7, 19.7 to 21.7. The bench releases at both apertures, 8 ps
either side (divider bench, 21 December 2026, `signoff sim signoff/adpll.toml divider --corner
tt|ss|ff`, schematic; first div edge against its reference edge, in T_dco):

| corner | 12 taken, rise | 12 taken, fall | 15 missed, rise | 16 taken, fall | 24 missed, fall | 24 missed, rise |
|---|---|---|---|---|---|---|
| tt | -0.341 | -0.363 | +0.134 | -0.317 | +0.187 | +0.213 |
| ss | -0.298 | -0.326 | +0.184 | -0.268 | +0.265 | +0.293 |
| ff | -0.368 | -0.385 | +0.102 | -0.347 | +0.137 | +0.163 |

At the apertures themselves the extremes are about 8 ps further out: -0.41 (N = 12, ff) and +0.34
(N = 24, ss). With every wire load doubled (scratch run of the bench's restart deck at ss, 21
December 2026, apertures re-measured there: 57.5 and 44 ps) the latest edge is +0.420 (N = 24,
missed at rise) and the earliest -0.282. b has half a ck period (83 ps at 6 GHz) to resolve before
h2 takes it, and a half a period before the latch closes on it; the first design gave h1 a whole
period.

**Later:** a release just before the falling aperture was still taken one ck period late, since b
could resolve after h2's edge while the latch had closed on a; the latch now closes as hold falls,
on a third flop c (not a at the last falling edge), and b's y has a keeper (the note "divider: a
release at the falling aperture taken one ck period late", Fix). The bench now measures both
apertures itself in every run, by a bisection at N = 24.
