# dco: the fine row of pull-down units bent over its span, and N steps settled in 1.4 to 1.8 us at ff

**Seen.** Bench model at ff with the model's DCO law on the fine row's measured shape (runs
dco_shape, the fine word through 0, 32, .. 224, 255 at the codes of 3 and 6 GHz;
`signoff sim signoff/adpll.toml model --corner ff` on commit 1f9b0ba, 2026-12-23, schematic):
settle 1.418 us (12 -> 14), 11 pairs over 1 us; with seeds 2 to 4 on the same parameter file
1.758, 1.418 and 1.686 us, 8 to 13 pairs over. At ff and n = 0 the row's shape
g(m) = (f(m) - f(0)) / (f(255) - f(0)) read 0.169, 0.320, 0.457, 0.583, 0.699, 0.807, 0.908 at
fine 32 to 224: the local K_f over the first 32 codes 1.79 times that over the last 32, and g
0.08 of the span above the chord at its worst (0.048 at n = 9).

**Cause.** Every fine unit was a pull-down (analog/dco_fine.sp): it speeds the falling edges of
its stage and leaves the rising ones as they are, so the period is a fixed rising half plus a
falling half that falls as 1 / (1 + x m), and f bends over the row, most where the row's span is
largest against f (the bottom codes, where N = 12 to 15 sit at ff: +47 % of f over the row). The
logic takes the row as straight: the band search moves a unit by the K_c / K_f line (measured
at hand-overs near fine 64 and 191) and converts a counter remainder into fine LSBs by q16, so
one unit moved at fine 150 was worth 75 LSB where the line held 55. A scratch trace of 23 -> 12
(seed 1) landed 10 % low on its first window at fine 15; a trace of 12 -> 14 ended its search 0.9 %
off and then moved a unit, leaving -1.2 % for TRACK, which slipped cycles for about 1 us.

**How linear it must be (scratch model, the ff parameter file above).** The model's shape scaled
to a fraction k of its measured departure from the chord, seeds 1 to 4: settle 0.61 to 0.67 us
at k = 0 and 0.66 to 0.67 at k = 0.25, 1.00 to 1.03 at 0.5, 1.06 to 1.08 at 0.75, 1.42 to 1.76 at
1. Changes to the band search tried on the same file (the last window's correction kept inside
fine 32 .. 224 without a unit move; later windows' corrections whole or 3/4 in place of 1/2;
ONE_E 1 or 2) read 0.97 to 1.36 us at k = 1 at best: the logic cannot hide a bend that large,
and none was taken.

**Attempt 1 (scratch decks, ff, n = 0).** Tristate units of one LSB each (the pull-down and its
mirror pull-up, each unit with an inverter for the pull-up's enable), a 2-fin enable and a data
pair: K_f 11.0 MHz, K_c / K_f 31 (under the hand-over's 48), departure 0.045. With a data triple:
K_f 5.2 MHz, departure 0.046, but f_low 3.12 GHz at ff (bench dco, over the row's 3.0): the off
units' pull-up stacks, their inner nets floating, ran the bottom code at 3.00 GHz against 2.59
(the ring's swing 0.07 to 0.61 V against 0.01 to 0.68 V with no fine row), and the pull-up stacks
alone, enables removed, did the same (2.98 GHz): the bend of the row came back as those stacks
turned on. The operating point failed at 1 and 4 of 21 corner-and-code decks with 1 Tohm rshunt.

**Fix.** analog/dco_fine_tri.sp: a tristate unit of two LSB, a 1-fin enable and a 1-fin data
pair in each half, with its own enable inverter; fine7 to fine1 are w/2 such units, spread over
the three stages (fine1 on B->C). fine0 and the dither unit are its pull-down half
(analog/dco_fine.sp with a 1-fin enable), one LSB. A pull-down unit of the old cell (2-fin
enable) read 1.19 / 1.48 / 1.29 of an LSB at tt / ss / ff beside the tristate units, and a tristate
unit with a data triple 0.53 / 0.56 / 0.63; the half reads 1.07 / 0.99 / 1.11 (scratch decks at the
6 GHz code, 0.9 ns settling). Bench dco's decks, and the noise bench's, take rshunt 1 Gohm, as the
loop's decks do (1 Tohm failed the operating point at ff at n = 31, fine 0; the shape run at ff,
n = 0 read f0 2.591 GHz, K_f 4.805 MHz and K_c 333.9 / 334.0 MHz with both). The fine-steps run's
base segment waits 2.0 ns from the operating point: at ss it read 0.5 MHz low over its first
window, and every bit's step high with it.

**After (bench dco in a copy of the working tree, 2026-12-23, schematic; tt / ss / ff).** The
departure from the chord 0.022 / 0.020 / 0.024 at the 3 GHz codes and 0.015 / 0.015 / 0.017 at the
6 GHz codes; local K_f over the first and last 32 codes at ff, n = 0: 6.00 and 5.12 MHz (1.17
times). f_low 2.11 / 1.48 / 2.62 GHz, f_high 9.42 / 7.09 / 11.55, least overlap 3.03 / 2.99 / 2.94,
K_c / K_f 59.8 to 84.0 / 59.0 to 85.4 / 60.4 to 86.8 over n = 0 .. 31 (67.4 to 100.8 at ss with
doubled wires, f_high 6.40 GHz, fine_dnl +0.044), fine_dnl +0.091 / +0.042 / +0.143, the dither
tone -39.6 / -44.3 / -36.6 dBc. Bench model: settle 0.622 / 0.678 / 0.662 us (seeds 1 to 4 on the ff
file 0.662 to 0.678 us, on the ss file 0.666 to 0.678), cal_fail 0 at every corner.

**Left.** The tristate units' pull-up draws its current through the header: the DCO's power at
6 GHz 1.20 / 1.04 / 1.46 mW against 1.19 / 1.04 / 1.44 before. fine_dnl at ff reads +0.143 against
0.15: the pull-down half is 1.13 to 1.14 of an LSB there. The planted slip in the matrix's row 0
(units 1 to 3 on col0) is bridged by the new row's span at the bottom (band_overlap 1.06 / 1.08 /
1.07 with it): it stays as a listed miss, and the DCO's planted fault is in the new unit.
