# Junction areas: the first runs, not merged

**What.** Every device in analog/ given its source and drain junction areas and perimeters from
the kit's layout rules (fin pitch 27 nm; 25 nm of diffusion at a stack's contacted end, 34 nm
between two gates, an uncontacted inner node of a stack split half to each device; the cards'
junction parameters are BSIM-CMG's defaults, CJS 5e-4 F/m2, CJSWS 5e-10 F/m, CJSWGS 0, at every
corner), on the branch whose commits ed07c6d to eafbd33 the merge commit after this note records
without applying them. Its note doc/sizing/junctions.md and test tests/test_junctions.py are in
those commits. Runs: `signoff sim signoff/adpll.toml BENCH --corner C` on scratch clones of that
branch, 2026-12-22, schematic, a few benches side by side on 8 cores.

**Block figures, without and with junction areas** (without: the clean-clone CI run of commit
5365347; with: commit ed07c6d for the TDC and the outbuf; for the DCO a scratch copy of
ed07c6d with the base's six enable devices widened from 36 to 44 fins, as commit 97cfc31 has
them, but their junction areas left at 36 fins' values (their drains sit on the stacks' inner
nodes, their sources on the rails); f_high at ss read 6.54 GHz with 36 fins):

| figure | tt without / with | ss without / with | ff without / with |
|---|---|---|---|
| f_low, GHz | 1.92 / 1.88 | 1.41 / 1.36 | 2.32 / 2.33 |
| f_high, GHz | 10.09 / 8.80 | 7.72 / 6.63 | 12.10 / 10.77 |
| K_c at n = 15, MHz | 240.8 / 203.9 | 186.3 / 155.7 | 287.0 / 247.5 |
| K_f at n = 15, MHz | 2.63 / 2.06 | 1.90 / 1.48 | 3.27 / 2.62 |
| TDC step, ps | 7.31 / 8.39 | 10.08 / 11.64 | 5.60 / 6.38 |
| TDC zero code | 16.15 / 16.14 | 16.22 / 16.14 | 15.96 / 16.07 |
| outbuf duty, % | 49.57 / 49.46 | 48.75 / 48.50 | 49.87 / 49.82 |

**Divider restart apertures** (a scratch search with the bench's own restart run: the passing
interval in 2 ps steps, its centre; ed07c6d): rise 38.5 ps at tt (passing 31.5 to 45.5; the
table holds 31.5), 51.5 at ss (44.5 to 58.5; 40.5), 30.5 at ff (23.5 to 37.5; 25.5); fall 31.7
at tt (25.7 to 37.7; 25.7), 25.7 at ff (18.7 to 32.7; 20.7), at ss passing from 35.7 or less to
49.7 (33.7; the search was stopped). Bench model at ss stopped on the table's rise aperture (40.5
ps: the N = 12 release was taken half a ck period late).

**The loop** (bench loop on commit 97cfc31, the divider's aperture tables as they were):
- ss: the model's cold start on the bench's parameter file set cal_fail (preset n = 28, fine
  141, K_c / K_f 105, TDC step 11.64 ps); the bench stops there. Not traced; the lock point's fine
  word high in the row with K_c / K_f about 105 is the first suspect.
- tt: settled, static_phase 15.87 ps (the zero -7.48 ps, the TDC's mismatch 8.39), settle_err_pct
  23.1 (over the 20 % row), overshoot_err_pct 11.5, spur -66.0 dBc; the transistor run's ring gain
  over fine + dith 0.84 of K_f (dither unit 0.27), div - ref 37.4 -> -11.1 ps (past zero; the
  phase judgement then failed it on its tail, since changed, doc/failures/loop-correction-by-construction.md).
- ff: settled, static_phase 10.82 ps, settle_err_pct 9.1, overshoot_err_pct 12.1, spur -64.8 dBc;
  ring gain 1.06, dither unit 0.32, div - ref 12.9 -> -18.3 ps (past zero and larger: fails).

**Left.** The divider's aperture tables and count clocks (F_TOP) to the new figures, the model's
cold start at ss, every bench at every corner through the sign-off, then the merge.
