# Loop bench: the planted fault with the fine bus reversed

**What.** `make fine-reversed`: the project's tracked files copied to build/fine-reversed, the
deliberate test bug tests/faults/loop_fine_reversed.patch applied there (the transistor run's
deck drives the DCO's fine bus with its bits in reverse order; the settling run is left as it
is), `make all`, then bench loop at tt (`signoff sim signoff/adpll.toml loop --corner tt`) and
tools/fault_expect.py on its log: correction_ok 0, locked 0 and settle_locked 1 must be printed.

**Run.** 2026-12-22, on commit 81776c5 (the transistor run's analog judgement, before the
settling run's final value was merged; the patch applies with an offset of lines to commit
5365347, checked with patch --dry-run, and meets the same judgement), schematic, about 22 minutes
wall (transistor run 805 CPU s, settling run 474).

**Result.** As expected: `fault_expect: correction_ok 0, locked 0, settle_locked 1 as expected`.
The settling run locked (settle_locked 1); the transistor run counted 24 in 9 of its divisions,
its ring's frequency went 6318, 6175, 6355, 6356, 5927, 5926, 5927, 6272, 5886 MHz between code
arrivals as fine + dith went 83, 74, 91, 92, 93, 92, 93, 93, 85, its gain over K_f read -1.46
with 1 of its 7 changes the wrong way, and div - ref went from -370.5 to -942.9 ps: the loop did
not correct. Not in CI: the rerun is the whole loop bench.
