# loop: the settling run's e paired with the cycle before

**Failure.** The first tt run of the TDC-zero fit (2026-12-22, commit f794509) printed
tdc_loop_offset_ps -5.53 with tdc_loop_misfit_ps 8.45: 4 of the 32 locked cycles were not
explained by any shift of the TDC bench's thresholds, and through the pull-in every e read
matched the cycle before (first cycle: e = +15, the reset's value, at div - ref -94.9 ps).

**Cause.** The bench read the d_e bus 0.5 ns after the first ckr rising edge after each
reference edge. d_e is the logic's dbg_e, which is e registered once more (rtl/adpll_ctrl.sv:
"one ckr later"), so at that time it still shows the previous cycle's e. The model's step task
writes its trajectory knowing this; the new reading did not.

**Fix.** A cycle's e is read 0.5 ns after the second ckr rising edge after its reference edge
(benches/loop.py decoded_e); its test builds a dump in which dbg_e follows e by one ckr edge.
Re-read from the same run's files: offset -3.72 ps, misfit 0, span 0.89 ps. The run's
simulations do not depend on the fit, so its files were re-read, not run again.
