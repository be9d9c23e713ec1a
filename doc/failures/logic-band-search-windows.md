# logic: band search over 1 us on some N steps

**Failure.** The model's sweep (all 156 ordered N pairs) settled to 100 ppm in 1.05 / 1.18 /
2.39 us worst at tt / ss / ff with the typed-in parameter files (29 pairs over 1 us at ff), and
1.10 us (2 pairs) with the file the model bench measured at ff.

**Cause.** Two things, against the acquisition budget (predicted move, one window, preset and a
correcting move, realign, TRACK):
- The predicted move took one stored K_c / K_f (the 6 GHz code's) along the whole range, where
  it runs from about 108 to 86 (ff file): a step to N = 12 or 13 missed by several percent, and
  the first counter window's correction needed more windows of 256 ns each (up to four).
- A window whose remainder was more than one count always took another window, though the
  counter's own resolution is a count (1.6 %) and TRACK with the gear pulls in from there.

**Fix.** The moves take the ratio from the line through the two measured points (the hand-over's
fix); a first window within +-4 counts (ONE_E) ends the search with the preset from its
remainder and a correcting move; only a larger one (a prediction or a K_f far off, e.g. after a
failed normalisation) takes more windows, halved as before.

**Run.** `adpll_model FILE sweep`: worst 0.61 / 0.90 / 0.81 us (typed tt / ss / ff) and 0.78 /
0.83 / 0.82 us (measured tt / ss / ff), no pair over 1 us.
