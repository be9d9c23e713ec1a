# Fesdco ADPLL: a tile clock for a many-core processor

An all-digital PLL clock IP for each tile of a many-core processor, on the ASAP7 LVT FinFET kit
at 0.7 V (+-5 %, 0 to 105 C). It multiplies a 250 MHz reference to 3.0 to 6.0 GHz in 250 MHz
steps (integer N = 12 to 24). Its DCO is a three-stage ring whose stages are a 4 x 8 matrix of
tristate-inverter units, moved by a bidirectional smart shifter with no DAC or thermometer
decoder, plus a short binary fine row of tristate units dithered at the reference rate by a
first-order modulator. A 32-step delay-line TDC compares the reference with the divided clock; the logic
(SystemVerilog, clocked by the retimed reference) holds the PI filter, the shifter, the
modulator, the hand-over between fine and coarse codes, a frequency counter for band search, the
loop-gain normalisation, lock and loss-of-lock detection, the start-up sequencer and a small
register block. An event-driven C++ model around the Verilated logic, fitted to the block benches
at each corner, gives the loop's settling, bandwidth and peaking. This is a pre-layout design:
every analog block is a hand-written transistor schematic with estimated wire loads.

```
ref 250 MHz --+--> TDC (32-step line, signed) --tdc_q[31:0]--+
              |       ^ div                                  |
              |       |                                      v
              +-> ckr (ref falling edge) ------------> adpll_ctrl (SystemVerilog, clocked by ckr)
              |       |                                 PI filter -> first-order modulator -> fine[7:0], dith
              +-> divider <-- p[4:0], restart --------- smart shifter -> row_on[3:0] row_sel[3:0] col[7:0]
               (4 x 2/3 TSPC)       div --------------> band search (frequency counter), normalisation,
                      ^ ck_div                          sequencer, lock / loss of lock, registers
                      |                                       |
 bias (const-gm) -> PMOS header -> vdd_dco -> DCO (3-stage ring, unit matrix + fine row) -> ck_out -> outbuf -> 20 fF
```

The TDC's zero, and with it the static phase, follows what drives ref and div and what loads ckr
and q (failure note "loop: the TDC's zero in the settling run is half a step off the TDC
bench's"). The loop bench drives ref from a source through 100 ohm into the kit's INVx2 then
INVx4 (each net with 0.15 fF of wire); div comes from the divider's own output stage (3-fin
pull-ups) in the transistor run, and from a kit BUFx4 in the settling run; each q carries 0.5 fF,
and ckr only the TDC's own 10 um of wire to the logic's clock root (2.15 fF), no clock-tree load.
The TDC bench drives ref and div each through 100 ohm into a kit BUFx2, and loads each q with a
kit flop's D pin (0.59 fF) and ckr with four CLK pins and 20 um of wire (6.0 fF more). A tile
whose drivers or loads differ moves the zero.

## Results

Figures from the last whole sign-off run on a clean clone (`signoff run signoff/adpll.toml`
through .ci/run, 2026-12-24, commit 14c8dc8, "the last run"; its verdict and times are under
Simulation time). Against the run of commit 6bf2d18 before it, the fine row is built of tristate
units of two LSB, fine0 and dith of their pull-down half, so that f stays straight over the row;
bench dco measures the row's shape and the model's DCO law takes it (design review R42); the
logic's line of q16 holds a difference of 2,047 between N = 12 and 24; and the loop bench reads
the restart's offset from a short settling run: the DCO's, the model's and the loop's rows
moved, the TDC's and the divider's did not. Worst over the corners a
row names (plots in doc/plots: the DCO's tuning curve and the lock transient of the settling run
at tt, and phase noise by source, each naming its run). "schematic" means the pre-layout
transistor netlists with estimated wire loads (nothing is drawn on ASAP7); "model" means the C++
loop model with parameters that the same bench measured on the schematics at that corner; the
loop rows name their run. How each margin moves with every wire load doubled is in
doc/wire_study.md (the doubled-wire study, not this run). Rows of the specification first, then
the project's own rows from the plan's budgets and the design review.

| row | limit | figure (worst) | where | run | status |
|---|---|---|---|---|---|
| f_low | <= 3.0 GHz | 2.62 GHz | ff | bench dco, dco_sweep (schematic, bias and header in place) | met (tt 2.11, ss 1.48) |
| f_high | >= 6.0 GHz | 7.09 GHz | ss | bench dco, dco_sweep (schematic) | met (tt 9.42, ff 11.55) |
| band_overlap | >= 1.0 | 2.94 | ff | bench dco, dco_sweep: fine span over the next coarse step, least over n = 0, 7, 15, 23, 31 | met (tt 3.03, ss 2.99) |
| settle | <= 1 us | 0.682 us | ss | bench model, task sweep: all 156 ordered N pairs after a cold start, band search included, read at the averaging window's end; the DCO law on the fine row's measured shape (model) | met (tt 0.622 (12 -> 24), ss 0.682 (21 -> 12), ff 0.662 (16 -> 12)) |
| bw_low | >= 7 MHz | 8.91 MHz | ff | bench model, task bw: every N after normalisation, four seeds of noise and dither (model); at the temperature and supply of the last cold start or RECAL (Registers) | met (tt 9.16, ss 9.84) |
| bw_high | <= 13 MHz | 11.40 MHz | ss | as bw_low (model) | met (tt 11.01, ff 10.95) |
| peaking | <= 2 dB | 1.42 dB | tt | as bw_low (model) | met (ss 1.32, ff 1.38) |
| jitter | <= 5 ps | 2.52 ps | ss | bench model, task jitter: 10 kHz to 100 MHz at 6 GHz, locked after the cold start, every source on; the DCO's phase noise an estimate from its impulse sensitivity and device noise (model) | met (tt 1.82) |
| jitter_stretch | <= 4 ps | 2.52 ps | ss | as jitter | stretch, met (tt 1.82) |
| ref_spur | <= -35 dBc | -57.5 dBc | ss | bench loop, transistor run (every analog block on transistors, 6 GHz): spur from the output's edge times over its updates within the logic's lock band, the fit taking out the correction's slow drift as a cubic; one ideal supply feeds every block, with no grid resistance or decoupling (loop-supply-grid in signoff/pending) (the clean-clone CI run of commit 14c8dc8) | met (tt -58.8, ff -60.5) |
| static_phase | <= 20 ps | 16.98 ps | ss | bench loop: the TDC's zero as the settling run reads it (the centre of its e = 0 bin on the TDC bench's thresholds, shifted to fit the run's 32 locked cycles; TDC on transistors, without junction areas) + the TDC's 3-sigma mismatch offset, both from the bench's own runs (the clean-clone CI run of commit 14c8dc8) | not met at ss with the TDC's junction areas: 20.52 ps (bench loop, a scratch run of 2026-12-22, schematic; static_phase in signoff/pending); the figures here are for the TDC without them (tt 12.29 = 4.86 + 7.43, ss 16.98 = 6.21 + 10.76, ff 8.64 = 3.45 + 5.19) |
| power | <= 32 mW | 1.34 mW | tt | bench loop, transistor run: supply of the analog blocks, the output buffer into 20 fF and the kit buffers of the controls (logic not included; its flow's figure is 1.20 mW at a stated activity); the row is at tt (the clean-clone CI run of commit 14c8dc8) | met (ss 1.18, ff 1.62) |
| power_stretch | <= 25 mW | 1.34 mW | tt | as power | stretch, met (ss 1.18, ff 1.62) |
| lock_tt | >= 1 | 1 | tt | bench loop: the settling run locks (lock at 176 ns) and holds; the transistor run, started in lock with the offset of five TDC steps at its first update (the divider's restart error measured by a short first run and taken off), counts 24 in ten divisions and corrects on the analog: the ring's gain over fine + dith within 0.7 to 1.3 of K_f, every code change the ring's own way, div - ref toward zero (tt: offset early, div - ref -36.6 -> -10.0 ps, ring gain 1.028 of K_f, dither unit 1.085, counts 24 to 24, locked 1; the clean-clone CI run of commit 14c8dc8) | met |
| lock | >= 1 | 1 | all | as lock_tt at every corner (ss: offset late, div - ref 50.8 -> -3.7 ps, ring gain 0.991 of K_f, dither unit 1.043, counts 24 to 24, locked 1; ff: offset late, div - ref 28.2 -> -3.9 ps, ring gain 1.024 of K_f, dither unit 1.092, counts 24 to 24, locked 1) | met |
| model_settle | <= 20 % | 7 % | tt, ff | bench loop: the model's task step from the settling run's start against the settling run, time to 2 TDC steps of the TDC's zero as the run reads it (tt 52 against 56 ns, ss 96 against 96 ns, ff 52 against 56 ns; the clean-clone CI run of commit 14c8dc8) | met |
| model_overshoot | <= 20 % | 1.00 % | tt | as model_settle, overshoot past the same final value (tt 1.00 % (model 25.3 ps against 25.1), ss 0.09 % (model 45.8 ps against 45.8), ff 0.07 % (model 19.0 ps against 19.0)) | met |
| logic_failures | <= 0 | 0 | | bench logic: the logic's self-checking bench around the model (model; the clean-clone CI run of commit 14c8dc8); one case, cold_ss, is a listed miss (logic-listed-misses in signoff/pending) | met |
| logic_cases | >= 6 | 47 | | as logic_failures: cold starts at tt, ss, ff (typed-in and measured files, ss with doubled wires, ff with a short TDC step, ss on the tristate fine row's file, also with the modulator ideal), cold start at N = 12, hand-overs after 24 -> 12 and 12 -> 24, two calibrations that can't succeed (the failed reading clamped), N = 11 and 25 refused, loss of lock and recovery, a preset start, RECAL, NORM_OFF, EN and HOLD in every normalisation state and phase of the second K_c/K_f point, CTRL at RECAL's clear, the gear on a new N's gains, the gains over N (three files), the band search's moves, residual and counter wrap, a long step in one window, the gear at small g_f (ss with doubled wires, GF 16), the first counter window after reset on frequency, a failed M keeping q16, HOLD in the second point's average; and the control writes' sweep, 828 cases, 1 listed miss (logic-hold-held-output in signoff/pending) | met |
| reset_unknown | <= 0 | 0 | | bench reset: Icarus, every input unknown before reset | met |
| flow_setup | >= 0 ns | +0.375 ns | slow | bench flow: the logic through the kit's stock OpenROAD flow (flow/run.sh, asap7 LVT, SS and FF with a 5 % derate), OpenSTA on the routed design and its RCX parasitics, report_checks -corner slow / fast (the clean-clone CI run of commit 14c8dc8) | met (fast +1.050 ns; +0.310 ns at the slow corner after the tree) |
| flow_hold | >= 0 ns | +0.035 ns | fast | as flow_setup | met (slow +0.071) |
| flow_violations | <= 0 | 0 | | as flow_setup: detailed route's DRC count 0 and check_antennas 0 (the asap7 tech LEF has no antenna rules, so that count checks nothing) | met |
| tdc_zero (own, R5) | 16 +- 0.5 | 16.22 | ss | bench tdc, tdc_transfer (schematic, the TDC without junction areas) | met (tt 16.15, ff 15.96) |
| div_count (own) | 1 | 1 | all | bench divider, div_count at the count clock at or above the corner's top DCO frequency (9.3 / 7.0 / 11.3 GHz; schematic) | met |
| div_restart (own, R3) | +-0.5 T_dco | +0.387 | ss | bench divider, div_restart, N = 12, 15, 16, 24, releases taken by either ck polarity at the apertures the bench measures (rise 38.25 / 51.25 / 30.75 ps, fall 30.75 / 40.75 / 24.75 ps at tt / ss / ff; schematic) | met (tt -0.337, ff -0.365); the release sweep of 150 releases a corner across both apertures: worst +0.435 at ss (make divider-sweep, doc/runs/divider-release-sweep.md, not this run) |
| div_fmax_margin (own, R40) | >= 1.1 | 1.54 | ff | bench model: the divider bench's top count frequency (counts checked up to a wrong one: 14.67 / 11.04 / 17.83 GHz) over bench dco's f_high, both at the corner (schematic) | met (tt 1.56, ss 1.56) |
| outbuf_duty (own) | 45..55 % | 48.50 % | ss | bench outbuf (schematic), 6 GHz into 20 fF | met (tt 49.46, ff 49.82) |
| fine_dnl (own, R37) | +-0.15 | +0.143 | ff | bench dco, run dco_fine_steps at the 6 GHz code: fine0, fine1, fine2 and dith each stepped alone against their weight times the local K_f (1.13, 1.01, 1.00, 1.14 at ff; schematic) | met (tt +0.091, ss +0.042) |

## The design as built, against the plan

The architecture's plan holds, with these changes, each for a reason recorded in doc/failures/:

| part | plan | as built | why |
|---|---|---|---|
| DCO matrix | 8 x 16 units, K_c about 55 MHz | 4 x 8 units of four times the drive, K_c about 220 MHz | the closed loop on transistors was too slow to simulate at about 4,700 devices (loop-simulation-time.md) |
| fine row | 7 bits, hand-over window 32..95 | 8 bits, window 64..191; fine7..fine1 of tristate units of two LSB (a pull-down of a 1-fin enable and a 1-fin data pair, its mirror pull-up and an enable inverter), fine0 and dith the pull-down half, one LSB; each unit with its own inner nets and wire loads; every bit of 4 LSB or more spread over the three stages; K_f at the 6 GHz code 2.93 / 1.71 / 4.13 MHz at tt / ss / ff | about three coarse steps of overlap and K_c / K_f 59 to 87 over the codes and corners (67 to 101 at ss with doubled wires) inside the window with room; bits that scale with their weight (dco-fine-small-bits.md); f straight over the row within 2.4 % of its span: a row of pull-downs alone bent over it and N steps settled in 1.4 to 1.8 us at ff (dco-fine-row-compressive.md); the dither tone over -40 dBc at tt and ff (dither-tone in signoff/pending) |
| smart shifter | +-15 units an update | +-7 units an update, one row wrap at most | 8 columns a row |
| TDC | 64 steps, zero at tap 32 | 32 steps, zero at tap 16, e in -16..+15 | simulation time, as above |
| divider flops | E-TSPC | TSPC, no ratioed stages | no static current while held (divider notes) |
| settling run's DCO | behavioural | an XSPICE controlled digital oscillator fed by the fitted tuning law | its clock sets no analog time step |
| hand-over ratio K_c/K_f | learned after each hand-over, or stored at two codes | a line through two measured points (N = 24 in normalisation, N = 12 in the cold start), moved by the learning | one ratio at the 6 GHz code left 15 codes of error after the first hand-over near 3 GHz (logic-handover-ratio-one-code.md) |
| band search | predicted coarse move of up to 7 units an update; residual 0.8 % | as planned: up to 7 units a cycle, the line's ratio summed over the units moved, one way within a move; each counter window starts at a divider restart, so a count stands for +-1/2 (0.8 %); a 9-bit count; the step's q16 on a line through N = 24 and N = 12 | the settle row read at the averaging window's end needed the margin (model-settle-window-centre.md, logic-counter-wrap.md, logic-band-move-tie.md, logic-band-step-kf-slope.md) |
| normalisation | M by one swallow from a -M/2 offset, g_f by a +-16 LSB square wave, ranges 12..31 codes and 0.06..0.5 | g_f first, on a +-8 LSB pseudo-random wave, written at once; f_ref / K_f from the fine word summed over eight swallows with the loop closed (p = N + 1 and N - 1), M24 = q16 GF / 1024, also at N = 12; ranges 7.9..37 codes and 0.029..0.60 (9-bit M24 and GF); a failed reading clamped to its range | a 32-step line cannot hold a one-period swallow past M = 31 (a TDC step under 5.4 ps); the square wave moved the phase under a code at the doubled-wire step (logic-norm-m-swallow-range.md, logic-norm-gf-wave-quantised.md) |
| gains over N | alpha and beta scaled by N alone | g(N) = 48 M24 / (N q16(N)), q16 on the line through N = 24 and N = 12 | K_f at the low codes is up to 14 % above the 6 GHz code's (ss): the bandwidth rose to 12.9 MHz at N = 16 (logic-gains-kf-slope.md) |
| lock detector | \|e\| <= 4 for 64 updates | for 32 updates (128 ns); \|e\| <= 2 where M24 is under 14 codes (a TDC step over 11.9 ps) | the settling run ends 32 cycles sooner; four codes of a long step let lock rise at over 100 ppm |
| divider restart | released by a ref edge retimed by two ck flops, first count N-1 | a rising-edge and a falling-edge restart flop and a select latch: the first ck edge of either polarity takes the release, div retimed on it | a single ck flop leaves a window one T_dco wide (divider-restart-window.md) |
| logic | about 1,250 cells (first cut) | 17,091 asap7 LVT cells from synthesis, 17,817 and 2,098 um2 routed by the stock flow (the last run) | normalisation, the ratio line, the gains' serial divider, the band search's 7-unit move; the long sums split at registers that take next-cycle values and the products on shared Booth multipliers, for 250 MHz at the slow corner (flow-setup-slow-corner.md) |

## Registers

The logic's register block (rtl/regs.sv): ckr domain, 8-bit registers, reg_addr[3:0], a write at
the ckr rising edge with reg_we, reg_rdata a combinational read. Every reset value is a strap
(a parameter of adpll_ctrl: N_RST, CTRL_RST, PRESET_C_RST, PRESET_F_RST, M24_RST, GF_RST,
KCKF_RST, BW_RST); with the defaults the IP starts a cold start at N = 24 by itself. rst_n is
asynchronous: the ckr domain takes it through a synchroniser, asserted at once and released on
ckr's second edge, so a bus write is taken from the third ckr edge after rst_n rises. The
frequency counter's div flops take the same released reset: the divider is held in restart from
rst_n until the band search's wait, so no div edge comes near the release and the first counter
window counts every div edge.

| addr | name | access | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | RW | 0x01 | bit0 EN (0: held in RESET, divider in restart); bit1 BAND_OFF (start: walk to PRESET_C / PRESET_F, then TRACK; no band search for the start, a written N, a slip or a loss of lock: realign alone, which reaches a written N only for small steps, and larger steps need the band search; the cold start's own steps to N = 12 and back keep it); bit2 NORM_OFF (no normalisation: M24, GF, KCKF used as written); bit3 LOL_OFF; bit4 HOLD (filter and state frozen in TRACK, LOCKED, NORM; in NORM the wave, swallows and forced hand-overs are off, the measurement in progress starts again after it, and in the wave or swallows the integrator is set back to its level before the wave); bit5 RECAL (write 1: normalise again, at N = 24, in lock; cleared when taken; to be written once the temperature or supply has moved since the last cold start or RECAL) |
| 1 | N | RW | 24 | 12..24; a write outside is refused (N kept, STATUS.NERR set); a new N starts a step (band search, or realign alone with BAND_OFF: enough for small steps only; after a cold start at tt, 24 -> 23 locks in 2.6 us and 24 -> 12 never locks, the ring running to the top of its range, 32 units and fine 255; the loop model with the shipped logic on the logic bench's tt files, BAND_OFF and NORM_OFF written after lock, seed 1, a scratch run of 2026-12-24); during a cold start it waits for its end |
| 2 | STATUS | RO, W1C bits 1, 3 | 0x00 | bit0 lock, bit1 lol (sticky), bit2 cal_fail, bit3 NERR (sticky), bits 7:4 state |
| 3 | COARSE | RO | - | units on, 0..32 |
| 4 | FINE | RO | - | the integrator's integer part, 0..255 |
| 5 | PRESET_C | RW | 15 | coarse preset, units: the walk's end (BAND_OFF) and the band search's start |
| 6 | PRESET_F | RW | 128 | fine preset, LSBs |
| 7 | M24 | RW | 182 | M = T_dco / t_res at N = 24, 1/8 code, bits 7:0 of 9; written by normalisation; a failed reading clamped to 63..296 (7.9..37 codes) |
| 8 | GF | RW | 123 | g_f at N = 24, 1/512, bits 7:0 of 9; written by normalisation as soon as it is read; a failed reading clamped to 15..307 (0.029..0.60) |
| 9 | KCKF | RW | 78 | K_c / K_f, fine LSBs a unit; written by normalisation (a failed reading clamped to 48..127), learned after each hand-over in lock; the reset value is the ratio in use at the first point's forced move (doc/failures/logic-kckf-strap-forced-move.md) |
| 10 | BW | RW | 16 | bandwidth scale: alpha and beta x BW / 16 |
| 11 | M24H | RW | 0 | bit0: M24 bit 8 (bits 7:1 read 0) |
| 12 | GFH | RW | 0 | bit0: GF bit 8 (bits 7:1 read 0) |
| 13..15 | - | RO | 0 | read 0 |

A register written by the logic (normalisation, learning, RECAL's clear, lol and NERR events) in
the same cycle as a bus write keeps the logic's value (a CTRL write in the update that takes RECAL
sets the other bits and leaves RECAL clear). STATUS bits 1 and 3 clear on a write of 1; an event
in that cycle wins.

The cold start (normalisation and the second K_c / K_f point below) ends cleanly on any of: EN low
(back to RESET, and a new cold start when EN returns), NORM_OFF (the measurement stops, the
registers stay as they are, the loop tracks on at the N register), RECAL (the measurement stops
and starts again 32 updates after lock), HOLD (the measurement stands while held and restarts its
own step after it; held in one of the second K_c / K_f point's averages, that average starts again
once \|e\| has stayed within the lock window for 32 updates). A new N written during it waits for
its end.

The normalisation reads M, g_f and K_c / K_f at the temperature and supply of that moment, and
nothing runs it again by itself: the bandwidth row holds at the temperature and supply of the
last cold start or RECAL, and RECAL is to be written once either has moved. A cold start at ff,
0 C and 0.735 V whose readings the loop then runs on at 105 C and 0.665 V gives a bandwidth of
about 5.4 MHz; one at ss and 0 C, then run at 105 C, gives 6.6 MHz (the loop model with the
shipped logic on parameter files of those conditions, a run outside CI and not recorded here):
both outside 10 MHz +-30 %.

cal_fail is set by a failed normalisation or a failed second K_c / K_f point and held until the
next normalisation's result. A result out of range sets cal_fail; each reading that passed is kept
and the failed one is clamped to its range; a saturated K_c / K_f reading goes to the range's end
on the side its first saturation shows. The straps M24_RST and GF_RST are 0..511 (M24H and GFH
reset to their bit 8).

K_c / K_f has a second point with no register address: the cold start, after the normalisation
at N = 24 (the high point, KCKF), steps to N = 12 (not after a failed normalisation), locks, and measures the ratio there (the low
point, 48..127 with no saturated sample, else cal_fail and KCKF alone for the whole range).
rtl/kc_line.sv keeps it with its coarse code and uses the line through both points for every
hand-over and band-search move; with NORM_OFF, after a failed normalisation, or before both
points are measured, the line is flat at KCKF. The learning in lock moves whichever point is
nearer the hand-over. At N = 12, 32 updates after lock and before the K_c / K_f point, the
normalisation runs its swallows alone and keeps q16 there; once both points exist the band search
takes q16 on the line through them at the N it moves to and the N it is locked at, and the gains
take it at the N in use (K_f is up to 14 % larger at the 3 GHz code than at the 6 GHz one). With
NORM_OFF, after a failed normalisation, or before both points exist, the line is flat at the
N = 24 q16. Only then does the cold start take the N register's value.

State codes (STATUS[7:4], dbg_state):

| code | state | what it does |
|---|---|---|
| 0 | RESET | after rst_n or with EN low: restart held, the integrator at PRESET_F; the matrix keeps its units |
| 1 | PRESET | walk to PRESET_C, 7 units a cycle; then TRACK (BAND_OFF: the divider released at its end) or BAND (the divider held in restart until the first window) |
| 2 | BAND | one counter window of 64 reference cycles from the divider's release (the count's start phase known: a count stands for +-1/2, 1 / 64.5 of f_div); the search ends on a remainder within 1 (within 4 in its first window) or after 4 windows, then REALIGN |
| 3 | REALIGN | restart for one cycle (the divider restarts at the next reference edge); then TRACK |
| 4 | TRACK | filter after 2 blanked updates, geared (alpha x 2, beta x 4; alpha capped at GCAP x N, a <= 0.6 at the largest g, only where the gains are not normalised: the straps, NORM_OFF, GF written by the bus, a failed g_f reading) for 40 updates on the new N's gains (ungeared on the old set while a new N's alpha and beta are computed); lock after 32 updates with \|e\| <= 4 (<= 2 where M24 is under 14 codes); two cycle slips: BAND |
| 5 | LOCKED | loss of lock (8 updates with \|e\| >= 15, or a slip; not with LOL_OFF): lol set, BAND; a new N: a step |
| 6 | NORM g_f | settle 256 cycles, then a +-8 LSB pseudo-random wave on the fine word correlated with the error over 1,024 cycles |
| 7 | NORM GF | GF by the serial divider and written; 128 cycles on the new gains |
| 8, 9 | NORM swallow up, down | p = N + 1 (8) or N - 1 (9) for one division, the fine word's excursion summed for 256 cycles with the loop closed; eight swallows (+ - - + - + + -) give q16 = 16 f_ref / K_f |
| 10 | NORM K_c / K_f | hand-over held off; one forced hand-over, the integrator averaged before and after |
| 11 | NORM result | M24 = q16 GF / 1024, every reading range-checked; a failed one clamped to its range, cal_fail set |
| 12 | - | not used |
| 13 | BAND coarse move | the target fine word brought into the row's middle (between windows: back inside 32..223), up to 7 units a cycle, the line's ratio summed over the units moved, one way within a move; the integrator preset; restart raised |
| 14 | BAND wait | 3 cycles: restart for the first (the divider held at one reference edge, released at the next); the window from the third cycle after the release |
| 15 | - | not used |

The gains follow the registers: alpha = 4096 a / g(N), beta = 4096 b / g(N), a = 0.14 x BW / 16,
b = 0.004 x BW / 16, g(N) = K_f(N) M(N) / f_ref = 48 M24 / (N q16(N)) with q16(N) on the line
(GF / 512 x 24 / N where the line is flat); the band search's step q16 at N = 24 (the fine LSBs
of one N step, in 1/16) is the swallows' reading, kept apart from M24: a failed M reading clamps
the register M24 alone, and the gains take the M that q16 and GF give (q16 GF / 1024), so g stays
GF's; with NORM_OFF, or once M24 or GF is written by the bus, the registers rule: q16 = 1024 M24
/ GF. One serial divider recomputes them: q16 first when M24, GF or the readings change, then
alpha and beta (both in together, about 74 updates after a new N, BW or q16(N)), and the gear's
alpha with them; the reset values are the straps' quotients.

## The loop model

model/ is an event-driven C++ model around the Verilated logic (build/model/adpll_model). Its
cycle is the loop's equations in order: the DCO's phase advances by f(n, m) dt with
f(n, m) = f0(n) + 255 K_f(n) g(n, m), m = fine + dith, K_f the row's chord (fine 0 -> 255) and g its
measured shape (g(0) = 0, g(255) = 1); the divider's edge comes where the phase reaches the next
multiple of p (its first edge after restart placed by the divider bench's restart error); the
TDC quantises div - ref by its measured step around its zero code, saturating at the line's
ends and wrapping at +-T_ref/2; the logic takes the div edges (its frequency counter) and one
ckr; the new code reaches the DCO code_delay_s later. Seeded white and flicker FM of the DCO can
be added from a given spectrum (none until a DCO noise bench exists). Its parameter file is
written by the bench that runs it, from that bench's own block runs at its corner:

- bench model: the DCO sweep (f0(n) as a cubic over the codes that span 3 to 6 GHz, K_f at five
  codes), the fine row's shape at the codes of 3 and 6 GHz (fine 0, 32, .. 224, 255; linear
  between the fine codes and between the two codes, held beyond them), a preset run (the code's latency from a fine step), the TDC's step and zero, the
  divider's delay and restart error; then the tasks cold (cold start and normalisation at
  N = 24), sweep (all 156 ordered N pairs, band search included: the time from which the output
  frequency, averaged over 64 reference cycles, stays within 100 ppm, read at the window's end;
  a step's settling is the end of its last window outside the band), bw (the closed-loop
  phase transfer at every N after normalisation, four noise seeds; bandwidth and peaking) and
  tones (the largest dither tone with the fraction forced to 1/16);
- bench loop: the settling run's start (coarse and fine preset, the restart's phase, the same
  register values, its TDC on the run's shifted thresholds) as the task step, compared with the
  settling run on settling time (to 2 TDC steps of the TDC's zero as the run reads it) and
  overshoot past that zero.

Settling is read at the averaging window's end: read at its centre it credited the loop with half
a window (128 ns) it had not spent. 64 cycles is the shortest window that keeps the locked loop
within about half the band (54 ppm worst over the six parameter files and four seeds; 59 at 56
cycles). The model's seed sets the DCO's noise and the modulator's dither: the LFSR's state from
its first cycle out of reset (seed 1 keeps the logic's strap DSM_SEED = 16'hACE1).

The logic's own bench (build/model/logic_bench, bench logic) closes the logic's loops around the
model with parameter files in tests/cases (typed in from the block benches at tt, ss and ff,
and four written by bench model, each naming its run (one of them on the fine row of tristate units); others say how they were made, such as
ss with doubled wires and model_gf15, g_f at the bottom of the accepted range) and prints its
failures and cases. Its
control writes' sweep enters each CTRL write (RECAL; NORM_OFF, BAND_OFF, LOL_OFF set; EN low 4
updates; HOLD 128 updates) at each normalisation state and each phase of the second K_c / K_f
point, 0 to 20 updates in, at tt, ss and ff, and prints its counts (sweep_cases, sweep_failed,
sweep_skipped) and each miss with its figures; its misses are listed, not failures.

## Results: faults, the flow, the model and the loop runs

Planted faults (tests/faults), each a patch that sign-off applies to a copy, and what caught it in
the last run's fault phase (12.9 minutes, the four side by side):
- the N register's range check with || for && (bench logic: n11_refused and n25_refused fail):
  logic_failures 2;
- the TDC's delay stage at 4 fins a device (step to two thirds; at ff M reads past the 37 codes
  that normalisation accepts, cal_fail is set and M24 clamped while the swallows' q16 is
  kept apart from it, design review R33): settle 1.254 us at ff (14 -> 12, 16 pairs over
  1 us, bw_high 21.2 MHz there), 0.614 and 0.678 us at tt and ss;
- fine0's and dith's pull-down half left with the 2-fin enable of the pull-down row that it was
  cut from (it moves the ring by more than an LSB against the tristate units): fine_dnl +0.270 /
  +0.217 / +0.316 at tt / ss / ff (fine0 1.23 / 1.19 / 1.31, dith 1.27 / 1.22 / 1.32 of an LSB);
- the flow's two clock periods swapped in its SDC (ckr at 2,000 ps, div at 4,000): flow_setup
  -1.444 ns at the slow corner after the tree (-0.942 at the fast one). This layout fault is one
  that CI can afford: bench flow stops after the tree when the slow corner's worst setup slack
  there is more than 0.25 ns below zero (nothing after the tree repairs setup; routing moved the
  clean logic's by +0.043 ns), so the fault costs the flow to the tree, not a routed flow (6.2
  minutes wall and 9.1 CPU minutes in this phase).

Listed misses, not in the configuration (signoff/pending): the hold margin typed with the wrong
sign (tests/faults/flow_hold_margin_sign.patch, aimed at flow_hold): with the reworked logic every
hold path routed above zero without the hold repair (+0.003 ns on a patched copy of commit
158177e, bench flow, 2026-12-21; the clean flow +0.032), so flow_hold does not fail; units 1 to 3
of the matrix's row 0 left on col0 (tests/faults/dco_row0_col0.patch, a first coarse step of four
units), which the tristate row's span at code 0 bridges (band_overlap 1.06 / 1.08 / 1.07 with it,
bench dco on patched copies of the working tree, 2026-12-23; 0.61 to 0.69 on the pull-down row);
and the tristate unit's pull-up enable on en for en_b (tests/faults/dco_fine_tri_enable.patch),
with which the row hardly tunes and bench dco stops at its preset, an error rather than a failed
row.

The logic's flow (bench flow in the last run): 17,817 cells and 2,098.3 um2 routed, setup
+0.375 ns at the slow corner (+0.310 ns after the tree's repair; no setup repair after it), hold
+0.035 ns at the fast corner after a repair to 40 ps, no DRC violation; 1.20 mW at 250 MHz at the
typical corner with every net but the clocks toggling in 10 % of the cycles (a stated activity,
not the logic's own: doc/failures/flow-power-activity-propagated.md); 12.2 minutes wall and 33.9
CPU minutes beside the loop bench, detailed route on 6 threads, no step retried. The logic with
the line of q16 held to a difference of 2,047 routed 60 cells fewer than before it (17,877). The logic's
repairs for the design review's rows R31 to R34 added 584 routed cells (17,293 in the run before,
setup +0.512 ns). The logic before its rework (commit 394c05f) routed 23,858 cells and missed
setup by 1.29 ns; the rework's flow first stopped in OpenROAD's hold repair on the adder cells'
second output, which the flow now keeps out of that repair
(doc/failures/logic-rework-flow-and-ff-stops.md).

How the flow runs (flow/run.sh): one make target of the stock flow at a time (synthesis,
floorplan, placement, the tree, global route, detailed route, the final report), each under
flow/bounded_step.py. A step whose whole process tree has used no CPU time for 180 s while it has
not finished (or that has run about ten times its time here) is hung: it is killed, the files it
wrote are removed and it runs once more, said in the run's flow.log, on the bench's stderr and in
its figure flow_retries; a second hang fails the bench (failure note "flow: synthesis stood still
for 10 minutes in ABC", which also holds a retry of the real synthesis with its ABC stopped by
SIGSTOP, and the cause found later: with TERM unset or dumb, under signoff, yosys-abc's prompt
never came, so flow/run.sh sets TERM=xterm for the flow's tools). Bench flow reads each corner's worst setup slack after the tree's repairs
and stops there when the slow corner's is below -0.25 ns: nothing after the tree repairs setup,
and routing moved that slack by +0.043 ns (commit f8e4661) and +0.056 ns (commit 38c8070) on the
clean logic. It then prints setup_slack_ns and its corners from that step, flow_last_step = 4
and no hold, DRC, cell or power figure; otherwise it routes to the end and the rows judge the
routed design (flow_last_step = 6). Detailed route runs on the machine's cores less two (6 on 8:
in CI the loop bench's ngspice at ff runs beside it, and one core is left for the rest), the
other steps on 4. Bench flow through `signoff run signoff/adpll.toml --only =spec
--items='flow_*'` on this 8-core machine with other work beside it (2026-12-22; the load is
uptime's one-minute average during detailed route, the flow's own threads included; one run
each, not a CI run):

| commit | route threads | flow wall / CPU minutes | detailed route wall / CPU minutes | load |
|---|---|---|---|---|
| 38c8070 | 4 | 13.6 / 39.0 | 8.5 / 31.2 | 2.1 to 3.9 |
| 38c8070 | 6 | 11.2 / 41.0 | 6.4 / 33.5 | 4.6 to 5.7 |
| f8e4661 | 4 | 16.9 / 47.3 | 10.2 / 37.0 | 4.4 near its start, 1.0 just after it (two readings; python3 benches/flow.py) |
| f8e4661 | 6 | 17.0 / 60.8 | 9.6 / 49.6 | 6.0 to 7.8 (others' work on about two more cores) |

The routed figures did not move with the thread count. On commit 38c8070 (the logic with the
repairs for rows R31 to R34) both runs read setup +0.442 ns at the slow corner and +1.067 at the fast one,
hold +0.062 and +0.031 ns, no DRC violation (detailed route's passes left 2,727, 146, 74, 4, 4
and 0 in both), 17,877 cells, 2,096.5 um2 and 1.20 mW; on commit f8e4661 both read the last
run before's figures (17,293 cells, setup +0.512 ns). The layout fault's flow to the tree took 6.2 minutes wall and 9.1 CPU
minutes in the last run's fault phase (planted faults, above).

Model figures (bench model in the last run; model, from the schematic benches at the corner; the
DCO's phase noise an estimate):

| corner | cal_fail | M24 read (bench) | g_f read (bench) | K_c/K_f read (bench) | cold start to lock | worst settle (pair) | mean settle | jitter: all / DCO alone / dither alone | dither tone at 1/16 | sweep CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 22.375 (22.80) | 0.264 (0.265) | 71 (70.7) | 28.1 us | 0.622 us (12 -> 24) | 0.587 us | 1.82 / 1.88 / 1.50 ps | -61.5 dBc | 0.56 s |
| ss | 0 | 16.875 (16.53) | 0.113 (0.113) | 80 (79.6) | 29.4 us | 0.682 us (21 -> 12) | 0.614 us | 2.52 / 2.54 / 2.47 ps | -67.8 dBc | 0.54 s |
| ff | 0 | 29.625 (29.77) | 0.486 (0.485) | 67 (66.4) | 28.7 us | 0.662 us (16 -> 12) | 0.604 us | not estimated (rows at tt and ss) | -54.9 dBc | 0.50 s |

The model's "TDC alone" run (the DCO quiet, the modulator ideal) has no random source: the same
record with any seed, a limit cycle, not random jitter. The model gives no jitter figure for it but
its three largest lines from 10 kHz to 100 MHz as spurs of the 6 GHz output (tdc_spurK_dbc at
tdc_spurK_mhz; each over +-1 kHz against its floor): in the last run -28.1 dBc at 0.351 MHz, -34.7
at 0.703 and -40.6 at 1.055 at tt; -25.8 dBc at 0.304 MHz, -31.7 at 0.607 and -35.5 at 0.911 at ss
(model; jitter-split in signoff/pending).
The cold start now takes about 28 to 30 us to lock: the normalisation's g_f wave, its eight
swallows and the second point's swallows at N = 12.

The jitter split runs one source at a time with the same seed and length: each alone gives about
the total, because the loop's error stays within one TDC step, whose wander (about step / sqrt
12) sets the jitter whichever source drives it (jitter-split in signoff/pending). M from one
M24 and q16 read within 5.1 and 4.5 % over four seeds and eight parameter files (eight
swallows). The dither tone (no row; R8 and R13's printout) depends on the dither's seed, which
the model now passes: -43.1 or -56.9 to -60.2 dBc at tt and -41.0 or -53.6 to -58.6 at ff over
seeds 1 to 8 (model, bench files); ff read -63.8 in an earlier run (commit 0bc60e1), -41.4 in two after
it, -59.2 in the run of commit 6bf2d18 and -54.9 in the last, with ss -46.7, -66.2 and then -67.8
(dither-tone in signoff/pending). The modulator's own
code sequence as built (bench dco, benches/dither_tone.py, checked bit for bit against
rtl/dsm1.sv) puts its largest line, over fractions 1/64 to 1/2, at -39.6 dBc at tt, -44.3 at ss
and -36.6 at ff, each at fraction 1/64 (3.91 MHz), on the DCO's phase at the 6 GHz code's K_f
before the loop's high-pass (the last run): over the plan's -40 dBc at tt and ff.

Note on the loop rows: the loop bench's figures come from its two runs at each corner, side by
side, after short block runs at that corner for its fits (a DCO run of the codes around the
preset and a preset run with a fine step for the local law and the code's latency, the
divider's delay, the TDC's step, zero, 32 thresholds and 20-seed mismatch), each run in the
bench's own folder:
- the gains: the model's cold start (normalisation included) on a parameter file from the bench's
  own block runs gives the registers M24, GF and KCKF that normalisation leaves at the corner;
  both runs' logic holds them as its registers' reset values, with normalisation off in the run;
- the settling run (behavioural DCO and divider fitted at the corner; TDC, logic and the kit
  buffers of the controls real) starts from reset with the logic strapped to BAND_OFF and
  NORM_OFF at the preset coarse code and the lock point's fine word; the reference jumps at the
  edge that the first div edge after the restart meets, by the restart's own offset (read from a
  short run of the same deck with no jump, run loop_offset) and 13 TDC steps more, so that the
  first compared error is about -13 TDC steps, and the run goes on until lock (|e| <= 4 for 32 updates) has risen and
  held 3 reference cycles (100 at most). It gives lock, the lock time and the TDC's zero as the
  run reads it: the shift of the TDC bench's 32 thresholds that explains the logic's decoded e
  against the measured div - ref over the 32 locked cycles (-3.61 / -3.67 / -3.73 ps at tt / ss /
  ff; every cycle explained at ff, 31 of 32 at tt and ss, the other off its bin by 0.003 and
  0.085 ps), and the centre of the e = 0 bin so shifted, the static error;
- the model's task step starts from the same codes, registers and first div edge, with its TDC on
  the same shifted thresholds, and is compared with the settling run on settling time (to within
  2 TDC steps of that zero) and overshoot past it: one final value for both, which does not move
  with the record's length (doc/runs/loop-record-length.md);
- the transistor run (DCO with bias and header, TDC, divider, output buffer into 20 fF, the logic
  through d_cosim) starts in lock: the logic's registers are set at time zero by its
  co-simulation wrapper (LOCKED, the corner's preset coarse code, the integrator at the lock
  point's fine word), the ring and the held divider by .ic, and the reference's first edge is
  placed on the ring's edges from a short first run so that the divider's release is taken
  mid-window, the same first run's ring frequency at the held code setting the lock point; a
  second short run reads the divider's restart error, and from its second edge the reference puts
  in the offset less that error, so that the first update sees five TDC steps (div early at tt,
  late at ss and ff); two updates are blanked and ten follow (12.05 reference cycles). It gives
  the count of each division, the correction judged on the analog (the ring's mean frequency
  between code arrivals against fine + dith, its gain over K_f within 0.7 to 1.3 from three levels
  or more; every change of code moving the ring its own way; div - ref moving from its offset
  toward zero), the spur and the power. The fine bus reversed in its deck (make fine-reversed)
  read locked 0 (not rerun on this design).
In the last run the registers from the model's cold start were GF 135 / 58 / 248, KCKF 71 / 81 /
67 and M24 183 / 135 / 237 (1/8 code) at tt / ss / ff, with cal_fail, nm_fail and lo_fail 0. The
preset codes for 6.0 GHz from the sweep and a local run: n = 14, fine 157 at tt (6.009 GHz by the
local law); 25, 128 at ss (6.006); 9, 136 at ff (6.017); the lock points from the first runs' rings
153.85, 124.48 and 131.81; the restart errors +9.9, +26.6 and +0.5 ps; the settling run's restart
offsets -26.3, -13.5 and -8.5 ps, its first compared error -12.99 TDC steps at each corner. The
transistor runs' figures are in the table above: every corner locked, the ring's gain over
fine + dith 1.03 / 0.99 / 1.02 of K_f. Solver settings: trap in both runs, gmin 1e-10, chgtol 1e-16, the logic's input bridges
with a switching band (0.35 to 0.65 vdd); the settling run at a 5 ps largest step, the transistor
run at 3 ps. The ff transistor run from four starts (make loop-ff-starts, doc/runs/loop-ff-starts.md,
with the offset then of four steps): every start went through; div early moved the ring over two
levels only and reads correction_ok 0 (loop-ff-start-early in signoff/pending).

## Block figures

Figures of the blocks measured while they were sized; each names the run that made it, or says
that the run was not recorded. The results above are the sign-off figures; these give the
reasons for the sizes.

DCO with bias and header in place (bench dco, runs dco_sweep, dco_6g, dco_fine_steps and
dco_shape, 3 ps steps; the clean-clone CI run of commit 14c8dc8; junction areas on every device):

| corner | f_low | f_high | K_c, mean over the range | K_f at the 6 GHz code | K_c / K_f over the codes | least overlap | power at 6.0 GHz |
|---|---|---|---|---|---|---|---|
| tt | 2.11 GHz | 9.42 GHz | 213 MHz | 2.93 MHz (n = 14) | 59.8 to 84.0 | 3.03 | 1.20 mW |
| ss | 1.48 GHz | 7.09 GHz | 164 MHz | 1.71 MHz (n = 25) | 59.0 to 85.4 | 2.99 | 1.04 mW |
| ff | 2.62 GHz | 11.55 GHz | 261 MHz | 4.13 MHz (n = 9) | 60.4 to 86.8 | 2.94 | 1.46 mW |

- Along the range (run dco_sweep): K_c 264 MHz at the bottom, 212 at n = 15, 166 at the top (tt);
  K_f 4.42 MHz at the bottom, 2.84 at n = 15, 1.98 at the top (tt). The fine steps at the 6 GHz
  code over their weight times the local K_f: fine0, fine1, fine2, dith 1.07, 1.00, 1.00, 1.09 at
  tt, 1.02, 0.99, 0.97, 1.04 at ss, 1.13, 1.01, 1.00, 1.14 at ff (row fine_dnl): the pull-down
  half that serves fine0 and dith reads above the tristate units. The dither tone from the
  modulator as built, before the loop's high-pass: -39.6 / -44.3 / -36.6 dBc at tt / ss / ff
  (dither-tone in signoff/pending).
- The fine row's shape (runs dco_shape, fine 0, 32 .. 224, 255 at the codes of 3 and 6 GHz): its
  largest departure from the chord 0.022 / 0.020 / 0.024 of the span at tt / ss / ff (the 3 GHz
  codes; 0.015 / 0.015 / 0.017 at the 6 GHz codes); local K_f over the first and last 32 codes
  4.67 and 3.99 MHz at tt (n = 1), 3.02 and 2.62 at ss (n = 6), 6.00 and 5.08 at ff (n = 0). The
  row of pull-down units before it read 0.08 at ff and n = 0 (doc/failures/dco-fine-row-compressive.md).
- With doubled wires at ss (bench dco on the working tree of the tristate row, 2026-12-23):
  K_c / K_f 67 to 101, f_high 6.40 GHz, fine_dnl +0.044.
- The pull-down row's unit cells compared, and its carries before and after the bits were spread
  over the three stages: doc/runs/dco-fine-unit.md (scratch runs, not of this row).
- Start (run dco_start): the ring runs from its first edge, 0.13 ns at tt.
- Size: 32 units x 26 devices, base 18, the fine row 17 groups of tristate units (8 device lines
  each, of multiplicity w: 127 units, 1,016 devices) and 2 pull-down halves of 3, taps 2 x 6,
  dummies 2 x 4. Run dco_6g costs 11.1 / 13.5 / 11.2 s of one core a ns at 3 ps steps at tt / ss /
  ff (this run).

Bias and header (bench dco, the clean-clone CI run of commit 14c8dc8; the run is named in each column):

| corner | reference current a branch (run dco_bias) | start-up to 90 % of the current after a 1 ns supply ramp (run dco_bias_start) | vdd - vdd_dco at the lowest / highest code (run dco_sweep) |
|---|---|---|---|
| tt | 22.9 uA | 21 ns | 7 / 36 mV |
| ss | 19.6 uA | 41 ns | 7 / 33 mV |
| ff | 29.1 uA | 10 ns | 8 / 39 mV |

- Reference power at tt, two branches and the start-up's 2 uA: 53 uA, 37 uW (run dco_bias).
- vpg at the operating point, without uic: 0.254 V at tt, 0.289 V at ff, the same with the DCO as alone (runs dco_bias,
  dco_sweep).
- vdd_dco's decoupling with the header and ring (about 13 ohm): tau 0.14 ns (run dco_sweep).

TDC:

- Line stage: about 7.3 ps at tt (bench tdc, run tdc_transfer).
- The samplers reset about 180 ps after ckr rises at tt (bench tdc, run tdc_transfer, figure
  tdc_hold_ps).
- q holds from about 30 ps after the sampling instant (first-cut bench, run not recorded).
- Hold latch and clock tree, s to the leaves: about 50 ps at tt (first-cut bench, run not
  recorded).
- Samplers: the tail regenerates within 15 ps at ss, and the precharge resets op and q within
  20 ps of clk falling (first-cut bench, run not recorded).
- Size: 490 BSIM-CMG instances, 288 of them in the samplers.

Odd samplers' tail width against their sampling instant (aperture runs, tt):

| tail fins | 3 | 5 | 8 | 10 |
|---|---|---|---|---|
| odd minus even sampler | 8.0 ps | 3.9 ps | 0.85 ps | -0.16 ps |

Divider:

- First div edge after a restart, over N = 12, 15, 16, 24 and releases taken by either ck
  polarity: -0.337 to +0.276 T_dco at tt, -0.290 to +0.387 at ss, -0.365 to +0.211 at ff (bench
  divider, run div_restart, the clean-clone CI run of commit 14c8dc8). The release is taken by the
  first ck edge of either polarity (a rising-edge and a falling-edge flop, a third flop c holding
  "not a" at the last falling edge, and the select latch closed as hold falls, with a keeper on
  b's stage-2 node), so the window is half a period wide and a release at the falling aperture is
  no longer taken a period late (the release sweep in 0.25 ps steps, make divider-sweep,
  doc/runs/divider-release-sweep.md: worst +0.783 / +0.880 / +0.726 T_dco before, +0.322 / +0.435
  / +0.257 after; doc/failures/divider-restart-fall-late.md).
- Restart apertures from the ck source's step, measured by the bench each run (a bisection at
  N = 24 to 0.5 ps): rising 38.25 / 51.25 / 30.75 ps, falling 30.75 / 40.75 / 24.75 ps at tt / ss /
  ff (the tables of 21 December held 31.5 / 40.5 / 25.5 and 25.7 / 33.7 / 20.7, before the
  junction areas); the loop's transistor run places the reference mid-way between them.
- Top count frequency, searched up to a wrong count: 14.67 / 11.04 / 17.83 GHz (N = 23 and 12).
- ck to div: 20.8 / 27.4 / 16.7 ps; power 0.027 / 0.026 / 0.032 mW (bench divider); the bench runs 15 decks,
  about 220 CPU s a corner.

DCO noise (estimates: ngspice has no periodic noise analysis; bench model runs benches/dco_noise.py
at tt and ss at the DCO bench's 6 GHz preset code, with bias, header, kit drivers and tap loads):

- Impulse sensitivity: one transient of four copies of the DCO, one quiet and one kicked on each
  of the ring's phases a, b, c, eight kicks of 1 fC a phase spread over the cycle; each kick's
  phase shift against the quiet copy over its charge gives Gamma(phi) / q_max (kicks of 2 fC gave
  the same rms within 1 %).
- Device noise: the ring frozen at three states of its cycle (a, b, c held), .noise at 1 MHz
  (default solver) gives each device's thermal and flicker drain-current density; the states a
  third of a cycle apart are the same with the phases renamed, so each node has nine phases.
- Sum (Hajimiri and Lee): white L(f) = sum over sources of mean[(Gamma / q_max)^2 S(phi)] /
  (2 (2 pi f)^2); flicker through the dc of the effective sensitivity; the bias and header noise
  through the three phases' mean Gamma.
- Kit flicker parameters: the ASAP7 model cards set no noise parameter, so the BSIM-CMG defaults
  hold for nmos and pmos: NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EM 4.1e7 V/m, EF 1,
  LINTNOI 0; thermal TNOIMOD 0, NTNOI 1.
- Figures (bench model at tt / ss, the clean-clone CI run of commit 14c8dc8; estimates):
  white -90.0 / -89.4 dBc/Hz at 1 MHz from 6 GHz, flicker corner 165 / 138 kHz, Gamma_rms /
  q_max 0.0166 / 0.0162 rad/fC, its dc 0.00086 / 0.0015 rad/fC (the dc from eight kicks a node
  moved 37 % between kick sizes in a run of 2026-12-21, so the corner is known within about a
  factor of 2); noise bench CPU 123 / 121 s.

Output buffer at 6 GHz into 20 fF (bench outbuf, run not recorded):

| corner | duty | fall, 90-10 % | rise |
|---|---|---|---|
| tt | 49.6 % | 17 ps | equal to the fall |
| ss | - | 27 ps | 28 ps |

## Crossings and doubled wire loads

Runs outside CI; each page names its runs and commits.

- Crossings of the specification's ranges (`make crossings`, doc/crossings.md, 2026-12-21,
  schematic, the divider as now built): each block's shortest bench (dco with bias, tdc,
  divider, outbuf) at slow and cold (ss, 0.665 V, 0 C), fast and hot at the low supply (ff,
  0.665 V, 105 C), and passives against transistors (ff with res_scale and cap_scale 1.2; ss
  with 0.8). Every block's rows are met at all four: f_high 7.78 GHz at the least (ss with fast
  passives), f_low 2.31 GHz at the most (ff with slow passives), band overlap 2.43 at the least,
  TDC zero 16.00 to 16.37, output duty 48.7 to 50.0 %, the divider counting at each crossing's
  top DCO frequency, restart error -0.380 to +0.287 T_dco. The TDC's 3-sigma offset reads
  11.05 ps at ss and 0 C (tdc-mismatch-ss). Sweeps of the divider's release in 0.25 to 0.5 ps
  steps found a window under 1 ps wide, just before the falling restart aperture, where the
  release is taken a period late (+0.726 T_dco at tt; divider-fall-aperture in signoff/pending).
- Doubled wire loads in place of layout (`make wire-study`, doc/wire_study.md, 2026-12-21:
  every bench of the blocks and the model at tt, ss and ff, the loop at tt; the loop at ss and ff
  was not run at 2x). What moved most is the TDC step, 7.3 to 11.5 ps at tt (16.2 at ss): the
  line's taps carry more wire than the ring's phases do. At ss the normalisation's readings (M
  10.3, g_f 0.060) fall under the ranges it accepts, cal_fail is set and the loop runs on the
  typical gains: bw_low 2.39 MHz, peaking 2.78 dB and settle 3.54 us fail there; at tt settle
  reads 1.09 us, bw_high 13.01 MHz, static_phase 22.07 ps and the loop's model comparison 52.9
  and 41.2 %. f_high at ss falls from 7.72 to 6.77 GHz, still over 6. These stand in
  signoff/pending (wire-study) with their cause (doc/failures/wire2x-tdc-step-normalisation.md).

## Simulation time

ngspice with the kit's BSIM-CMG models (OSDI) costs about 12 us a device evaluation and 3 to 4
evaluations a time point (a 101-stage inverter ring at tt), so the closed loop is run as the
specification allows, in two runs a corner. Both use trap with gmin 1e-10 and chgtol 1e-16; the
settling run a 5 ps largest step, the transistor run 3 ps (doc/failures/loop-solver-cost.md,
loop-ff-timestep.md: with chgtol 1e-15 the transistor run stopped at ff at 17.743 ns). The solver
study of 2026-12-20 (make solver-study, doc/runs/solver.md) was not rerun on these settings. CPU
seconds of each run's own ngspice, as the loop bench printed them in the last run (the
clean-clone CI run of commit 14c8dc8, eight cores busy):

| run | tt | ss | ff |
|---|---|---|---|
| DCO runs for the fits (the sweep, the fine row's shape at two codes, a local run, the preset run), CPU s | 346 | 344 | 325 |
| the restart's offset (a short settling run with no jump), CPU s | 136 | 134 | 124 |
| settling run: cycles, CPU s | 46.5, 502 | 60.5, 601 | 46.5, 513 |
| transistor run (ten updates, 12.05 cycles), CPU s | 2,047 | 1,572 | 2,591 |

The last run (commit 14c8dc8, 2026-12-24) took 74.9 minutes wall and 349.2 CPU minutes on 8
cores: SIGNOFF PASS, 27 of 27 spec items (61.0 minutes, set by bench loop at ff, about 59 minutes
of its own ngspice runs) and the four planted faults caught (12.9 minutes). That is over the
plan's 40 minutes and 180 CPU minutes (ci-budget in signoff/pending): the transistor runs at
chgtol 1e-16 (1,572 to 2,591 CPU s a corner), the fine row's shape runs (about 180 CPU s a corner
in bench dco, and again in the fits of benches model and loop), the DCO bench's fine-steps run
(170 to 200 CPU s a corner), the divider's measured apertures and count search (213 to 269 CPU s
a corner in each of benches divider and model), and the fault phase (12.9 minutes against 6.9
before; its TDC fault reruns bench model, and its DCO fault bench dco, at every corner). On a
2-core machine its 349 CPU minutes would take about 175 minutes at best, past CI's stop at 120.
The run of commit 6bf2d18 before it took 63.2 minutes wall and 279.0 CPU minutes (SIGNOFF PASS).
A clean-clone run of commit 3d2be6f after the last run (2026-12-24; the commits between change
documents, plots and signoff/pending's text alone) read every row's figure the same, SIGNOFF PASS
(its clone had no ../shared beside it, so the lock comparison read N/A), in 90.5 minutes wall and
439.7 CPU minutes: the same runs took about 20 to 60 % more CPU seconds (the ff transistor run
3,058 against 2,591, the flow 46.2 CPU minutes against 33.9), with no other job of the
project beside it; the cause was not traced. The run of commit e077994 failed on a kit file that two runs of
bench model rewrote side by side (doc/runs/e077994-dco-preset-rerun.md; mended).

The whole transistor lock from reset (100 reference cycles) is `make lock-full`; it has not been
run: at the transistor run's rate in the last run (130 to 215 CPU s a reference cycle) it takes
about four to six hours a corner.

## Commands on a fresh machine

The main job, the closed loop at the typical corner (settling run and transistor run; on a clean
clone of commit d6d5ae1, 2026-12-24, from the build on: 49.3 minutes wall and 69 CPU minutes, the
rows as in the last run at tt):

    make lock

The tests (the project's own short tests, then the sign-off of every configuration in signoff/):

    make test

`make` alone builds everything from source (the Verilated logic that ngspice runs through
d_cosim, and the loop model with the logic's bench). `make bench-B-C` runs one bench B (dco, tdc,
divider, outbuf, model, loop; logic, reset and flow have no corner) at one corner C
(tt, ss, ff); `make flow` runs the logic through the kit's stock OpenROAD flow alone (flow/run.sh,
4 cores, detailed route on the machine's cores less two, in build/flow/orfs) and draws
doc/plots/flow_layout.png (the last run's is the routed logic of its bench flow, the final
report's image reduced); `make lock-full` runs the whole transistor lock (hours a corner, not in
CI); `make sizing` regenerates the sizing tables in doc/sizing; `make crossings` runs each block's
shortest bench at the crossings of the ranges (doc/crossings.md); `make wire-study` runs the
benches with every wire load doubled (doc/wire_study.md); `make loop-ff-starts` runs bench loop at ff
from four starts of its transistor run (doc/runs/loop-ff-starts.md); `make divider-sweep` releases
the divider's restart every 0.25 ps across both apertures at tt, ss and ff
(doc/runs/divider-release-sweep.md); all four are outside CI.

## Tools the project needs

- `signoff`, the project's sign-off command, installed on the machine (`signoff help`). It runs
  the benches at the specification's corners and holds each figure to its row. Its last line is
  the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
  failed stands in signoff/pending.
- ngspice 45 (with the XSPICE d_cosim model and its vlnggen script), Verilator, Icarus Verilog,
  Yosys, GNU make, g++ (C++17, for the loop model), and /usr/bin/python3 with NumPy; the ASAP7
  kit under $PDK_ROOT; OpenROAD and the OpenROAD flow scripts in $FLOW_HOME (its asap7 platform)
  for the logic's flow.

## Layout of the tree

```
analog/     the blocks: dco, tdc, divider, bias, outbuf and their unit cells (tdc_cells.sp holds the
            TDC's leaf cells together)
benches/    one bench script a block (dco, tdc, divider, outbuf), the DCO noise estimate
            (dco_noise.py, dco_noise_cell.sp), the model's and the loop's; the reset test's
            script; measurement code
model/      the C++ loop model around the Verilated logic (tasks cold, sweep, bw, tones, step, jitter; the
            logic's self-checking bench); the behavioural DCO and divider of the settling run
rtl/        the logic, one SystemVerilog module a file; rtl/cosim the d_cosim wrappers
flow/       the logic through the stock OpenROAD flow: config.mk, constraint.sdc, post_cts.tcl, run.sh,
            bounded_step.py (each step's hang bound and retry)
tools/      sizing tables generator, plots, the solver study, the crossings (crossings.toml, a
            configuration outside signoff/) and the doubled-wire study
signoff/    adpll.toml, adpll.limits.toml (the locked specification, unchanged), wire.spice, pending
doc/        design_review.rst, failures/ (one note a design failure), runs/ (recorded sweeps),
            sizing/ (generated), plots
tests/      short tests of the project's own code; cases/ (inputs written here: unit benches of the
            logic, the model's parameter files); faults/ (planted test bugs, as patches)
```
