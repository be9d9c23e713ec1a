# TDC: odd and even samplers decide at different instants (open)

**Seen.** Aperture runs of the tdc bench (`tdc_aperture_coarse`, `tdc_aperture_fine`, tt), the
tap edge swept against the clock with each polarity: a sampler decides 16.7 ps after its clock's
mid-swing when the tap on inp moves first (even samplers) and 21.8 ps when the tap on inn moves
first (odd samplers). A nominal slice run with div 8 ps late confirmed it: sampler 33 (odd) read 1,
as the odd aperture predicts (threshold 6.5 ps) and a common one of 19.2 ps does not (9.1 ps).
With both apertures in the thresholds, the transfer pairs up: codes alternate 1.8 and 12.9 ps
wide at tt (tdc_dnl_max 0.78).

**Cause.** Sampler k compares taps k and k+1. For even k the tap on inp rises first and the tap
on inn falls after it; for odd k (pair swapped so that q = 1 means "passed") the tap on inn falls
first, the input common mode dips below mid-rail, and the nmos pair discharges its x nodes later.

**Fix.** Not made yet. The bench measures both apertures and applies each to its samplers, so
the thresholds, zero code and DNL carry the alternation. Candidates: a pmos-input sampler on the
odd taps (its pair speeds up as the common mode dips), sized to the even samplers' aperture; or a
faster sampler (larger tail, lighter latch) that shrinks both apertures and their difference.

A related bench fault: at ss the aperture sweep read its samplers 155 ps into a 250 ps cycle,
before they had decided (q at 0.42 to 0.63 V, all read as 1): the sweep now runs 300 ps cycles
and reads at 195 ps.

It also upsets the mismatch figure: taken as (zero code - 32) x step, the 20-seed 3 sigma at tt
read 7.1 ps with apertures 16.7 / 21.8 ps and 11.3 ps with 17.5 / 22.6 ps, the same slices
(raw thresholds within 0.8 ps seed by seed), because zero falls in a 1.8 ps or a 12.9 ps code
depending on the aperture. The loop now takes each seed's offset along the delay axis (minus the
mean threshold of samplers 29..34): 9.9 and 10.0 ps for the two sets.
