# TDC: the samplers' aperture sits in the div path alone

**Seen.** Aperture runs of the tdc bench (`tdc_aperture_coarse`, `tdc_aperture_fine`, tt): a
StrongARM sampler on a real leaf decides 16.7 ps (even samplers) to 21.8 ps (odd samplers) after
its clock's mid-swing. With a 32-stage replica and the identical ref-side tree (R5) the whole
TDC read zero delay as code 33 to 34 at tt (`tdc_transfer`).

**Cause.** R5 balances the buffer trees, not the sampling instant inside the sampler: the tail
must turn on and discharge the x nodes before the pair's current difference counts, and that
time is added to the div path only.

**Fix.** The replica is two stages shorter (30): two stages of the same line are 14.7 ps at tt
and scale with the corner as the aperture does (both are a few gate delays). The bench measures
the apertures at each corner and prints zero code and offset with them.

**32 steps.** The 32-step TDC keeps the trim: 14 stages for a zero at 16 (16 less two, an even
count: doc/failures/tdc-replica-parity.md), with the replica taps' load as the fine trim
(tdc_tapload, 6 fins). Zero code 16.15 (tt), 16.22 (ss), 15.96 (ff), tdc bench.
