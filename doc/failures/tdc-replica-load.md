# TDC: replica taps loaded by grounded dummy gates read 5 codes high

**Seen.** First whole-TDC transfer at tt (tdc bench, run `tdc_transfer`, replica of 32 stages
with each replica tap loaded by an nmos gate of 4 fins over a grounded channel): zero delay read
code 37-38, and the line's crossing times stepped 7.35 ps a tap ahead of the sampling instant and
8.2 ps behind it.

**Cause.** A sampler in precharge holds its input devices' drain and source near vdd - Vt
(charged through the latch nmos): a rising tap sees mostly overlap capacitance. Once the clock
fires the tail pulls the sources to ground and the same gates load the taps with their channel.
The line runs ahead of the sampling instant with the samplers in precharge (7.3 ps a stage at
tt); the grounded dummies on the replica loaded it as evaluating samplers do (8.1 ps a stage),
23 ps slower over 32 stages: three codes, on top of the samplers' aperture (about 2).

**Fix.** tdc_tapload holds the dummy's channel at vdd - Vt with a one-fin follower, as a
precharged sampler holds its x node; 5 fins instead of 4 bring the replica stage to the line's.
The transfer is taken from a cycle whose sampling instant falls after the edge has passed every
tap, so every threshold sees the line as it runs before a sampling instant. The mismatch slice
lumps dropped sampler inputs the same way (benches/tdc.py, slice_netlist).

**Second pass.** The dummy's channel now runs from vdd to the held node (doc/failures/tdc-dummy-op.md);
with the 32-step line and the faster clock trees its fin count is the zero's fine trim: 6 fins
(5 fins read 15.2 at tt before the trees were resized, 8 fins 16.6 after).
