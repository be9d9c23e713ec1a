# TDC: random offset over budget, most of it from the two clock trees

**Seen.** The seeded mismatch loop (tdc bench, 15 mV sigma on every device, seeds 1..20) gave
tdc_mm_3sigma_ps 10.0 ps at tt and 14.6 ps at ss for the 64-step TDC, and 11.9 ps at tt for the
first 32-step netlist, against 9 ps (architecture, TDC).

**Where it came from.** The same slice with mismatch on one group of devices at a time (seeds
1..10, tt, scratch runs `mm_<group>`): the two latch-and-tree paths 8.3 ps, the line up to the
zero 5.4 ps, the replica 4.4 ps, the input buffers, ckr, reset chain and dummies 3.1 ps, the
samplers 0.2 ps. Each device's share of the offset is its share of the path delay: the trees'
root (4 fins into two leaves and 32 um of spine) and leaves (6 fins into 16 sampler clocks, about
15 fF) were the slowest stages of either path, so a 15 mV shift there moved the sampling instant
most.

**Change tried.** Faster tree stages at the same device count: b1 3 fins, root 8, leaves 12
(tdc_ctree). The trees' share fell from 8.3 to 5.0 ps and the whole loop from 11.9 to 8.9 ps at
tt (20 seeds); the zero moved by half a code and was trimmed back with the replica load. The
line and the replica now dominate; their share follows the step and the number of stages to the
zero, which the 32-step line already halved.

**Figures.** After the change and the four-stage reset (tdc bench, `signoff sim ... tdc`):
tdc_mm_3sigma_ps 7.4 ps (tt), 10.8 ps (ss), 5.2 ps (ff). Twenty seeds put about 16 % of
uncertainty on a 3-sigma estimate: the same netlist read 8.9 and 7.4 ps at tt with the seeds
falling on other devices (the reset chain lost eight devices in between). ss is still over the
9 ps budget (it was 14.6 ps); the next step there is the line and replica share, which only a
finer line (more, faster stages to the zero) or more devices in parallel on the path would lower.
