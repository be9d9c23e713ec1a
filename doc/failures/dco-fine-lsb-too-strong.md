# dco: a full tristate fine unit on all three stages gave K_f of 6 to 10 MHz

**Seen:** scratch lumped ring, tt, n = 64 (about 7 GHz): a fine bit of 64 one-fin units as a full
tristate inverter (enable stack of 3, one data device) on every stage changed f by 0.68 GHz,
10.6 MHz a unit; with an enable stack of 6, 7.4 MHz; with 4-fin matrix units, 4.4 MHz. The
architecture asks about 2 MHz (review R8: the dither tone at f_ref/2 is -40 dBc at 4 MHz).

**Cause:** K_c/K_f is the matrix unit's drive over the fine unit's, and one fin stacked six high
still carries about 0.2 of a single fin (stack currents at tt: 2-high 0.59x, 4-high 0.33x): a
unit of about 1.2 single-fin equivalents a side on 6 edges needs a fine unit 27 times weaker.

**Fix:** the fine unit acts on one edge of six: pull-down only, on stage A->B, one fin, four enable
devices and two data devices in series. K_f = 1.85 MHz at n = 64 (6.6 GHz), K_c/K_f = 32, in the
same lumped run; the fine row adds only nmos gate load on one phase.
