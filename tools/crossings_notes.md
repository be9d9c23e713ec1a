## What the run shows

Written from the run named at the top of this page (schematic figures; the loop and model benches
were not run at the crossings, so no loop row is judged there).

- **The locked corners** give the figures of the project's README (Results and Block figures, from
  the clean-clone CI run of 2026-12-20) to the digits printed there: the divider bench, which now
  takes a crossing's top clock and aperture from the corner's parameters, gives the same figures
  at tt, ss and ff (restart_err_frac -0.683 / +0.745 / -0.750).
- **DCO with bias and header:** f_low, f_high and band_overlap met at every crossing. The top of
  the range is least at ss_rc_fast, 7.78 GHz (ss 7.72), and the least overlap is there too, 2.43
  (ss 2.44). Slow and cold runs faster than slow and hot (8.51 against 7.72 GHz at the top);
  fast and hot at the low supply runs near tt (9.94 against 10.09 GHz).
- **Bias:** the reference current follows the resistor: 15.6 uA at ff_rc_slow (29.1 at ff), 25.5
  at ss_rc_fast (19.6 at ss). With the smaller current the header drops 52 mV at the top code at
  ff_rc_slow (36 at ff), and vdd_dco at 6 GHz is 0.711 V; the DCO's rows still hold there. Start-up
  12 to 29 ns at the crossings (41 at ss). These figures have no row of their own.
- **TDC:** tdc_zero met everywhere, 16.00 to 16.37; ss_cold comes closest to the limit (0.13 code
  inside 16.5), with the largest DNL of any corner (0.35; 0.14 to 0.18 at the locked corners) and
  a 3-sigma mismatch offset of 11.05 ps, above ss's 10.76. The static phase row adds that offset to
  the loop's settled error, and at ss the sum is already 20.08 ps against 20 (signoff/pending).
  The step, 5.60 to 10.05 ps, keeps M at 6 GHz (166.7 ps over the step) between 16.6 and 29.8,
  inside the normalisation's accepted 12 to 31.
- **Divider:** it counts N = 23 and 12 right at each crossing's DCO top (8.6, 10.0, 11.9, 7.8 GHz).
  div_restart is missed wherever it is measured (-0.684 ff_hot_low, -0.750 ff_rc_slow, +0.745
  ss_rc_fast), as at the locked corners: the same one-T_dco window of a fixed latency (the note
  "divider: first div edge after restart up to 0.66 T_dco early"). At ss_cold the restart deck
  finds no operating point, so the bench prints nothing there; the count deck alone (bench
  divcount) meets at 8.6 GHz. With a 1 Gohm shunt on every node, in a scratch copy of the bench,
  the restart deck runs there and gives +0.706 (the note "divider: no operating point for the
  restart deck at ss, 0 C").
- **The divider bench's ss table** counts at 6.5 GHz, under the DCO's 7.72 GHz top at ss; the
  crossing ss_rc_fast (the same transistors, supply and temperature, fast passives) counts right at
  7.8 GHz.
- **Output buffer:** duty 48.68 to 50.01 % at the crossings, least at ss_rc_fast.
- Nothing of the output buffer, TDC, bias or DCO stopped or missed a row at a crossing, so no
  circuit was changed.
