"""DCO bench: tuning range, coarse and fine steps, band overlap and power of the DCO on transistors,
with the bias block and its header in place (architecture, "DCO"; review R6).

    /usr/bin/python3 benches/dco.py      (as signoff's command bench "dco", cells dco and bias)

The DCO's 40 control lines are driven through kit buffer cells (BUFx2_ASAP7_75t_L, from a
PWL level through 100 ohm, 20 ps edges); ck_div drives a kit inverter (the divider's first cell
stands in), ck_out a kit BUFx4 into the tile's 20 fF (the output buffer stands in). One transient
(run dco_sweep) steps the code through a list of segments in rising order, so that the ring runs
on without a restart; each segment waits for vdd_dco to settle (tau about 0.14 ns) and then
counts the whole periods of ck_out. A second, short run (dco_6g) sits at the code that the fit
gives for 6.0 GHz and measures the power there. Two small runs of the bias block alone give the
starting state (dco_bias, an operating point) and check its start-up from 0 V (dco_bias_start).
All transients of the full DCO run at a 1 ps step (doc/failures/dco-timestep-abort.md).

Run time: the full DCO (about 3,700 BSIM-CMG devices with the kit cells) simulates at 140 s per
ns at 1 ps steps on one core; dco_sweep is 9 ns at tt, 11 ns at ss: about 25 to 35 minutes a
corner. measure(full=False), used by fit_params() for the loop bench, runs 7 segments.

Figures (stdout, "name = value"):
  f_low_ghz      all matrix units off, fine 0, dith 0
  f_high_ghz     all 128 units on, fine 127, dith 1
  kc_mhz         mean coarse step over the range, (f(128) - f(0)) / 128 at fine 0
  kf_mhz         fine LSB near 6 GHz: fine span (0 -> 127) / 127 at the tested code nearest 6 GHz
  overlap_ratio  least over the tested codes of fine span / step to the next coarse code
  overlap_n<N>, kc_n<N>_mhz, kf_n<N>_mhz   the same at each tested code N
  f_n<N>_ghz     the frequency at each coarse code measured at fine 0
  power_mw       vdd current (DCO, bias, header) x vdd at the code of 6.0 GHz (run dco_6g)
  fit_*          the behavioural model's parameters (model/dco_beh.sp), least squares
  preset_n, preset_fine, f_preset_ghz, fit_error_6g_mhz   the code the fit gives for 6.0 GHz,
                 its measured frequency and the fit's error there (run dco_6g)
  bias_iref_ua, bias_start_ns, header_drop_top_mv        the bias block (runs dco_bias,
                 dco_bias_start, dco_sweep)
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kitcells  # noqa: E402
import spicelib  # noqa: E402
from measure import edges, read_wrdata  # noqa: E402

ROWS, COLS, FINE_BITS = 8, 16, 7
UNITS = ROWS * COLS
FINE_MAX = 2 ** FINE_BITS - 1
CONTROLS = ([f"row_on{r}" for r in range(ROWS - 1, -1, -1)] + [f"row_sel{r}" for r in range(ROWS - 1, -1, -1)]
            + [f"col{c}" for c in range(COLS - 1, -1, -1)] + [f"fine{i}" for i in range(FINE_BITS - 1, -1, -1)]
            + ["dith"])
EDGE_PS = 20          # control edges
SETTLE_START_NS = 0.5  # ring start and vdd_dco from its initial guess (tau about 0.15 ns)
SETTLE_NS = 0.2        # vdd_dco after a small code change (1.5 tau)
SETTLE_JUMP_NS = 0.5   # vdd_dco after a jump along the range (up to 40 mV, 3.6 tau)
F_TARGET_GHZ = 6.0

# Coarse codes tested for overlap: the bottom (0 -> 1, the first unit), the row boundaries at 16
# and 64 (the next unit comes from a new row: row_on of the row below and row_sel of the new row
# with col0 only) and the top (127 -> 128, row_on7 takes the last row). At each, fine 0 and 127
# and the next coarse code give the overlap. The other five row boundaries are not run: the full
# DCO simulates at about 2 minutes per ns (datasheet), and they behave as these do.
OVERLAP_CODES = [0, 16, 64, 127]


# Codes of the fit-only sweep (fit_params, for the loop bench): across the range at fine 0, and
# fine 127 at the bottom and in the middle.
FIT_CODES = [(0, FINE_MAX, 0), (0, 0, 0), (32, 0, 0), (64, FINE_MAX, 0), (64, 0, 0), (96, 0, 0), (UNITS, 0, 0)]


def code_levels(n, fine=0, dith=0):
    """Control levels (0/1) for n enabled matrix units in the smart shifter's order, fine word, dither.

    Rows below n // 16 are on (row_on); row n // 16 is selected (row_sel) with col0 .. col(n % 16 - 1) set.
    """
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
    """A rough frequency (from the first transistor runs) that only sets each segment's length."""
    scale = {"tt": 1.0, "ss": 0.72, "ff": 1.22}.get(corner, 0.72)
    return scale * (2.18 + 0.0775 * n - 1.4e-4 * n * n + 0.0019 * m)


def sweep_plan(corner, codes=None):
    """Segments (n, fine, dith, settle_ns, length_ns) of a sweep run, in the given (rising) order.

    Default codes: at each of OVERLAP_CODES fine 127, fine 0 and the next coarse code (fine 127
    first, so that the last change before a step is one unit), then the top code at fine 0 and at
    fine 127 with the dither unit on."""
    if codes is None:
        codes = []
        for n in OVERLAP_CODES:
            codes += [(n, FINE_MAX, 0), (n, 0, 0), (n + 1, 0, 0)]
        codes += [(UNITS, FINE_MAX, 1)]
    plan = []
    for k, (n, fine, dith) in enumerate(codes):
        if k == 0:
            settle = SETTLE_START_NS
        elif abs(n - codes[k - 1][0]) > 1:
            settle = SETTLE_JUMP_NS
        else:
            settle = SETTLE_NS
        period = 1.0 / f_estimate_ghz(n, fine + dith, corner)
        plan.append((n, fine, dith, settle, settle + 1.8 * period))
    return plan


def pwl(values, starts, vdd):
    """Source text of one control: level values[k] x vdd from starts[k] (ns), with EDGE_PS edges."""
    points = [f"0 {values[0] * vdd:.4f}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = starts[k]
            points.append(f"{t:.4f}n {values[k - 1] * vdd:.4f} {t + EDGE_PS / 1000:.4f}n {values[k] * vdd:.4f}")
    return f"PWL({' '.join(points)})" if len(points) > 1 else f"DC {values[0] * vdd:.4f}"


def deck_body(name, plan, vdd, bias_op):
    """The deck of one run: bias, DCO, control drivers, tap loads, initial state, transient, wrdata."""
    starts, t = [], 0.0
    for seg in plan:
        starts.append(t)
        t += seg[4]
    tstop = t
    lines = [".options method=trap klu",
             f".include {kitcells.write(['BUFx2_ASAP7_75t_L', 'BUFx4_ASAP7_75t_L', 'INVx1_ASAP7_75t_L'], spicelib.workdir() / 'kit_cells.sp', spicelib.env('SIGNOFF_NETLIST'))}",
             "Vdd  vdd  0 {vdd}           $ DCO and bias: the power figure",
             "Vddl vddl 0 {vdd}           $ bench drivers and loads",
             "Xbias vdd 0 vdd_dco bias",
             "Xdco vdd vdd_dco 0 " + " ".join(CONTROLS) + " ck_div ck_out dco"]
    levels = [code_levels(n, fine, dith) for n, fine, dith, _, _ in plan]
    for c in CONTROLS:
        values = [lv[c] for lv in levels]
        lines.append(f"Vs_{c} s_{c} 0 {pwl(values, starts, vdd)}")
        lines.append(f"Rs_{c} s_{c} d_{c} 100")
        lines.append(f"Xb_{c} 0 vddl d_{c} {c} BUFx2_ASAP7_75t_L")
    lines += ["Xldiv 0 vddl ck_div ldiv INVx1_ASAP7_75t_L   $ the divider's first cell stands in",
              "Cldiv ldiv 0 1f",
              "Xlout 0 vddl ck_out lout BUFx4_ASAP7_75t_L   $ the output buffer stands in",
              "Clout lout 0 20f                           $ the tile's clock load"]
    n0 = plan[0][0]
    vd0 = vdd - 0.012 - 0.040 * n0 / UNITS          # header drop: about 12 mV at n = 0, 52 mV at 128
    ic = [f"v(vdd)={vdd}", f"v(vddl)={vdd}", f"v(vdd_dco)={vd0:.4f}", "v(xdco.a)=0",
          f"v(xdco.b)={vd0:.4f}", f"v(xdco.c)={vd0 / 2:.4f}"]
    ic += [f"v(xbias.{node})={value:.5f}" for node, value in bias_op.items()]
    lines.append(".ic " + " ".join(ic))
    lines += [".control", f"tran 1p {tstop:.4f}n uic",
              "set wr_singlescale", f"wrdata {name}.dat v(ck_out) i(vdd) v(vdd_dco)",
              "echo sim_done = 1", ".endc"]
    return "\n".join(lines), starts, tstop


def bias_op():
    """Operating point of the bias block alone (run dco_bias): its nodes start the transient there."""
    body = "\n".join([".options klu", "Vdd vdd 0 {vdd}", "Xbias vdd 0 vdd_dco bias", "Rload vdd_dco 0 300",
                      ".control", "op",
                      "let vpg = v(xbias.vpg)", "let n1 = v(xbias.n1)", "let rs = v(xbias.rs)",
                      "let su = v(xbias.su)", "let ivdd = -i(vdd)",
                      "echo vpg = $&vpg", "echo n1 = $&n1", "echo rs = $&rs", "echo su = $&su",
                      "echo ivdd = $&ivdd", ".endc"])
    return spicelib.run("dco_bias", body, minutes=2, required=["vpg", "n1", "rs", "su", "ivdd"])


def bias_start(op):
    """Power-up of the bias block alone (run dco_bias_start): vdd ramps from 0 in 1 ns, vdd_dco
    loaded by 300 ohm (the ring near 6 GHz); the time (ns) for the core's current to reach 90 % of
    its operating point. Every node starts at 0 V: the start-up branch must start the core."""
    body = "\n".join([".options klu method=trap", "Vdd vdd 0 PWL(0 0 1n {vdd})", "Xbias vdd 0 vdd_dco bias",
                      "Rload vdd_dco 0 300", ".tran 5p 100n",
                      f".meas tran t_start when v(xbias.rs)={0.9 * op['rs']:.5f} rise=1",
                      ".meas tran rs_end avg v(xbias.rs) from=90n to=100n"])
    r = spicelib.run("dco_bias_start", body, minutes=2, required=["t_start", "rs_end"])
    if abs(r["rs_end"] / op["rs"] - 1) > 0.02:
        raise ValueError(f"bias start-up: the core settles at {r['rs_end']:.4f} V on Rb, not {op['rs']:.4f} V")
    return r["t_start"] * 1e9


def segment_measures(t, ck, ivdd, vdco, vdd, plan, starts):
    """Per segment: frequency (GHz) from the whole periods of ck_out after its settling, mean vdd
    current (A) and mean vdd_dco (V) over those periods.

    Whole periods are counted on rising and on falling edges at vdd/2; the frequency is the mean of
    the two counts where both hold a period, so a segment needs only 1.5 periods after settling.
    Raises ValueError if a segment holds no whole period of either polarity."""
    rise, fall = edges(t, ck, vdd / 2, rising=True), edges(t, ck, vdd / 2, rising=False)
    out = []
    for (n, fine, dith, settle, length), t0 in zip(plan, starts):
        lo, hi = (t0 + settle) * 1e-9, (t0 + length) * 1e-9
        freqs, window = [], None
        for e_all in (rise, fall):
            e = e_all[(e_all >= lo) & (e_all <= hi)]
            if len(e) >= 2:
                freqs.append((len(e) - 1) / (e[-1] - e[0]))
                window = window or (e[0], e[-1])
        if not freqs:
            raise ValueError(f"segment n={n} fine={fine}: no whole period of ck_out in its window")
        span = (t >= window[0]) & (t <= window[1])
        tt, ii, vv = t[span], ivdd[span], vdco[span]
        out.append({"n": n, "fine": fine, "dith": dith, "f_ghz": float(np.mean(freqs)) / 1e9,
                    "i_a": float(np.trapezoid(ii, tt) / (tt[-1] - tt[0])),
                    "vdco": float(np.trapezoid(vv, tt) / (tt[-1] - tt[0]))})
    return out


def fit_model(points):
    """Least squares f = f0 + k1 n + k2 n^2 + k3 n^3 + (kf + kfn n) m over points (n, m, f_ghz).

    The fine gain falls slowly along the range (the fine units' share of the drive), hence kfn.
    Returns {f0 (GHz), k1 (MHz), k2 (kHz), k3 (Hz), kf (MHz), kfn (kHz per unit), rms_mhz, max_mhz}.
    Needs four distinct n, two distinct m, and fine steps at two or more n."""
    pts = np.asarray(points, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 3 or not np.all(np.isfinite(pts)):
        raise ValueError("fit_model: points must be finite (n, m, f) triples")
    if len(set(pts[:, 0])) < 4 or len(set(pts[:, 1])) < 2 or len(set(pts[pts[:, 1] > 0, 0])) < 2:
        raise ValueError("fit_model: need four distinct coarse codes, two fine codes, fine steps at two codes")
    n, m, f = pts[:, 0], pts[:, 1], pts[:, 2]
    a = np.column_stack([np.ones_like(n), n, n ** 2, n ** 3, m, n * m])
    c, *_ = np.linalg.lstsq(a, f, rcond=None)
    r = f - a @ c
    return {"f0": c[0], "k1": c[1] * 1e3, "k2": c[2] * 1e6, "k3": c[3] * 1e9, "kf": c[4] * 1e3,
            "kfn": c[5] * 1e6, "rms_mhz": float(np.sqrt(np.mean(r ** 2)) * 1e3),
            "max_mhz": float(np.max(np.abs(r)) * 1e3)}


def model_f_ghz(p, n, m):
    """The behavioural DCO's frequency (GHz) at n units and fine code m (model/dco_beh.sp)."""
    return (p["f0"] + p["k1"] * 1e-3 * n + p["k2"] * 1e-6 * n ** 2 + p["k3"] * 1e-9 * n ** 3
            + (p["kf"] * 1e-3 + p["kfn"] * 1e-6 * n) * m)


def preset(p, f_ghz):
    """The coarse code n and fine code m (mid-window, 32..95) whose model frequency is nearest f_ghz."""
    best = None
    for n in range(UNITS + 1):
        m = round((f_ghz - model_f_ghz(p, n, 0)) / (p["kf"] * 1e-3 + p["kfn"] * 1e-6 * n))
        if 32 <= m <= 95:
            err = abs(model_f_ghz(p, n, m) - f_ghz)
            if best is None or abs(m - 64) < abs(best[1] - 64) or (abs(m - 64) == abs(best[1] - 64) and err < best[2]):
                best = (n, m, err)
    if best is None:
        raise ValueError(f"preset: {f_ghz} GHz is outside the fitted range")
    return best[0], best[1]


def overlap_ratios(seg):
    """{n: fine span / step to n+1} for each n that has fine 0, fine 127 and n+1 at fine 0 measured."""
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


def run_plan(name, plan, vdd, op):
    body, starts, _ = deck_body(name, plan, vdd, op)
    spicelib.run(name, body, minutes=20, required=["sim_done"])
    wave = read_wrdata(spicelib.workdir() / f"{name}.dat", ["ck", "i", "vd"], single_scale=True)
    return segment_measures(wave["time"], wave["ck"], -wave["i"], wave["vd"], vdd, plan, starts)


def measure(full=True):
    """The DCO's figures at this corner (runs dco_bias, dco_bias_start, dco_sweep, dco_6g).

    full=False runs only the fit's codes (FIT_CODES) and the 6 GHz point: the fit, the preset code
    and the power, in about half the time."""
    corner, vdd = spicelib.corner(), spicelib.param("vdd")
    op = bias_op()
    fig = {"bias_iref_ua": op["rs"] / (4e3 * spicelib.param("res_scale")) * 1e6,
           "bias_start_ns": bias_start(op)}
    node_op = {k: op[k] for k in ("vpg", "n1", "rs", "su")}
    seg = run_plan("dco_sweep", sweep_plan(corner, None if full else FIT_CODES), vdd, node_op)
    f = {(s["n"], s["fine"], s["dith"]): s["f_ghz"] for s in seg}
    if full:
        fig.update({"f_low_ghz": f[(0, 0, 0)], "f_high_ghz": f[(UNITS, FINE_MAX, 1)],
                    "kc_mhz": (f[(UNITS, 0, 0)] - f[(0, 0, 0)]) / UNITS * 1e3})
        ratios = overlap_ratios(seg)
        fig["overlap_ratio"] = min(ratios.values())
        for n, r in sorted(ratios.items()):
            fig[f"overlap_n{n}"] = r
            fig[f"kc_n{n}_mhz"] = (f[(n + 1, 0, 0)] - f[(n, 0, 0)]) * 1e3
            fig[f"kf_n{n}_mhz"] = (f[(n, FINE_MAX, 0)] - f[(n, 0, 0)]) / FINE_MAX * 1e3
        mid = min(ratios, key=lambda n: abs(f[(n, 0, 0)] - F_TARGET_GHZ))
        fig["kf_mhz"] = fig[f"kf_n{mid}_mhz"]
        fig["header_drop_top_mv"] = (vdd - seg[-1]["vdco"]) * 1e3
    for (n, fine, dith), v in sorted(f.items()):
        if fine == 0 and dith == 0:
            fig[f"f_n{n}_ghz"] = v
    p = fit_model([(s["n"], s["fine"] + s["dith"], s["f_ghz"]) for s in seg])
    n6, m6 = preset(p, F_TARGET_GHZ)
    fig.update({"fit_f0_ghz": p["f0"], "fit_k1_mhz": p["k1"], "fit_k2_khz": p["k2"], "fit_k3_hz": p["k3"],
                "fit_kf_mhz": p["kf"], "fit_kfn_khz": p["kfn"], "fit_rms_mhz": p["rms_mhz"], "fit_max_mhz": p["max_mhz"],
                "preset_n": n6, "preset_fine": m6})
    # the code of 6.0 GHz: power there, and the fit checked
    plan6 = [(n6, m6, 0, SETTLE_START_NS + 0.2, SETTLE_START_NS + 0.2 + 4.6 / F_TARGET_GHZ)]
    s6 = run_plan("dco_6g", plan6, vdd, node_op)[0]
    fig["f_preset_ghz"] = s6["f_ghz"]
    fig["fit_error_6g_mhz"] = (s6["f_ghz"] - model_f_ghz(p, n6, m6)) * 1e3
    fig["power_mw"] = s6["i_a"] * vdd * 1e3
    fig["vdd_dco_6g_v"] = s6["vdco"]
    return fig


def fit_params():
    """Parameters of model/dco_beh.sp at this corner, from the fit-only sweep:
    {f0 (GHz), k1 (MHz), k2 (kHz), k3 (Hz), kf (MHz), kfn (kHz)}, and the preset code of 6.0 GHz."""
    fig = measure(full=False)
    return {"f0": fig["fit_f0_ghz"], "k1": fig["fit_k1_mhz"], "k2": fig["fit_k2_khz"],
            "k3": fig["fit_k3_hz"], "kf": fig["fit_kf_mhz"], "kfn": fig["fit_kfn_khz"],
            "preset_n": fig["preset_n"], "preset_fine": fig["preset_fine"]}


def main():
    try:
        fig = measure()
    except (spicelib.SimulationFailed, ValueError, KeyError) as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        spicelib.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
