# bias: under uic the header's gate started above vdd and the ring ran starved

**Seen:** scratch lumped ring with the bias block, tt, `uic` with `.ic` on vpg (0.33 V) but not on
vdd: vpg settled at 0.90 V, vdd_dco at 0.40 V at the top code, 4.7 GHz in place of 9.6 GHz.

**Cause:** under uic the unlisted node vdd starts at 0 V, so Cf (vpg to vdd) starts with 0.33 V
across it, and when vdd steps to 0.70 V it carries vpg to 1.03 V: the header is off and the
core's PMOS diode discharges 1 pF only through its reverse leakage.

**Fix:** the benches list vdd (and every supply) in `.ic`, and take the core's nodes from the bias
block's own operating point (run dco_bias). The circuit itself starts from zero through its
start-up branch.

**Second pass:** the DCO's decks no longer use uic; the operating point puts vpg at 0.254 V (tt),
0.289 V (ff), the same as the bias block's own operating point (runs dco_bias and dco_sweep).
