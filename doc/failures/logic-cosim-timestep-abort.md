# logic: the co-simulation deck aborts with "Timestep too small"

**Failure.** The d_cosim proof deck (adpll_cosim.so; ckr, rst_n and two TDC tap groups from
PULSE/PWL sources through 100 ohm into BUFx2_ASAP7_75t_L; 59 outputs through dac_bridge, two
into BUFx2; tt, 0.7 V, trap, KLU, 1 ps maximum step) stopped with `Timestep too small ...
timestep = 1.25e-24` and ngspice's exit code 0:

| buffers | wire C on the driven nodes | stopped at | node named |
|---|---|---|---|
| kit .sp view (extracted) | none | 12.0 ns, 14.0 ns (clock edges) | ckr_i |
| kit .sp view | 0.15 fF | 242.0 ns (clock edge) | xckr.n_m0_g |
| kit .sp view | 1 fF | 14.0 ns | ckr_i |
| kit CDL view (no parasitics) | 1 fF | 246.03 ns (ckr crossing event) | vdd#branch |
| kit CDL view, d_cosim delay 20 ps | 1 fF | 12.0 ns (clock edge) | vdd#branch |

**Cause.** 1.25e-24 s is delmin / 8 (delmin = 1e-11 x tmax = 1e-23 s): Newton failed at one
time point and the step was cut by 8 until it fell below delmin. It happens at a source corner or
at the adc_bridge event of the clock, at a few edges in a hundred, and moves with any change of
the deck (the d_cosim delay included); raising tmax to 2 ps moved it out of the first 100 s of a run. The kit's extracted
cells (0.03 ohm next to 0.01 fF) make it more frequent (other blocks met the same: dco, divider,
tdc notes). No fix in the logic: the Verilated model only answers d_cosim's events.

**Fix (for the decks).** Read the log of every co-simulation run for the abort (a bench exits
non-zero on it: benches/spicelib.py already matches "Timestep too small"), and keep the kit
buffers in a co-simulation deck to the CDL view where their parasitics do not matter. The
settling run needs a tested setting before CI relies on it.

**Run.** The logic's co-simulation proof deck (a working deck, not kept), variants as in the table; the data written before the
abort (0 to 246 ns) show the preset walk, the release of restart and the code's sign.
