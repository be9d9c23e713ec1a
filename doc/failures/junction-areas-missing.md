# analog: no device carried junction areas, so no schematic had junction capacitance

**Seen:** design review, row R23: no transistor in analog/ carried asej, adej, psej or pdej; a
scratch estimate at ss put the DCO's top code at 6.82 GHz instead of 7.72.

**Cause:** the kit's cards run the bulk multi-gate model (bulkmod = 1) with an empty junction
section, and the model's junction areas and perimeters default to 0 on each instance, so a device
written as `l=20n nfin=K` alone, as the kit's own cell netlists write theirs, has no source/drain
junction at all. The blocks were sized on devices loaded by their gates and wires only.

**Fix:** every device in analog/ carries its four junction values from the kit's layout rules
(doc/sizing/junctions.md: K x 27 nm by 25 nm at a contacted end, half of K x 27 nm by 34 nm on a
stack's inner node), about 25 fF on each DCO phase at 0 V; tests/test_junctions.py fails on a
device without them. The benches have not been run again with them yet (junction-areas in
signoff/pending).
