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
