# dco: first-cut ring ran at 30 GHz at the top code

**Seen:** scratch lumped ring (units in parallel merged into wide devices, header switch on),
tt: a unit of one 2-fin enable and one 2-fin data device a side gave 7.7 GHz with the 40 base units
alone and 29.5 GHz with all 128 units on, against the 9.2 GHz the range needs at the top.

**Cause:** the ring is loaded only by its own units (gates and drains of BSIM-CMG devices, about
0.4 fF a unit and node) and 0.15 fF wires: self-loaded, a stack-of-2 stage switches in about 5 ps.
The first cut had assumed a unit load near 1 fF, from kit cells' extracted netlists.

**Fix:** a stacked data pair (two 4-fin devices in series, a 40 nm channel that also lowers flicker)
under a 2-fin enable device at the rail: 10.1 GHz at the top in the same run, with no ballast
capacitor. The stack costs 6 devices a stage in place of 4 (3,328 in the matrix).
