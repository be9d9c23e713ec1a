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
inside the TDC's sign wrap (+-2 ns), which was R3's failing case. A bound of T_dco/4 would need the
window halved: choose, at release, the ck edge of either polarity nearest the reference edge and
time div from it (a falling-edge retiming flop on div and a selector), which moves the divided
phase by T_dco/2 at most and costs a flop in the div path; not built.
