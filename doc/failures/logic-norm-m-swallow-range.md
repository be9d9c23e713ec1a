# logic: M from one swallow read off the line past 30 codes and 8 % off below

**Seen.** The normalisation took M from one swallow (p = N + 1 once) with the loop frozen and its
error offset by -15 codes: the divider's edge comes M codes late, and -15 + M must stay inside
the TDC's +15. At ff M is 29.8 codes; with a TDC step 10 % short (tests/cases/model_ff_short.params,
M 33.1) it read 30 codes and was accepted (cold start: cal_fail 0, M24 30.0 against 33.1). Below
the line's end one swallow read up to 8 % off (ss: 15.6 codes against 16.5, logic bench
cold_ss), and the band search's step q16 = 16 x 64 x M24 / GF with it (ss_bench: 2114 against
16 f_ref / K_f = 2282).

**Cause.** The 32-step line sees a one-period swallow only while M < 31 (an offset centring the
swallow would stretch that to about 31 and no further), and one reading carries the TDC's
rounding and the frozen loop's drift.

**Fix.** What the band search needs is f_ref / K_f. With the loop closed, a one-period swallow is
made up by the DCO's phase advancing exactly one period more, so the fine word's excursion summed
over the recovery is f_ref / K_f LSBs whatever the TDC saturates on the way. rtl/norm.sv sums the
fine word (1/16 LSB) over eight windows of 256 cycles, each after a swallow up (p = N + 1) or down
(p = N - 1) in Thue-Morse order (+ - - + - + + -, so the word's level and drift cancel), and
takes q16 = sum / 8 and M24 = q16 GF / 1024. Cold start, M24 against the file's M: tt_bench
23.375 / 22.80 codes, ss_bench 17.0 / 16.53, ff_bench 30.125 / 29.77, ss_wire2x 10.625 / 10.29,
ff_short 33.0 / 33.08 (build/model/adpll_model FILE cold, seed 1); over seeds 1 to 4 and the
eight parameter files M24 is within 5.1 % and q16 within 4.5 %, the DCO's own wander over the
windows (the typed-in files' noise) the largest part. Summing the phase error's change over each
window (e averaged at its ends) was tried and moved nothing; sixteen windows of 128 cycles halved
the spread at tt, ss and ff but left ss_wire2x's recovery short (M24 +5.7 %).
