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

**Run.** `adpll_model FILE sweep`: worst 0.70 / 0.91 / 0.80 us (typed tt / ss / ff) and 0.78 /
0.85 / 0.81 us (measured tt / ss / ff), no pair over 1 us.

**Left.** The predicted move still goes one unit a cycle (up to 17 cycles, 68 ns, on the largest
steps) where the budget has +-7 units an update; and the counter's one-count resolution (1.6 %)
is applied whole, so a window that reads one count off a nearly right frequency presets the
integrator 1.5 % off and TRACK takes about 0.55 us to pull in (ss, 12 -> 21). A window aligned to
a divider restart (the remainder then known to half a count, 0.8 %) would remove most of it.

**Second pass.** Both are built: the predicted move takes up to 7 units a cycle (the line's ratio
summed over the units moved) and each window starts at a divider restart, so its count stands for
+-1/2. With settling read at the window's end, the worst pair reads 0.670 / 0.730 / 0.694 us
(measured tt / ss / ff) against 0.902 / 0.978 / 0.962 before (doc/failures/model-settle-window-centre.md).
