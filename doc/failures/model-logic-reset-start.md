# model: the divider ran, dividing by one, until the logic's first ckr edge

**Seen.** The first counter window after reset counted 64 in the model with the logic that counts
62 in Icarus (the design review's row R32): the model's divider gave five div edges in the first 4 ns
after reset, and they released the div domain's synchroniser before the window.

**Cause.** The Verilated logic starts with every flop at 0, the ckr domain's reset synchroniser
included. rst_n falling then moved nothing: that domain's reset was already low and never fell, so
its flops kept their zeros (restart low, p = 0) until the first ckr edge. The model's divider took
restart low at the first reference edge and ran at max(p, 1) = 1.

**Fix.** model/logic.cpp resets the logic with one ckr edge while rst_n is low, so every ckr flop
holds its reset value from the first reference edge, as rst_n gives in the circuit: the divider
is held from reset.

**Run.** With the logic as it was, first_window_on_frequency then read 62, as in Icarus; the
cold start at tt, seed 1, moved from 27.60 to 28.44 us.
