## What the run shows

Written from the run named at the top of this page (schematic figures; the loop and model benches
were not run at the crossings, so no loop row is judged there). The divider is the third attempt
(the note "divider: first div edge after restart up to 0.66 T_dco early", Fix (third attempt)):
the release is taken by the first ck edge of either polarity, and the bench releases 8 ps either
side of two apertures, one at a ck rise and one at a ck fall.

- **Every row is met at every corner of the run**, the divider's div_restart included; no bench
  stopped. 2,445 CPU s in all, two benches at a time (the TDC bench alone).
- **The locked corners:** the divider bench gives at tt, ss and ff each release's first div edge
  as the third attempt's table in that note, to the digit (restart_err_frac -0.363 / -0.326 /
  -0.385). Its restart deck now has 1 Gohm from every node (`rshunt=1e9`), which moves tt's worst
  from -0.36293 to -0.36299 and the divider's power from 20.62 to 20.83 uW (divider bench at tt
  without and with the option, 21 December 2026). The DCO, TDC and output buffer figures are those
  of this page's earlier runs (2026-12-21 01:57 UTC at 97e5ed972efc, the first divider; 02:44 UTC
  at d8957f1069a0) to every digit printed, apart from the DCO bench's own run times (sec_*).
- **Divider at the crossings:** it counts N = 23 and 12 right at each crossing's DCO top (8.6,
  10.0, 11.9, 7.8 GHz), in the divider bench and in its count deck alone (bench divcount).
  div_restart is met everywhere: earliest first div edge -0.337 T_dco (ss_cold), -0.362
  (ff_hot_low), -0.380 (ff_rc_slow), -0.330 (ss_rc_fast); latest +0.267, +0.199, +0.156, +0.287;
  the extremes of all seven corners are -0.385 (ff) and +0.293 (ss). The restart deck finds its
  operating point at ss_cold; a scratch copy of the bench without the shunts also converges there
  and gives -0.33668 against -0.33676 with them (power 16.71 against 16.88 uW), so the third
  attempt's restart deck does not need the option at ss_cold (the note "divider: no operating
  point for the restart deck at ss, 0 C").
- **The restart apertures at the crossings** (release-phase sweeps at N = 24 in 3 ps steps,
  scratch decks with the bench's drivers and options, 21 December 2026, ps before the ck source's
  step): rising 36 to 39 (ss_cold), 28 to 31 (ff_hot_low), 23 to 26 (ff_rc_slow), 38 to 41
  (ss_rc_fast); falling 30 to 33, 24.5 to 25.5, 21 to 24, 31 to 34. The bench used the middle of
  each bracket (tools/crossings.toml).
- **A release within a picosecond of the falling aperture is taken a whole ck period late.** At
  ff_hot_low, N = 24, a release 25.0 ps before the ck source's rising step was taken neither by
  that ck fall nor by the next ck rise but by the ck fall one period later: first div edge +0.720
  T_dco, outside R3's 0.5. 24.5 ps gave +0.224 (the next rise took it), 25.5 ps -0.277 (the fall
  took it). The bench's releases sit 8 ps either side of each aperture and do not see it (the note
  "divider: a release at the falling aperture taken one ck period late").
- **The divider bench's count clocks against the DCO's tops:** 10.2 (tt), 7.8 (ss) and 12.2 GHz
  (ff), at or above the DCO's tops there, 10.09, 7.72 and 12.10 GHz; the divider counts right at
  all three. They were 9.5, 6.5 and 12.0 GHz, under those tops, before this run.
- **DCO with bias and header:** f_low, f_high and band_overlap met at every crossing. The top of
  the range is least at ss_rc_fast, 7.78 GHz (ss 7.72), and the least overlap is there too, 2.43
  (ss 2.44). Slow and cold runs faster than slow and hot (8.51 against 7.72 GHz at the top);
  fast and hot at the low supply runs near tt (9.94 against 10.09 GHz).
- **Bias:** the reference current follows the resistor: 15.6 uA at ff_rc_slow (29.1 at ff), 25.5
  at ss_rc_fast (19.6 at ss). With the smaller current the header drops 52 mV at the top code at
  ff_rc_slow (36 at ff); the DCO's rows still hold there. Start-up 12 to 29 ns at the crossings
  (41 at ss). These figures have no row of their own.
- **TDC:** tdc_zero met everywhere, 15.96 to 16.37; ss_cold comes closest to the limit (0.13 code
  inside 16.5), with the largest DNL of any corner (0.35; 0.14 to 0.18 at the locked corners) and
  a 3-sigma mismatch offset of 11.05 ps, above ss's 10.76. The static phase row adds that offset to
  the loop's settled error. The step, 5.60 to 10.08 ps, keeps M at 6 GHz (166.7 ps over the step)
  between 16.5 and 29.8, inside the normalisation's accepted 12 to 31.
- **Output buffer:** duty 48.68 to 50.01 % at the crossings, least at ss_rc_fast.
- No circuit was changed.
