"""Closed-loop bench at 6 GHz (N = 24): the settling run and the transistor run, side by side, and
the loop model on the settling run's phase step.

The script first measures what its fits need at its corner, each block deck run here (no result is
taken from another bench's run): the DCO at a few codes around the preset (dco.local_run: n-1, n,
n+1 at fine 0 and 255, run again around another code when the preset is not at n; then
dco.preset_run: a fine step across the preset and the preset itself; the whole sweep stays in
bench dco), the divider's ck-to-div delay (divider.delay_only), and the TDC's step, zero, 32
thresholds and seeded mismatch (benches/tdc.py).

0. Gains: the model's cold start (build/model/adpll_model, task cold, normalisation included) on a
   parameter file from this bench's measurements (loop_model.params, the TDC as its 32 measured
   thresholds) gives the registers M24, GF and KCKF that normalisation leaves at this corner; both
   runs' logic holds them as its registers' reset values (straps), with normalisation off in the run.
1. Settling run: behavioural DCO (model/dco_beh.sp) and divider (model/divider_beh.v) fitted at
   the corner; TDC on transistors; the logic through d_cosim, its controls through kit buffers.
   From reset and the preset walk at the lock point's fine word, with the reference jumping at the
   edge that the first div edge after the restart is compared with (phase_step_s: the restart's
   own offset, read by a short run of the same deck with no jump, loop_offset, plus FIRST_STEPS =
   13 TDC steps, so that the first compared error is about -13 steps and the overshoot several),
   until lock has risen and held LOCK_AFTER
   cycles. Gives lock and its time. Over its locked cycles (the last LOCK_HOLD), the shift of the
   TDC bench's thresholds that best explains the logic's decoded e (the d_e bus, dbg_e, read 0.5
   ns after the ckr edge that shows the cycle's e, one after the edge that decodes it) against the
   measured div - ref at the nodes ref and div (tdc_shift_fit); the centre of the TDC's e = 0 bin
   (16 ones, rtl/tdc_decode.sv) so shifted is its zero as the run reads it. The loop rests in the
   quantiser's dead zone about it: it is the static phase error, and the final value of the step's
   comparison, whatever the record's length.
2. Transistor run: every analog block on transistors, started in lock (transistor_run), with a
   phase offset of OFFSET_STEPS TDC steps put in by the reference from its second edge (div late
   at tt and ff, early at ss), over TRACK_UPDATES filter updates (ten reference cycles or more).
   Gives the count of each division, the correction judged on the analog (analog_correction: the
   ring's frequency between code arrivals against the code put out, each change's sign, and the
   phase moving from its offset toward zero), the spur over the updates within the logic's lock
   band (its fit taking out the correction's slow drift), and the power.
3. The model (task step) from the settling run's start (preset coarse and fine, the run's GF and
   KCKF, the first div edge's phase against ref), for as many cycles as the run has, on the same
   parameter file with the thresholds shifted as the run reads them (loop_model_step.params: its
   e = 0 bin where the run's is, in measured div - ref); it must start at the run's coarse code.
   Both per-cycle errors div - ref go through step_figures about the one final value, the TDC's
   zero as the run reads it: settling time (until the error stays within SETTLE_BAND_STEPS TDC
   steps of it) and overshoot (past it, opposite to the initial error).

Prints locked (1 when the settling run locks and holds and the transistor run counts N and
its analog corrects the offset), settle_restart_offset_ps (run loop_offset's first compared div -
ref), settle_ref_step_ps (the reference's jump), step_phase_ps and
step_first_steps (the first compared error, in ps and TDC steps), tdc_loop_offset_ps (the shift
of the thresholds), tdc_loop_misfit_ps (the largest distance by which a locked cycle's div - ref
misses the bin of its e at that shift; 0: every cycle explained), tdc_loop_missed (such cycles),
tdc_loop_span_ps (the width of the shifts that fit as well), tdc_loop_zero_ps, static_ps (the
same zero), tdc_bench_zero_ps (the e = 0 bin's centre on the TDC bench's own thresholds), spe_ps, spur_dbc, power_mw, each run's CPU seconds, and model_settle_ns,
tran_settle_ns, model_overshoot_ps, tran_overshoot_ps, settle_err_pct and overshoot_err_pct
(|model - transistor| / transistor x 100). When the model can't be run or compared, those six are
left out, the reason goes to stderr, and the bench exits 1 after the rest. With LOOP_FULL=1 the
transistor run goes from reset and the off-lock preset to lock instead (the whole transistor
lock; hours a corner, not in CI).
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kitcells  # noqa: E402
import measure  # noqa: E402
import spicelib  # noqa: E402
import vcd  # noqa: E402
from model import in_parallel  # noqa: E402

ROOT = Path.cwd()
F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 24
T_START = 2e-9          # first ref rising edge
RESET_END = 3e-9        # rst_n released before the first ckr edge (ref's first falling edge, 4 ns)
LOCK_HOLD = 32          # reference cycles the measured phase error must stay in its band to the end (lock's own count)
LOCK_AFTER = 3          # reference cycles the settling run goes on after lock has risen (lock's own 32 in the band before it)
SETTLE_MAX = 100        # reference cycles at most of the settling run (preset, pull-in, 32 to lock, LOCK_AFTER)
TRACK_UPDATES = 10      # filter updates of the transistor run after its two blanked ones: with them it spans ten reference cycles or more (the specification's form)
TRAN_MIN_CYCLES = 10    # the transistor run's least span after its start in lock, reference cycles
LOCK_E = 4              # the logic's lock band on e (rtl/sequencer.sv)
FINE_OFFSET = 0         # fine LSBs off the lock point at preset (the lock point's word, rounded)

# The bench's own kit cells (reference driver, control and div buffers), from the kit's CDL view
KIT_CELLS = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L"]
CTRL_BUSES = [("row_on", 4), ("row_sel", 4), ("col", 8), ("fine", 8)]
NTAP = 32


def bus_nets(prefix, name, width):
    return [f"{prefix}{name}{bit}" for bit in range(width - 1, -1, -1)]


def control_nets(prefix):
    """The DCO's control nets in its port order (row_on7..0 row_sel7..0 col15..0 fine6..0 dith)."""
    nets = []
    for name, width in CTRL_BUSES:
        nets += bus_nets(prefix, name, width)
    return nets + [f"{prefix}dith"]


# ---------------------------------------------------------------- d_cosim wiring

def cosim_lines(tag, so, inputs, outputs):
    """The d_cosim instance and model."""
    return [f"A{tag} [{' '.join(inputs)}] [{' '.join(outputs)}] {tag}_model",
            f'.model {tag}_model d_cosim simulation="{so}" delay=1e-12']


def bridges_in(analog, digital, tag):
    """Analog nodes into digital ones: 0 below 0.35 vdd, 1 above 0.65 vdd, unknown between (as a
    logic input's switching band). With one threshold at vdd/2, a sampler's output hanging near
    balance toggled the bridge at every time point and the co-simulation's input queue cut the
    step until the run stopped (doc/failures/loop-ff-timestep.md)."""
    return [f"A{tag} [{' '.join(analog)}] [{' '.join(digital)}] {tag}_m",
            f".model {tag}_m adc_bridge in_low={{0.35*vdd}} in_high={{0.65*vdd}} rise_delay=1e-12 fall_delay=1e-12"]


def bridges_out(digital, analog, tag, rise=10e-12):
    return [f"A{tag} [{' '.join(digital)}] [{' '.join(analog)}] {tag}_m",
            f".model {tag}_m dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={rise} t_fall={rise}"]


def constants(bits, prefix):
    """Digital constants from pull-up and pull-down models: {node: 0/1}."""
    lines = [".model one_m d_pullup", ".model zero_m d_pulldown"]
    for index, (node, value) in enumerate(bits.items()):
        lines.append(f"A{prefix}{index} {node} {'one_m' if value else 'zero_m'}")
    return lines


def reference_source(t_start, cycles, jump_at, jump_s, edge=20e-12):
    """The reference source's PWL (times in s, levels as the text {vdd}): a 250 MHz square wave
    whose rising steps are centred on t_start + k T_ref, and from cycle jump_at on later by jump_s
    (a phase step of the reference), falling half a period after each."""
    if not 0 < jump_at < cycles or not abs(jump_s) < T_REF / 4:
        raise ValueError(f"reference_source: a phase step of {jump_s:.3g} s at cycle {jump_at} of {cycles}")
    points = [(0.0, "0")]
    for k in range(cycles):
        t = t_start + k * T_REF + (jump_s if k >= jump_at else 0.0) - edge / 2
        points += [(t, "0"), (t + edge, "{vdd}"), (t + T_REF / 2, "{vdd}"), (t + T_REF / 2 + edge, "0")]
    return "PWL(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def reference_lines(t_start=T_START, reset=True, jump=None):
    """The 250 MHz reference with real edges, its first rising step centred on t_start: a source
    through 100 ohm into two kit inverters (bench supply). reset: the logic's reset pulse; without
    it rst_n stays high (the logic started in lock by its wrapper). jump: (cycles, cycle, s), a
    phase step of the reference at that cycle (reference_source)."""
    rst = (f"Vrst rstn_a 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0 {RESET_END:.4g} 0 {RESET_END + 20e-12:.4g} {{vdd}})"
           if reset else "Vrst rstn_a 0 {vdd}")
    source = (reference_source(t_start, *jump) if jump else
              f"PULSE(0 {{vdd}} {t_start - 10e-12:.6g} 20p 20p {T_REF / 2 - 20e-12:.4g} {T_REF:.4g})")
    return [
        "Vbench vddb 0 {vdd}",
        f"Vrefs refs 0 {source}",
        "Rref refs refi 100",
        "Xrefa refi vddb 0 refn INVx2_ASAP7_75t_L_cdl",
        "Xrefb refn vddb 0 ref INVx4_ASAP7_75t_L_cdl",
        "Cw_refi refi 0 {cw}", "Cw_refn refn 0 {cw}", "Cw_ref ref 0 {cw}",
        # rst_n: high, a reset pulse from 0.5 ns, released at RESET_END (the logic's asynchronous
        # reset acts on its falling edge, as at power-up)
        rst,
    ]


def tdc_lines(div_net):
    q = " ".join(f"q{k}" for k in range(NTAP - 1, -1, -1))
    return [f"Xtdc vdd 0 ref {div_net} {q} ckr tdc"]


def din_nets(settle):
    """The digital nodes of the logic's input word, bit 0 first (rtl/cosim/adpll_cosim.v's table)."""
    bits = ["d_ckr", "d_rstn", "d_zero" if settle else "d_div"]
    bits += [f"d_q{k}" for k in range(NTAP)]
    bits += [f"d_ra{k}" for k in range(4)] + [f"d_rw{k}" for k in range(8)] + ["d_rwe"]
    if settle:  # rtl/cosim/settle_cosim.v: din[48] ref, din[49] ck
        bits += ["d_ref", "ck_div"]
    return bits


def dout_nets(settle):
    """The digital nodes of the logic's output word, bit 0 first."""
    bits = [f"d_row_on{k}" for k in range(4)] + [f"d_row_sel{k}" for k in range(4)]
    bits += [f"d_col{k}" for k in range(8)] + [f"d_fine{k}" for k in range(8)] + ["d_dith"]
    bits += [f"d_p{k}" for k in range(5)] + ["d_restart", "d_lock", "d_lol", "d_calfail"]
    bits += [f"d_e{k}" for k in range(5)] + [f"d_st{k}" for k in range(4)] + [f"d_i{k}" for k in range(12)]
    bits += [f"d_rd{k}" for k in range(8)]
    if settle:  # dout[63]: div of the behavioural divider
        bits += ["d_divo"]
    return bits


def config_bits(settle):
    """The register bus held idle (no write: the registers keep the straps the library was built
    with), and the settling model's unused div input."""
    bits = {f"d_ra{k}": 0 for k in range(4)} | {f"d_rw{k}": 0 for k in range(8)} | {"d_rwe": 0}
    if settle:
        bits["d_zero"] = 0
    return bits


def logic_lines(settle, preset_n, preset_fine, gains, so=None):
    """The logic through d_cosim, its inputs through adc bridges, constants from pull-ups and -downs.

    Without a library `so`, one is built with the preset codes and the normalised gains as register
    straps, starting from reset."""
    so = so or lock_logic(preset_n, preset_fine, gains, settle=settle, start_locked=False)
    if not so.is_file():
        raise OSError(f"{so} is missing: run make first")
    din, dout = din_nets(settle), dout_nets(settle)
    analog = ["ckr", "rstn_a"] + ([] if settle else ["div"]) + [f"q{k}" for k in range(NTAP)] + (["ref"] if settle else [])
    digital = ["d_ckr", "d_rstn"] + ([] if settle else ["d_div"]) + [f"d_q{k}" for k in range(NTAP)] + (["d_ref"] if settle else [])
    lines = bridges_in(analog, digital, "adc_in")
    lines += constants(config_bits(settle), "k")
    lines += cosim_lines("logic", so, din[::-1], dout[::-1])
    return lines


def control_drivers(prefix, supply="vdd"):
    """The logic's DCO controls through dac bridges into kit buffers (x2), which drive the block."""
    digital = control_nets("d_")
    analog = control_nets("a_")
    lines = bridges_out(digital, analog, "dac_ctl")
    for a_net, net in zip(analog, control_nets(prefix)):
        lines.append(f"Xb_{net} {a_net} {supply} 0 {net} BUFx2_ASAP7_75t_L_cdl")
        lines += [f"Cw_{a_net} {a_net} 0 {{cw}}", f"Cw_{net} {net} 0 {{cw}}"]
    return lines


# ---------------------------------------------------------------- runs

# Solver settings: trap; chgtol makes the step control see the charge of the 0.15 fF wire loads
# (at its default the step runs past the TDC's samplers' regeneration and Newton fails,
# doc/failures/tdc-loop-timestep.md); rshunt gives dummy devices' inner nodes a path. The settling
# run's samplers decide near balance every cycle once locked: with a free step it stopped on its
# time step there, and a 10 ps largest step took it through at tt (doc/failures/loop-solver-cost.md).
# The transistor run's 3 ps largest step is the DCO's (about 55 points a 6 GHz period).
# gmin 1e-10 S (70 pA at vdd) moved the transistor run's edges by under 0.1 ps; the transistor
# run's stops at ff on its time step came from the adc bridges' single threshold (bridges_in). The
# settling run still stopped at ff with a 10 ps largest step (at 82.7 to 203.9 ns in five runs) and
# went through with 5 ps (17 CPU s a cycle against about 11). At ss, 10 ps went through but read
# the static error -5.6 ps against -2.2 at 5 ps and the phase step's overshoot 22.4 ps against
# 18.4 (a TDC step is 10.1 ps), so every corner takes 5 ps (doc/failures/loop-ff-timestep.md).
SETTLE_STEP = {"tt": "5p", "ss": "5p", "ff": "5p"}   # the settling run's largest step
OPTIONS_SETTLE = "method=trap klu rshunt=1e9 itl4=100 abstol=1e-10 vntol=1e-5 chgtol=1e-16 gmin=1e-10"
# The transistor run takes chgtol 1e-16 as the settling run does: with 1e-15 it stopped at ff on its
# time step at 17.743 ns from either sign of offset (doc/failures/loop-ff-timestep.md); tighter, not looser.
OPTIONS_TRAN = "method=trap klu rshunt=1e9 itl4=100 abstol=1e-10 vntol=1e-5 chgtol=1e-16 gmin=1e-10"


def run_deck(name, lines, stop, save, minutes, max_step, options, meas=(), stop_when=None):
    """Run one transient deck; returns (measures, CPU seconds of its ngspice, last time point).

    stop_when: (node, level) ends the transient early once v(node) rises past level."""
    digital = (control_nets("d_") + bus_nets("d_e", "", 5) + bus_nets("d_st", "", 4) + bus_nets("d_i", "", 12)
               + ["d_lock", "d_restart", "d_ckr"])
    halt = f"stop when v({stop_when[0]}) > {stop_when[1]:.4g}\n" if stop_when else ""
    saved = list(save) + ([stop_when[0]] if stop_when else [])
    body = "\n".join([*lines, *meas]) + f"""
.options {options}
.save {' '.join(f'v({node})' for node in saved)} i(Vip)
.control
set wr_singlescale
option numdgt=12
{halt}tran 1p {stop:.6g} 0 {max_step}
wrdata {name}.dat {' '.join(f'v({node})' for node in save)}
eprvcd {' '.join(digital)} > {name}.vcd
quit
.endc
"""
    values, cpu = spicelib.run_timed(name, body, minutes=minutes)
    wave = measure.read_wrdata(spicelib.workdir() / f"{name}.dat", [f"v({node})" for node in save], single_scale=True)
    return values, cpu, float(wave["time"][-1])


# The first estimate of the code of 6 GHz at each corner (the DCO bench's preset codes); a local
# run that does not put the preset at its centre code is run again around the code it points to.
LOCAL_RUNS = 3


def local_law(seg, n):
    """A local run's segments around code n -> ({n': f(n', 0) GHz}, {n': K_f(n') MHz, fine 0 -> 255}).

    Raises ValueError when a code of the run is missing or a fine gain is not positive."""
    import dco
    f = {(s["n"], s["fine"], s["dith"]): s["f_ghz"] for s in seg}
    try:
        f0 = {k: f[(k, 0, 0)] for k in (n - 1, n, n + 1)}
        kf = {k: (f[(k, dco.FINE_MAX, 0)] - f0[k]) / dco.FINE_MAX * 1e3 for k in f0}
    except KeyError as missing:
        raise ValueError(f"local_law: the run has no segment at code {missing}") from None
    if any(v <= 0 for v in kf.values()):
        raise ValueError("local_law: a fine gain is not positive")
    return f0, kf


def local_preset(f0, kf, f_ghz=N_DIV * F_REF / 1e9):
    """The preset (n, m) among the local run's codes (as dco.preset picks it over the whole sweep),
    or None when none of them reaches f_ghz with its fine code inside the preset window."""
    import dco
    try:
        return dco.preset(lambda k: f0.get(k, 1e9), lambda k: kf.get(k, 1.0), f_ghz)
    except ValueError:
        return None


def next_centre(f0, kf, n, f_ghz=N_DIV * F_REF / 1e9):
    """Where the code of f_ghz at mid-window lies, from the local run's coarse step (a whole code)."""
    import dco
    kc = (f0[n + 1] - f0[n - 1]) / 2
    if kc <= 0:
        raise ValueError("next_centre: f at fine 0 does not rise with the coarse code")
    target = f_ghz - kf[n] * 1e-3 * dco.PRESET_MID
    return int(min(dco.UNITS - 1, max(1, n + round((target - f0[n]) / kc))))


def find_preset(run, n_first, runs=LOCAL_RUNS):
    """Local runs until one has the preset at its centre code: run(n) gives the segments of a local
    run around n. Returns (n, m, segments of that run, runs made). Raises when `runs` runs do not."""
    n, seen = n_first, []
    for k in range(runs):
        seen.append(n)
        seg = run(n)
        f0, kf = local_law(seg, n)
        found = local_preset(f0, kf)
        if found is not None and found[0] == n:
            return found[0], found[1], seg, k + 1
        n = found[0] if found is not None else next_centre(f0, kf, n)
        if n in seen:
            raise ValueError(f"find_preset: the local runs at codes {seen} do not settle on a preset")
    raise ValueError(f"find_preset: no preset at the centre of {runs} local runs (codes {seen})")


def behavioural_law(local_seg, preset_seg, n, m):
    """The behavioural DCO's parameters (model/dco_beh.sp) from the local run around n and the preset
    run at (n, m), and the coarse step there (MHz a unit, central difference).

    Its coarse shape is the quadratic through f(n-1, 0), f(n, 0), f(n+1, 0) (k3 = 0); its fine gain
    the preset run's step (m - PRESET_STEP -> m + PRESET_STEP, long windows), and its offset puts it
    at the frequency measured at the preset code: near the lock point it is the transistor DCO's
    local law."""
    import dco
    f0, _ = local_law(local_seg, n)
    f = {(s["n"], s["fine"], s["dith"]): s["f_ghz"] for s in preset_seg}
    try:
        lo, hi, at = (f[(n, m + d, 0)] for d in (-dco.PRESET_STEP, dco.PRESET_STEP, 0))
    except KeyError as missing:
        raise ValueError(f"behavioural_law: the preset run has no segment at code {missing}") from None
    kf = (hi - lo) / (2 * dco.PRESET_STEP) * 1e3
    if kf <= 0:
        raise ValueError("behavioural_law: the fine gain at the preset is not positive")
    c2, c1, c0 = np.polyfit([n - 1, n, n + 1], [f0[n - 1], f0[n], f0[n + 1]], 2)
    p = {"f0": float(c0), "k1": float(c1) * 1e3, "k2": float(c2) * 1e6, "k3": 0.0, "kf": kf}
    p["f0"] += at - dco.model_f_ghz(p, n, m)
    kc = (f0[n + 1] - f0[n - 1]) / 2 * 1e3
    return p, kc


def dco_fit():
    """Runs of the transistor DCO at this corner: (figures, the behavioural DCO's parameters, the
    preset codes, kc_ratio, the code's latency (s), the law over the cold start's span).

    The sweep (run dco_sweep, as bench dco runs it) gives the law over the codes that the model's
    cold start visits (the band search from the reset preset, and the second K_c / K_f point at
    N = 12), which the model holds to their span (R39), and the preset as bench dco finds it; a
    local run around the preset (n-1, n, n+1 at fine 0 and 255) and the preset run give the
    settling run's local law there and the code's latency."""
    import dco
    import model
    cpu = []
    vdd = spicelib.param("vdd")
    seg_sweep, seconds, _ = dco.run_plan("dco_sweep", dco.sweep_plan(spicelib.corner()), vdd)
    cpu.append(seconds)
    sweep = dco.sweep_figures(seg_sweep, vdd)
    f0s, kfs = dco.local_law(seg_sweep)
    first, _ = dco.preset(f0s, kfs, N_DIV * F_REF / 1e9)

    def run(n):
        seg, seconds = dco.local_run(n, name=f"dco_local_{n}")
        cpu.append(seconds)
        return seg
    # the fine row's shape at the codes of 3 and 6 GHz (the cold start's law), beside the local runs
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(1) as pool:
        shapes = pool.submit(dco.shape_runs, f0s, kfs)
        n, m, seg, count = find_preset(run, first)
        preset_seg, code_delay, seconds = dco.preset_run(n, m)
        shape_fig = dco.shape_figures(shapes.result())
    cpu.append(shape_fig["sec_shape"])
    law = model.dco_law(dict(sweep, **shape_fig))
    p, kc = behavioural_law(seg, preset_seg, n, m)
    fig = {"f_preset_ghz": dco.model_f_ghz(p, n, m), "local_runs": count, "local_cpu_s": sum(cpu) + seconds,
           "code_delay_measured_ps": code_delay * 1e12,
           "kc_mhz": kc, "kf_mhz": p["kf"], "kckf_min": sweep["kckf_min"], "kckf_max": sweep["kckf_max"],
           "fine_shape_inl": shape_fig["fine_shape_inl"],
           "f_high_ghz": sweep["f_high_ghz"]}
    return fig, p, n, m, max(1, round(kc / p["kf"])), dco.model_latency(code_delay), law


RESET_SYNC = 2          # ckr edges of the logic's reset synchroniser before its first update


def first_compared(preset_n):
    """The reference cycle (from the one at T_START) whose rising edge the first div edge after
    the settling run's restart is compared with: reset's cycle, the reset synchroniser's two ckr
    edges, the preset walk of at most 7 units an update, the release at the next ckr, taken by the
    divider at the next ref edge, and N - 1/2 ck periods later the first div edge."""
    return 1 + RESET_SYNC + -(-preset_n // 7) + 2


def settle_deck(p, preset_n, preset_fine, gains, div_delay_s, cycles, phase_step_s):
    """The settling run: behavioural DCO and divider, TDC on transistors, logic through d_cosim; the
    reference steps later by phase_step_s at the first compared edge (a phase step of -phase_step_s
    on top of the restart's own offset)."""
    params = " ".join(f"{key}={value:.8g}" for key, value in p.items())
    lines = [".include " + str(ROOT / "model" / "dco_beh.sp"), ".include kit.sp",
             "Vip vdd 0 {vdd}", *reference_lines(jump=(cycles + 1, first_compared(preset_n), phase_step_s)),
             f"Xdco vdd vdd_dco 0 {' '.join(control_nets(''))} ck_div ck_out dco_beh {params}",
             *control_drivers(""),
             *logic_lines(True, preset_n, preset_fine, gains),
             # the behavioural divider's output: its fitted ck-to-div delay, then a kit buffer into the TDC
             f"Adivd d_divo d_divd divdly_m",
             f".model divdly_m d_buffer rise_delay={div_delay_s:.4g} fall_delay={div_delay_s:.4g}",
             *bridges_out(["d_divd"], ["a_div"], "dac_div"),
             "Xbdiv a_div vdd 0 div BUFx4_ASAP7_75t_L_cdl",
             "Cw_a_div a_div 0 {cw}", "Cw_div div 0 {cw}",
             *tdc_lines("div"),
             *[f"Cq{k} q{k} 0 0.5f" for k in range(NTAP)],
             # the run's end: lock, LOCK_AFTER reference cycles late, on a bench node (the run stops
             # at 3/4 vdd: the bridge gives an unknown level as vdd/2)
             "Alockd d_lock d_lockd lockdly_m",
             f".model lockdly_m d_buffer rise_delay={LOCK_AFTER * T_REF:.4g} fall_delay=1e-12",
             *bridges_out(["d_lockd"], ["lock_end"], "dac_lockd")]
    return lines, T_START + cycles * T_REF


def compared_cycles(ref, div):
    """The reference edges that measure.phase_error pairs with a div edge, and their errors div -
    ref (s): (reference edge times, errors), one of each a compared cycle."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    err = measure.phase_error(ref, div)
    # phase_error's own rule for the edges it keeps: within half a period of the div record
    t_ref = measure.periods(ref)
    half = 0.5 * np.concatenate([t_ref, t_ref[-1:]])
    refs = ref[(ref >= div[0] - half) & (ref <= div[-1] + half)]
    if len(refs) != len(err):
        raise ValueError("compared_cycles: the compared reference edges do not match the errors")
    return refs, err


def decoded_e(nodes, refs, t_end):
    """The logic's decoded error e of each compared cycle, as the runs read it from the d_e bus
    (dbg_e, rtl/adpll_ctrl.sv): e is decoded from the cycle's taps at the ckr rising edge that
    follows its reference edge, and dbg_e shows it one ckr later, so it is read 0.5 ns after the
    second ckr rising edge after the reference edge. NaN for a cycle whose read falls past t_end
    (the run's last time point)."""
    ckr_t, ckr_v = nodes["d_ckr"]
    rises = ckr_t[ckr_v == 1]
    e = np.full(len(refs), np.nan)
    for i, r in enumerate(refs):
        after = rises[(rises > r) & (rises < r + 2 * T_REF)]
        if len(after) == 2 and after[1] + 0.5e-9 <= t_end:
            e[i] = vcd.signed(vcd.bus(nodes, bus_nets("d_e", "", 5), [after[1] + 0.5e-9]), 5)[0]
    return e


def analyse_settle(name, fig_step_ps, thresholds_s):
    """Lock decision of the settling run, and the TDC's zero as the run reads it.

    thresholds_s: the TDC bench's 32 thresholds. Over the run's locked cycles (the last LOCK_HOLD
    compared cycles whose e is read) the shift of those thresholds that best explains the logic's
    decoded e against the measured div - ref (tdc_shift_fit); the zero (tdc_zero_bin, shifted) is
    the static error: the loop rests in the dead zone about it, whatever the record's length."""
    folder = spicelib.workdir()
    wave = measure.read_wrdata(folder / f"{name}.dat", ["v(ref)", "v(div)"], single_scale=True)
    vdd = spicelib.param("vdd")
    ref = measure.edges(wave["time"], wave["v(ref)"], vdd / 2, rising=True)
    div = measure.edges(wave["time"], wave["v(div)"], vdd / 2, rising=True)
    nodes = vcd.read(folder / f"{name}.vcd")
    lock_times, lock_values = nodes["d_lock"]
    lock_end = int(vcd.value_at(nodes["d_lock"], [wave["time"][-1]])[0])
    rise = lock_times[(lock_values == 1)]
    # the measured error over the end of the run: LOCK_HOLD cycles within 4 TDC steps of their mean
    # (a cycle slip or an error past half a reference period there is no lock, not a crash)
    tail = ref[-(LOCK_HOLD + 2):]
    try:
        refs, err = compared_cycles(tail, div)
        ok, settled_at = measure.locked(err - np.mean(err[-LOCK_HOLD:]), 4 * fig_step_ps * 1e-12, LOCK_HOLD)
    except ValueError as error:
        print(f"loop bench: the settling run did not settle: {error}", file=sys.stderr)
        refs, err, ok, settled_at = None, None, False, None
    out = {"err": err, "lock_end": lock_end, "lock_rise": rise[0] if len(rise) else None, "settled": ok,
           "fit": None, "zero_s": None, "static_ps": None}
    if ok:
        try:
            e = decoded_e(nodes, refs, float(wave["time"][-1]))
            read = np.isfinite(e)
            dt, e = err[read][-LOCK_HOLD:], e[read][-LOCK_HOLD:]
            if len(dt) < LOCK_HOLD // 2:
                raise ValueError(f"tdc_shift_fit: {len(dt)} locked cycles with e read, fewer than {LOCK_HOLD // 2}")
            out["fit"] = tdc_shift_fit(thresholds_s, dt, e.astype(int))
            out["fit"]["cycles"] = len(dt)
            out["zero_s"] = tdc_zero_bin(thresholds_s) + out["fit"]["shift_s"]
            out["static_ps"] = out["zero_s"] * 1e12
        except ValueError as error:
            print(f"loop bench: no TDC zero from the settling run: {error}", file=sys.stderr)
    return out


# ---------------------------------------------------------------- the TDC's zero in the loop

E_ZERO_ONES = NTAP // 2   # rtl/tdc_decode.sv: e = ones - 16 (saturating at +15), so e = 0 is 16 ones


def checked_thresholds(th):
    """The TDC's thresholds as an array; ValueError unless 32 finite, strictly rising values."""
    th = np.asarray(th, dtype=float)
    if th.shape != (NTAP,) or not np.all(np.isfinite(th)) or np.any(np.diff(th) <= 0):
        raise ValueError(f"the TDC's thresholds must be {NTAP} finite, strictly rising values")
    return th


def tdc_zero_bin(th):
    """Centre (s) of the TDC's e = 0 bin: between the thresholds where the count of ones reaches
    16 (th[15], the 16th tap) and 17 (th[16]), tap k reading 1 when div - ref > th[k]."""
    th = checked_thresholds(th)
    return 0.5 * (th[E_ZERO_ONES - 1] + th[E_ZERO_ONES])


def tdc_decode(th, dt):
    """The logic's e (rtl/tdc_decode.sv) for div - ref dt (s) on thresholds th: the count of
    thresholds below dt, less 16, at most +15."""
    ones = np.searchsorted(checked_thresholds(th), np.asarray(dt, dtype=float), side="left")
    return np.minimum(ones - E_ZERO_ONES, E_ZERO_ONES - 1)


def tdc_shift_fit(th, dt_s, e):
    """The shift s (s) of the thresholds (th + s) that best explains the decoded errors e against
    the measured div - ref dt_s, cycle by cycle.

    Each cycle's e allows s in an interval (its div - ref less the thresholds that bound its count
    of ones; e = +15 is 31 or 32 ones, e = -16 none). s is the middle of the shifts that explain
    the most cycles (their common part: every cycle's, when the record is consistent), the least
    summed distance to the other cycles' intervals deciding between such parts. Returns {shift_s,
    misfit_s: the largest distance of a cycle's interval from s (0: every cycle explained),
    missed: the cycles not explained, span_s: the width of the shifts that fit as well}.
    ValueError on a record that is empty, of unequal lengths, not finite, with an e outside
    -16..+15 or not whole, or whose every cycle saturates the line (no shift to place)."""
    th = checked_thresholds(th)
    dt = np.asarray(dt_s, dtype=float)
    e = np.asarray(e, dtype=float)
    if dt.ndim != 1 or dt.shape != e.shape or not len(dt) or not np.all(np.isfinite(dt)) or not np.all(np.isfinite(e)):
        raise ValueError("tdc_shift_fit: div - ref and e must be finite records of one length, not empty")
    if np.any(e != np.round(e)) or np.any(e < -E_ZERO_ONES) or np.any(e > E_ZERO_ONES - 1):
        raise ValueError("tdc_shift_fit: e must be whole and within -16..+15")
    ones = e.astype(int) + E_ZERO_ONES
    bound = np.concatenate([[-np.inf], th, [np.inf]])     # bound[n] = th[n - 1], bound[n + 1] = th[n]
    lo = bound[ones]
    hi = np.where(e == E_ZERO_ONES - 1, np.inf, bound[ones + 1])
    s_lo, s_hi = dt - hi, dt - lo                          # th[n-1] + s < dt <= th[n] + s
    if not np.any(np.isfinite(s_lo) & np.isfinite(s_hi)):
        raise ValueError("tdc_shift_fit: every cycle saturates the line: no shift to place")

    def miss(s):
        return np.maximum(0.0, np.maximum(s_lo - s, s - s_hi))
    # candidates: every interval's ends, the middles between them and a step past the outermost
    ends = np.unique(np.concatenate([s_lo[np.isfinite(s_lo)], s_hi[np.isfinite(s_hi)]]))
    step = (th[-1] - th[0]) / (NTAP - 1)
    cand = np.sort(np.concatenate([ends, 0.5 * (ends[1:] + ends[:-1]), [ends[0] - step, ends[-1] + step]]))
    missed = np.array([np.count_nonzero(miss(s) > 0) for s in cand])
    cost = np.array([miss(s).sum() for s in cand])
    best = (missed == missed.min()) & (cost <= cost[missed == missed.min()].min() + 1e-18)
    # the widest run of neighbouring best candidates (one part of the shift axis)
    runs, start = [], None
    for i, ok in enumerate(np.append(best, False)):
        if ok and start is None:
            start = i
        elif not ok and start is not None:
            runs.append((cand[i - 1] - cand[start], start, i - 1))
            start = None
    _, first, last = max(runs)
    shift = 0.5 * (cand[first] + cand[last])
    m = miss(shift)
    return {"shift_s": float(shift), "misfit_s": float(m.max()), "missed": int(np.count_nonzero(m > 0)),
            "span_s": float(cand[last] - cand[first])}


# ---------------------------------------------------------------- the model against the settling run

SETTLE_BAND_STEPS = 2   # the settling band: within 2 TDC steps of the final value
SETTLED_TAIL = 8        # a settled record ends with at least 8 cycles inside the band (as the model's step task)


def step_figures(err_s, band_s, final_s, t_ref=T_REF, settled_tail=SETTLED_TAIL):
    """Settling time (ns) and overshoot (ps) of a phase step's per-cycle error div - ref (s), cycle 0
    at time 0, about the given final value final_s (s; the TDC's zero as the settling run reads it,
    tdc_loop_zero_ps: not a mean of the record's end, which lies anywhere in the quantiser's dead
    zone and so moves with the record's length).

    Settling time: k T_ref, where cycle k is the first from which the error stays within band_s
    of the final value to the end. Overshoot: the largest excursion past the final value on the
    side opposite to the initial error (0 when none). Raises ValueError on an empty, short or not
    finite record or final value, an initial error inside the band (no step), or a record still
    outside the band within its last settled_tail cycles."""
    e = np.asarray(err_s, dtype=float)
    if e.ndim != 1 or len(e) < settled_tail + 2 or not np.all(np.isfinite(e)):
        raise ValueError(f"step_figures: the trajectory is missing, shorter than {settled_tail + 2} cycles or not finite")
    if not band_s > 0:
        raise ValueError("step_figures: the band must be positive")
    if not np.isfinite(final_s):
        raise ValueError("step_figures: the final value is not finite")
    d = e - final_s
    if abs(d[0]) <= band_s:
        raise ValueError("step_figures: the initial error lies inside the band: no step to settle")
    k = int(np.nonzero(np.abs(d) > band_s)[0][-1]) + 1
    if k > len(e) - settled_tail:
        raise ValueError(f"step_figures: the error leaves the band within the last {settled_tail} cycles")
    overshoot = max(0.0, float(np.max(-np.sign(d[0]) * d)))
    return k * t_ref * 1e9, overshoot * 1e12


def relative_error_pct(model, transistor):
    """|model - transistor| / transistor x 100; raises when the transistor's figure is not positive."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise ValueError(f"relative_error_pct: the transistor's figure {transistor:g} gives no relative error")
    return abs(model - transistor) / transistor * 100


def compare_step(model_err, tran_err, band_s, final_s):
    """The model's and the settling run's trajectories through step_figures, about the one final
    value final_s: the six figures."""
    model_settle, model_over = step_figures(model_err, band_s, final_s)
    tran_settle, tran_over = step_figures(tran_err, band_s, final_s)
    return {"model_settle_ns": model_settle, "tran_settle_ns": tran_settle,
            "model_overshoot_ps": model_over, "tran_overshoot_ps": tran_over,
            "settle_err_pct": relative_error_pct(model_settle, tran_settle),
            "overshoot_err_pct": relative_error_pct(model_over, tran_over)}


def read_trajectory(path):
    """The model's step file (`cycle div_minus_ref_s e fine coarse` a line, '#' comments): {err (s),
    e, fine, coarse} arrays, one value a cycle; raises on a missing or empty file, a garbled line or
    a cycle out of order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"read_trajectory: {path} does not exist")
    rows = []
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise ValueError(f"read_trajectory: {path}:{lineno}: not numbers") from None
        if len(values) != 5 or not all(np.isfinite(values)):
            raise ValueError(f"read_trajectory: {path}:{lineno}: {len(values)} fields, not 5 finite numbers")
        rows.append(values)
    if not rows:
        raise ValueError(f"read_trajectory: {path} holds no cycle")
    rows = np.array(rows)
    if np.any(np.diff(rows[:, 0]) != 1):
        raise ValueError(f"read_trajectory: {path}: the cycles do not follow one another")
    return {"err": rows[:, 1], "e": rows[:, 2], "fine": rows[:, 3], "coarse": rows[:, 4]}


def settle_trajectory(name):
    """The settling run's per-cycle div - ref (s) from its first div edge (after the restart) to its end."""
    wave = measure.read_wrdata(spicelib.workdir() / f"{name}.dat", ["v(ref)", "v(div)"], single_scale=True)
    vdd = spicelib.param("vdd")
    ref = measure.edges(wave["time"], wave["v(ref)"], vdd / 2, rising=True)
    div = measure.edges(wave["time"], wave["v(div)"], vdd / 2, rising=True)
    return measure.phase_error(ref, div)


def step_params(p, preset_n, code_delay_s, div_delay_s, tdc_fig, shift_s=0.0, law=None):
    """The model's parameter file for the settling run: the behavioural DCO's law as the run has it
    (one fine gain, held to the local run's codes n-1 .. n+1), or with law (model.dco_law of the
    sweep: the cold start's file) that law over its span, and this bench's measured delays and TDC
    transfer: its step and zero code, and
    its 32 thresholds (tdc_thresholds_s, which the model's TDC takes in place of the step's uniform
    law) shifted by shift_s (0: as the TDC bench measured them; the step's file: by the shift that
    the settling run reads, tdc_shift_fit, so that the model's e = 0 bin sits where the run's does)."""
    import model
    th = checked_thresholds(tdc_fig["tdc_thresholds_s"]) + shift_s
    values = {"corner": spicelib.corner(), "f_ref_hz": F_REF, "units": model.UNITS,
              "dco_f0_hz": [p["f0"] * 1e9, p["k1"] * 1e6, p["k2"] * 1e3, p["k3"]],
              "dco_kf_n": [preset_n - 1, preset_n, preset_n + 1], "dco_kf_hz": [p["kf"] * 1e6] * 3,
              "dco_span_n": [preset_n - 1, preset_n + 1],
              "dco_shape_n": [preset_n], "dco_shape_m": [0, 128, 255], "dco_shape_g": [0.0, 128 / 255, 1.0],
              "code_delay_s": code_delay_s, "div_delay_s": div_delay_s, "div_restart_frac": 0.0,
              "tdc_step_s": tdc_fig["tdc_step_ps"] * 1e-12, "tdc_zero_code": tdc_fig["tdc_zero_code"],
              "tdc_offset_s": 0.0, "dco_pn_dbc_1mhz": None, "dco_flicker_corner_hz": None}
    comments = {"dco_f0_hz": "the settling run's behavioural DCO (local runs)", "dco_kf_hz": "its one fine gain",
                "dco_span_n": "the local run's codes", "dco_shape_g": "linear, as the behavioural DCO's fine row",
                "code_delay_s": "measured: fine step at the preset code", "div_delay_s": "run div_count",
                "div_restart_frac": "not measured here: the step takes the first edge's phase from the run",
                "tdc_zero_code": "not used: the thresholds below give the transfer",
                "tdc_offset_s": "none: the thresholds carry it", "dco_pn_dbc_1mhz": "none: the settling run's devices are silent in transient",
                "dco_flicker_corner_hz": "none: as the settling run"}
    if law is not None:
        values.update({key: law[key] for key in ("dco_f0_hz", "dco_kf_n", "dco_kf_hz", "dco_span_n", "dco_shape_n",
                                                 "dco_shape_m", "dco_shape_g")})
        comments.update({"dco_f0_hz": f"run dco_sweep, fine 0: the cubic over codes {law['dco_span_n'][0]} .. "
                                      f"{law['dco_span_n'][1]}, largest error {law['fit_max_hz'] / 1e6:.1f} MHz",
                         "dco_kf_hz": "run dco_sweep: fine 0 -> 255", "dco_span_n": "the cubic's fitted codes",
                         "dco_shape_g": "runs dco_shape: g(m) = (f(m) - f(0)) / (f(255) - f(0)), a row for each code"})
    where = "run tdc_transfer" if shift_s == 0 else f"run tdc_transfer, shifted {shift_s * 1e12:+.3f} ps as the settling run reads them"
    return (model.params_text(values, comments) + f"# the TDC's thresholds (s), tap k reading 1 when div - ref > th[k]: {where}\n"
            + "tdc_thresholds_s = " + " ".join(f"{t:.9e}" for t in th) + "\n")


def model_step(coarse, fine, gains, tran_err, final_s, params_text):
    """The model (on loop_model_step.params, written here from params_text) from the settling run's
    start (coarse and fine preset, the run's GF and KCKF, the first div edge's phase): its per-cycle
    div - ref (s) over as many cycles as the run has, and its own figures about final_s."""
    import model
    folder = spicelib.workdir()
    params = folder / "loop_model_step.params"
    params.write_text(f"# loop model parameters for the settling run's phase step at corner {spicelib.corner()}\n" + params_text)
    out = folder / "loop_model_step.txt"
    if out.exists():
        out.unlink()
    args = ["--coarse", coarse, "--fine", fine, "--phase-s", f"{tran_err[0]:.6e}", "--final-s", f"{final_s:.6e}",
            "--cycles", len(tran_err), "--out", out, "--gf", gains["GF"], "--kckf", gains["KCKF"]]
    figures = model.run_model(model.MODEL, params, "step", args, ["step_settle_ns", "step_overshoot_ps"], cwd=folder)
    got = read_trajectory(out)
    if got["coarse"][0] != coarse:
        raise ValueError(f"the model's step starts at coarse {got['coarse'][0]:.0f}, not at the run's {coarse}")
    if len(got["err"]) != len(tran_err):
        raise ValueError(f"the model's step gave {len(got['err'])} cycles, the settling run {len(tran_err)}")
    return got["err"], figures


# The settling run's phase step: the reference jumps at the first compared edge so that the first
# compared error is about FIRST_STEPS TDC steps (div early), inside the 16 steps of the line and
# large enough for an overshoot of several steps (with six steps it was under half a step, inside
# the quantiser's dead zone: failure note "loop: the step's final value taken as a mean of the
# record's end"). The jump is the restart's own offset plus FIRST_STEPS steps. The offset is the
# first compared div - ref of a short run of the same settling deck with no jump, to OFFSET_PAST
# cycles past that edge (run loop_offset): it follows the DCO's phase at the divider's release,
# which the preset walk, the DCO's fit and the divider move (a table of 22 December left a first
# error of -3.8 steps at ff once the fine row changed).
FIRST_STEPS = 13
OFFSET_PAST = 4


def phase_step_s(offset_s, step_s):
    """The reference's jump (s, later when positive) at the settling run's first compared edge for a
    first error of -FIRST_STEPS TDC steps of step_s (s), from the restart's own offset offset_s (the
    first compared div - ref with no jump). Raises on an offset that is not finite or past a
    quarter of T_ref, or a step that is not positive."""
    if not (np.isfinite(offset_s) and abs(offset_s) < T_REF / 4):
        raise ValueError(f"phase_step_s: the restart's offset {offset_s!r} s")
    if not (np.isfinite(step_s) and step_s > 0):
        raise ValueError("phase_step_s: the TDC step must be positive")
    return offset_s + FIRST_STEPS * step_s


def tran_deck(preset_n, preset_fine, gains, ic, stop, t_start=T_START, so=None, offset_s=0.0):
    """The transistor run: every analog block on transistors, the logic through d_cosim. With a
    logic library `so` built to start in lock, rst_n stays high; else the logic starts from reset.
    offset_s: a phase offset div - ref put in from the reference's second edge on (the reference
    steps earlier by offset_s there), the first edge that a whole division is compared with."""
    p = " ".join(f"p{k}" for k in range(4, -1, -1))
    cycles = int(np.ceil((stop - t_start) / T_REF)) + 2
    jump = (cycles, 1, -offset_s) if offset_s else None
    lines = [".include kit.sp", "Vip vdd 0 {vdd}", *reference_lines(t_start, reset=so is None, jump=jump),
             "Xbias vdd 0 vdd_dco bias",
             f"Xdco vdd vdd_dco 0 {' '.join(control_nets(''))} ck_div ck_out dco",
             "Xob vdd 0 ck_out out outbuf",
             "Cload out 0 20f",
             f"Xdiv vdd 0 ck_div ref restart {p} div divider",
             *tdc_lines("div"),
             *[f"Cq{k} q{k} 0 0.5f" for k in range(NTAP)],
             *control_drivers(""),
             # the divider's controls from the logic, through kit buffers like the DCO's
             *bridges_out(["d_restart"] + [f"d_p{k}" for k in range(4, -1, -1)],
                          ["a_restart"] + [f"a_p{k}" for k in range(4, -1, -1)], "dac_div"),
             *[f"Xb_{net} a_{net} vdd 0 {net} BUFx2_ASAP7_75t_L_cdl" for net in ["restart"] + [f"p{k}" for k in range(5)]],
             *[f"Cw_a_{net} a_{net} 0 {{cw}}" for net in ["restart"] + [f"p{k}" for k in range(5)]],
             *logic_lines(False, preset_n, preset_fine, gains, so),
             *ic]
    return lines, stop


# The register straps of the loop runs' logic (rtl/cosim/adpll_cosim.v): EN | BAND_OFF | NORM_OFF
# (the preset walk, no band search, no renormalisation in the run), with the gains that
# normalisation gives at this corner (normalised_gains) as the registers' reset values.
CTRL_LOOP = 0x07
GAIN_REGS = ("M24", "GF", "KCKF")


def normalised_gains(params_text):
    """The model's cold start (N = 24, normalisation included) on this bench's parameter file: the
    registers M24 (1/8 code, 9 bits), GF (1/512, 9 bits) and KCKF that normalisation leaves, and
    its figures. Raises when the cold start fails, sets cal_fail or gives a register out of its
    field."""
    import model
    folder = spicelib.workdir()
    params = folder / "loop_model.params"
    params.write_text(f"# loop model parameters for the settling run at corner {spicelib.corner()}\n" + params_text)
    fig = model.run_model(model.MODEL, params, "cold", [], ["cal_fail", "m24", "gf", "kckf", "locked", "q16", "kckf_read",
                                                          "kckf_lo", "nm_fail", "lo_fail"], cwd=folder)
    if fig["locked"] != 1 or fig["cal_fail"] != 0:
        raise ValueError(f"the model's cold start at this corner gives locked {fig['locked']:g}, cal_fail {fig['cal_fail']:g}")
    gains = {"M24": round(fig["m24"] * 8), "GF": round(fig["gf"] * 512), "KCKF": round(fig["kckf"])}
    fields = {"M24": 511, "GF": 511, "KCKF": 255}
    if not all(1 <= value <= fields[name] for name, value in gains.items()):
        raise ValueError(f"the model's cold start gives registers out of their fields: {gains}")
    return gains, fig


def lock_logic(preset_n, lock_fine, gains, settle=False, start_locked=True):
    """Build the logic's d_cosim library with this corner's register straps in the run's folder.

    Started in lock (the transistor run): at the coarse code preset_n and the fine word of the
    lock point (LSBs, with its fraction). With start_locked False it starts from reset with the
    preset codes preset_n, lock_fine; settle builds the settling run's model (logic and divider).
    gains: the registers M24, GF and KCKF (normalised_gains)."""
    if not 0 <= lock_fine < 256:
        raise ValueError(f"the lock point's fine word {lock_fine:.2f} is outside the fine row")
    if sorted(gains) != sorted(GAIN_REGS):
        raise ValueError(f"lock_logic: the gains must be {GAIN_REGS}, not {sorted(gains)}")
    whole = int(np.floor(lock_fine))
    frac = min(4095, int(round((lock_fine - whole) * 4096)))
    what = "settle" if settle else "adpll"
    out = spicelib.workdir() / ("cosim_lock" if start_locked and not settle else f"cosim_{what}")
    params = [f"-GCTRL_RST={CTRL_LOOP}", f"-GN_RST={N_DIV}", f"-GPRESET_C_RST={preset_n}",
              f"-GPRESET_F_RST={whole}"] + [f"-G{name}_RST={gains[name]}" for name in GAIN_REGS]
    if start_locked and not settle:
        params += ["-GSTART_LOCKED=1", f"-GPRESET_FRAC={frac}"]
    done = subprocess.run(["bash", str(ROOT / "rtl" / "cosim" / "build.sh"), str(out), what, *params],
                          capture_output=True, text=True)
    so = out / what / f"{what}_cosim.so"
    if done.returncode != 0 or not so.is_file():
        raise OSError(f"the logic's library ({what}) was not built: {done.stderr.strip()[-300:]}")
    return so


def lock_ic(n=N_DIV):
    """.ic of the DCO's ring kick and of the divider held with its restart flop's master already
    taking restart low, so that the first reference rising edge releases it (restart low from t = 0)."""
    import dco
    import divider
    return list(dco.ic_lines("xdco")) + divider.ic_lines("xdiv", n, overrides={"xr0.m": 0, "xr0.mb": 1, "xr0.mf": 0})


def place_reference(ck_edges, t_after, lead):
    """The reference's first rising step: `lead` before the first ck edge after t_after, so that the
    restart flop's release is taken by the ck edge that the lead puts mid-way in its window."""
    ck = np.asarray(ck_edges, dtype=float)
    later = ck[ck > t_after + lead]
    if not len(later):
        raise ValueError("place_reference: no ck edge after the placing time")
    return float(later[0] - lead)


CODE_EDGE_S = 5e-12     # half the dac bridge's 10 ps edge: the control source's mid-edge, as the DCO bench times it
GUARD_S = 0.1e-9        # left out at each end of an interval: the ring's frequency moving to the new code
MIN_PERIODS = 8         # ring periods an interval needs for its mean frequency


def code_arrivals(nodes, t_from, t_to, code_delay_s):
    """When each new DCO code reaches the ring, and what it is: (arrival times (s), fine + dith
    levels, coarse words, dith) from the logic's outputs in the dump. A code change is the logic's output
    change (any bit of fine, dith, row_on, row_sel or col), reached at the ring half the dac
    bridge's edge and the DCO's measured code latency later (the DCO bench's preset run measures
    it from its control source's mid-edge). The first entry is the code in force at t_from."""
    fine_nets = bus_nets("d_fine", "", 8)
    coarse_nets = bus_nets("d_row_on", "", 4) + bus_nets("d_row_sel", "", 4) + bus_nets("d_col", "", 8)
    times = [t_from]
    for net in fine_nets + ["d_dith"] + coarse_nets:
        if net not in nodes:
            raise ValueError(f"code_arrivals: no node {net} in the dump")
        t = nodes[net][0]
        times += list(t[(t > t_from) & (t < t_to)])
    times = np.unique(np.round(np.asarray(times) / 1e-13) * 1e-13)   # bits that change together count once
    read = times + 1e-13
    dith = vcd.bus(nodes, ["d_dith"], read)
    level = vcd.bus(nodes, fine_nets, read) + dith
    coarse = vcd.bus(nodes, coarse_nets, read)
    arrive = times + (CODE_EDGE_S + code_delay_s)
    arrive[0] = t_from
    return arrive, level.astype(float), coarse, dith


def interval_frequencies(edges, bounds, guard=GUARD_S, min_periods=MIN_PERIODS):
    """The ring's mean frequency (Hz) in each interval [bounds[i], bounds[i+1]) between code
    arrivals, from its rising edges within it less `guard` at each end: (edge count - 1) over the
    time from the first to the last. NaN where fewer than min_periods periods lie inside. Raises
    on bounds that are not ascending or edges that are not finite."""
    e = np.asarray(edges, dtype=float)
    b = np.asarray(bounds, dtype=float)
    if e.ndim != 1 or b.ndim != 1 or len(b) < 2 or not np.all(np.isfinite(e)) or not np.all(np.isfinite(b)):
        raise ValueError("interval_frequencies: edges and two or more bounds must be finite records")
    if np.any(np.diff(b) <= 0) or np.any(np.diff(e) <= 0):
        raise ValueError("interval_frequencies: bounds and edges must ascend")
    f = np.full(len(b) - 1, np.nan)
    for i, (lo, hi) in enumerate(zip(b[:-1], b[1:])):
        inside = e[(e >= lo + guard) & (e <= hi - guard)]
        if len(inside) > min_periods:
            f[i] = (len(inside) - 1) / (inside[-1] - inside[0])
    return f


GAIN_BAND = (0.7, 1.3)  # the ring's measured gain on its code over K_f: within 30 %
SIGN_MIN_LSB = 1        # a code change judged for its own sign: every change (the ring must be monotonic in its code)
FIRST_MIN_STEPS = 2     # the offset seen at the first update: 2 TDC steps or more, or no correction to judge
MOVE_MIN = 0.25         # the phase must end a quarter or more nearer zero than its first error (either side of zero)
TAIL_CYCLES = 4         # the last cycles whose slope must point toward zero (when not past zero or within a step of it)


def dither_gain(levels, dith, f_hz, kf_hz):
    """The dither unit's own gain over kf_hz: the mean change of the ring's frequency between
    adjacent measured intervals with the same fine word and dith differing, signed as dith rises.
    NaN when no such pair is measured. Shown, not judged: the judged gain is the loop's, over
    fine + dith (analog_correction)."""
    lv, d, f = (np.asarray(x, dtype=float) for x in (levels, dith, f_hz))
    if not (lv.shape == d.shape == f.shape) or lv.ndim != 1 or not kf_hz > 0:
        raise ValueError("dither_gain: levels, dith and frequencies must be records of one length")
    fine = lv - d
    steps = [(f[i + 1] - f[i]) * (d[i + 1] - d[i]) for i in range(len(f) - 1)
             if fine[i] == fine[i + 1] and d[i] != d[i + 1] and np.isfinite(f[i]) and np.isfinite(f[i + 1])]
    return float(np.mean(steps) / kf_hz) if steps else float("nan")


def analog_correction(levels, f_hz, coarse, err_s, kf_hz, step_s):
    """The loop's correction judged on the analog: the ring's frequency against the code put out,
    and the phase div - ref against its offset.

    levels, f_hz, coarse: each interval's fine + dith level, the ring's mean frequency (NaN where
    not measured) and coarse word, in time order; err_s: div - ref at each reference edge from the
    first updated one (s); kf_hz: the measured fine gain; step_s: the TDC step.
      gain: the least-squares slope of f on the level over the intervals at the first coarse word,
            over kf_hz; within GAIN_BAND. A fit over every level the run visits, as the loop's
            gain is: a change-by-change ratio reads each bit's own weight (at ff the dither unit
            moved the ring 1.5 MHz and fine 151 -> 153 8.0 MHz, against a mean K_f of 3.37). This
            form was chosen after a run at ff had read 0.64 change by change and 1.02 by levels.
      signs: every change between adjacent measured intervals moves the ring its own way; one
            change or more.
      phase: the first error is FIRST_MIN_STEPS steps or more; the last lies MOVE_MIN of it or
            more nearer zero, on either side (moved = 1 - |last| / |first|), and on the first
            error's side the last TAIL_CYCLES cycles slope toward zero or the last error lies
            within a step of it (past zero a ringing loop still moves toward its undershoot's
            peak: a run with junction areas at tt, 37.4 -> -11.1 ps, read wrong on the tail alone
            before this form).
    Returns a dict of the figures and ok; raises ValueError on garbled input."""
    lv = np.asarray(levels, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    cw = np.asarray(coarse)
    err = np.asarray(err_s, dtype=float)
    if not (lv.ndim == f.ndim == cw.ndim == err.ndim == 1) or not len(lv) == len(f) == len(cw):
        raise ValueError("analog_correction: levels, frequencies and coarse words must be records of one length")
    if not np.all(np.isfinite(lv)) or not np.all(np.isfinite(err)) or np.any(f[np.isfinite(f)] <= 0):
        raise ValueError("analog_correction: a level or an error is not finite, or a frequency is not positive")
    if not (kf_hz > 0 and step_s > 0):
        raise ValueError("analog_correction: the fine gain and the TDC step must be positive")
    if len(err) < TAIL_CYCLES + 1:
        raise ValueError(f"analog_correction: fewer than {TAIL_CYCLES + 1} cycles of phase error")
    out = {"gain": float("nan"), "gain_ok": False, "sign_changes": 0, "sign_wrong": 0, "signs_ok": False}
    use = np.isfinite(f) & (cw == cw[0])
    if len(np.unique(lv[use])) >= 3:
        slope = np.polyfit(lv[use], f[use], 1)[0]
        out["gain"] = float(slope / kf_hz)
        out["gain_ok"] = GAIN_BAND[0] <= out["gain"] <= GAIN_BAND[1]
    for i in range(len(lv) - 1):
        dl = lv[i + 1] - lv[i]
        if abs(dl) >= SIGN_MIN_LSB and use[i] and use[i + 1]:
            out["sign_changes"] += 1
            out["sign_wrong"] += int(np.sign(f[i + 1] - f[i]) != np.sign(dl))
    out["signs_ok"] = out["sign_changes"] > 0 and out["sign_wrong"] == 0
    first, last = err[0], err[-1]
    out["first_ps"], out["last_ps"] = first * 1e12, last * 1e12
    out["moved"] = float(1 - abs(last) / abs(first)) if first else float("nan")
    tail = np.polyfit(np.arange(TAIL_CYCLES), err[-TAIL_CYCLES:], 1)[0]
    out["tail_ps_per_cycle"] = tail * 1e12
    # past zero, a ringing loop still moves away from it toward its undershoot's peak: the tail
    # is judged only on this side of zero
    crossed = last * first < 0
    out["phase_ok"] = bool(abs(first) >= FIRST_MIN_STEPS * step_s and out["moved"] >= MOVE_MIN
                           and (crossed or abs(last) <= step_s or tail * last < 0))
    out["ok"] = bool(out["gain_ok"] and out["signs_ok"] and out["phase_ok"])
    return out


SPUR_DRIFT = 3          # the spur's fit takes out a cubic in time: the loop's correction of its offset, at a few MHz


def analyse_tran(name, first_div, first_update, t_settled, code_delay_s):
    """Count, the phase error at each reference edge, the ring's frequency between code arrivals,
    the logic's error at each update, and the spur over the updates within the logic's lock band
    (LOCK_E) to the end, less the correction's slow drift (SPUR_DRIFT).

    first_div: the time after which div edges start whole divisions; first_update: the time after
    which the ckr edges are filter updates; t_settled: the ring has settled from its start kick."""
    folder = spicelib.workdir()
    vdd = spicelib.param("vdd")
    wave = measure.read_wrdata(folder / f"{name}.dat", ["v(ref)", "v(div)", "v(ck_div)", "v(out)"], single_scale=True)
    t = wave["time"]
    ref = measure.edges(t, wave["v(ref)"], vdd / 2)
    div = measure.edges(t, wave["v(div)"], vdd / 2)
    ck = measure.edges(t, wave["v(ck_div)"], vdd / 2)
    out = measure.edges(t, wave["v(out)"], vdd / 2)
    nodes = vcd.read(folder / f"{name}.vcd")
    track_div = div[(div > first_div) & (div < ck[-1])] if len(ck) else div[:0]
    try:
        counts = measure.counts_between(track_div, ck)
    except ValueError as error:   # too few div edges to count: no count, which the lock decision takes as wrong
        print(f"loop bench: the transistor run gives no count: {error}", file=sys.stderr)
        counts = []
    # the updates (ckr rising edges), and the logic's decoded error of each updated cycle (it
    # chooses the spur's window only; the last cycle's e shows after the run's end)
    ckr_t, ckr_v = nodes["d_ckr"]
    updates = ckr_t[(ckr_v == 1) & (ckr_t > first_update) & (ckr_t < t[-1] - 0.5e-9)]
    if not len(updates):
        raise ValueError("analyse_tran: the transistor run has no filter update")
    updated = ref[(ref > updates[0] - T_REF) & (ref < updates[-1])]
    e = decoded_e(nodes, updated, t[-1])
    e = e[:len(e) - int(np.argmax(np.isfinite(e[::-1])))] if np.any(np.isfinite(e)) else e[:0]
    if np.any(~np.isfinite(e)):
        raise ValueError("analyse_tran: a cycle's decoded error is missing before the run's end")
    e = e.astype(int)
    # div - ref at each updated reference edge (the first update reads the edge half a period
    # before it), and the ring between code arrivals
    err = measure.phase_error(updated, track_div)
    arrive, level, coarse, dith = code_arrivals(nodes, t_settled, t[-1], code_delay_s)
    f = interval_frequencies(out, np.append(arrive, t[-1]))
    spur, spur_from = None, None
    try:
        spur_from = locked_from(e)
        window = out[out > updates[spur_from]]
        spur = measure.spur_dbc(window, 1 / np.mean(np.diff(window)), F_REF, drift_order=SPUR_DRIFT)
    except ValueError as error:
        print(f"loop bench: the transistor run gives no spur: {error}", file=sys.stderr)
    return {"counts": counts, "e": e, "err": err, "level": level, "coarse": coarse, "dith": dith, "f": f,
            "arrive": arrive, "spur": spur, "spur_from": spur_from}


def print_correction(tran, lock_fine):
    """The transistor run's correction as a table on stdout (comment lines, no figures)."""
    print("# transistor run: div - ref at each updated reference edge (ps)")
    print("#   " + " ".join(f"{x * 1e12:.1f}" for x in tran["err"]))
    print(f"# the ring between code arrivals (lock point fine {lock_fine:.2f}): arrival ns, fine + dith, coarse, MHz")
    for t, lv, cw, f in zip(tran["arrive"], tran["level"], tran["coarse"], tran["f"]):
        print(f"#   {t * 1e9:8.3f} {lv:5.0f} {cw:6d} {f / 1e6:10.2f}")


def locked_from(e, band=LOCK_E):
    """Index of the first update of the run of |e| <= band that lasts to the end of the record.

    ValueError when the last update is outside the band or the record is empty."""
    e = np.asarray(e)
    if e.ndim != 1 or not len(e):
        raise ValueError("locked_from: no updates")
    outside = np.nonzero(np.abs(e) > band)[0]
    if len(outside) and outside[-1] == len(e) - 1:
        raise ValueError("locked_from: the last update is outside the lock band")
    return int(outside[-1]) + 1 if len(outside) else 0


def lock_point(preset_fine, f_preset_ghz, kf_mhz):
    """The fine word (LSBs, with its fraction) at which the preset code gives N f_ref: the preset's
    fine word less its measured frequency error over K_f."""
    if not kf_mhz > 0:
        raise ValueError("lock_point: the fine gain is not positive")
    return preset_fine + (N_DIV * F_REF / 1e9 - f_preset_ghz) * 1e3 / kf_mhz


PLACE_AT = 1.6e-9   # the ring has settled from its kick (about 0.7 ns): the reference is placed after this
PLACE_FROM = 1.0e-9     # the first run's ring frequency is read from here (the kick and vdd_dco settled)
PLACE_SPAN = 2.5e-9     # over this long: about 15 periods at 6 GHz, edges to a small fraction of a ps
LOCK_POINT_MOVE_MAX = 4  # fine LSBs: a lock point moved further by the first run means a wrong deck


def place_frequency(edges, t_from, t_to):
    """The ring's mean frequency (Hz) over the whole periods of `edges` (one polarity, s) between
    t_from and t_to. Raises with fewer than eight periods there or edges not increasing."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise ValueError("place_frequency: the edges are not finite and increasing")
    inside = e[(e >= t_from) & (e <= t_to)]
    if len(inside) < 9:
        raise ValueError(f"place_frequency: {max(len(inside) - 1, 0)} periods between {t_from * 1e9:.2f} and "
                         f"{t_to * 1e9:.2f} ns, 8 needed")
    return measure.frequency(inside)


OFFSET_STEPS = 5        # the transistor run's phase offset at its first update, TDC steps: with 4 at tt (g 0.26) the loop moved the ring over two levels only, too few for its gain (2026-12-22)
OFFSET_MAX_STEPS = 8    # the offset put in, the restart error taken off it: more means a wrong deck
PROBE_SPAN = 1.3        # the first run reaching the divider's first edge: reference periods from the release


def first_restart_error(ref_edges, div_edges):
    """div - ref (s) of the divider's first edge after the release against the reference's second
    edge as the first one and one period give it (the offset steps the reference only from that
    edge on). ref_edges, div_edges: rising edges (s). Raises when either is missing."""
    ref, div = (np.asarray(x, dtype=float) for x in (ref_edges, div_edges))
    if ref.ndim != 1 or div.ndim != 1 or not len(ref) or not np.all(np.isfinite(ref)) or not np.all(np.isfinite(div)):
        raise ValueError("first_restart_error: no reference edge, or an edge not finite")
    second = ref[0] + T_REF
    after = div[div > ref[0] + T_REF / 2]
    if not len(after):
        raise ValueError("first_restart_error: no div edge after the release")
    return float(after[0] - second)
OFFSET_SIGN = {"tt": -1, "ss": 1, "ff": 1}   # its sign (div - ref) at the first update at each corner: both signs are run


def tran_offset_s(corner, step_s, sign=None):
    """The transistor run's phase offset div - ref (s) at a corner: OFFSET_STEPS TDC steps, of
    the corner's sign (or of `sign`, +1 or -1: the start variants of `make loop-ff-starts`)."""
    if corner not in OFFSET_SIGN:
        raise ValueError(f"no sign of the transistor run's offset at corner {corner}")
    if not step_s > 0:
        raise ValueError("tran_offset_s: the TDC step must be positive")
    if sign is None:
        sign = OFFSET_SIGN[corner]
    if sign not in (1, -1):
        raise ValueError(f"tran_offset_s: the sign must be +1 or -1, not {sign}")
    return sign * OFFSET_STEPS * step_s


def start_variant():
    """The transistor run's start as the environment asks for it (`make loop-ff-starts`; CI sets
    neither): (the offset's sign or None for the corner's own, the reference's shift (s) from its
    placed start). LOOP_OFFSET_SIGN = +1 or -1, LOOP_REF_SHIFT_PS a number of ps; anything else
    fails."""
    sign, shift = os.environ.get("LOOP_OFFSET_SIGN"), os.environ.get("LOOP_REF_SHIFT_PS")
    try:
        sign = None if sign is None else int(sign)
        shift = 0.0 if shift is None else float(shift) * 1e-12
    except ValueError:
        raise ValueError("LOOP_OFFSET_SIGN must be +1 or -1 and LOOP_REF_SHIFT_PS a number of ps") from None
    if sign not in (None, 1, -1) or not np.isfinite(shift) or abs(shift) > 10e-12:
        raise ValueError("LOOP_OFFSET_SIGN must be +1 or -1 and LOOP_REF_SHIFT_PS within +-10 ps")
    return sign, shift


def transistor_run(preset_n, preset_fine, gains, f_preset_ghz, kf_mhz, step_s, full):
    """The transistor run: (measures, CPU seconds, reference cycles, first_div, first_update).

    Started in lock: the logic by its wrapper, the ring by its kick, the divider held with
    restart low; a short first run of the same deck (ref held off) gives the ring's ck edges, and
    the reference's first rising edge is placed ahead of one of them by the mean of the restart
    flops' two apertures (rising and falling ck edge) plus T_dco/4, mid-way in the half-period
    window in which that rising edge takes the release. From its second edge on, the reference
    steps by the corner's offset (tran_offset_s), so the first update sees that offset on top of
    the divider's restart offset.
    The integrator starts at the lock point's fine word: the preset code's, less its measured
    frequency error over K_f. With full, the whole lock from reset, the preset walk and FINE_OFFSET off the lock point."""
    import dco
    import divider
    meas = lambda stop: [f".meas tran iavg avg i(Vip) from={stop - 8 * T_REF:.4g} to={stop:.4g}"]
    if full:
        stop = T_START + SETTLE_MAX * T_REF
        lines, _ = tran_deck(preset_n, min(255, preset_fine + FINE_OFFSET), gains,
                             list(dco.ic_lines("xdco")) + list(divider.ic_lines("xdiv", N_DIV)), stop)
        values, cpu, _ = run_deck("loop_tran", lines, stop, ["ref", "div", "ck_div", "out"], minutes=600,
                                  max_step="3p", options=OPTIONS_TRAN, meas=meas(stop))
        release = T_START + (1 + RESET_SYNC + -(-preset_n // 7) + 0.5) * T_REF
        return values, cpu, SETTLE_MAX, release + T_REF / 2, release + 2.75 * T_REF
    lock_fine = lock_point(preset_fine, f_preset_ghz, kf_mhz)
    spicelib.figure("tran_lock_fine", lock_fine)
    so = lock_logic(preset_n, lock_fine, gains)
    ic = lock_ic()
    corner = spicelib.corner()
    lead = divider.mean_aperture() + 0.25e-9 / f_preset_ghz
    place_stop = max(PLACE_AT + lead + 3e-9 / f_preset_ghz, PLACE_FROM + PLACE_SPAN)
    lines, _ = tran_deck(preset_n, int(lock_fine), gains, ic, place_stop, t_start=1e-6, so=so)
    _, cpu_place, _ = run_deck("loop_place", lines, place_stop, ["ck_div"], minutes=10, max_step="3p",
                               options=OPTIONS_TRAN)
    wave = measure.read_wrdata(spicelib.workdir() / "loop_place.dat", ["v(ck_div)"], single_scale=True)
    ck_edges = measure.edges(wave["time"], wave["v(ck_div)"], spicelib.param("vdd") / 2)
    # the lock point as this deck's ring has it: the first run holds the code at fine
    # int(lock_fine), dith 0 (no ckr edge yet), and its frequency there moves the lock point by its
    # error over K_f; the logic is built again to start there
    f_place = place_frequency(ck_edges, PLACE_FROM, place_stop)
    lock_deck = int(lock_fine) + (N_DIV * F_REF - f_place) / (kf_mhz * 1e6)
    spicelib.figure("tran_place_f_mhz", f_place / 1e6)
    spicelib.figure("tran_lock_fine_deck", lock_deck)
    if abs(lock_deck - lock_fine) > LOCK_POINT_MOVE_MAX:
        raise ValueError(f"transistor run: the ring in the first run puts the lock point at fine {lock_deck:.2f}, "
                         f"{lock_deck - lock_fine:+.2f} LSB from the preset run's {lock_fine:.2f}")
    lock_fine = lock_deck
    so = lock_logic(preset_n, lock_fine, gains)
    sign, shift = start_variant()
    t_start = place_reference(ck_edges, PLACE_AT, lead)
    t_start += shift
    spicelib.figure("tran_ref_shift_ps", shift * 1e12)
    # ckr edges at t_start + (k + 1/2) T_ref: k = 0, 1 blanked, updates k = 2 .. TRACK_UPDATES + 1
    stop = t_start + (TRACK_UPDATES + 1.5) * T_REF + 0.6e-9
    target = tran_offset_s(corner, step_s, sign)
    # the divider's first edge after the release lands a restart error off the reference's second
    # edge, which adds to the offset at the first update: a short first run of the same deck (the
    # same up to that edge) reads it, and the offset put in is the target less it, so that the first
    # update sees OFFSET_STEPS steps of the corner's sign (R29)
    probe_stop = t_start + PROBE_SPAN * T_REF
    lines, _ = tran_deck(preset_n, int(lock_fine), gains, ic, probe_stop, t_start=t_start, so=so, offset_s=target)
    _, cpu_probe, _ = run_deck("loop_probe", lines, probe_stop, ["ref", "div"], minutes=20, max_step="3p",
                               options=OPTIONS_TRAN)
    wave = measure.read_wrdata(spicelib.workdir() / "loop_probe.dat", ["v(ref)", "v(div)"], single_scale=True)
    vdd = spicelib.param("vdd")
    restart = first_restart_error(measure.edges(wave["time"], wave["v(ref)"], vdd / 2),
                                  measure.edges(wave["time"], wave["v(div)"], vdd / 2))
    offset = target - restart
    if abs(offset) > OFFSET_MAX_STEPS * step_s:
        raise ValueError(f"transistor run: the restart error {restart * 1e12:+.1f} ps leaves an offset of "
                         f"{offset * 1e12:+.1f} ps to put in, over {OFFSET_MAX_STEPS} TDC steps")
    spicelib.figure("tran_restart_err_ps", restart * 1e12)
    spicelib.figure("tran_offset_ps", offset * 1e12)
    cpu_place += cpu_probe
    lines, _ = tran_deck(preset_n, int(lock_fine), gains, ic, stop, t_start=t_start, so=so, offset_s=offset)
    values, cpu, _ = run_deck("loop_tran", lines, stop, ["ref", "div", "ck_div", "out"], minutes=75, max_step="3p",
                              options=OPTIONS_TRAN, meas=meas(stop))
    spicelib.figure("tran_ref_start_ns", t_start * 1e9)
    return values, cpu + cpu_place, stop / T_REF, t_start + T_REF / 2, t_start + 2.25 * T_REF


def main():
    import tdc
    full = os.environ.get("LOOP_FULL") == "1"
    kitcells.write_cdl(KIT_CELLS, spicelib.workdir() / "kit.sp")

    # 1. the blocks at this corner, three ngspice runs at most at once: the DCO at a few codes around
    #    the preset (then the divider's delay), the TDC's step and zero, and its seeded mismatch
    def dco_and_divider():
        import divider
        return dco_fit(), divider.delay_only()
    ((dco_fig, p, preset_n, preset_fine, kc_ratio, code_delay, law), div_fig), tdc_fig, mm_ps = in_parallel(
        dco_and_divider, tdc.step_and_zero, tdc.mismatch_3sigma_ps)
    step_ps = tdc_fig["tdc_step_ps"]
    delay = max(div_fig["div_delay_ps"] * 1e-12 - 20e-12, 1e-12)   # less the kit buffer and the bridge's edge
    for name, value in (("f_preset_ghz", dco_fig["f_preset_ghz"]), ("preset_n", preset_n),
                        ("preset_fine", preset_fine), ("kc_ratio", kc_ratio), ("kf_mhz", p["kf"]),
                        ("kc_mhz", dco_fig["kc_mhz"]), ("local_runs", dco_fig["local_runs"]),
                        ("cpu_local_s", dco_fig["local_cpu_s"]), ("code_delay_ps", code_delay * 1e12),
                        ("code_delay_measured_ps", dco_fig["code_delay_measured_ps"]),
                        ("div_delay_ps", div_fig["div_delay_ps"]), ("tdc_step_ps", step_ps),
                        ("tdc_zero_code", tdc_fig["tdc_zero_code"]), ("tdc_mm_3sigma_ps", mm_ps),
                        ("sweep_kckf_min", dco_fig["kckf_min"]), ("sweep_kckf_max", dco_fig["kckf_max"]),
                        ("sweep_f_high_ghz", dco_fig["f_high_ghz"])):
        spicelib.figure(name, value)
    # 2. the gains that normalisation gives at this corner: the model's cold start on this bench's
    #    parameter file; both runs start with them in the logic's registers
    gains, cold = normalised_gains(step_params(p, preset_n, code_delay, div_fig["div_delay_ps"] * 1e-12, tdc_fig,
                                               law=law))
    for name in ("m24", "gf", "kckf", "q16", "kckf_read", "kckf_lo", "nm_fail", "lo_fail"):
        spicelib.figure(f"norm_{name}", cold[name])
    for name in GAIN_REGS:
        spicelib.figure(f"reg_{name.lower()}", gains[name])
    # 3. the settling run, from the preset FINE_OFFSET fine LSBs off the lock point until lock has
    #    risen and held LOCK_AFTER cycles, and the transistor run, started in lock, side by side
    settle_fine = int(np.clip(round(lock_point(preset_fine, dco_fig["f_preset_ghz"], p["kf"])) + FINE_OFFSET, 0, 255))
    settle_step = SETTLE_STEP.get(spicelib.corner(), "5p")

    def settling():
        # the restart's own offset from a short run with no jump (run loop_offset), then the run
        offset_lines, offset_stop = settle_deck(p, preset_n, settle_fine, gains, delay,
                                                first_compared(preset_n) + OFFSET_PAST, 0.0)
        _, cpu_offset, _ = run_deck("loop_offset", offset_lines, offset_stop, ["ref", "div"], minutes=20,
                                    max_step=settle_step, options=OPTIONS_SETTLE)
        offset = settle_trajectory("loop_offset")[0]
        jump = phase_step_s(offset, step_ps * 1e-12)
        spicelib.figure("settle_restart_offset_ps", offset * 1e12)
        spicelib.figure("cpu_offset_s", cpu_offset)
        spicelib.figure("settle_ref_step_ps", jump * 1e12)
        settle_lines, settle_stop = settle_deck(p, preset_n, settle_fine, gains, delay, SETTLE_MAX, jump)
        return run_deck("loop_settle", settle_lines, settle_stop, ["ref", "div"], minutes=75, max_step=settle_step,
                        options=OPTIONS_SETTLE, stop_when=("lock_end", 0.75 * spicelib.param("vdd")))
    (_, cpu_settle, end_settle), (values, cpu_tran, cycles, first_div, first_update) = in_parallel(
        settling,
        lambda: transistor_run(preset_n, preset_fine, gains, dco_fig["f_preset_ghz"], p["kf"], step_ps * 1e-12, full))
    # 4. the settling run: lock, its time, and the TDC's zero as it reads it once locked (the
    #    static phase error, S2, and the final value of the step's comparison)
    settle = analyse_settle("loop_settle", step_ps, tdc_fig["tdc_thresholds_s"])
    settle_cycles = (end_settle - T_START) / T_REF
    spicelib.figure("settle_cycles", settle_cycles)
    spicelib.figure("cpu_settle_s", cpu_settle)
    spicelib.figure("sec_per_cycle_settle", cpu_settle / settle_cycles)
    # lock must have risen and held LOCK_AFTER cycles to the run's end
    held = settle["lock_rise"] is not None and end_settle - settle["lock_rise"] >= (LOCK_AFTER - 0.5) * T_REF
    settled = settle["settled"] and settle["lock_end"] == 1 and held
    spicelib.figure("settle_locked", int(settled))
    if settle["lock_rise"] is not None:
        spicelib.figure("lock_time_ns", settle["lock_rise"] * 1e9)
    spicelib.figure("tdc_bench_zero_ps", tdc_zero_bin(tdc_fig["tdc_thresholds_s"]) * 1e12)
    if settle["fit"] is not None:
        spicelib.figure("tdc_loop_offset_ps", settle["fit"]["shift_s"] * 1e12)
        spicelib.figure("tdc_loop_misfit_ps", settle["fit"]["misfit_s"] * 1e12)
        spicelib.figure("tdc_loop_missed", settle["fit"]["missed"])
        spicelib.figure("tdc_loop_span_ps", settle["fit"]["span_s"] * 1e12)
        spicelib.figure("tdc_loop_cycles", settle["fit"]["cycles"])
        spicelib.figure("tdc_loop_zero_ps", settle["zero_s"] * 1e12)
    if settle["static_ps"] is not None:
        spicelib.figure("static_ps", settle["static_ps"])
        spicelib.figure("spe_ps", abs(settle["static_ps"]) + mm_ps)
    # 5. the model on the settling run's phase step: its start, the same cycles, its TDC's zero
    #    where the run reads its own, the same measure about that one final value
    compared = True
    try:
        tran_err = settle_trajectory("loop_settle")
        spicelib.figure("step_phase_ps", tran_err[0] * 1e12)
        spicelib.figure("step_first_steps", tran_err[0] * 1e12 / step_ps)
        if settle["zero_s"] is None:
            raise ValueError("the settling run gives no TDC zero for the final value")
        final = settle["zero_s"]
        step_text = step_params(p, preset_n, code_delay, div_fig["div_delay_ps"] * 1e-12, tdc_fig,
                                shift_s=settle["fit"]["shift_s"])
        model_err, own = model_step(preset_n, settle_fine, gains, tran_err, final, step_text)
        if abs(model_err[0] - tran_err[0]) > 0.5 * step_ps * 1e-12:
            print(f"loop bench: the model's first cycle is {model_err[0] * 1e12:.1f} ps, the run's "
                  f"{tran_err[0] * 1e12:.1f} ps", file=sys.stderr)
        figures = compare_step(model_err, tran_err, SETTLE_BAND_STEPS * step_ps * 1e-12, final)
        for name in ("model_settle_ns", "tran_settle_ns", "model_overshoot_ps", "tran_overshoot_ps"):
            spicelib.figure(name, figures[name])
        spicelib.figure("model_step_settle_ns", own["step_settle_ns"])
        spicelib.figure("model_step_overshoot_ps", own["step_overshoot_ps"])
        spicelib.figure("settle_err_pct", figures["settle_err_pct"])
        spicelib.figure("overshoot_err_pct", figures["overshoot_err_pct"])
    except (ValueError, OSError) as error:
        print(f"loop bench: no comparison of the model with the settling run: {error}", file=sys.stderr)
        compared = False
    # 6. the transistor run: count, the correction judged on the ring and the phase, spur and power
    spicelib.figure("tran_cycles", cycles)
    spicelib.figure("cpu_tran_s", cpu_tran)
    spicelib.figure("sec_per_cycle_tran", cpu_tran / cycles)
    if cycles < TRAN_MIN_CYCLES and not full:
        raise ValueError(f"the transistor run spans {cycles:.2f} reference cycles, under {TRAN_MIN_CYCLES}")
    tran = analyse_tran("loop_tran", first_div, first_update, PLACE_AT, code_delay)
    count_ok = bool(tran["counts"]) and all(n == N_DIV for n in tran["counts"])
    if tran["counts"]:
        spicelib.figure("count_min", min(tran["counts"]))
        spicelib.figure("count_max", max(tran["counts"]))
        spicelib.figure("count_intervals", len(tran["counts"]))
    spicelib.figure("tran_updates", len(tran["err"]))
    if len(tran["e"]):
        spicelib.figure("tran_e_first", tran["e"][0])
        spicelib.figure("tran_e_last", tran["e"][-1])
    print_correction(tran, lock_point(preset_fine, dco_fig["f_preset_ghz"], p["kf"]))
    try:
        judged = analog_correction(tran["level"], tran["f"], tran["coarse"], tran["err"],
                                   p["kf"] * 1e6, step_ps * 1e-12)
    except ValueError as error:
        print(f"loop bench: the transistor run's correction can't be judged: {error}", file=sys.stderr)
        judged = {"ok": False}
    for name, key in (("tran_gain", "gain"), ("tran_sign_changes", "sign_changes"), ("tran_sign_wrong", "sign_wrong"),
                      ("tran_phase_first_ps", "first_ps"), ("tran_phase_last_ps", "last_ps"),
                      ("tran_phase_moved", "moved"), ("tran_tail_ps_per_cycle", "tail_ps_per_cycle")):
        if key in judged and np.isfinite(judged[key]):
            spicelib.figure(name, judged[key])
    try:
        # shown, not judged: the dither unit's own weight, where the fine row's small bits stand
        dith_gain = dither_gain(tran["level"], tran["dith"], tran["f"], p["kf"] * 1e6)
        if np.isfinite(dith_gain):
            spicelib.figure("tran_dith_gain", dith_gain)
    except ValueError as error:
        print(f"loop bench: {error}", file=sys.stderr)
    sign_ok = judged["ok"]
    spicelib.figure("correction_ok", int(sign_ok))
    spicelib.figure("power_mw", -values["iavg"] * spicelib.param("vdd") * 1e3)
    if tran["spur"] is not None:
        spicelib.figure("spur_dbc", tran["spur"])
        spicelib.figure("spur_updates", len(tran["e"]) - tran["spur_from"])
    spicelib.figure("locked", int(settled and count_ok and sign_ok))
    return 0 if compared else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicelib.SimulationFailed, ValueError, KeyError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
