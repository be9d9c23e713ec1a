# TDC: odd and even samplers decided at different instants (fixed)

**Seen.** Aperture runs of the tdc bench, tt: a sampler decided 16.7 ps after its clock's
mid-swing when the tap on inp moves first (even samplers) and 21.8 ps when the tap on inn moves
first (odd samplers). With both apertures in the thresholds the 64-step transfer paired up: codes
alternated 1.8 and 12.9 ps wide at tt (tdc_dnl_max 0.78). In the 32-step TDC, with the aperture
taken as in the TDC (a leaf of the tree launching a four-stage line against the clock tree's
leaf, both samplers on the shared tap, `tdc_aperture`), the odd sampler decided 8.0 ps after the
even one at tt.

**Cause.** Sampler k compares taps k and k+1. For even k the tap on inp rises first and the tap
on inn falls after it: at the crossing both sit above mid-rail (about 3/4 vdd). For odd k (pair
swapped so that q = 1 means "passed") the tap on inn falls first: at the crossing both sit near
vdd/4, the nmos pair barely conducts once the tail has pulled its sources down, and the x nodes
discharge late.

**Fix.** The odd samplers have their own cell, tdc_sao, with a 10-fin tail in place of 3: the
tail node falls faster, so the pair gets its gate drive sooner. Odd minus even aperture, tt
(aperture runs with tail 3 / 5 / 8 / 10 fins): 8.0 / 3.9 / 0.85 / -0.16 ps; with 10 fins -1.0 ps
at ss and -0.2 ps at ff. The input pair stays 2 fins on both, so every tap keeps one even and
one odd input of equal load and the line stays uniform. The ref-side dummy (tdc_saload16) carries
the heavier clock load (104 tail fins a leaf).

With the faster clock trees that came after (doc/failures/tdc-mismatch-trees.md) the odd samplers
decide 0.8 ps (tt), 0.5 ps (ss) and 0.7 ps (ff) after the even ones, and tdc_dnl_max is 0.17
(tt), 0.14 (ss), 0.18 (ff), against 0.78 for the 64-step line; what is left is mostly the line's
own rise/fall alternation (stage pairs of 7.0 and 7.7 ps at tt).

A related bench fault: at ss the first aperture sweep read its samplers 155 ps into a 250 ps
cycle, before they had decided (q at 0.42 to 0.63 V, all read as 1): the sweep runs 300 ps cycles
and reads at 195 ps.
