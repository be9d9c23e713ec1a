# Doubled wires: the TDC bench's windows are timed for the 1x line

**Seen.** At 2x (doc/wire_study.md, 2026-12-21) the TDC bench stopped at every corner: its
mismatch slice runs stop at a fixed time a corner (0.30 ns at tt), set for tap 19's crossing at
1x (0.263 ns), and at ss its transfer run's second cycle stops before taps 21 to 23 cross. The
loop and model benches run the same decks and stopped with it.

**Cause.** Stop times held as constants from 1x runs instead of following the line's measured
delay.

**Fix.** Not made in the bench: the study's runs (tools/wire_study_bench.py) take the slice
window 1.5 times as long and rerun the transfer run once with its times 1.6 times as long, and
print what they changed. The bench should time both from the line's own delay (a stop when the
last tap used has crossed).
