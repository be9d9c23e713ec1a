# logic: the frequency counter's 8-bit count wrapped at the top of the ff range

**Failure.** Logic bench `band_top_n12_ff`: PRESET_C 32 and PRESET_F 255 at N = 12 with the typed
ff file (12.41 GHz, the divider at 1.03 GHz): the window counts 264 edges, the 8-bit count read
8, the band search took the DCO as slow and stayed at the top code (`no lock at N = 12 within
10 us of the release (coarse 32, fine 255)`).

**Cause.** 8 bits hold 4 x 64 counts, the divider at up to 4 f_ref; the DCO's top at ff is above
12 GHz, 4.1 f_ref at N = 12.

**Fix.** A 9-bit count (freq_counter GW = 9, up to 8 f_ref), taken whole by the sequencer and
clamped to +-63 counts as before; its unit bench counts a 0.96 ns divider (266 or 267).

**Run.** `band_top_n12_ff` locks 3.0 us after the release; `band_top_n12_ff_bench` (11.45 GHz,
244 counts, no wrap) passes before and after.
