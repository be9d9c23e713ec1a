# Fesdco ADPLL: a tile clock for a many-core processor

An all-digital PLL clock IP for each tile of a many-core processor, on the ASAP7 LVT FinFET kit
at 0.7 V (+-5 %, 0 to 105 C). It multiplies a 250 MHz reference to 3.0 to 6.0 GHz in 250 MHz
steps (integer N = 12 to 24). Its DCO is a three-stage ring whose stages are a 4 x 8 matrix of
tristate-inverter units, moved by a bidirectional smart shifter with no DAC or thermometer
decoder, plus a short binary fine row dithered at the reference rate by a first-order
modulator. A 32-step delay-line TDC compares the reference with the divided clock; the logic
(SystemVerilog, clocked by the retimed reference) holds the PI filter, the shifter, the
modulator, the hand-over between fine and coarse codes and the start-up sequencer. This is a
pre-layout design: every analog block is a hand-written transistor schematic with estimated
wire loads.

```
ref 250 MHz --+--> TDC (32-step line, signed) --tdc_q[31:0]--+
              |       ^ div                                  |
              |       |                                      v
              +-> ckr (ref falling edge) ------------> adpll_ctrl (SystemVerilog, clocked by ckr)
              |       |                                 PI filter -> first-order modulator -> fine[7:0], dith
              +-> divider <-- p[4:0], restart --------- smart shifter -> row_on[3:0] row_sel[3:0] col[7:0]
               (4 x 2/3 E-TSPC)                         sequencer, lock
                      ^ ck_div                                |
                      |                                       |
 bias (const-gm) -> PMOS header -> vdd_dco -> DCO (3-stage ring, unit matrix + fine row) -> ck_out -> outbuf -> 20 fF
```

## The design as built, against the plan

The architecture's plan holds, with these changes, each for a reason recorded in doc/failures/:

| part | plan | as built | why |
|---|---|---|---|
| DCO matrix | 8 x 16 units, K_c about 55 MHz | 4 x 8 units of four times the drive, K_c about 220 MHz | the closed loop on transistors was too slow to simulate at about 4,700 devices (loop-simulation-time.md) |
| fine row | 7 bits, hand-over window 32..95 | 8 bits, window 64..191, K_f still about 2 MHz | keeps two coarse steps of overlap with the larger step, and the dither tone of R8 |
| smart shifter | +-15 units an update | +-7 units an update, one row wrap at most | 8 columns a row |
| TDC | 64 steps, zero at tap 32 | 32 steps, zero at tap 16, e in -16..+15 | simulation time, as above |
| divider flops | E-TSPC | TSPC, no ratioed stages | no static current while held (divider notes) |
| settling run's DCO | behavioural | an XSPICE controlled digital oscillator fed by the fitted tuning law | its clock sets no analog time step |

## Results

Figures from the whole sign-off run on a clean clone (`signoff run signoff/adpll.toml` through
.ci/run, 2026-12-20), worst over the corners a row names; "schematic" means the pre-layout
transistor netlists with estimated wire loads (nothing is drawn on ASAP7); the loop rows name
their run. Rows of the specification first, then the project's own rows from the plan's budgets
and the design review.

| row | limit | figure (worst) | where | run | status |
|---|---|---|---|---|---|
| f_low | <= 3.0 GHz | 2.32 GHz | ff | bench dco, dco_sweep (schematic, bias and header in place) | met (tt 1.92, ss 1.41) |
| f_high | >= 6.0 GHz | 7.72 GHz | ss | bench dco, dco_sweep (schematic) | met (tt 10.09, ff 12.10) |
| band_overlap | >= 1.0 | 2.44 | ss | bench dco, dco_sweep: fine span over the next coarse step, least over n = 0, 7, 15, 23, 31 | met (tt 2.62, ff 2.78) |
| settle | <= 1 us | none | | loop model not built | pending |
| bw_low | >= 7 MHz | none | | loop model, normalisation not built | pending |
| bw_high | <= 13 MHz | none | | loop model, normalisation not built | pending |
| peaking | <= 2 dB | none | | loop model not built | pending |
| jitter | <= 5 ps | none | | loop model and noise estimate not built | pending |
| jitter_stretch | <= 4 ps | none | | as jitter | stretch, not measured |
| ref_spur | <= -35 dBc | not yet read | | bench loop, ten-cycle run (all blocks transistors, 6 GHz), spur from the output's edge times | pending |
| static_phase | <= 20 ps | not yet read | | bench loop, settled end of the settling run (TDC real) + TDC bench 3-sigma (7.4 / 10.8 / 5.2 ps) | pending |
| power | <= 32 mW | not yet read | tt | bench loop, ten-cycle run: supply of the analog blocks and the kit buffers of the controls (logic not included) | pending |
| power_stretch | <= 25 mW | as power | tt | as power | stretch |
| lock_tt | >= 1 | not yet read | tt | bench loop: settling run locks and holds, ten-cycle run counts 24 and corrects with the right sign | pending |
| lock | >= 1 | not yet read | all | as lock_tt, at every corner | pending |
| model_settle | <= 20 % | none | | loop model not built | pending |
| model_overshoot | <= 20 % | none | | loop model not built | pending |
| logic_failures | <= 0 | none | | logic bench around the model not built | pending |
| logic_cases | >= 6 | none | | logic bench not built | pending |
| reset_unknown | <= 0 | none | | Icarus reset test not written | pending |
| flow_setup | >= 0 ns | none | | flow script not written | pending |
| flow_hold | >= 0 ns | none | | flow script not written | pending |
| flow_violations | <= 0 | none | | flow script not written | pending |
| tdc_zero (own, R5) | 16 +- 0.5 | 16.22 | ss | bench tdc, tdc_transfer (schematic) | met (tt 16.15, ff 15.96) |
| div_count (own) | 1 | 1 | all | bench divider, div_count at the corner's top DCO frequency (schematic) | met |
| div_restart (own, R3) | +-0.5 T_dco | -0.750 | ff | bench divider, div_restart, N = 12, 15, 16, 24 (schematic) | missed, pending (tt -0.683, ss +0.745) |
| outbuf_duty (own) | 45..55 % | 48.75 % | ss | bench outbuf (schematic), 6 GHz into 20 fF | met (tt 49.57, ff 49.87) |

Note on the loop rows: the loop bench takes over an hour a corner (each of its two runs about
50 to 60 minutes of one core, side by side, after five minutes of block benches); its first
whole run on a clean clone had not finished when this table was written, so its figures are not
in it, and all five stand in signoff/pending until a whole run shows them; the CI log of the
landing run prints what it measured.
Block benches at tt, ss and ff from that run gave the DCO's preset codes for 6.0 GHz (n = 15,
fine 89 at tt; 23, 105 at ss; 10, 161 at ff; 6.014, 6.007, 6.030 GHz measured) and the
hand-over ratio K_c/K_f (91, 99, 88).

Other figures of the same run (schematic): K_c 238 / 185 / 284 MHz and K_f at the code nearest
6 GHz 2.63 / 1.75 / 3.27 MHz (tt / ss / ff); DCO power at 6 GHz 1.08 / 0.91 / 1.36 mW; TDC step
7.31 / 10.08 / 5.60 ps, its 3-sigma mismatch offset (20 seeds, 15 mV on every device) 7.4 / 10.8
/ 5.2 ps; divider power at 6 GHz 0.021 / 0.020 / 0.024 mW; output buffer 0.085 mW.

## Simulation time

ngspice with the kit's BSIM-CMG models (OSDI) costs about 12 us a device evaluation and 3 to 4
evaluations a time point (a 101-stage inverter ring at tt), so the closed loop is run as the
specification allows, in two runs a corner (design review R9), side by side in the loop bench:
the settling run (behavioural DCO and divider fitted to their benches at the corner, TDC, logic
and the kit buffers of the controls real) and the ten-cycle run with every analog block on
transistors. Their seconds per reference cycle are the loop bench's figures
sec_per_cycle_settle and sec_per_cycle_tran (table below). The whole transistor lock (about
110 reference cycles) is `make lock-full`; it has not been run: at the ten-cycle run's rate it
takes several hours a corner.

## Commands on a fresh machine

The main job, the closed loop at the typical corner (settling run and ten-cycle transistor run):

    make lock

The tests (the project's own short tests, then the sign-off of every configuration in signoff/):

    make test

`make` alone builds everything from source (the Verilated logic that ngspice runs through
d_cosim). `make bench-B-C` runs one bench B (dco, tdc, divider, outbuf, loop) at one corner C
(tt, ss, ff); `make lock-full` runs the whole transistor lock (over 30 minutes a corner, not in
CI); `make sizing` regenerates the sizing tables in doc/sizing.

## Tools the project needs

- `signoff`, the project's sign-off command, installed on the machine (`signoff help`). It runs
  the benches at the specification's corners and holds each figure to its row. Its last line is
  the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
  failed stands in signoff/pending.
- ngspice 45 (with the XSPICE d_cosim model and its vlnggen script), Verilator, Icarus Verilog,
  Yosys, GNU make, and /usr/bin/python3 with NumPy; the ASAP7 kit under $PDK_ROOT.

## Layout of the tree

```
analog/     one .subckt a file: dco, tdc, divider, bias, outbuf and their unit cells
benches/    one bench script a block (dco, tdc, divider, outbuf) and the loop's; measurement code
model/      the behavioural DCO and divider of the settling run, fitted to the benches at each corner
rtl/        the logic, one SystemVerilog module a file; rtl/cosim the d_cosim wrappers
tools/      sizing tables generator
signoff/    adpll.toml, adpll.limits.toml (the locked specification, unchanged), wire.spice, pending
doc/        design_review.rst, failures/ (one note a design failure), sizing/ (generated), plots
tests/      short tests of the project's own code; cases/ (inputs written here)
```
