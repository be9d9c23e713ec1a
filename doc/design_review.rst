Design review of the ADPLL plan
===============================

The plan (architecture, revised) was read by reviewers who had no part in it, with the
requirements and the plan alone; they worked concrete cases through it and reported the faults
they could show. This table keeps the result: the failing case, its severity, the fix, and the
test or run of this project that covers it, or plainly "not built yet". R1 to R9 come from the
first review; S1 to S4 from a second reading of the plan and the specification (nothing was
simulated for them); R10 to R14 from the review of the blocks as first built (a difference-equation
run of the sampled loop with the measured numbers, no circuit simulation); R15 to R28 from the
review of the loop as built at three corners (the Verilated logic under small drivers on the
project's parameter files, and a few ngspice decks of a latch, a lumped ring and a line stage);
R31 to R34 from the review of the logic's rework (a difference-equation run of the sampled loop,
the logic in Icarus, the model with the Verilated logic); R37 to R41 from the review of the loop
judged on its waveforms with the junction areas (a transistor run at tt, a DCO run at ss, the
recorded junction runs, and reading); R42 from bench model at ff on the fine row's measured
shape. A "before" figure is what the named case
printed on the logic before its mend (2026-12-21; 2026-12-22 for R31 to R34, the model bench's
figures from the model).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run here
   * - R1
     - high
     - Filter gains a = 0.21, b = 0.0091 were set without the loop's delay (1.5 T_ref latency plus
       half a period of held code); on the sampled loop the bandwidth is 18 MHz against 13.
     - Gains designed on L(z) with z^-2 and the hold: a = 0.14, b = 0.004 (9.7 MHz, 1.3 dB).
     - Gains from a and b over the normalised g (rtl/gains.sv, unit bench rtl_gains). The model's
       bandwidth and peaking at every N after a cold start, over four noise seeds (bench model,
       rows bw_low, bw_high, peaking at every corner); tests/test_model.py runs the model with
       forced gains against the sampled loop's difference equation (overshoot 0.141 against
       0.144, 9.82 MHz against 9.70, 1.34 dB against 1.31; a doubled g reads 0.212).
   * - R2
     - high
     - Normalisation after every band search saturates the TDC and sets cal_fail on every N step.
     - Normalise once, at cold start, at N = 24, in lock; scale M and g_f as 24/N.
     - rtl/norm.sv: normalisation once, in the cold start at N = 24, in lock; M and g_f scaled
       as 24/N by rtl/gains.sv. Logic bench (bench logic) cold starts at tt, ss and ff with
       typed-in and measured parameter files (cal_fail 0), the calibrations that can't succeed
       (M out of range; K_c/K_f out of range: cal_fail, loop closed and locking); unit benches
       rtl_norm and rtl_adpll_loop.
   * - R3
     - high
     - Restarting the divider on ckr puts its first edge at the TDC's sign wrap.
     - Restart released by the next ref rising edge, retimed by two ck flops; first count N-1.
     - Divider bench (benches/divider.py): restart_err_frac, the first div edge after restart
       against ref, at N = 12, 15, 16 and 24, releases taken by either ck polarity, every corner;
       project row div_restart. The first fix quantised the release by one ck flop and left a
       window one T_dco wide (worst 0.75 T_dco); the release is now taken by the first ck edge of
       either polarity (a rising-edge and a falling-edge flop and a select latch, div retimed on
       the same polarity), a window of half a period: worst -0.363 / -0.326 / -0.385 T_dco at
       tt / ss / ff (divider bench runs of 2026-12-21, schematic; the three attempts in
       doc/failures/divider-restart-window.md). The edge stays far from the TDC's wrap. Sweeps in
       0.25 to 0.5 ps steps found a window under 1 ps wide, just before the falling aperture,
       where the release is taken a period late (+0.726 T_dco at tt; divider-fall-aperture in
       signoff/pending): not mended.
   * - R4
     - high
     - Pull-in from a 1.6 % residual saturates the TDC; loss of lock armed in TRACK restarts band
       search in a loop.
     - Loss of lock armed only in LOCKED; integrator preset from the counter's remainder; gear
       shift for 40 cycles.
     - Loss of lock armed in LOCKED only, two slips in TRACK back to BAND (rtl/sequencer.sv, unit
       bench rtl_sequencer: fires at the 8th saturated update, not the 7th); the integrator preset
       from the counter's remainder (rtl/freq_counter.sv, rtl_freq_counter); the model's settle
       row over all 156 ordered N pairs with band search and saturated pull-in (bench model,
       every corner); logic bench case lol_jump. The residual is the counter's whole count
       (1.6 %), not 0.8 % (band-residual in signoff/pending).
   * - R5
     - high
     - The replica's buffer tree sat in the div path only: zero phase read tap 37 to 41, the loop
       locked 30 to 57 ps early.
     - An identical buffer tree into an identical dummy load ahead of the ref line.
     - TDC bench (benches/tdc.py): tdc_zero_code at every corner, project row tdc_zero
       (16 +- 0.5 on the 32-step line as built); its seeded mismatch loop (20 seeds); the row
       static_phase from the loop bench.
   * - R6
     - high
     - The range was set from ring delays on the corner supply; behind the header the ss top code
       reaches 5.7 GHz only.
     - Range measured with the header in place; typical top code >= 9.2 GHz.
     - DCO bench (benches/dco.py) with bias and header: rows f_low, f_high at every corner. The
       crossing runs (make crossings, doc/crossings.md, 2026-12-21, schematic): f_high 8.51 GHz at
       ss, 0.665 V, 0 C and 7.78 GHz at ss with fast passives; every block's rows met at the four
       crossings.
   * - R7
     - medium
     - K_c/K_f from g_c at cold start over g_f at the new N is off by N_new/N_old: a 25 MHz kick at
       each hand-over after 24 -> 12.
     - K_c/K_f is stored once and does not depend on N.
     - K_c/K_f is measured and stored with no N in it (rtl/norm.sv, rtl/kc_line.sv). Logic bench
       cases step_24_12_handover (tt, ff and the three measured files) and step_12_24_handover:
       the error within 2 codes after each hand-over.
   * - R8
     - medium
     - K_f = 4 MHz gives a -40 dBc dither tone at f_ref/2 (-37.7 at ff); a fraction of 1/8 puts
       -33 dBc inside the jitter band.
     - K_f about 2 MHz, 7-bit fine row, LFSR dither on the accumulator.
     - K_f from the DCO bench (kf_mhz); the dither in rtl/dsm1.sv (see R13). The model bench
       prints the largest dither tone (dither_tone_dbc) and the jitter (row jitter at tt and ss,
       from the DCO noise estimate of benches/dco_noise.py) with its split, one source at a time:
       jitter_tdc_ps, jitter_dco_ps, jitter_dither_ps. Each source alone gives about the total
       (the loop's error stays within one TDC step, whose wander sets the jitter), so the split
       does not add up as the plan's budget does (jitter-split in signoff/pending).
   * - R9
     - medium
     - The whole transistor loop, about 3,900 devices, takes over 40 minutes a corner to lock.
     - Two runs in CI: the settling run (behavioural DCO and divider) and ten reference cycles on
       transistors; the whole transistor lock is a make target.
     - benches/loop.py prints the seconds per reference cycle of each run (sec_per_cycle_settle,
       sec_per_cycle_tran); make lock-full. The budget itself was short: one BSIM-CMG evaluation
       costs about 12 us, so even ten cycles of the planned 4,700 devices took about two hours;
       the matrix became 4 x 8 with an 8-bit fine row and the TDC 32 steps
       (doc/failures/loop-simulation-time.md).
   * - S1
     - high
     - Cold start runs at N = 24, and LOCKED comes before NORM: lock rises at 6 GHz whatever N the
       user wrote (N = 12 waits), and NORM then swallows a cycle on the live clock.
     - lock held low until NORM has ended and the loop has locked at the N in the register.
     - rtl/sequencer.sv: lock rises only after NORM has ended and the loop has locked at the N in
       the register. Logic bench case cold_n12 (a cold start asking N = 12: lock stays low until
       the output is at 3 GHz).
   * - S2
     - high
     - loop.spe_ps read from the ten-cycle transistor run, which starts in lock, repeats the preset
       phase: a 15 ps TDC offset would read about 10 ps after ten cycles against 15 settled.
     - spe_ps taken from the settled end of the settling run, which has the real TDC, at every
       corner, plus the 3-sigma mismatch offset of the TDC bench.
     - benches/loop.py: spe_ps = |mean ref-to-div error over the settling run's last 16 cycles|
       + the TDC's 3-sigma offset from the bench's own seeded runs; row static_phase at every
       corner.
   * - S3
     - medium
     - At ss a +-4 LSB fine square wave over 64 cycles measures g_f with a 15 to 31 % one-sigma
       error, so many cold starts miss 7 to 13 MHz.
     - Measure g_f with +-16 LSB, a 4-cycle period and at least 1,024 cycles, hand-over held off;
       run the bandwidth row over several noise seeds and report the worst.
     - rtl/norm.sv: +-16 LSB, a 4-cycle period, 1,024 cycles, hand-over held off (unit bench
       rtl_norm); the model bench's bandwidth rows are the worst over N and four noise seeds. The
       correlation reads 10 to 18 % low with a TDC step far from the corner's (two thirds of it,
       or 1.5 to 2.4 times the typical; norm-gf-bias in signoff/pending).
   * - S4
     - high
     - At N = 16 a first count of N-1 = 15 set through p (01111) drops the last cell, which
       rejoins in an unset state: the next div edge can be 8 output cycles out.
     - p held at N throughout; the N-1 count comes from the state that restart loads into the
       cells.
     - Divider bench: restart at N = 12, 15, 16 and 24 on transistors (restart_err_frac).
   * - R10
     - high
     - The ten-cycle transistor run starts with a restart error of up to 0.54 T_dco and judged the
       correction by sign(fine[end] - fine[0]) against mean(e): the proportional part relaxes
       faster than the integrator grows, so a correct loop read the wrong sign; the spur fitted
       over the pull-in read -25 to -28 dBc.
     - Judge the sign on the integrator's move against the error; fit the spur over locked
       cycles only; start the run in lock (divider state and ring phase by .ic, restart low, a
       small known phase offset).
     - benches/loop.py: the transistor run starts in lock (the logic's registers set at time zero
       by its co-simulation wrapper, the ring kicked and the divider held by .ic with restart low,
       the reference's first edge placed on the ring's edges from a short first run, so that the
       release is taken mid-window; it prints tran_e_first); correction_ok on the logic's
       integrator read-back (dbg_i) over the updates without a hand-over; the spur over the
       trailing run of updates with abs(e) <= 4. Tests in tests/test_loop.py with R10's sequence
       (e = 12, 11, 8, 3, -2, -5, -7, -8, -8 is right, a swapped integrator is wrong, a
       stepped clock reads as a spur only over its pull-in).
   * - R11
     - high
     - Normalisation accepts g_c/g_f only in 8..64 against a measured 88 to 99; the +-1 unit
       square wave swings past the TDC at ff; fixed gains give 4.7 MHz at ss and 22 MHz at ff;
       loss of lock on abs(e) >= 31 can never fire.
     - K_c/K_f from one forced hand-over in lock, accepted 48..127; gains scaled by N; loss of
       lock on abs(e) >= 15 for 8 cycles.
     - rtl/norm.sv: K_c/K_f from one forced hand-over in lock, accepted 48..127, failing when the
       integrator reaches an end of its range or e saturates; rtl/gains.sv scales the fallback
       and the geared gain by N (unit bench rtl_adpll_ctrl: the geared alpha's cap at N = 24 and
       12); loss of lock at abs(e) >= 15 for 8 updates. Logic bench cold starts at tt, ss, ff
       (cal_fail 0, stored ratio within 2 of the parameter file's), cal_fail_kckf_range; the
       model's bandwidth rows at every N and corner.
   * - R12
     - medium
     - One stored K_c/K_f (91 at the 6 GHz code) against 97.5 at the bottom of the range leaves
       13.7 MHz after a hand-over near 3 GHz; the error stays above 4 codes for about 55 cycles.
     - Learn the ratio from each hand-over in lock, or interpolate two stored values.
     - rtl/kc_line.sv: a line through K_c/K_f measured at N = 24 and, in the cold start, at
       N = 12 (one unit moved by a band search); each hand-over and band move takes the ratio at
       its half unit; the learning in lock moves the nearer point. Logic bench cases
       step_24_12_handover at tt and ff and with the measured files at tt, ss, ff (within 2
       codes); unit bench rtl_kc_line.
   * - R13
     - medium
     - A fraction d of the fine word puts a tone of K_f T_ref sin(pi d)/(pi d) at d f_ref:
       -39.6 dBc at d = 1/16, tt; the one-bit LFSR at the accumulator's bottom bit leaves most of
       the dither power near the tone.
     - A zero-mean dither as large as the quantiser's step; the modulator stays first order.
     - rtl/dsm1.sv: a zero-mean LFSR dither of +-1/2 LSB of the accumulator's step, first order
       (unit bench rtl_dsm1: every fraction's mean within 1/2048, the dither over one LFSR period
       spans -255..+255 half units and sums to -1). The model bench's tones task forces the
       fraction to 1/16 at each corner and prints the largest tone (dither_tone_dbc; -41.8 to
       -62 dBc in the model bench runs of the present logic).
   * - R14
     - medium
     - The loop bench alone was twice the CI aim (the ten-cycle run 50 to 60 minutes, the
       settling run 110 cycles at 18 to 30 s); CI took 86 minutes on 8 cores.
     - Start the transistor run in lock, shorten the settling run to what lock needs, cut solver
       costs that buy no accuracy; 25 CPU minutes a run, 40 minutes and 180 CPU minutes for CI.
     - benches/loop.py: trap for both runs (chgtol 1e-16 and a 5 ps largest step for the
       settling run, 1e-15 and 3 ps for the transistor run, gmin 1e-10 in both), the settling run
       ended LOCK_AFTER = 8 cycles after lock rises (lock after 32 updates; 100 cycles at most),
       the transistor run ten updates after its blanking (since cut to 3 cycles after lock and six
       updates: the two runs took 20 to 24 and 18 to 24 CPU minutes a corner on 2026-12-21 with
       ten, and the loop bench alone set CI's wall time; the block decks that benches model and
       loop share with benches dco, tdc and divider run once a tree, benches/spicelib.py); each
       run prints its CPU seconds (cpu_settle_s, cpu_tran_s) and per reference cycle; .ci/run
       prints its wall and CPU minutes. The loop bench's fits take a short DCO run of the codes
       around the preset and the divider's delay alone, not the whole sweep. Each solver option
       was rerun loosened at tt (make solver-study, doc/runs/solver.md): every looser setting
       stopped the run or changed a code, so none was loosened.
   * - R15
     - high
     - RECAL or NORM_OFF written during the cold start's second K_c/K_f point (N = 12, just after
       lock there): the branches that abandon the point never cleared it, and coarse moves and
       hand-overs wait for it, so the step to N = 24 never moved the matrix.
     - rtl/sequencer.sv: the point lives only within its cold start; any branch that ends it (EN,
       RECAL, NORM_OFF, a failed point) clears its phase and its forced move; the counts of its
       averaging and of the wait before normalisation restart whenever the loop leaves lock.
     - Logic bench recal_in_cold_start and norm_off_in_cold_start: the write in each
       normalisation sub-state and in each phase of the second point (the step to N = 12, the
       averaging before the move, the forced move, the averaging after), each ending locked at
       N = 24 within 40 us, cal_fail 0 (GF within 10 % after RECAL). Before: no lock at N = 24
       within 40 us in the point's last three phases, for both writes.
   * - R16
     - high
     - EN low for 4 updates during normalisation: norm had no abort, its error offset and its
       swallow were not gated by the state, and the new start pulse was lost; the restart ended
       with cal_fail and GF 123.
     - rtl/norm.sv runs on a level (nm_go from the sequencer: high in NORM, low in the update
       that aborts it on EN, RECAL or NORM_OFF) and returns to idle at once with every output
       off; adpll_ctrl gates its offset, swallow, result and ratio writes with the state;
       NORM_OFF and RECAL end a normalisation in the sequencer.
     - Logic bench en_low_in_cold_start (EN low 4 updates in each normalisation sub-state and
       each phase of the second point: locked at N = 24 within 40 us, cal_fail 0, GF within 10
       %; before: cal_fail in the sub-states 6, 8 and 11 of the logic then built),
       recal_in_cold_start, norm_abort; unit bench rtl_norm (two aborts).
   * - R17
     - medium
     - HOLD written during the g_f measurement left the +-16 LSB square wave on the fine word:
       about +-7,000 ppm for as long as HOLD was set.
     - The wave, the swallows and the forced hand-overs are off while held; the measurement in
       progress starts again after the hold, and in the wave or the swallows the integrator is
       set back to its level before the wave.
     - Logic bench hold_in_cold_start (HOLD for 128 updates in each sub-state and phase: within
       100 ppm of 6 GHz while held in NORM, within one fine LSB at N = 12; before: 182 ppm in
       the g_f state) and norm_hold (before: 7,031 ppm while held); unit bench rtl_norm (HOLD
       in the wave, a swallow and the K_c/K_f average).
   * - R18
     - high
     - The jitter split's "TDC alone" run has no random source (a limit cycle given as random
       jitter); the three parts' rss is 2.96 ps against 1.84 in all; the modulator's LFSR
       ignored the model's seed, so the bandwidth runs over four seeds were one trajectory.
     - The LFSR's seed: rtl/dsm1.sv takes SEED from adpll_ctrl's DSM_SEED, and the model deposits
       its own seed's state at the first cycle out of reset (seed 1 keeps the strap). The
       linear budget, the uniform-noise check and the dead-zone line: not built yet.
     - tests/test_model.py DitherSeedTest (before: seeds 1 and 2 gave the same trajectory; bw
       at ff N = 24 10.09 MHz and 1.25 dB both); the jitter budget: not built yet
       (jitter-split in signoff/pending).
   * - R19
     - high
     - Normalisation's ranges at ss with doubled wire loads: M 10.3 and g_f 0.060 fell under
       them, cal_fail kept the typical GF and the strap M24, and every band-search step landed
       half-way (2.3 MHz, 2.8 dB, settle 3.5 us); at ff M 29.8 against the swallow's ceiling of
       30.
     - Ranges from a TDC step of 4.5 to 21 ps (M 7.9 to 37 codes) and g_f 0.029 to 0.60, M24 and
       GF 9 bits (bit 8 at addresses 11, 12); g_f first on a +-8 LSB pseudo-random wave,
       written at once; f_ref / K_f from the fine word summed over eight swallows with the loop
       closed (p = N + 1 and N - 1: any M, whatever the TDC saturates on the way), M24 = q16 GF
       / 1024, and again at N = 12 for the band search's and the gains' line; a failed reading
       kept within its range, the others kept.
     - Logic bench cold_ss_wire2x and cold_ff_short (four seeds each, cal_fail 0, M24 and q16
       within 6 %; before: cal_fail set at ss with doubled wires, M24 29.4 codes against 33.1
       with the short step), cal_fail_m_range and cal_fail_kckf_range (the failed reading
       clamped, the others kept; before: M24 182 and KCKF 91 kept). Model on
       tests/cases/model_ss_wire2x.params and model_ff_short.params: bandwidth 9.99 to 11.49
       and 9.08 to 10.92 MHz, peaking 1.65 and 1.37 dB (model, 2026-12-21).
   * - R20
     - medium
     - The settle figure was read at the centre of the model's 64-cycle window; read at its end
       the worst pair was 0.902 / 0.978 / 0.962 us at tt / ss / ff (bench files).
     - Read at the window's end; the band search's predicted move up to 7 units a cycle with the
       line's ratio summed over the units moved, one way within a move; the divider restarted at
       each counter window's start, so a count stands for half a count either side.
     - Model task sweep over the 156 pairs on the bench files: 0.670 / 0.674 / 0.702 us at tt /
       ss / ff (model, 2026-12-21; the sign-off run's figures are in the README); logic bench
       band_moves (before: 12 cycles for 11 units) and band_residual_{tt,ss,ff}_bench (before:
       0.96 / 0.96 / 0.84 counts; after 0.54 / 0.58 / 0.53).
   * - R21
     - medium
     - rst_n reached both clock domains with no synchroniser; a bus write to CTRL beat RECAL's
       clear; the gains of a new N arrived about 87 updates late, so the gear ran on the old
       N's gains. The frequency counter's 8-bit count wrapped above 4 f_ref at the divider (264
       read as 8 at the top of ff, N = 12).
     - rtl/rst_sync.sv in each domain (ckr; div for the frequency counter's count): asserted at
       once, released on the second edge; RECAL's clear wins over a bus write in its update;
       rtl/gains.sv publishes alpha and beta together after two divisions (about 74 updates of a
       new N) and the sequencer's gear counts its 40 updates only on the new N's set;
       a 9-bit count (up to 8 f_ref).
     - Unit bench rtl_reset_release (released 0.1 ns after an edge: the sequencer leaves RESET on
       the third ckr edge, the div count moves on the third div edge; before: on the second);
       logic bench ctrl_write_at_recal_clear (before: CTRL read 41, RECAL still set) and
       gear_waits_for_gains (BAND_OFF steps 24 -> 23 -> 24 at ff; before: 59 geared updates on
       the gains of another N); unit bench rtl_gains (alpha and beta within 76 cycles of a new
       N); logic bench band_top_n12_ff (before: no lock within 10 us at coarse 32, fine 255).
   * - R22
     - high
     - The TDC's hold latch resets while ckr's delayed reset is high: div earlier than its pulse
       width plus about 40 ps reads 32 ones (+15, late) where the loop needs -16.
     - The decision held until the next ckr rising edge whatever div does.
     - Not built yet (tdc-div-early in signoff/pending).
   * - R23
     - high
     - No device carries junction areas or perimeters; with bulkmod = 1 the schematics have no
       source/drain junction capacitance (ss top code 6.82 GHz instead of 7.72 in a scratch
       estimate).
     - Junction areas and perimeters on every device from the kit's layout rules
       (doc/sizing/junctions.md); every bench again; f_high at ss with 10 % margin.
     - Built but for the TDC: every device of the DCO, bias, divider and output buffer carries
       them (tests/test_junctions.py fails on a device without them, and on a TDC device with
       some of them). With them the TDC put static_phase at ss at 20.5 ps (bench loop, scratch
       run of 2026-12-22), over the row's 20, so its files keep their netlist until its matched
       receivers land (R38; junction-areas in signoff/pending). f_high at ss 7.05 GHz, 17.5 %
       over 6.0 (bench dco, the clean-clone CI run named in the README).
   * - R24
     - high
     - The TDC's line stage carries about as much wire as device load: its step grows 57 % with
       doubled wires.
     - Wire a fifth of a tap's load or less.
     - Not built yet (wire-study in signoff/pending).
   * - R25
     - medium
     - A first-order modulator's tones reach about -39.6 / -37.7 dBc at tt / ff at fractions 1/64
       to 1/16; the model's tones figure moved 20 dB between runs untraced.
     - The largest tone over 1/64 to 1/2 from the code sequence as built; a smaller K_f or a
       higher-order modulator where it exceeds -40 dBc.
     - Built in part: bench dco prints the largest line of the modulator's code sequence
       (benches/dither_tone.py; tests/test_dither_tone.py: bit for bit against rtl/dsm1.sv in
       Icarus, a known pulse train at -39.56 dBc, twice K_f +6.02 dB). With the fine row of
       tristate units (R42; K_f at the 6 GHz code 2.93 / 1.71 / 4.13 MHz): -39.6 / -44.3 /
       -36.6 dBc at tt / ss / ff (bench dco, the clean-clone CI run of commit 14c8dc8). Not mended at tt and
       ff: a K_f small enough for ff puts K_c / K_f past the hand-over window at ss with doubled
       wires (dither-tone in signoff/pending). The model's figure moves with the dither's seed
       (model, bench file, 2026-12-21).
   * - R26
     - medium
     - The odd samplers' taps cross at about vdd/4: odd-even aperture skew 2.57 ps at ss, 0 C;
       the mismatch loop counts no sampler offsets.
     - Every sampler decides at mid-rail; the seed loop reads q against swept delays.
     - Not built yet (tdc-sampler-midrail in signoff/pending).
   * - R27
     - medium
     - The transistor run feeds every block from one ideal supply; div lacks the frequency
       counter's clock buffer and ckr the logic's clock tree.
     - A grid resistance and decoupling from the floorplan; the next stages' loads.
     - Not built yet (loop-supply-grid in signoff/pending).
   * - R28
     - medium
     - model_overshoot at tt (30.5 %): the overshoot after a six-step phase step is under half a
       TDC step, inside the quantiser's dead zone.
     - The model's TDC from the bench's measured thresholds; a larger step or several step
       phases.
     - Built: the model's TDC counts the TDC bench's 32 thresholds (parameter tdc_thresholds_s;
       tests/test_model.py, a wide e = 0 bin read on both sides, a garbled list refused), and the
       settling run's first error is about 13 TDC steps (phase_step_s; tests/test_loop.py
       PhaseStepTest). Bench loop on commit ca8383f (schematic, 2026-12-22): overshoot 27.8 ps
       run against 29.5 model at tt (6.05 %), 40.2 against 41.4 at ss (3.04 %), 19.2 against 18.8
       at ff (2.10 %).
   * - R29
     - high
     - The transistor run's "correction of the right sign" compares the integrator's move with the
       error that the filter itself used (dbg_e), so it holds by construction; the run spans about
       8 reference cycles against the specification's ten, and at tt a first error of one code
       moves the phase about 1 ps a cycle, under a TDC step.
     - Ten reference cycles or more from a known offset of about four TDC steps, both signs; the
       correction judged on the analog (div - ref or the ring's period against the code put out).
     - Built: the run starts in lock with an offset of four TDC steps (div late at tt and ff, early
       at ss) and spans 12.05 reference cycles; analog_correction judges the ring's frequency
       between code arrivals against fine + dith (gain over K_f within 0.7 to 1.3), each change's
       sign and the phase moving toward zero (tests/test_loop.py AnalogCorrectionTest, both signs,
       the ring the wrong way, twice and half the gain, no follow, the phase standing or growing,
       garbled input; TransistorRecordTest on the ss and ff runs' own records). make fine-reversed
       (tests/faults/loop_fine_reversed.patch, the fine bus reversed in the run's deck) read
       correction_ok 0, locked 0, settle_locked 1 at tt (2026-12-22). Bench loop on commit ca8383f:
       div - ref 28.8 -> 0.8 ps at tt, -30.1 -> -11.0 at ss, 21.8 -> 11.4 at ff; gain 0.69, 0.57,
       1.02: the ring moves under K_f near the lock point at tt and ss (the dither unit 0.40 of K_f
       at tt; the fine row's small bits are weak), so lock_tt and lock stay open
       (doc/failures/loop-correction-by-construction.md).
   * - R30
     - high
     - model_overshoot and static_phase take the final value as the mean of the last 16 cycles of
       a settling run that ends 3 cycles after lock rises, so both move with the record's length
       (model_overshoot 30.5 -> 13.2 % at tt for five cycles less, no model change).
     - A settled final value common to both runs, a larger phase step; the comparison run with two
       record lengths.
     - Built: the final value, and the static error, is the TDC's e = 0 bin centre on the TDC
       bench's thresholds shifted as the settling run reads them (tdc_shift_fit over its 32 locked
       cycles; tests/test_loop.py TdcZeroTest, TdcShiftFitTest, StepFiguresTest with a given final
       value). Two record lengths at tt (doc/runs/loop-record-length.md): over 32 to 56 compared
       cycles overshoot_err_pct 6.04 to 6.08 % and static_ps -4.83 to -5.04 ps, where the record's
       last-16 mean moved the static error from +1.56 to -0.90 ps.
   * - R31
     - high at the range's low end
     - The gear's proportional gain was min(2 alpha, 263 N) in alpha's own units, sized before
       normalisation: under GF 46 the geared alpha fell below the ungeared one while beta still
       went x 4 (GF 31: geared a = 0.093, b = 0.016, 65 % overshoot against 16 %).
     - rtl/gains.sv computes the gear's alpha with each set of gains: 2 alpha once the gains are
       normalised (GF a passing g_f reading, NORM_OFF clear); the cap at 263 N (a <= 0.6 at the
       largest g) only where they are not (the straps, NORM_OFF, GF written by the bus, a failed
       g_f reading).
     - Logic bench gear_low_gain_gf15 (tests/cases/model_gf15.params, g_f 0.0305: GF 16) and
       gear_low_gain_ss_wire2x (GF 27): the settle row over the 156 pairs within 1 us, the geared
       pull-in's phase overshoot printed. Before: 1.214 us (23 -> 12), six pairs over 1 us,
       overshoot 116 % in the mean (GF 15 file); 0.862 us, 90 % (ss doubled wires). After: 0.966
       us, 3 %; 0.678 us, 4 % (model). Unit bench rtl_gains (6312 capped on the straps, 39118
       once normalised, at GF 15).
   * - R32
     - medium
     - The frequency counter's div-domain reset synchroniser, clocked by div, spent the first band
       window's first two div edges (the divider is held in restart until then): the first window
       after rst_n counted 62 of 64 with the DCO on frequency, and the search ended 3.1 % fast.
     - The div flops take the ckr domain's released reset, which rises while the divider is held;
       the crossing bounded in flow/constraint.sdc (ckr -> div, 2000 ps, no hold check) with the
       sequence that keeps div still. The model resets the Verilated logic with a ckr edge under
       rst_n, so that its divider is held from reset as the circuit's is (it had run, dividing by
       one, until the first ckr edge: the failure note "model: the divider ran, dividing by one, until
       the logic's first ckr edge").
     - Logic bench first_window_on_frequency (tt, the preset code at 24 f_ref exactly): before, 62
       counts, the cold start at tt, seed 1, locked at 28.44 us; after, 64 and 27.62 us (model).
       Unit bench rtl_reset_release (the first div edge after the release counts 1; 0 before).
   * - R33
     - medium
     - A failed M reading clamped M24, and the gains rebuilt the band step q16 = 1024 M24 / GF from
       it, so the swallows' passing q16 was thrown away.
     - The normalisation hands the gains its q16 and the M that q16 and GF give, unclamped; they
       rule while NORM_OFF is clear, until M24 or GF is written by the bus or the next
       normalisation writes GF. With NORM_OFF the registers rule.
     - Logic bench cal_fail_m_keeps_q16 (tt, TDC step 3.5 ps: M 47.6 codes): before, q16 1193
       against 16 f_ref / K_f = 1521 (-21.6 %); after, 1521, alpha 1150 against 1151 from GF.
       Unit benches rtl_gains, rtl_norm. The planted TDC fault at ff (the ff bench file with the
       step x 0.69, model sweep): settle 1.422 us before, 0.962 us after (model, scratch runs of
       2026-12-22); bench model at ff on a patched copy of commit 2069c01, whose own block runs
       also move the TDC's zero code (16.53), still reads 1.106 us (24 -> 12), so the settle row
       catches it at ff, by 0.106 us.
   * - R34
     - medium
     - HOLD for 128 updates landing 8 to 20 updates into the second K_c / K_f point's last average
       froze the loop before it had settled after the forced move; the phase drifted to e = 15,
       the average was voided and cal_fail rose.
     - rtl/sequencer.sv: after a hold in either of the point's averages, the average stays at its
       first sample until \|e\| has been within the lock window for 32 updates, then starts
       again.
     - Logic bench hold_in_second_average_tt (seeds 1, 2, 3, 4, 12; 8, 12, 16, 20 updates in):
       before, 18 of 20 runs with cal_fail; after, none. The control writes' sweep (every CTRL
       write at each normalisation state and each phase of the point, 0 to 20 updates in, tt, ss,
       ff): before, 828 cases, 143 missed (five of them HOLD in the point's average, cal_fail;
       138 BAND_OFF, mended: the failure note "logic: BAND_OFF during the cold start left the loop
       at the matrix's top"); after, 828, four missed (HOLD's held output 101 to 178 ppm from
       6 GHz against 100: the failure note "logic: the held output over 100 ppm early in the g_f
       state and in the swallows"), listed by the bench (model).
   * - R35
     - medium
     - The DCO noise estimate's figure of merit (-164.8 dB at tt) sits at the RC oscillator's floor:
       the bias, header and driver noise is weighted by the mean of the three nodes' impulse
       sensitivity, which cancels the fundamental, so the supply's pushing reads about 0.2 of a
       ring's.
     - Measure the supply's pushing K_vdd and the density of vdd_dco; the supply part K_vdd^2 S /
       (2 f^2), or each held current with its own node's sensitivity.
     - Not built yet (dco-noise-supply in signoff/pending).
   * - R36
     - high
     - Benches shared results: a block deck that another bench had run the same at a corner was
       copied from a cache under build/ (benches/spicelib.py), so a figure of bench model or loop
       could come from another bench's run.
     - The cache is gone: every deck runs in the bench's own folder, and bench model and loop run
       the DCO, TDC and divider decks that their fits need themselves.
     - tests/test_spicelib_run.py: two benches running the same deck each run ngspice, and
       nothing is written outside the bench's folder (before, its test showed the second bench
       taking the first one's run from the cache). The whole sign-off run of .ci/run from a clean
       clone, with no build/ folder beforehand.
   * - R37
     - high
     - The fine row's small bits and the dither unit moved the ring a fraction of K_f (0.69 of it
       over fine + dith at tt, 0.57 at ss in the transistor run): a fine unit of w fins carried one
       fixed wire load on each of its four inner nets.
     - A bit of w fins is w unit stacks (a 1-fin stack of multiplicity w with w wire loads on each
       inner net); the unit one 2-fin enable and a 1-fin data pair, two inner nets; every bit of
       4 LSB or more spread over the three stages, fine1, fine0 and dith (fine0's cell) on one
       stage each (doc/failures/dco-fine-small-bits.md, doc/runs/dco-fine-unit.md).
     - Bench dco's run dco_fine_steps at the 6 GHz code: fine0, fine1, fine2 and dith each
       stepped alone against their weight times the local K_f, row fine_dnl (+-0.15) at tt, ss
       and ff (tests/test_dco_fine_steps.py: known steps, a factor of 2, a swapped sign, missing
       and garbled measures). Before the mend, at tt: 0.39, 0.61, 0.75 and 0.35 (bench dco on
       commit 3b249bc's run of the old unit). The transistor run's ring gain over fine + dith
       within 0.7 to 1.3 of K_f at tt, ss and ff (bench loop; figures in the README).
   * - R38
     - high
     - With junction areas the TDC's step grows 15 % and its zero in the loop 50 %: static_phase
       at ss comes to about 20 to 22 ps against the row's 20.
     - Matched receivers on ref and div inside the TDC; fewer stages between the line's start
       and the zero.
     - Not built yet. Bench loop at ss with the TDC's junction areas (scratch run, 2026-12-22):
       static_phase 20.52 ps (zero -8.33, 3-sigma 12.19); the TDC keeps its netlist without
       them (R23).
   * - R39
     - high
     - The ss cold start on the junction netlists set cal_fail: the loop bench's parameter file
       held a DCO law fitted through three codes near the 6 GHz code, and the second K_c / K_f
       point ran about 20 units lower, on an extrapolation.
     - The model refuses a DCO code outside its law's fitted span while the divider runs
       (dco_span_n); bench loop runs the DCO's sweep and fits the cold start's law over two codes
       past each end of 3 to 6 GHz, as bench model does; the cold start prints every
       normalisation reading, nm_fail and lo_fail. The hand-over window's range (48 to 127) holds
       the measured K_c / K_f, 59 to 87 over tt, ss and ff at 1x and 67 to 101 at ss with doubled
       wires (the tristate row of R42), with 15 % room, through the fine unit's sizing; its ends are unchanged, so no new end needed a
       case. KCKF_RST 78 (doc/failures/logic-kckf-strap-forced-move.md).
     - tests/test_model.py: a law over codes 10 to 20 runs code 15 and refuses 9 and 21 with the
       span named; a garbled or missing span fails. The cold starts of bench loop at tt, ss and
       ff print cal_fail 0, nm_fail 0, lo_fail 0 (README). Before: cal_fail at ss on the junction
       netlists (the first look). The logic bench's case cold_ss is a listed miss with this
       strap (signoff/pending).
   * - R40
     - medium
     - The divider bench took its restart apertures and count clock from tables typed in on
       21 December: with junction areas the rising-ck apertures moved to about 38.5 / 51.5 /
       30.5 ps at tt / ss / ff (tables 31.5 / 40.5 / 25.5), so at ss the "taken" release was
       missed and the bench stopped; a release just before the falling aperture was taken one ck
       period late (+0.726 T_dco at tt); div_fmax_ghz echoed the count clock (F_TOP), so the
       divider's top frequency was never measured.
     - The bench bisects both apertures at N = 24 in every run (seven decks of two releases,
       64 ps to 0.5 ps, sel read back; benches/divider.py apertures(), and mean_aperture() for
       bench loop's reference); a third restart flop c (not a at the last falling edge) and the
       sel latch closed as hold falls, with a keeper on b's y, so that the retiming and hold
       come from one decision; the top count frequency is searched (steps of 1.2 from the count
       clock until N = 23 or 12 is counted wrong, then three bisection steps, 2.3 %), and bench
       model holds it at 1.1 times the DCO's f_high or more (row div_fmax_margin).
     - Divider bench at tt / ss / ff (signoff sim, 2026-12-22, schematic): apertures rise 38.25 /
       51.25 / 30.75 ps, fall 30.75 / 40.75 / 24.75 ps; div_fmax_ghz 14.67 / 11.04 / 17.83;
       div_count and div_restart met (-0.337 / +0.387 / -0.365). Release sweep in 0.25 ps steps,
       3 ps either side of both apertures at tt, ss and ff (make divider-sweep,
       doc/runs/divider-release-sweep.md): worst first div edge before the mend +0.783 / +0.880
       / +0.726 T_dco, after +0.322 / +0.435 / +0.257 (the failure note "divider: a release at
       the falling aperture taken one ck period late"). Row div_fmax_margin, bench model
       (signoff sim, 2026-12-22, schematic): 1.67 at tt, 1.67 at ss, 1.66 at ff.
       tests/test_divider_search.py (the bisection and the search on known answers),
       tests/test_divider_sweep.py, tests/test_model_bench.py (the margin). The sweep at the crossing
       ff_hot_low (scratch configuration): worst +0.307. Bench loop places its reference by the
       measured apertures (the clean-clone CI run of commit 6bf2d18: restart errors +12.6 / +29.2 /
       +3.5 ps at tt / ss / ff). Not run: the sweep at the other crossings, at N other than 24 and
       with doubled wires.
   * - R41
     - high
     - Verdicts followed the solver's path: the ff transistor run with div early stopped at 17.743
       ns; bench dco's ff sweep stopped when the fine units' inner nets lost their only
       capacitance; a clean-clone CI run whose only change was a netlist comment failed on an
       ngspice error in dco_preset at ss.
     - Every net carries its wire load and every device its junctions (R23, R37); the run
       dco_preset's failure traced to two runs of one bench rewriting the same kit file, written
       now whole under a name of its own and renamed; a failed run's message carries ngspice's own
       error line.
     - doc/runs/e077994-dco-preset-rerun.md: the deck alone, 13 runs on both commits, all
       finished; the race reproduced with the bench's code (5 of 120 trials with a third thread
       busy), none of 120 with the rename. tests/test_spicelib_run.py: the error text. make
       loop-ff-starts: the ff transistor run from div late and early by four TDC steps and with
       the reference 1 ps either way (doc/runs/loop-ff-starts.md).
   * - R42
     - high
     - Pull-down fine row bent over its span: settle 1.42 to 1.76 us at ff.
     - Tristate two-LSB units; fine0 and dith their pull-down half.
     - Bench dco's runs dco_shape; the model's law takes the shape; row settle.
