"""DCO bench: tuning range, coarse and fine steps, band overlap and power of the DCO on transistors,
with the bias block and its header in place (architecture, "DCO"; review R6).

    /usr/bin/python3 benches/dco.py         (as signoff's command bench "dco", cells dco and bias)
    /usr/bin/python3 benches/dco.py start   (the same environment: run dco_start alone)

The DCO's 25 control lines are driven by kit inverters (INVx2_ASAP7_75t_L, the kit's CDL view,
from a PWL level through 100 ohm with 20 ps edges); ck_div drives a kit INVx1 (the divider's first
cell stands in), ck_out a kit BUFx4 into the tile's 20 fF (the output buffer stands in). Every
deck starts as the closed-loop deck does: an ordinary operating point (no uic), the bias block's
start-up branch finding its own state and the ring kicked by ic_lines().

Runs (decks and logs in $SIGNOFF_DIR):
  dco_bias        operating point of the bias block alone: the reference current
  dco_bias_start  the bias block from a 0 V supply ramp: its start-up time
  dco_sweep       one transient through SWEEP's 16 codes from the top of the range down, the ring
                  running on across the code changes; each segment waits for vdd_dco to settle,
                  then counts whole periods of the ring's phases a, b, c (1.3 estimated periods)
  dco_6g          a short transient at the preset code of 6.0 GHz: its frequency and the power
  dco_shape_<n>   beside it, at the coarse codes of 3.0 and 6.0 GHz (fine 128 nearest), the fine word
                  through 0, 32, .. 224, 255: the row's large-signal shape, which the chord K_f
                  (fine 0 -> 255) does not show, for the loop model's law
  dco_start       (only with "start [STEP_PS]") the DCO with bias at the preset code DCO_PRESET,
                  .tran 1p 10n 0 3p without uic: the first edge, the frequency after 2 ns, CPU
                  seconds per ns (the closed-loop deck's cost)

Figures (stdout, "name = value"):
  f_low_ghz      no matrix unit on, fine 0, dith 0
  f_high_ghz     all 32 units on, fine 255, dith 1
  kc_mhz         mean coarse step, (f(32) - f(0)) / 32 at fine 0
  kf_mhz         fine LSB near 6 GHz: fine span (0 -> 255) / 255 at the tested code nearest 6 GHz
  overlap_ratio  least over the tested codes of fine span / step to the next coarse code
  overlap_n<N>, kc_n<N>_mhz, kf_n<N>_mhz   the same at each tested code N
  f_n<N>_ghz     the frequency at each coarse code measured at fine 0
  power_mw       vdd current (DCO, bias, header) x vdd at the preset code of 6.0 GHz (run dco_6g)
  fine_shape_n<N>_g<m>   g(m) = (f(m) - f(0)) / (f(255) - f(0)) at code N (runs dco_shape); with
                 fine_shape_n<N>_inl, the largest |g - m/255|, fine_shape_n<N>_kf_lo_mhz and _kf_hi_mhz,
                 the local K_f over the first and the last 32 codes, and fine_shape_inl, the worst inl
  fit_*          the behavioural model's parameters (model/dco_beh.sp), least squares over the
                 sweep's 16 points, with its rms and largest error
  preset_n, preset_fine   the code of 6.0 GHz (fine in 64..191, nearest 128) from the sweep's own
                 law (local_law: K_f interpolated along the range, which the model's single kf
                 cannot follow); f_preset_ghz, preset_error_mhz its measured frequency and error,
                 fit_error_6g_mhz the model's error there (run dco_6g)
  bias_iref_ua, bias_start_ns, header_drop_top_mv, header_drop_low_mv, vdd_dco_6g_v
                 the bias block and header
  sec_sweep, sec_6g, sec_per_ns_6g   CPU seconds of ngspice for the two DCO runs, and per ns of
                 the 6 GHz run, its operating point included
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kitcells  # noqa: E402
import spicelib  # noqa: E402
from measure import edges, read_wrdata  # noqa: E402

ROWS, COLS, FINE_BITS = 4, 8, 8
UNITS = ROWS * COLS
FINE_MAX = 2 ** FINE_BITS - 1
CONTROLS = ([f"row_on{r}" for r in range(ROWS - 1, -1, -1)] + [f"row_sel{r}" for r in range(ROWS - 1, -1, -1)]
            + [f"col{c}" for c in range(COLS - 1, -1, -1)] + [f"fine{i}" for i in range(FINE_BITS - 1, -1, -1)]
            + ["dith"])
KIT = ["INVx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L", "INVx1_ASAP7_75t_L"]
EDGE_PS = 20           # control edges
MAX_STEP_PS = 3        # largest step: 4 ps aborts at ff, 5 ps at tt, 6 ps at ff even below 5 GHz
#                        (doc/failures/dco-timestep-abort.md)
SETTLE_START_NS = 0.7  # ring start from the kick and vdd_dco from the operating point
SETTLE_NS = 0.2        # vdd_dco after a change of one unit or of the fine word (tau about 0.15 ns)
SETTLE_JUMP_NS = 0.4   # vdd_dco after a jump of 6 or 7 units along the range (about 10 mV, 3 tau)
WINDOW_PERIODS = 1.3   # measuring window after the settling, in estimated periods: the three phases'
#                        six edges a period put a whole period of one of them in any 7/6 of a period
F_TARGET_GHZ = 6.0
PRESET_WINDOW = (64, 191)
PRESET_MID = 128

# The codes of run dco_sweep, from the top down: at each of OVERLAP_CODES the next coarse code at
# fine 0, then the code itself at fine 255 and at fine 0 (the changes inside a group are of a unit
# or two of drive, so vdd_dco settles quickly there): the top (31 -> 32), each row boundary
# (23 -> 24, 15 -> 16, 7 -> 8: the next unit comes from a new row, row_on of the row below and
# row_sel of the new row with col0 only) and the bottom (0 -> 1). The run starts at the top code at
# fine 255 with the dither unit on, where the periods are shortest.
OVERLAP_CODES = [31, 23, 15, 7, 0]
SWEEP = [(UNITS, FINE_MAX, 1)] + [code for n in OVERLAP_CODES for code in ((n + 1, 0, 0), (n, FINE_MAX, 0), (n, 0, 0))]


def ic_lines(instance):
    """The lines that start the ring of DCO `instance` (e.g. "xdco") in a deck without uic.

    The operating point of a three-stage ring is its metastable centre, from which a transient
    may not leave. With phase a held at 0 V for the operating point (ngspice honours .ic there
    without uic), b sits high and c low, and at t = 0 stage C->A pulls a up: the ring runs from
    its first edge. Nothing else is forced; the bias block and header find their own state."""
    return [f".ic v({instance}.a)=0"]


def code_levels(n, fine=0, dith=0):
    """Control levels (0/1) for n enabled matrix units in the smart shifter's order, fine word, dither.

    Rows below n // 8 are on (row_on); row n // 8 is selected (row_sel) with col0 .. col(n % 8 - 1) set."""
    if not (0 <= n <= UNITS and 0 <= fine <= FINE_MAX and dith in (0, 1)):
        raise ValueError(f"code_levels: code n={n} fine={fine} dith={dith} out of range")
    level = {}
    for r in range(ROWS):
        level[f"row_on{r}"] = int(r < n // COLS)
        level[f"row_sel{r}"] = int(r == n // COLS)
    for c in range(COLS):
        level[f"col{c}"] = int(c < n % COLS)
    for i in range(FINE_BITS):
        level[f"fine{i}"] = (fine >> i) & 1
    level["dith"] = dith
    return level


def units_on(level):
    """Matrix units that the enable rule turns on: row_on[r] | (row_sel[r] & col[c])."""
    return sum(1 for r in range(ROWS) for c in range(COLS)
               if level[f"row_on{r}"] or (level[f"row_sel{r}"] and level[f"col{c}"]))


def f_estimate_ghz(n, m, corner):
    """A frequency a little under the measured one (runs dco_sweep at each corner), which only sets
    each segment's length: an estimate too high would leave a window under 1.5 periods."""
    scale = {"tt": 1.0, "ss": 0.70, "ff": 1.2}.get(corner, 0.70)
    return 0.95 * scale * (2.0 + 0.25 * n - 0.0014 * n * n + 0.002 * m)


def sweep_plan(corner, codes=SWEEP):
    """Segments (n, fine, dith, settle_ns, length_ns) of a sweep run, in the given order."""
    plan = []
    for k, (n, fine, dith) in enumerate(codes):
        if k == 0:
            settle = SETTLE_START_NS
        elif abs(n - codes[k - 1][0]) > 1:
            settle = SETTLE_JUMP_NS
        else:
            settle = SETTLE_NS
        window = WINDOW_PERIODS / f_estimate_ghz(n, fine + dith, corner)
        plan.append((n, fine, dith, settle, settle + window))
    return plan


def pwl(values, starts, vdd):
    """Source text of one control: level values[k] x vdd from starts[k] (ns), with EDGE_PS edges."""
    points = [f"0 {values[0] * vdd:.4f}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = starts[k]
            points.append(f"{t:.4f}n {values[k - 1] * vdd:.4f} {t + EDGE_PS / 1000:.4f}n {values[k] * vdd:.4f}")
    return f"PWL({' '.join(points)})" if len(points) > 1 else f"DC {values[0] * vdd:.4f}"


def plan_starts(plan):
    """The segments' start times (ns) of a plan, and its stop time (ns)."""
    starts, t = [], 0.0
    for seg in plan:
        starts.append(t)
        t += seg[4]
    return starts, t


def deck_body(name, plan, vdd, max_step_ps=MAX_STEP_PS, meas=None):
    """The deck of one run: bias, DCO, control drivers, tap loads, the ring's kick, transient, wrdata
    (or, with meas, those measure commands in its place)."""
    starts, tstop = plan_starts(plan)
    kit = kitcells.write_cdl(KIT, spicelib.workdir() / "dco_kit.sp")
    # rshunt: 1 Gohm from every node (0.7 nA), as in the loop's decks: with 1 Tohm the operating
    # point of the ring with the tristate fine units failed at ff at one code of seven (n = 31,
    # fine 0); the figures of the fine row's shape run at ff read the same with both
    lines = [".options method=trap klu rshunt=1e9",
             f".include {kit}",
             "Vdd  vdd  0 {vdd}           $ DCO and bias: the power figure",
             "Vddl vddl 0 {vdd}           $ bench drivers and loads",
             "Xbias vdd 0 vdd_dco bias",
             "Xdco vdd vdd_dco 0 " + " ".join(CONTROLS) + " ck_div ck_out dco"]
    levels = [code_levels(n, fine, dith) for n, fine, dith, _, _ in plan]
    for c in CONTROLS:
        values = [lv[c] for lv in levels]
        lines.append(f"Vs_{c} s_{c} 0 {pwl([1 - v for v in values], starts, vdd)}")
        lines.append(f"Rs_{c} s_{c} d_{c} 100")
        lines.append(f"Xb_{c} d_{c} vddl 0 {c} INVx2_ASAP7_75t_L_cdl")
        lines.append(f"Cw_d_{c} d_{c} 0 {{cw}}")
    lines += ["Xldiv ck_div vddl 0 ldiv INVx1_ASAP7_75t_L_cdl   $ the divider's first cell stands in",
              "Cldiv ldiv 0 1f",
              "Xlout ck_out vddl 0 lout BUFx4_ASAP7_75t_L_cdl   $ the output buffer stands in",
              "Clout lout 0 20f                               $ the tile's clock load",
              *ic_lines("xdco"),
              ".control", f"tran 1p {tstop:.4f}n 0 {max_step_ps}p",
              *(["set wr_singlescale", f"wrdata {name}.dat v(ck_out) i(vdd) v(vdd_dco) v(xdco.a) v(xdco.b) v(xdco.c)"]
                if meas is None else meas),
              "echo sim_done = 1", ".endc"]
    return "\n".join(lines), starts, tstop


def bias_op():
    """Operating point of the bias block alone (run dco_bias), vdd_dco loaded by 300 ohm (the ring
    near 6 GHz): {vpg, n1, rs, su, ivdd}."""
    body = "\n".join([".options klu", "Vdd vdd 0 {vdd}", "Xbias vdd 0 vdd_dco bias", "Rload vdd_dco 0 300",
                      ".control", "op",
                      "let vpg = v(xbias.vpg)", "let n1 = v(xbias.n1)", "let rs = v(xbias.rs)",
                      "let su = v(xbias.su)", "let ivdd = -i(vdd)",
                      "echo vpg = $&vpg", "echo n1 = $&n1", "echo rs = $&rs", "echo su = $&su",
                      "echo ivdd = $&ivdd", ".endc"])
    return spicelib.run("dco_bias", body, minutes=2, required=["vpg", "n1", "rs", "su", "ivdd"])


def bias_start(op):
    """Power-up of the bias block alone (run dco_bias_start): vdd ramps from 0 in 1 ns, vdd_dco
    loaded by 300 ohm; the time (ns) for the core's current to reach 90 % of its operating point.
    Every node starts at 0 V: the start-up branch must start the core."""
    body = "\n".join([".options klu method=trap", "Vdd vdd 0 PWL(0 0 1n {vdd})", "Xbias vdd 0 vdd_dco bias",
                      "Rload vdd_dco 0 300", ".tran 5p 100n",
                      f".meas tran t_start when v(xbias.rs)={0.9 * op['rs']:.5f} rise=1",
                      ".meas tran rs_end avg v(xbias.rs) from=90n to=100n"])
    r = spicelib.run("dco_bias_start", body, minutes=2, required=["t_start", "rs_end"])
    if abs(r["rs_end"] / op["rs"] - 1) > 0.02:
        raise ValueError(f"bias start-up: the core settles at {r['rs_end']:.4f} V on Rb, not {op['rs']:.4f} V")
    return r["t_start"] * 1e9


def segment_measures(t, clocks, ivdd, vdco, level, plan, starts):
    """Per segment: frequency (GHz) from whole periods of the clocks after its settling, mean vdd
    current (A) and mean vdd_dco (V) over the span of the periods counted.

    clocks: waveforms of one frequency (the ring's three phases); each one's rising and falling
    crossings of `level` are counted separately, and the frequency is the mean over those that hold
    a whole period in the window. Raises ValueError if none does."""
    trains = [edges(t, v, level, rising=r) for v in clocks for r in (True, False)]
    out = []
    for (n, fine, dith, settle, length), t0 in zip(plan, starts):
        lo, hi = (t0 + settle) * 1e-9, (t0 + length) * 1e-9
        freqs, first, last = [], hi, lo
        for e_all in trains:
            e = e_all[(e_all >= lo) & (e_all <= hi)]
            if len(e) >= 2:
                freqs.append((len(e) - 1) / (e[-1] - e[0]))
                first, last = min(first, e[0]), max(last, e[-1])
        if not freqs:
            raise ValueError(f"segment n={n} fine={fine}: no whole period of the clocks in its window")
        span = (t >= first) & (t <= last)
        tt, ii, vv = t[span], ivdd[span], vdco[span]
        out.append({"n": n, "fine": fine, "dith": dith, "f_ghz": float(np.mean(freqs)) / 1e9,
                    "i_a": float(np.trapezoid(ii, tt) / (tt[-1] - tt[0])),
                    "vdco": float(np.trapezoid(vv, tt) / (tt[-1] - tt[0]))})
    return out


def fit_model(points):
    """Least squares f = f0 + k1 n + k2 n^2 + k3 n^3 + kf m over points (n, m, f_ghz): the tuning
    law of model/dco_beh.sp. Returns {f0 (GHz), k1 (MHz), k2 (kHz), k3 (Hz), kf (MHz), rms_mhz,
    max_mhz}. Needs four distinct n and two distinct m."""
    pts = np.asarray(points, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 3 or not np.all(np.isfinite(pts)):
        raise ValueError("fit_model: points must be finite (n, m, f) triples")
    if len(set(pts[:, 0])) < 4 or len(set(pts[:, 1])) < 2:
        raise ValueError("fit_model: need four distinct coarse codes and two fine codes")
    n, m, f = pts[:, 0], pts[:, 1], pts[:, 2]
    a = np.column_stack([np.ones_like(n), n, n ** 2, n ** 3, m])
    c, *_ = np.linalg.lstsq(a, f, rcond=None)
    r = f - a @ c
    return {"f0": c[0], "k1": c[1] * 1e3, "k2": c[2] * 1e6, "k3": c[3] * 1e9, "kf": c[4] * 1e3,
            "rms_mhz": float(np.sqrt(np.mean(r ** 2)) * 1e3), "max_mhz": float(np.max(np.abs(r)) * 1e3)}


def model_f_ghz(p, n, m):
    """The behavioural DCO's frequency (GHz) at n units and fine code m (model/dco_beh.sp)."""
    return p["f0"] + p["k1"] * 1e-3 * n + p["k2"] * 1e-6 * n ** 2 + p["k3"] * 1e-9 * n ** 3 + p["kf"] * 1e-3 * m


def local_law(seg):
    """The sweep's own tuning law, for the preset: f(n, 0) as a cubic through the fine-0 points, and
    the fine gain K_f(n) (MHz) interpolated linearly between the codes where fine 255 was measured
    (K_f rises about 1.6 times from the bottom of the range to the middle, which the behavioural
    model's single kf cannot follow). Returns (f0 (GHz) as a function of n, K_f (MHz) as one)."""
    f = {(s["n"], s["fine"], s["dith"]): s["f_ghz"] for s in seg}
    base = sorted((n, v) for (n, fine, dith), v in f.items() if fine == 0 and dith == 0)
    gains = sorted((n, (f[(n, FINE_MAX, 0)] - v) / FINE_MAX * 1e3) for n, v in base if (n, FINE_MAX, 0) in f)
    if len(base) < 4 or len(gains) < 2:
        raise ValueError("local_law: need four coarse codes at fine 0 and fine steps at two codes")
    coef = np.polyfit([n for n, _ in base], [v for _, v in base], 3)
    gn, gk = np.array(gains).T
    return (lambda n: float(np.polyval(coef, n))), (lambda n: float(np.interp(n, gn, gk)))


def preset(f0, kf, f_ghz):
    """The coarse code n and fine code m (in PRESET_WINDOW, as near PRESET_MID as the codes allow)
    that the law f0(n) + kf(n) m (GHz, MHz) puts nearest f_ghz. Raises ValueError if none reaches it."""
    best = None
    for n in range(UNITS + 1):
        if kf(n) <= 0:
            raise ValueError(f"preset: the fine gain at n={n} is not positive ({kf(n):.3f} MHz)")
        m = round((f_ghz - f0(n)) / (kf(n) * 1e-3))
        if PRESET_WINDOW[0] <= m <= PRESET_WINDOW[1]:
            key = (abs(m - PRESET_MID), abs(f0(n) + kf(n) * 1e-3 * m - f_ghz))
            if best is None or key < best[0]:
                best = (key, n, m)
    if best is None:
        raise ValueError(f"preset: {f_ghz} GHz is outside the measured range")
    return best[1], best[2]


def overlap_ratios(seg):
    """{n: fine span / step to n+1} for each n that has fine 0, fine 255 and n+1 at fine 0 measured."""
    f = {(s["n"], s["fine"], s["dith"]): s["f_ghz"] for s in seg}
    ratios = {}
    for (n, fine, dith) in f:
        if fine == 0 and dith == 0 and (n, FINE_MAX, 0) in f and (n + 1, 0, 0) in f:
            step = f[(n + 1, 0, 0)] - f[(n, 0, 0)]
            if step <= 0:
                raise ValueError(f"overlap: the coarse step at n={n} is not positive ({step * 1e3:.2f} MHz)")
            ratios[n] = (f[(n, FINE_MAX, 0)] - f[(n, 0, 0)]) / step
    if not ratios:
        raise ValueError("overlap: no coarse code with its fine span and next step measured")
    return ratios


def run_plan(name, plan, vdd, max_step_ps=MAX_STEP_PS):
    """Run one transient of the DCO through `plan`: its segments' measures and ngspice's CPU seconds."""
    seg, _, _, _, cpu, tstop = _short_run(name, plan, vdd, max_step_ps)
    return seg, cpu, tstop


# ---------------------------------------------------------------- fine steps at the 6 GHz code
#
# Run dco_fine_steps (design review R37): at the preset code's coarse n, a base fine word b (the
# preset's with its three low bits cleared), then fine0, fine1, fine2 and dith each set alone on
# top of b, then b - FINE_SPAN and b + FINE_SPAN, whose slope is the local K_f that the loop and
# the model take. Each segment's frequency comes from the deck's own .meas lines: FINE_PERIODS
# whole periods of each of the three phases, rising and falling, after FINE_SETTLE_NS.

FINE_SPAN = 32          # the local K_f over b - 32 .. b + 32, as the model's preset run steps
FINE_BITS_STEPPED = (("fine0", 1), ("fine1", 2), ("fine2", 4), ("dith", 1))
FINE_START_NS = 2.0     # the base segment: the ring and vdd_dco from the operating point (at ss the
#                         base read 0.5 MHz low over 0.7 .. 3.2 ns, and every bit's step high with it)
FINE_SETTLE_NS = 0.4    # vdd_dco after a change of the fine word (tau about 0.15 ns)
FINE_SPAN_SETTLE_NS = 0.9   # after the jumps of 36 and 64 codes
FINE_PERIODS = 8        # periods a train; six trains a segment


def fine_plan(n, m, corner):
    """Segments (n, fine, dith, settle_ns, length_ns) of run dco_fine_steps at coarse code n around
    fine m, and the names of the segments: base, fine0, fine1, fine2, dith, lo, hi."""
    b = m & ~7
    if not (0 <= n <= UNITS and FINE_SPAN <= b and b + FINE_SPAN <= FINE_MAX):
        raise ValueError(f"fine_plan: code ({n}, {m}) leaves no fine span of {FINE_SPAN} either side")
    codes = [("base", b, 0)] + [(bit, b + w if bit != "dith" else b, int(bit == "dith"))
                                for bit, w in FINE_BITS_STEPPED]
    codes += [("lo", b - FINE_SPAN, 0), ("hi", b + FINE_SPAN, 0)]
    plan, names = [], []
    for k, (name, fine, dith) in enumerate(codes):
        settle = FINE_START_NS if k == 0 else FINE_SPAN_SETTLE_NS if name in ("lo", "hi") else FINE_SETTLE_NS
        # 1.2 / f_estimate: the estimate is a little low, so FINE_PERIODS + 1 edges fit with room
        plan.append((n, fine, dith, settle, settle + 1.2 * (FINE_PERIODS + 1) / f_estimate_ghz(n, fine + dith, corner)))
        names.append(name)
    return plan, names


def fine_meas(names, plan, starts, level):
    """The measure commands of run dco_fine_steps: for segment k and train (phase, edge) the time of
    FINE_PERIODS whole periods after the segment's settling, t_<name>_<phase><r|f>."""
    lines = []
    for name, (_, _, _, settle, _), t0 in zip(names, plan, starts):
        td = (t0 + settle) * 1e-9
        for ph in "abc":
            for edge, key in (("rise", "r"), ("fall", "f")):
                lines.append(f"meas tran t_{name}_{ph}{key} trig v(xdco.{ph}) val={level:.4f} td={td:.6g} {edge}=1 "
                             f"targ v(xdco.{ph}) val={level:.4f} td={td:.6g} {edge}={FINE_PERIODS + 1}")
    return lines


def fine_figures(values, names, weights=FINE_BITS_STEPPED, periods=FINE_PERIODS):
    """The fine steps from the measures of run dco_fine_steps (seconds of `periods` periods, keyed
    t_<segment>_<train>): {segment: frequency (Hz)}, the local K_f (Hz a code), and for each bit its
    step over its weight times K_f. Raises on a missing, non-positive or inconsistent time."""
    freq = {}
    for name in names:
        times = [values.get(f"t_{name}_{ph}{key}") for ph in "abc" for key in "rf"]
        if any(t is None or not np.isfinite(t) or t <= 0 for t in times):
            raise ValueError(f"fine steps: a train of segment {name} is missing or not positive")
        f = periods / np.asarray(times)
        if np.ptp(f) > 1e-3 * np.mean(f):
            raise ValueError(f"fine steps: the trains of segment {name} disagree by {np.ptp(f) / 1e6:.2f} MHz")
        freq[name] = float(np.mean(f))
    kf = (freq["hi"] - freq["lo"]) / (2 * FINE_SPAN)
    if kf <= 0:
        raise ValueError(f"fine steps: the local fine gain is not positive ({kf / 1e6:.3f} MHz)")
    ratio = {bit: (freq[bit] - freq["base"]) / (w * kf) for bit, w in weights}
    return freq, kf, ratio, worst_deviation(ratio.values())


def worst_deviation(ratios):
    """The ratio's deviation from 1 of the largest magnitude, signed (the first of equal ones)."""
    dev = [r - 1 for r in ratios]
    if not dev:
        raise ValueError("worst_deviation: no ratio")
    return max(dev, key=abs)


def fine_steps(n, m, name="dco_fine_steps"):
    """Run dco_fine_steps at the preset code (n, m): {fine_kf_local_mhz, fine_<bit>_ratio for each
    stepped bit, fine_dnl (the worst ratio less 1, signed), sec_fine}."""
    corner, vdd = spicelib.corner(), spicelib.param("vdd")
    plan, names = fine_plan(n, m, corner)
    starts, _ = plan_starts(plan)
    # the phases swing 0..vdd_dco (6 to 33 mV under vdd): their crossings of a fixed level near its middle
    body, _, _ = deck_body(name, plan, vdd, meas=fine_meas(names, plan, starts, (vdd - 0.02) / 2))
    required = [f"t_{s}_{ph}{key}" for s in names for ph in "abc" for key in "rf"]
    values, cpu = spicelib.run_timed(name, body, minutes=10, required=required + ["sim_done"])
    freq, kf, ratio, dnl = fine_figures(values, names)
    fig = {"fine_kf_local_mhz": kf / 1e6, "fine_base_ghz": freq["base"] / 1e9}
    for bit, r in ratio.items():
        fig[f"fine_{bit}_ratio"] = r
    fig["fine_dnl"] = dnl
    fig["sec_fine"] = cpu
    return fig


# ---------------------------------------------------------------- the fine row's shape
#
# Run dco_shape_<n>: at coarse code n the fine word through SHAPE_FINES, dith 0, each segment held
# SHAPE_SETTLE_NS for vdd_dco and then SHAPE_PERIODS estimated periods counted as the sweep counts
# them. It gives the row's large-signal shape, g(m) = (f(m) - f(0)) / (f(255) - f(0)), which the
# sweep's chord K_f (fine 0 -> 255) cannot show, at the codes where N = 12 and N = 24 sit
# (SHAPE_TARGETS_GHZ, the code whose fine span holds the frequency nearest its middle).

SHAPE_FINES = (0, 32, 64, 96, 128, 160, 192, 224, FINE_MAX)
SHAPE_TARGETS_GHZ = (3.0, 6.0)
SHAPE_SETTLE_NS = 0.4   # vdd_dco after a step of 32 codes (tau about 0.15 ns)
SHAPE_PERIODS = 2.3     # two whole periods of every train


def shape_code(f0, kf, f_ghz):
    """The coarse code whose fine span (fine 0 .. 255 on the law f0(n) + kf(n) m, GHz and MHz) holds
    f_ghz nearest its middle; the nearer code to the bottom on a tie."""
    return min(range(UNITS + 1), key=lambda n: (abs(f0(n) + kf(n) * 1e-3 * PRESET_MID - f_ghz), n))


def shape_plan(n, corner, fines=SHAPE_FINES):
    """Segments (n, fine, 0, settle_ns, length_ns) of run dco_shape at coarse code n."""
    if not 0 <= n <= UNITS or len(fines) < 3 or fines[0] != 0 or fines[-1] != FINE_MAX:
        raise ValueError(f"shape_plan: code {n} or fine codes {fines} (0 first, {FINE_MAX} last)")
    if any(b <= a for a, b in zip(fines, fines[1:])):
        raise ValueError("shape_plan: the fine codes must rise")
    plan = []
    for k, m in enumerate(fines):
        settle = SETTLE_START_NS if k == 0 else SHAPE_SETTLE_NS
        plan.append((n, m, 0, settle, settle + SHAPE_PERIODS / f_estimate_ghz(n, m, corner)))
    return plan


def shape_of(fines, f_hz):
    """The row's shape from its frequencies at fine codes `fines` (0 first, 255 last): (g at each
    code, (f(0), f(255)), the local K_f (Hz a code) between neighbouring codes, the largest
    |g - m/255|). Raises on a garbled input or a span that is not positive."""
    m = np.asarray(fines, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    if m.ndim != 1 or m.shape != f.shape or len(m) < 3 or not np.all(np.isfinite(f)):
        raise ValueError("shape_of: the fine codes and frequencies are missing, unequal or not finite")
    if m[0] != 0 or m[-1] != FINE_MAX or np.any(np.diff(m) <= 0):
        raise ValueError(f"shape_of: fine codes must rise from 0 to {FINE_MAX}")
    span = f[-1] - f[0]
    if not span > 0:
        raise ValueError(f"shape_of: the fine span is not positive ({span / 1e6:.2f} MHz)")
    g = (f - f[0]) / span
    local = np.diff(f) / np.diff(m)
    return g, (float(f[0]), float(f[-1])), local, float(np.max(np.abs(g - m / FINE_MAX)))


def fine_shape(n, name=None):
    """Run dco_shape_<n>: {n, fines, f_hz, g, local K_f (Hz) between neighbouring codes, inl (largest
    |g - m/255|), cpu}."""
    name = name or f"dco_shape_{n}"
    plan = shape_plan(n, spicelib.corner())
    seg, _, _, _, cpu, _ = _short_run(name, plan)
    f = [s["f_ghz"] * 1e9 for s in seg]
    g, _, local, inl = shape_of(SHAPE_FINES, f)
    return {"n": n, "fines": list(SHAPE_FINES), "f_hz": f, "g": [float(x) for x in g],
            "local_hz": [float(x) for x in local], "inl": inl, "cpu": cpu}


def shape_runs(f0, kf, targets=SHAPE_TARGETS_GHZ):
    """The shape runs at the codes of `targets` (one a code, side by side, one ngspice thread each),
    in rising code order."""
    from concurrent.futures import ThreadPoolExecutor
    codes = sorted({shape_code(f0, kf, t) for t in targets})
    with ThreadPoolExecutor(len(codes)) as pool:
        return list(pool.map(fine_shape, codes))


def shape_figures(shapes):
    """Bench dco's figures of the shape runs: at each code n, fine_shape_n<n>_g<m> (g at each fine
    code m but 0 and 255, the model's shape of the row), fine_shape_n<n>_inl (largest |g - m/255|,
    a fraction of the span), fine_shape_n<n>_kf_lo_mhz and _kf_hi_mhz (the local K_f over the first
    and the last step of codes), and fine_shape_inl, the largest inl over the codes."""
    if not shapes:
        raise ValueError("shape_figures: no shape run")
    fig = {}
    for s in shapes:
        for m, g in zip(s["fines"][1:-1], s["g"][1:-1]):
            fig[f"fine_shape_n{s['n']}_g{m}"] = g
        fig[f"fine_shape_n{s['n']}_inl"] = s["inl"]
        fig[f"fine_shape_n{s['n']}_kf_lo_mhz"] = s["local_hz"][0] / 1e6
        fig[f"fine_shape_n{s['n']}_kf_hi_mhz"] = s["local_hz"][-1] / 1e6
    fig["fine_shape_inl"] = max(s["inl"] for s in shapes)
    fig["sec_shape"] = sum(s["cpu"] for s in shapes)
    return fig


def sweep_figures(seg, vdd):
    """The figures of run dco_sweep from its segments: range, coarse and fine steps, overlaps, the
    header's drop and f at fine 0 at each code (f_n<N>_ghz, kf_n<N>_mhz: the DCO's law for the model)."""
    f = {(s["n"], s["fine"], s["dith"]): s["f_ghz"] for s in seg}
    fig = {"f_low_ghz": f[(0, 0, 0)], "f_high_ghz": f[(UNITS, FINE_MAX, 1)],
           "kc_mhz": (f[(UNITS, 0, 0)] - f[(0, 0, 0)]) / UNITS * 1e3}
    ratios = overlap_ratios(seg)
    fig["overlap_ratio"] = min(ratios.values())
    for n, r in sorted(ratios.items()):
        fig[f"overlap_n{n}"] = r
        fig[f"kc_n{n}_mhz"] = (f[(n + 1, 0, 0)] - f[(n, 0, 0)]) * 1e3
        fig[f"kf_n{n}_mhz"] = (f[(n, FINE_MAX, 0)] - f[(n, 0, 0)]) / FINE_MAX * 1e3
        fig[f"kckf_n{n}"] = fig[f"kc_n{n}_mhz"] / fig[f"kf_n{n}_mhz"]
    mid = min(ratios, key=lambda n: abs(f[(n, 0, 0)] - F_TARGET_GHZ))
    fig["kf_mhz"] = fig[f"kf_n{mid}_mhz"]
    kckf = [fig[f"kckf_n{n}"] for n in ratios]
    fig["kckf_min"], fig["kckf_max"] = min(kckf), max(kckf)
    vdco = {(x["n"], x["fine"], x["dith"]): x["vdco"] for x in seg}
    fig["header_drop_top_mv"] = (vdd - vdco[(UNITS, FINE_MAX, 1)]) * 1e3
    fig["header_drop_low_mv"] = (vdd - vdco[(0, 0, 0)]) * 1e3
    for (n, fine, dith), v in sorted(f.items()):
        if fine == 0 and dith == 0:
            fig[f"f_n{n}_ghz"] = v
    return fig


def measure(fine=True, shape=True):
    """The DCO's figures at this corner, as a dict (runs dco_bias, dco_bias_start, dco_sweep, dco_6g,
    with fine, dco_fine_steps at the preset code, and with shape, dco_shape at the codes of 3 and
    6 GHz, beside dco_6g)."""
    corner, vdd = spicelib.corner(), spicelib.param("vdd")
    op = bias_op()
    fig = {"bias_iref_ua": op["rs"] / (4e3 * spicelib.param("res_scale")) * 1e6,
           "bias_start_ns": bias_start(op)}
    seg, cpu, _ = run_plan("dco_sweep", sweep_plan(corner), vdd)
    fig["sec_sweep"] = cpu
    fig.update(sweep_figures(seg, vdd))
    p = fit_model([(s["n"], s["fine"] + s["dith"], s["f_ghz"]) for s in seg])
    f0, kf = local_law(seg)
    n6, m6 = preset(f0, kf, F_TARGET_GHZ)

    fig.update({"fit_f0_ghz": p["f0"], "fit_k1_mhz": p["k1"], "fit_k2_khz": p["k2"], "fit_k3_hz": p["k3"],
                "fit_kf_mhz": p["kf"], "fit_rms_mhz": p["rms_mhz"], "fit_max_mhz": p["max_mhz"],
                "preset_n": n6, "preset_fine": m6})
    # the code of 6.0 GHz: power there, and the fit checked
    plan6 = [(n6, m6, 0, SETTLE_START_NS, SETTLE_START_NS + 3 / F_TARGET_GHZ)]
    # side by side, one ngspice thread each: the 6 GHz run, the fine steps there, the row's shape
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(3) as pool:
        job6 = pool.submit(run_plan, "dco_6g", plan6, vdd)
        job_fine = pool.submit(fine_steps, n6, m6) if fine else None
        job_shape = pool.submit(shape_runs, f0, kf) if shape else None
        seg6, cpu6, t6 = job6.result()
        if job_fine:
            fig.update(job_fine.result())
        if job_shape:
            fig.update(shape_figures(job_shape.result()))
    s6 = seg6[0]
    fig["f_preset_ghz"] = s6["f_ghz"]
    fig["preset_error_mhz"] = (s6["f_ghz"] - F_TARGET_GHZ) * 1e3
    fig["fit_error_6g_mhz"] = (s6["f_ghz"] - model_f_ghz(p, n6, m6)) * 1e3
    fig["power_mw"] = s6["i_a"] * vdd * 1e3
    fig["vdd_dco_6g_v"] = s6["vdco"]
    fig["sec_6g"] = cpu6
    fig["sec_per_ns_6g"] = cpu6 / t6
    # the dither tone: the largest line of the fine word's modulator as built over fractions 1/64
    # to 1/2, on the DCO's phase at the fine gain of the 6 GHz code (before the loop's high-pass)
    import dither_tone
    fig["kf_6g_mhz"] = kf(n6)
    tone, frac, offset = dither_tone.worst_tone(kf(n6) * 1e6)
    fig["dither_tone_dbc"] = tone
    fig["dither_tone_frac"] = frac
    fig["dither_tone_offset_mhz"] = offset / 1e6
    return fig


def measure_start(max_step_ps=MAX_STEP_PS):
    """Run dco_start at the preset code of 6.0 GHz that the DCO_PRESET environment variable gives as
    "n,m" (e.g. "15,89", from a bench run at the same corner), at the largest step given."""
    try:
        n, m = (int(x) for x in os.environ["DCO_PRESET"].split(","))
    except (KeyError, ValueError):
        raise ValueError("dco_start: set DCO_PRESET=n,m (the preset code of a bench run)") from None
    return start_run(n, m, max_step_ps=max_step_ps)


def start_run(n, m, stop_ns=10.0, max_step_ps=MAX_STEP_PS):
    """Run dco_start: the DCO with bias at code (n, m), controls static, `.tran 1p 10n 0 <step>`
    without uic, as the closed-loop deck starts it (a 5 ps step aborts at tt after 1.5 ns, trap or
    gear: doc/failures/dco-timestep-abort.md). Returns {start_first_edge_ns
    (first ck_out rising edge), start_f_ghz (whole periods after 2 ns), start_sec_per_ns}."""
    vdd = spicelib.param("vdd")
    body, _, _ = deck_body("dco_start", [(n, m, 0, 0.0, stop_ns)], vdd, f"{max_step_ps:g}")
    _, cpu = spicelib.run_timed("dco_start", body, minutes=10, required=["sim_done"])
    wave = read_wrdata(spicelib.workdir() / "dco_start.dat", ["ck", "i", "vd", "a", "b", "c"], single_scale=True)
    if wave["time"][-1] < stop_ns * 1e-9 - 1e-12:
        raise ValueError(f"dco_start: the transient stopped at {wave['time'][-1] * 1e9:.3f} ns")
    rise = edges(wave["time"], wave["ck"], vdd / 2, rising=True)
    late = rise[rise > 2e-9]
    if len(rise) < 2 or len(late) < 2:
        raise ValueError("dco_start: the ring did not run")
    return {"start_first_edge_ns": rise[0] * 1e9, "start_f_ghz": (len(late) - 1) / (late[-1] - late[0]) / 1e9,
            "start_sec_per_ns": cpu / stop_ns}


# ---------------------------------------------------------------- short runs at a few codes
#
# For another bench at the same corner (the loop and model benches). local_run: one transient
# through the codes n+1, n, n-1 at fine 255 and 0 (f at fine 0 and K_f there, for the preset).
# preset_run: at a preset (n, m), a fine step from m - PRESET_STEP to m + PRESET_STEP with long
# windows on both sides (the fine gain across the lock point and the code's latency,
# equivalent_delay), then the preset code itself (its frequency).

LOCAL_SETTLE_NS = 0.4      # vdd_dco after a change of the fine word or of one unit (tau about 0.15 ns)
PRESET_STEP = 32           # fine LSBs either side of the preset: 64 in all, about 170 MHz at tt
STEP_BEFORE_NS = 0.6       # window of the line fitted before the step
STEP_SETTLE_NS = 0.9       # vdd_dco after the step (6 tau) before the line fitted after it
STEP_AFTER_NS = 1.0        # window of that line


def local_codes(n):
    """The codes of a local run around coarse code n (which must have both neighbours in 0..32)."""
    if not 1 <= n <= UNITS - 1:
        raise ValueError(f"local_codes: code {n} has no neighbour on one side")
    return [(n + 1, FINE_MAX, 0), (n + 1, 0, 0), (n, FINE_MAX, 0), (n, 0, 0), (n - 1, FINE_MAX, 0), (n - 1, 0, 0)]


def local_plan(n, corner):
    """Segments of the local run: its six codes, LOCAL_SETTLE_NS before 1.3 estimated periods each."""
    plan = []
    for k, (m, fine, dith) in enumerate(local_codes(n)):
        settle = SETTLE_START_NS if k == 0 else LOCAL_SETTLE_NS
        plan.append((m, fine, dith, settle, settle + WINDOW_PERIODS / f_estimate_ghz(m, fine, corner)))
    return plan


def preset_plan(n, m, corner):
    """Segments of the preset run: m - PRESET_STEP and m + PRESET_STEP at code n, long, then (n, m)."""
    if not (0 <= n <= UNITS and PRESET_STEP <= m <= FINE_MAX - PRESET_STEP):
        raise ValueError(f"preset_plan: the preset ({n}, {m}) leaves no fine step of {PRESET_STEP} either side")
    return [(n, m - PRESET_STEP, 0, SETTLE_START_NS, SETTLE_START_NS + STEP_BEFORE_NS),
            (n, m + PRESET_STEP, 0, STEP_SETTLE_NS, STEP_SETTLE_NS + STEP_AFTER_NS),
            (n, m, 0, LOCAL_SETTLE_NS, LOCAL_SETTLE_NS + 3 * WINDOW_PERIODS / f_estimate_ghz(n, m, corner))]


def equivalent_delay(rises, t_step, before, after):
    """The code's latency: when a frequency step at t_step that took effect at once would leave the
    clock's phase where it is once settled.

    rises: the clock's rising edges (s), one a period, none missing; before = (a, b) and after =
    (c, d): windows (s) over which the clock runs at its old and its settled new frequency. A line
    k = f t + c fitted to the edges of each window; the delay is where the two lines cross, less
    t_step. A settling tail that lags adds to it (f(t) = f1 + df (1 - exp(-(t - t0)/tau)) gives
    t0 + tau). Raises ValueError with fewer than three edges in a window or no frequency step."""
    e = np.asarray(rises, dtype=float)
    if e.ndim != 1 or len(e) < 6 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise ValueError("equivalent_delay: the edges are missing, not finite or not increasing")
    k = np.arange(len(e), dtype=float)
    lines = []
    for lo, hi in (before, after):
        inside = (e >= lo) & (e <= hi)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"equivalent_delay: fewer than three edges in {lo * 1e9:.3f} .. {hi * 1e9:.3f} ns")
        lines.append(np.polyfit(e[inside], k[inside], 1))
    (f1, c1), (f2, c2) = lines
    if abs(f2 - f1) < 1e-4 * abs(f1):
        raise ValueError("equivalent_delay: the frequency did not step")
    return float((c1 - c2) / (f2 - f1) - t_step)


def model_latency(delay_s):
    """The code's latency as the loop model takes it (code_delay_s: a pure delay, 0 or more) from the
    equivalent delay measured across a fine step. Where the header's droop after the step pulls the
    ring back by part of the step (the fine row's current through the header), the settled line
    crosses the first one before the step's own driver delay, and the equivalent delay comes out
    at or a little under 0: the model takes 0 there, the code acting at once."""
    if not math.isfinite(delay_s):
        raise ValueError(f"model_latency: the equivalent delay is not finite ({delay_s})")
    return max(float(delay_s), 0.0)


def _short_run(name, plan, vdd=None, max_step_ps=MAX_STEP_PS):
    """One transient through a plan: (segments, the waveforms, the segments' start times (ns), the
    ring's mid-level, CPU seconds, the stop time (ns))."""
    vdd = spicelib.param("vdd") if vdd is None else vdd
    body, starts, tstop = deck_body(name, plan, vdd, max_step_ps)
    _, cpu = spicelib.run_timed(name, body, minutes=10, required=["sim_done"])
    wave = read_wrdata(spicelib.workdir() / f"{name}.dat", ["ck", "i", "vd", "a", "b", "c"], single_scale=True)
    if wave["time"][-1] < tstop * 1e-9 - 1e-12:
        raise ValueError(f"{name}: the transient stopped at {wave['time'][-1] * 1e9:.3f} ns of {tstop:.3f} ns")
    # the phases swing 0..vdd_dco: their crossings of vdd_dco's mid-level (a fixed level per run)
    level = float(np.mean(wave["vd"])) / 2
    seg = segment_measures(wave["time"], [wave["a"], wave["b"], wave["c"]], -wave["i"], wave["vd"], level, plan, starts)
    return seg, wave, starts, level, cpu, tstop


def local_run(n, name="dco_local"):
    """The local run around code n: (segments as segment_measures gives them, CPU seconds)."""
    seg, _, _, _, cpu, _ = _short_run(name, local_plan(n, spicelib.corner()))
    return seg, cpu


def preset_run(n, m, name="dco_preset"):
    """The preset run at (n, m): (segments, the code's latency (s) from the fine step, CPU seconds).
    The latency runs from the control source's step (mid-edge) through its kit driver into the
    ring, as the logic's buffers drive the controls."""
    plan = preset_plan(n, m, spicelib.corner())
    seg, wave, starts, level, cpu, _ = _short_run(name, plan)
    t_step = (starts[1] + EDGE_PS / 2000) * 1e-9
    delay = equivalent_delay(edges(wave["time"], wave["a"], level, rising=True), t_step,
                             ((starts[0] + plan[0][3]) * 1e-9, starts[1] * 1e-9),
                             ((starts[1] + plan[1][3]) * 1e-9, (starts[1] + plan[1][4]) * 1e-9))
    return seg, delay, cpu


def main():
    try:
        if sys.argv[1:2] == ["start"]:
            fig = measure_start(float(sys.argv[2]) if len(sys.argv) > 2 else MAX_STEP_PS)
        else:
            fig = measure()
    except (spicelib.SimulationFailed, ValueError, KeyError, OSError) as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        spicelib.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
