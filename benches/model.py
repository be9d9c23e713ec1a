"""Model bench: the blocks measured at this corner, the loop model's parameter file, and the model's
cold start, N-to-N sweep, bandwidth, dither tones and jitter.

    /usr/bin/python3 benches/model.py     (as signoff's command bench "model", every block in its cells)

Runs (decks and logs in $SIGNOFF_DIR), three chains side by side, one ngspice thread each:
  the DCO bench (benches/dco.py: dco_bias, dco_bias_start, dco_sweep, dco_6g, dco_shape), then dco_preset at
  its preset code (a fine step of 64 LSB across it: the code's latency, measured) and beside it, at
  tt and ss, the DCO noise bench at that code (benches/dco_noise.py: dco_isf, dco_noise; the jitter rows
  are at tt and ss only, so at ff it is skipped, and said so on stderr);
  the TDC's transfer and aperture runs (benches/tdc.py: step and zero code);
  the divider bench (benches/divider.py: ck-to-div delay and restart error).
From them model.params (the model's parameter file) in $SIGNOFF_DIR:
  dco_f0_hz      f at fine 0 along the coarse code, a cubic in the units on, least squares over
                 the sweep's fine-0 points between 3 and 6 GHz and the nearest one outside each end
  dco_kf_n/_hz   K_f where the sweep measured it (fine 0 -> 255 at codes 0, 7, 15, 23, 31): the chord
  dco_shape_*    the fine row's shape g(m) at the codes of 3 and 6 GHz (runs dco_shape, beside dco_6g):
                 f(n, m) = f0(n) + 255 K_f(n) g(n, m), g linear between the measured fine codes and
                 codes, held beyond the codes
  code_delay_s   measured: the equivalent delay of a fine step of 64 LSB across the preset code, from
                 the control source's step through its kit driver (dco.equivalent_delay)
  div_delay_s    the divider's ck-to-div delay; div_restart_frac its worst restart error (signed)
(and printed, not in the file: div_fmax_margin, the divider's top count frequency as measured over
the DCO's f_high as measured, both at this corner: design review R40)
  tdc_step_s, tdc_zero_code   the TDC's transfer; tdc_offset_s 0 (the zero code carries the offset)
  dco_pn_dbc_1mhz, dco_flicker_corner_hz   the DCO noise bench's estimate of the free-running
                 white phase noise at 1 MHz (6 GHz) and its flicker corner (none at ff)
Then build/model/adpll_model with the tasks cold, sweep, bw and tones, and at tt and ss jitter four
times with the same seed and length (every source; the DCO's noise alone with the modulator made
ideal; the modulator's dither alone; neither, the TDC's quantisation alone), whose figures are
printed as the model prints them: jitter_ps, jitter_dco_ps, jitter_dither_ps, and for the TDC's
quantisation alone, a run with no random source (a limit cycle, not random jitter), its three
largest lines as spurs, tdc_spurK_dbc at tdc_spurK_mhz. The jitter task writes each run's L(f) into
jitter_<sources>.txt in $SIGNOFF_DIR (tools/plot_phase_noise.py reads them).
Exits non-zero when a simulation or the model fails, or a figure is missing.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402

ROOT = Path.cwd()
MODEL = ROOT / "build" / "model" / "adpll_model"
F_REF = 250e6
UNITS = 32
FINE_MAX = 255
LAW_RANGE = (3.0e9, 6.0e9)    # the outputs N x 250 MHz, N = 12..24
LAW_POINTS = 5                # fine-0 points of the cubic at least (four coefficients and one to spare)
SEED = 1                      # fixed seed of the model's cold start and sweep
MODEL_MINUTES = 15            # each task at most

NOISE_CORNERS = ("tt", "ss")  # the jitter rows' corners: the DCO noise bench and the jitter tasks run there

# The model's tasks and the figures each must print (its command line)
TASKS = {
    "cold": (["--seed", str(SEED)], ["cal_fail", "m24", "gf", "kckf", "lock_us"]),
    "sweep": (["--seed", str(SEED)], ["settle_us", "settle_from", "settle_to", "sweep_cpu_s"]),
    "bw": ([], ["bw_min_mhz", "bw_max_mhz", "peaking_db"]),
    "tones": ([], ["dither_tone_dbc"]),
}
# The jitter split: the same seed and length, one source on at a time (the model's task jitter,
# named here jitter_<sources>); the TDC alone has no random source, so its figures are spurs
JITTER_FIGURES = {"all": ["jitter_ps"], "dco": ["jitter_dco_ps"], "dither": ["jitter_dither_ps"],
                  "tdc": ["tdc_spur1_dbc", "tdc_spur1_mhz"]}
JITTER_TASKS = {
    f"jitter_{src}": (["--sources", src, "--seed", str(SEED), "--spectrum", f"jitter_{src}.txt"], figures)
    for src, figures in JITTER_FIGURES.items()}


def task_of(name):
    """The model's task for an entry of TASKS or JITTER_TASKS."""
    return "jitter" if name.startswith("jitter_") else name

# The parameter file's keys in order: (key, number of values, may be none)
KEYS = [("corner", 1, False), ("f_ref_hz", 1, False), ("units", 1, False), ("dco_f0_hz", 4, False),
        ("dco_kf_n", None, False), ("dco_kf_hz", None, False), ("dco_span_n", 2, False),
        ("dco_shape_n", None, False), ("dco_shape_m", None, False), ("dco_shape_g", None, False), ("code_delay_s", 1, False),
        ("div_delay_s", 1, False), ("div_restart_frac", 1, False), ("tdc_step_s", 1, False),
        ("tdc_zero_code", 1, False), ("tdc_offset_s", 1, False), ("dco_pn_dbc_1mhz", 1, True),
        ("dco_flicker_corner_hz", 1, True)]


# ---------------------------------------------------------------- the DCO's law from its bench

def sweep_points(fig):
    """The DCO bench's figures -> ({n: f at fine 0 (Hz)}, {n: K_f (Hz a fine LSB)})."""
    f0 = {int(k[3:-4]): v * 1e9 for k, v in fig.items() if re.fullmatch(r"f_n\d+_ghz", k)}
    kf = {int(k[4:-4]): v * 1e6 for k, v in fig.items() if re.fullmatch(r"kf_n\d+_mhz", k)}
    values = list(f0.values()) + list(kf.values())
    if not all(math.isfinite(v) for v in values):
        raise ValueError("sweep_points: a frequency or fine gain is not finite")
    return f0, kf


def law_points(f0, f_range=LAW_RANGE, least=LAW_POINTS):
    """The fine-0 points (n, f) that the cubic is fitted to: those with f inside f_range, the two
    nearest codes below and above it (where the sweep has them: the band search and the second
    K_c / K_f point go past the range's ends, and the model refuses a code outside the fitted
    span), and more codes nearest the range until `least` are taken."""
    pts = sorted(f0.items())
    if len(pts) < least:
        raise ValueError(f"law_points: {len(pts)} codes at fine 0, {least} needed")
    fs = [f for _, f in pts]
    if any(b <= a for a, b in zip(fs, fs[1:])):
        raise ValueError("law_points: f at fine 0 does not rise with the coarse code")
    lo, hi = f_range
    inside = [i for i, (_, f) in enumerate(pts) if lo <= f <= hi]
    below = [i for i, (_, f) in enumerate(pts) if f < lo]
    above = [i for i, (_, f) in enumerate(pts) if f > hi]
    if not below or not above:
        raise ValueError(f"law_points: the sweep does not reach past {lo / 1e9:.2f} to {hi / 1e9:.2f} GHz")
    take = set(inside) | set(below[-2:]) | set(above[:2])
    while len(take) < least:
        a, b = min(take) - 1, max(take) + 1
        gap_a = lo - pts[a][1] if a >= 0 else math.inf
        gap_b = pts[b][1] - hi if b < len(pts) else math.inf
        take.add(a if gap_a <= gap_b else b)
    return [pts[i] for i in sorted(take)]


def shape_points(fig):
    """The fine row's shape from the DCO bench's figures fine_shape_n<n>_g<m> (runs dco_shape):
    (codes n rising, fine codes m from 0 to 255, g as one row a code, each from 0 at m = 0 to 1 at
    255). Every code must have the same fine codes. Raises on none, a value not finite or a gap."""
    rows = {}
    for k, v in fig.items():
        m = re.fullmatch(r"fine_shape_n(\d+)_g(\d+)", k)
        if m:
            if not math.isfinite(v):
                raise ValueError(f"shape_points: {k} is not finite")
            rows.setdefault(int(m[1]), {})[int(m[2])] = float(v)
    if not rows:
        raise ValueError("shape_points: no shape of the fine row (fine_shape_n<n>_g<m>)")
    fines = sorted(next(iter(rows.values())))
    if any(sorted(r) != fines for r in rows.values()):
        raise ValueError("shape_points: the codes' shapes are at different fine codes")
    if not fines or fines[0] <= 0 or fines[-1] >= FINE_MAX:
        raise ValueError(f"shape_points: the shape's fine codes must lie inside 0 .. {FINE_MAX}")
    codes = sorted(rows)
    return codes, [0] + fines + [FINE_MAX], [[0.0] + [rows[n][m] for m in fines] + [1.0] for n in codes]


def dco_law(fig):
    """The model's DCO law from the DCO bench's figures: {dco_f0_hz: [a0..a3] (Hz, n in units),
    dco_kf_n, dco_kf_hz (the chord, fine 0 -> 255), dco_shape_n, dco_shape_m, dco_shape_g (the
    row's shape, g rows in order of n), fit_max_hz (the cubic's largest error over its points)}."""
    f0, kf = sweep_points(fig)
    shape_n, shape_m, shape_g = shape_points(fig)
    if len(kf) < 2:
        raise ValueError("dco_law: K_f measured at fewer than two coarse codes")
    pts = law_points(f0)
    n = np.array([p[0] for p in pts], dtype=float)
    f = np.array([p[1] for p in pts])
    a = np.column_stack([n ** k for k in range(4)])
    coef, *_ = np.linalg.lstsq(a, f, rcond=None)
    codes = sorted(kf)
    if any(kf[c] <= 0 for c in codes):
        raise ValueError("dco_law: a fine gain is not positive")
    # the span the model holds the law to: the codes of the fitted points (K_f held from its last
    # measured code to the top point, one code)
    span = [int(n.min()), int(n.max())]
    if codes[0] > span[0] + 1 or codes[-1] < span[1] - 1:
        raise ValueError(f"dco_law: K_f measured at {codes[0]} .. {codes[-1]}, short of the law's span {span[0]} .. {span[1]}")
    return {"dco_f0_hz": [float(c) for c in coef], "dco_kf_n": codes, "dco_kf_hz": [kf[c] for c in codes],
            "dco_span_n": span, "dco_shape_n": shape_n, "dco_shape_m": shape_m,
            "dco_shape_g": [g for row in shape_g for g in row], "fit_max_hz": float(np.max(np.abs(a @ coef - f)))}


def shape_g(law, n, m):
    """The row's shape at n units and fine code m (fine + dith, 0 .. 256): linear in m between the
    measured codes (past 255 on the last step's slope), linear in n between the shape's codes and
    held beyond them, as model/params.cpp takes it."""
    codes, fines = law["dco_shape_n"], law["dco_shape_m"]
    rows = np.reshape(law["dco_shape_g"], (len(codes), len(fines)))

    def at(row):
        if m <= fines[-1]:
            return float(np.interp(m, fines, row))
        return float(row[-1] + (row[-1] - row[-2]) / (fines[-1] - fines[-2]) * (m - fines[-1]))
    g = [at(row) for row in rows]
    return float(np.interp(n, codes, g)) if len(codes) > 1 else g[0]


def law_f(law, n, m=0):
    """f (Hz) of the parameter file's DCO law at n units and fine code m: f0(n) + 255 K_f(n) g(n, m)."""
    f = sum(c * n ** k for k, c in enumerate(law["dco_f0_hz"]))
    return f + float(np.interp(n, law["dco_kf_n"], law["dco_kf_hz"])) * FINE_MAX * shape_g(law, n, m)


# ---------------------------------------------------------------- the parameter file

def _value(v):
    if v is None:
        return "none"
    if isinstance(v, str):
        return v
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    if not math.isfinite(v):
        raise ValueError(f"params_text: a value is not finite ({v})")
    return f"{v:.9g}"


def params_text(p, comments=None):
    """The parameter file's text from {key: value or list}: every key of KEYS, in its order, and
    no other; a comment after a value where `comments` gives one."""
    unknown = set(p) - {k for k, _, _ in KEYS}
    if unknown:
        raise ValueError(f"params_text: unknown keys {sorted(unknown)}")
    lines = []
    for key, count, may_be_none in KEYS:
        if key not in p:
            raise ValueError(f"params_text: {key} is missing")
        v = p[key]
        values = list(v) if isinstance(v, (list, tuple, np.ndarray)) else [v]
        if (count is not None and len(values) != count) or not values:
            raise ValueError(f"params_text: {key} takes {count} values, not {len(values)}")
        if any(x is None for x in values) and not may_be_none:
            raise ValueError(f"params_text: {key} must be a number")
        line = f"{key} = {' '.join(_value(x) for x in values)}"
        if comments and key in comments:
            line = f"{line:<48s} # {comments[key]}"
        lines.append(line)
    if len(p["dco_kf_n"]) != len(p["dco_kf_hz"]):
        raise ValueError("params_text: dco_kf_n and dco_kf_hz differ in length")
    if len(p["dco_shape_g"]) != len(p["dco_shape_n"]) * len(p["dco_shape_m"]):
        raise ValueError("params_text: dco_shape_g is not one row of dco_shape_m's length for each dco_shape_n")
    return "\n".join(lines) + "\n"


def read_params(text):
    """{key: [values]} of a parameter file; raises on an unknown, missing or repeated key, or a line
    that is not key = values."""
    out = {}
    for lineno, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(\S.*)", line)
        if not m:
            raise ValueError(f"read_params: line {lineno} is not key = value")
        key = m[1]
        if key not in {k for k, _, _ in KEYS} or key in out:
            raise ValueError(f"read_params: line {lineno}: key {key} unknown or repeated")
        out[key] = m[2].split()
    missing = [k for k, _, _ in KEYS if k not in out]
    if missing:
        raise ValueError(f"read_params: missing {missing}")
    return out


# ---------------------------------------------------------------- the model's command line

_FIG = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


def parse_figures(text, required):
    """{name: value} of the model's output, every line `name = number`; raises on another line, a
    repeated name, a value that is not a finite number, or a required name missing."""
    out = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        m = _FIG.fullmatch(line)
        if not m:
            raise ValueError(f"model output: not a figure: {line[:80]!r}")
        try:
            value = float(m[2])
        except ValueError:
            raise ValueError(f"model output: {m[1]} is not a number: {m[2]!r}") from None
        if not math.isfinite(value) or m[1] in out:
            raise ValueError(f"model output: {m[1]} is repeated or not finite")
        out[m[1]] = value
    missing = [name for name in required if name not in out]
    if missing:
        raise ValueError(f"model output: {', '.join(missing)} missing")
    return out


def run_model(binary, params, task, args=(), required=(), minutes=MODEL_MINUTES, cwd=None):
    """Run the model: `binary params task args...`; its figures. Raises when it is missing, fails,
    runs too long, or leaves a required figure out."""
    binary = Path(binary)
    if not binary.is_file() or not os.access(binary, os.X_OK):
        raise OSError(f"the model {binary} is missing: run make first")
    try:
        done = subprocess.run([str(binary), str(params), task, *map(str, args)], capture_output=True, text=True,
                              timeout=minutes * 60, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise OSError(f"model {task}: not finished after {minutes} minutes") from None
    if done.returncode != 0:
        raise OSError(f"model {task} failed (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    return parse_figures(done.stdout, required)


# ---------------------------------------------------------------- the bench

def in_parallel(*calls, workers=3):
    """The calls side by side (each one ngspice or model process at a time); their results in order.
    The block benches' own prints go to stderr, so that the figures are this bench's."""
    import contextlib
    with contextlib.redirect_stdout(sys.stderr), ThreadPoolExecutor(min(workers, len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def measure_blocks(noise=True):
    """The block measurements at this corner: (DCO figures, code delay (s), DCO noise figures or
    None, TDC figures, divider figures). The noise runs at the DCO bench's preset code."""
    import dco
    import dco_noise
    import divider
    import tdc

    def dco_chain():
        fig = dco.measure(fine=False, shape=True)
        n, m = int(fig["preset_n"]), int(fig["preset_fine"])
        # the preset run and the noise runs both start from the sweep's preset code: side by side
        (_, delay, _), noise_fig = in_parallel(
            lambda: dco.preset_run(n, m),
            lambda: dco_noise.measure(n, m, fig["f_preset_ghz"])[0] if noise else None, workers=2)
        return fig, delay, noise_fig
    # three at once (one ngspice thread each): the DCO chain, the TDC and the divider
    (dco_fig, delay, noise_fig), tdc_fig, div_fig = in_parallel(dco_chain, tdc.step_and_zero, divider.measure)
    return dco_fig, delay, noise_fig, tdc_fig, div_fig


def block_params(dco_fig, code_delay_s, tdc_fig, div_fig, noise_fig=None):
    """The parameter file's values and comments from the block measurements (noise_fig None: no
    DCO noise, the keys none)."""
    law = dco_law(dco_fig)
    p = {"corner": spicelib.corner(), "f_ref_hz": F_REF, "units": UNITS,
         "dco_f0_hz": law["dco_f0_hz"], "dco_kf_n": law["dco_kf_n"], "dco_kf_hz": law["dco_kf_hz"],
         "dco_span_n": law["dco_span_n"], "dco_shape_n": law["dco_shape_n"], "dco_shape_m": law["dco_shape_m"],
         "dco_shape_g": law["dco_shape_g"],
         "code_delay_s": code_delay_s, "div_delay_s": div_fig["div_delay_ps"] * 1e-12,
         "div_restart_frac": div_fig["restart_err_frac"], "tdc_step_s": tdc_fig["tdc_step_ps"] * 1e-12,
         "tdc_zero_code": tdc_fig["tdc_zero_code"], "tdc_offset_s": 0.0,
         "dco_pn_dbc_1mhz": noise_fig["pn_white_1mhz_dbc"] if noise_fig else None,
         "dco_flicker_corner_hz": noise_fig["flicker_corner_hz"] if noise_fig else None}
    comments = {
        "dco_f0_hz": f"run dco_sweep, fine 0, codes {' '.join(str(n) for n, _ in law_points(sweep_points(dco_fig)[0]))}; "
                     f"largest error {law['fit_max_hz'] / 1e6:.1f} MHz",
        "dco_kf_hz": "run dco_sweep: fine 0 -> 255",
        "dco_shape_g": "runs dco_shape: g(m) = (f(m) - f(0)) / (f(255) - f(0)), a row for each code",
        "code_delay_s": "measured: run dco_preset, fine step across the preset code",
        "div_delay_s": "run div_count", "div_restart_frac": "run div_restart: worst over N and phase",
        "tdc_step_s": "run tdc_transfer", "tdc_offset_s": "none beyond the zero code",
        "dco_pn_dbc_1mhz": ("estimate, runs dco_isf and dco_noise: impulse sensitivity x device noise, white part"
                            if noise_fig else "not estimated at this corner"),
        "dco_flicker_corner_hz": ("estimate, runs dco_isf and dco_noise: flicker through the sensitivity's dc"
                                  if noise_fig else "not estimated at this corner")}
    return p, comments, law


def fmax_margin(div_fig, dco_fig):
    """The divider's top count frequency (its bench's search up to a wrong count) over the DCO's
    f_high, both measured at this corner (design review R40). A missing figure raises KeyError, a
    count frequency below 0 or an f_high not above 0 ValueError."""
    f_div, f_dco = float(div_fig["div_fmax_ghz"]), float(dco_fig["f_high_ghz"])
    if not (math.isfinite(f_div) and math.isfinite(f_dco)) or f_div < 0 or f_dco <= 0:
        raise ValueError(f"fmax_margin: div_fmax_ghz {f_div}, f_high_ghz {f_dco}")
    return f_div / f_dco


def run_tasks(params, binary=MODEL, tasks=TASKS, cwd=None):
    """Every task of the model, three at once: {task: figures}."""
    names = list(tasks)
    results = in_parallel(*[lambda t=t: run_model(binary, params, task_of(t), tasks[t][0], tasks[t][1], cwd=cwd)
                            for t in names])
    return dict(zip(names, results))


def main():
    folder = spicelib.workdir()
    noise = spicelib.corner() in NOISE_CORNERS
    if not noise:
        print(f"model bench: corner {spicelib.corner()}: the DCO noise bench and the jitter tasks are not run "
              f"(the jitter rows are at {' and '.join(NOISE_CORNERS)} only); the DCO noise keys are none", file=sys.stderr)
    dco_fig, measured_delay, noise_fig, tdc_fig, div_fig = measure_blocks(noise)
    import dco
    delay = dco.model_latency(measured_delay)
    spicelib.figure("code_delay_measured_ps", measured_delay * 1e12)
    p, comments, law = block_params(dco_fig, delay, tdc_fig, div_fig, noise_fig)
    params = folder / "model.params"
    params.write_text(f"# loop model parameters at corner {p['corner']} from this bench's block runs\n"
                      + params_text(p, comments))
    read_params(params.read_text())
    for name, value in (("dco_fit_max_mhz", law["fit_max_hz"] / 1e6), ("code_delay_ps", delay * 1e12),
                        ("div_delay_ps", div_fig["div_delay_ps"]), ("div_restart_frac", div_fig["restart_err_frac"]),
                        ("tdc_step_ps", tdc_fig["tdc_step_ps"]), ("tdc_zero_code", tdc_fig["tdc_zero_code"]),
                        ("dco_preset_n", dco_fig["preset_n"]), ("dco_fine_shape_inl", dco_fig["fine_shape_inl"])):
        spicelib.figure(name, value)
    spicelib.figure("div_fmax_margin", fmax_margin(div_fig, dco_fig))
    for n, k in zip(law["dco_kf_n"], law["dco_kf_hz"]):
        spicelib.figure(f"dco_kf_n{n}_mhz", k / 1e6)
    if noise_fig:
        for name, value in noise_fig.items():
            spicelib.figure(f"dco_{name}" if not name.startswith("sec_") else f"sec_dco_{name[4:]}", value)
    tasks = dict(TASKS, **(JITTER_TASKS if noise else {}))
    printed = {}
    for task, figures in run_tasks(params, tasks=tasks, cwd=folder).items():
        for name, value in figures.items():
            if name in printed:
                if printed[name] != value:
                    raise ValueError(f"model {task} prints {name} = {value:g}, another task {printed[name]:g}")
                continue
            printed[name] = value
            spicelib.figure(name, value, digits=10)


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, ValueError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
