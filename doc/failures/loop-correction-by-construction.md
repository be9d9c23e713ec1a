# loop: the transistor run's correction held by construction

**Seen.** The transistor run's correction_ok compared the integrator's move with dbg_e, the error
that the filter itself had used, so integ[k] - integ[k-1] = beta e[k] held whatever the analog
did: a fine bus reversed in the deck would still pass. The run spanned about 8 reference cycles
(8.05 in the CI run of commit b089f25) against the specification's ten, and its first error of
one code at tt moved the phase about 1 ps a cycle, under a TDC step: no check read the ring.

**Fix.** The run starts in lock with a phase offset of four TDC steps, put in by the reference
from its second edge (div late at tt and ff, early at ss), and has ten updates after its two
blanked ones (about 12 reference cycles from its start). The correction is judged on the
analog (benches/loop.py, analog_correction):
- the ring's mean frequency between code arrivals (the logic's output change, half the control
  bridge's edge and the DCO's measured code latency later), fitted against the level fine + dith
  put out: the slope over K_f lies within 0.7 to 1.3;
- every code change moves the ring its own way;
- div - ref moves from its first error (two TDC steps or more) a quarter of the way or more toward
  zero, and its last four cycles slope toward zero (or it ends within a step of it).
The planted fault tests/faults/loop_fine_reversed.patch (make fine-reversed) reverses the fine
bus in the transistor run's deck.

**Found with it** (bench loop at ss and ff, schematic, 2026-12-22). The gain was first judged
change by change (each change of 2 LSB or more against its own size): at ff that read 0.64 and
failed, because the bits' own weights differ (the dither unit moved the ring 1.5 MHz, fine
151 -> 153 8.0 MHz, against a mean K_f of 3.37 MHz over the preset run's 64 LSB); the fit over
levels, chosen after that run, reads 1.02 at ff. At ss the ring moved 0.57 of K_f over the levels
the run visited (98 to 101): the fine LSB and the dither unit each move it about 0.35 MHz there
against K_f 1.85 MHz (fine 98 -> 99: 5996.21 -> 5996.55 MHz; 99 -> 101: +3.7 MHz). The fine row
is binary-weighted (analog/dco.sp, FINE ROW), and its one-fin units carry the same wire loads on
their inner nodes as the wider ones (analog/dco_fine.sp: one cw a node whatever w), a likely cause
of the weak small bits that no run has checked yet. The loop model and the settling
run's behavioural DCO assume one fine gain, so neither sees it. Not mended here: the fine row's
small bits belong with the DCO's junction areas and K_f (the row lock stays open at ss with this
figure).

**Second round** (2026-12-22, a scratch run of the loop bench at tt with junction areas on every
device, not merged). Its transistor run rang past zero: div - ref 37.4 -> -11.1 ps over the ten
updates, still moving away from zero at the end, as an underdamped loop does on its way to the
undershoot's peak; the phase part read wrong on the tail's slope alone. The phase is now judged
on moved = 1 - |last| / |first| (a quarter or more, on either side of zero), and the tail's slope
only while the error has not crossed zero. On the runs of commit 5365347 (none crossed zero) the
verdicts are the same. tests/test_loop.py: a ring past zero under 3/4 of the first error passes,
one that grows past it fails.
