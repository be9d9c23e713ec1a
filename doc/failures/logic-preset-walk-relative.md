# logic: the preset walk counted from the matrix's last state

**Failure.** With EN cleared and set again with BAND_OFF (the settling run's start and the
model's `step`), the matrix came out at 22 units for PRESET_C = 15: the walk added PRESET_C to
the 7 units a cycle after reset had left on. The logic bench's `band_off_start` failed, and the
model's `step` started 7 units (about 1.6 GHz) above the settling run it is compared with.

**Cause.** The sequencer loaded its walk counter with PRESET_C in RESET, as if the matrix were
empty; RESET clears neither the matrix (it is the coarse word itself) nor anything that counts it.

**Fix.** RESET loads the walk with PRESET_C less the units on, signed, and PRESET walks up or
down by at most 7 units a cycle: a start lands at PRESET_C whatever the matrix held. After
rst_n the matrix is empty, so a start from reset walks as before.

**Run.** `build/model/logic_bench` (`band_off_start` passes); `adpll_model ... step --coarse 15`
starts at coarse 15.
