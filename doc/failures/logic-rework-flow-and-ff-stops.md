# logic: the rework for 250 MHz at the slow corner stopped the flow and the ff transistor run

**Seen.** A rework of the logic (the long sums of the band search, the K_c/K_f line, the line's
q16, the normalisation's products and the gains' constants split at registers that take
next-cycle values; no reset on data loaded before it is read: 518 of 1,110 flops keep an
asynchronous one) kept the logic bench's outputs bit-identical at every ckr edge (38 cases, the
model's cold start, bandwidth and sweep unchanged) and met 250 MHz by 0.64 ns at the slow
corner at the floorplan (against -2.06 ns). In its clean-clone CI run (2026-12-21):
- bench flow stopped in OpenROAD's timing repair after the tree: `[ERROR ODB-1200]
  InsertBufferBeforeLoads: Load pin '_37267_/SN' is not connected to net '_05224_'`;
- bench loop's transistor run at ff stopped with "Timestep too small" at 13.74 ns, the same
  point as doc/failures/loop-ff-timestep.md, with the same deck text as a run of the logic
  before the rework that went through.

**Cause.** The flow's stop is OpenROAD's (issue 10213 of its tracker, open): SN is the second
output of the full and half adder cells (FAx1, HAxp5) that synthesis maps the sums to, and the
hold repair after the tree takes that output for a load of another net when it inserts a buffer.
A run of the flow up to the tree with the logic as reworked stopped at the same pin with the
setup repair's buffer removal off (SKIP_BUFFER_REMOVAL), and went through once the adders' output
nets were kept out of the hold repair (6,448 nets, dont_touch for that command alone: 528 hold
buffers, the worst hold path at the 40 ps margin). A flow with no adder cells at all
(ADDER_MAP_FILE empty) also went through: setup +0.745 ns at the slow corner, but 23,607 cells
against 19,794 and 117.5 CPU minutes (bench flow, 2026-12-21), so the adders stay.

The ff transistor run's stop came from the co-simulation wrapper's start in lock, not from the
logic's codes. The rework registers the TDC decoder's e (e_q, reset value -16) where the old
logic registered the taps (q_q, reset 0, which decodes to e = -16). The wrapper never resets
(rst_n stays high), and Verilator starts both registers at zero: the old logic read e = -16 at
the first ckr edge, the rework e = 0. Both logics, built with the ff run's straps (-GPRESET_C_RST=10
-GPRESET_F_RST=151 -GPRESET_FRAC=2924 -GM24_RST=239 -GGF_RST=206 -GKCKF_RST=89) and run under
Verilator on the same ckr, div and tap words (12 and 400 cycles, errors up to saturation), gave
the same row_on, row_sel, col, fine, dith, p, restart, lock and integrator at every edge; only
dbg_e differed, at the first edge (-16 against 0), an update the blanking discards. dbg_e is
read from the run's VCD alone, but its bit d_e4 then changed at 3.630 ns in the old run and not
in the rework's, and an output event is a time point the analog solver must meet: the two runs'
time points parted at 3.628 ns. Their edges stayed within 0.05 ps (div) and 0.23 ps (out) of
each other, and the rework's run stopped at 13.738 ns, 125 ps after a div edge 2.7 ps late (a
sampler deciding near balance), where the old run's points went through. The run at ff sits
that close to its time-step limit (doc/failures/loop-ff-timestep.md): one event more or less on
an unloaded node decides it.

**Fix.** The wrapper's start in lock sets the decoder's e to its reset value (-16), so that the
first blanked edge reads e as a reset, and the old logic, leave it; the unit bench
rtl_adpll_cosim_locked checks it (Icarus starts e_q unknown, and the old wrapper fails there).
The transistor deck rerun with that library and with the old logic's (the same straps) wrote
byte-identical waveforms and events. The loop bench at ff then went through: locked 1, spur
-54.51 dBc, static phase error 0.11 ps (spe 5.30 ps), power 1.51 mW, the settling run locked at
176.1 ns (1,142 CPU s), the transistor run 1,289 CPU s: the figures of the old logic's last CI run at ff.
The flow's hold repair keeps the adders' output nets out (flow/post_cts.tcl): each of their
hold paths is repaired at another net of the path. The ff
transistor run's margin on its time step is still none: a change to any co-simulated output,
debug bits included, can move its points and bring the stop back.

**Runs.** `signoff sim signoff/adpll.toml loop --corner ff` before and after the fix (2026-12-21),
and the bench's transistor deck rerun alone with each library, one thread each; the flow to the
tree (make cts) with each repair setting, and bench flow with no adder cells (2026-12-21).
