# model: the seed did not reach the modulator's dither

**Failure.** The model's seed varied only the DCO's noise: with a file without DCO noise (the
bench files) every seed gave the same trajectory (`MODEL_DUMP=1 adpll_model
tests/cases/model_ff_bench.params bw --seeds 2`: the same bandwidth, peaking and overshoot at
every N for seeds 1 and 2; cold start to lock 13.556 us for both).

**Cause.** The modulator's LFSR starts from dsm1's SEED parameter, which adpll_ctrl did not pass
through; the Verilated logic always started from 16'hACE1.

**Fix.** adpll_ctrl passes DSM_SEED to dsm1 (a zero SEED is taken as 1); the model puts its
seed's LFSR state (model/logic.h dither_seed: seed 1 keeps 16'hACE1) into the Verilated flop
after reset, with its next state, which the Verilated model keeps from its last evaluation
(without it the deposit is overwritten at the first edge; the model checks that edge).

**Run.** `tests/test_model.py` DitherSeedTest; the bw rows moved (seeds 2 to 4). The dither tone
reads in two groups by seed (seeds 1 to 8, bench files): -43.1 to -43.5 or -56.9 to -60.2 dBc at
tt, -41.0 to -41.5 or -53.6 to -58.6 at ff (ss -61.6 to -66.7): one seed read one of them.
