# dco: the behavioural DCO behind kit buffers took 15 Newton iterations a step

**Seen:** benches/dco.py run with model/dco_beh.sp standing in for the transistor DCO (a check of
the bench's own measurement code), tt: 3 ns of the sweep took 391 s, 87,094 iterations for 5,515
time points (728 rejected); the same model driven from ideal sources runs 6 ns in 2 s.

**Cause:** the model's control inputs were B-source sensing nodes with no capacitance, so the 40
kit BUFx2 outputs drove only their own extracted attofarad networks; those nodes, near the
logistic threshold of the model's bit detectors, did not converge.

**Fix:** the model loads each control as the transistor DCO does (enable-gate inputs at 0.058 fF a
fin-gate and the wire of analog/dco.sp: 4.6 fF a row line, 2.1 fF a column, 1.6 to 16 fF a fine
bit): 3 ns in 54 s, 3.4 iterations a step; the whole bench on the model in 4 minutes, and its fit
gives back the model's own parameters within 0.1 MHz.
