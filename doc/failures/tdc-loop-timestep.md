# TDC in the loop's deck: "Timestep too small" at a 10 ps maximum step

**Seen.** A loop-like deck (ref from a PULSE through 100 ohm into kit CDL inverters, div from a
PWL through 100 ohm into a kit CDL BUFx4, q and ckr into adc_bridges, trap, `rshunt=1e12`,
`.tran 1p 50n 0 10p` without `uic`, tt) stopped at the first sampling instant, 2.13 ns:
"Timestep too small ... timestep = 1.25e-23: trouble with node refi". It did so with the
well-posed dummies too (doc/failures/tdc-dummy-op.md), with gear, with KLU, with itl4 = 100,
with trtol = 1 and with reltol = 1e-4; a 3 ps maximum step went through (36 s for 3 ns), 1 ps too.

**Cause.** Not the dummies: bisection of the TDC in the deck (scratch variants, 3 ns each) ran
through with every sampler removed, and stopped with any two to four samplers left on a leaf
(samplers 0-3, 6-9 or 20-23, each at its own leaf's rising edge or at the tap edge passing it).
The time points around the stop were 10 ps apart across 7 ps line stages and the samplers'
regeneration (about 3 ps): the step control never shrank the step. It sees the charge on linear
capacitors against chgtol = 1e-14 C, and a 0.15 fF wire load swinging 0.7 V holds 1e-16 C, so
no edge inside the TDC counted; the regenerating latches then met a 10 ps step and Newton did not
converge from the state it reached, at any smaller step. A smaller deck (one clock tree, a
six-stage line, two samplers, `mini.sp`) stopped the same way, and any change to it (one
capacitor more or less) moved or hid the stop: no one device is at fault.

**Fix.** A smaller chgtol lets the step control count the femtofarad wire loads, so the step
follows the TDC's edges and relaxes to the maximum between them. With the final netlist (490
devices) the twelve-cycle loop-like deck (div -60..+60 ps against ref, trap, `rshunt=1e12`,
10 ps maximum step, no `uic`, tt) ran through with no abort and no singular-matrix warning:

| chgtol | CPU for 12 reference cycles (operating point included) | per cycle |
|---|---|---|
| 1e-14 (default) | stops at 2.13 ns | - |
| 1e-16 | 192 s | 16 s |
| 1e-17 | 306 s | 25.5 s |

Both read the same codes as the delay swept (-54.9 ps: 9, -0.4 ps: 16, +65.1 ps: 25; zero code
16.15 and 7.31 ps steps at tt). The TDC bench decks use 1e-17 with their 1 ps maximum step; the
loop bench's decks already carry chgtol=1e-16 (benches/loop.py, run_deck). The operating point
still needs source stepping (doc/failures/tdc-dummy-op.md), about 3 s.

**Runs.** Scratch decks `loop_tt` (stop at 2.13 ns), `loopF16` and `loopF17` (12 cycles through), the
`var` bisection series and `mini` (tt).
