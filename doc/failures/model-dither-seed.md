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

**Run.** `tests/test_model.py` DitherSeedTest; the bw rows at ss and ff moved (seeds 2 to 4), and
the dither tone at ff reads -41 or -59 to -61 dBc by seed.
