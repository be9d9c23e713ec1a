# TDC: gate-load dummies without a well-posed channel (operating point)

**Seen (first pass).** tdc bench at tt, mismatch slice seed 4 (`tdc_slice_4`): "Transient op
failed, timestep too small"; the log warns of a singular matrix at the internal nodes (#t, #di) of
gate-load dummies (tdc_saload16, tdc_stload and the slice's lumped loads), whose source, drain
and bulk sat on one rail. The loop's deck with that TDC needed source stepping for its operating
point, with the same warnings. `rshunt=1e12`, then a `.nodeset`, then `.ic` + `uic` from the
nominal slice got the bench through; the dummies stayed ill-posed.

**Cause.** A BSIM-CMG instance with source, drain and bulk on one node leaves its internal nodes
with no conductance at some biases.

**Fix (second pass).** Every dummy is a well-posed device:
- the sampler clock load on the ref leaves (tdc_saload16) and the ckr dummy on div_a are dummy
  inverters whose output is a node of their own with its {cw};
- the sampler-input loads (tdc_tapload, tdc_tapload1, the input in tdc_stload) are a gate over a
  channel from vdd to a node held at vdd - Vt by a one-fin follower: both channel ends driven;
- the mismatch slice lumps the dropped devices the same way (benches/tdc.py, slice_netlist;
  tests/test_tdc_transfer.py checks that no slice device has source, drain and bulk on one node).

**A try that failed.** The input load first had its source on a node of its own (drain on the
held node): with the tap low that node floats, and a 33-stage line with those loads found no
operating point at all, gmin and source stepping included (scratch deck `opt_line33t`, tt). Both
channel ends must be driven.

**Result.** The whole TDC's operating point (ref = div = 0, tt) shows no singular-matrix warning;
gmin stepping still fails (a chain of two BSIM-CMG inverters already needs it: the OSDI devices
have no voltage limiting, so Newton from 0 V overshoots) and source stepping converges in about
3 s. The twelve-cycle loop-like deck runs without `uic` (doc/failures/tdc-loop-timestep.md). The
bench keeps the nominal slice's `.ic` for the mismatch seeds, which costs nothing.
