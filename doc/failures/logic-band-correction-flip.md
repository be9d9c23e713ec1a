# logic: the band search's correction flipped between two units window after window

**Seen.** In the logic's unit bench closed around a behavioural loop, with a stored K_c/K_f a few
percent off the DCO's, the band search's correction after each counter window moved the matrix
one unit up, then one unit down, and so on: the residual after each move sat just past half a
coarse step, and the search did not end.

**Cause.** Each window turned the measured residual into a coarse move by rounding with the
stored ratio; a ratio a few percent off puts a residual of about half a step on either side of
the rounding point in turn. With a failed normalisation (K_f off by up to 3 times) the full
correction overshot.

**Fix.** Between windows a unit moves only when the fine word would leave 32..224 (the fine row
spans more than two coarse steps, so the residual is taken by the integrator preset); the last
move centres the fine word; the corrections after the first window are halved, so a K_f off by
up to 3 times still converges (rtl/sequencer.sv).
