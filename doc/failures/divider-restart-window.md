# divider: first div edge after restart up to 0.66 T_dco early (R3 asks 0.5)

**Seen:** divider bench, restart runs with ck = N x 250 MHz and the releasing reference edge midway
between two ck source edges: tt -164 ps (-0.66 T_dco) at N = 16, -122 ps (-0.46) at N = 15,
-39 ps (-0.23) at N = 24, +45 ps (+0.13) at N = 12; ss -0.64 and ff -0.66, both at N = 16
(`signoff sim signoff/adpll.toml divider --corner tt|ss|ff`).

**Cause:** the release is quantised by the first ck flop: the first div edge lies in
[d + t_div - T_dco, d + t_div) around the reference edge it should meet, with d (restart flop
clock-to-q plus h1 set-up) plus t_div (ck to div, 17 to 27 ps) well under T_dco / 2. The window
is a whole T_dco wide, so no fixed delay keeps |error| <= T_dco / 2 at every phase; its centre sits
at d + t_div - T_dco / 2, i.e. early, by more at 3 GHz than at 6 GHz.

**Fix (open):** delaying the reference into the restart flop by about 50 ps would centre the
window at 4 to 6 GHz (worst about 0.6 T_dco at 6 GHz and 0.7 T_dco at 3 GHz, no longer one-sided);
a bound of +-T_dco/2 at every phase is not reachable with a one-T_dco synchroniser. Both errors
stay far inside the TDC's sign wrap (+-2 ns), which was R3's failing case.
