# Doubled wires: the TDC step grows by half and normalisation fails at ss

**Seen.** The doubled-wire study (make wire-study, doc/wire_study.md, runs of 2026-12-21,
schematic with cw 0.30 fF and cwl 0.4 fF/um): the TDC step went from 7.3 to 11.5 ps at tt (16.2
at ss, 8.6 at ff) while K_c and K_f fell 10 to 21 %. At ss the model's cold start read M 10.3 and
g_f 0.060, under the ranges the normalisation accepts (M from 12, g_f from 0.0625): cal_fail was
set, GF kept its typical value, and the loop ran about four times under its gain. bw_low (2.39
MHz), peaking (2.78 dB) and settle (3.54 us) failed together at ss; at tt settle read 1.09 us,
bw_high 13.01 MHz, static_phase 22.07 ps (the TDC's 3-sigma offset 11.4 ps with the longer step).

**Cause.** A line stage drives its tap net (cw + 2 cwl) and two sampler inputs; if the stage
delay is linear in its load, the wire is already over half of it at 1x, so the step follows the
wire nearly one for one, while the ring's phases carry a smaller share of wire. The
normalisation's ranges were set around the 1x corners with little room below ss.

**Fix.** Not made (wire-study in signoff/pending): a stronger line stage or a shorter tap span
to make the step less sensitive to its wire, and M_LO and GF_LO extended down to cover the
slowest corner with the wire's uncertainty.

The normalisation's side is now made: M is accepted from 7.9 to 37 codes and g_f from 0.029 to
0.60, over the TDC steps of 4.5 to 21 ps, and both are read over that range
(logic-norm-m-swallow-range.md, logic-norm-gf-wave-quantised.md). With this study's ss figures
(tests/cases/model_ss_wire2x.params) the cold start reads M 10.625, g_f 0.0586 with cal_fail 0, and
the model's bandwidth is 10.0 to 12.8 MHz, peaking 1.67 dB, settle 0.834 us. The TDC step's
sensitivity to its wire stands, and lock's window in codes with it
(logic-lock-window-tdc-step.md).
