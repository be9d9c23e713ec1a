# logic: the band search's centring moved a unit down and up again, cycle after cycle

**Seen.** The model's sweep at ff (model_ff_bench.params, after the normalisation read f_ref / K_f
within 1 %) never settled from 16 to 22 and 60 further steps (settle_us 40, settle_over_1us 61):
the sequencer stayed in BAND coarse move, the matrix going 9, 8, 9, 8 units, the fine target
1337 and 2758 (1/16 LSB) in turn.

**Cause.** Before the first window and after the last the target is centred with a move up when
dt >= K_c/K_f / 2 and down when dt < -K_c/K_f / 2 (dt from the row's middle), both halves rounded
down. With the ratio odd (k = 1421 / 16 LSB here) and dt = -(k + 1) / 2 the move down leaves
dt = (k - 1) / 2, where the move up is due, and back.

**Fix.** Both halves rounded up (rtl/sequencer.sv): a move down leaves dt under the up
threshold, a move up leaves it over the down one. The sweep at ff: settle_us 0.866, none over
1 us.
