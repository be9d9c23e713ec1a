# logic: the first counter window after reset lost two div edges

**Seen.** Logic bench first_window_on_frequency (tt, the DCO's law shifted so that the preset code
gives 24 f_ref exactly): the first window after rst_n counted 62 of 64. The band search took
err = +2 and ended 3.1 % fast; the cold start at tt, seed 1, locked at 28.44 us. Design review,
row R32.

**Cause.** The frequency counter's div flops were released by their own synchroniser, clocked by
div. The divider is held in restart from reset until the band search's wait, so the synchroniser
saw its first two edges only in the first window, and spent them.

**Fix.** The div flops take the ckr domain's released reset (u_rs_ckr): it rises on ckr's second
edge after rst_n, while the divider is held, half a reference period after the hold was taken and
at least three ckr edges before the divider's first edge. The crossing is bounded in
flow/constraint.sdc (ckr -> div, 2000 ps, no hold check), with the sequence that keeps div still
stated beside it. rtl/cosim/adpll_cosim.v no longer sets the removed synchroniser.

**Run.** first_window_on_frequency reads 64; the cold start at tt, seed 1, locks at 27.62 us
(0.82 us sooner). Unit bench rtl_reset_release: with div held through the release, the first div
edge counts 1 (0 before).
