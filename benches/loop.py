"""Closed-loop bench at 6 GHz (N = 24): the settling run and the transistor run, side by side.

Benches share no results, so the script first reruns the DCO, TDC (step, zero, seeded mismatch)
and divider benches at its corner for its fits and figures.

1. Settling run: behavioural DCO (model/dco_beh.sp) and divider (model/divider_beh.v) fitted at
   the corner; TDC on transistors; the logic through d_cosim, its controls through kit buffers.
   From reset and the preset walk, FINE_OFFSET fine LSBs off the lock point, until lock has
   risen and held LOCK_AFTER cycles. Gives lock, its time and the static phase error.
2. Transistor run: every analog block on transistors, started in lock (transistor_run). Gives
   the count of each division, the sign of the correction (the integrator's move against the
   error), the spur over the locked updates and the power.

Prints locked (1 when the settling run locks and holds and the transistor run counts N and
corrects with the right sign), spe_ps, spur_dbc, power_mw, and each run's CPU seconds.
With LOOP_FULL=1 the transistor run goes from reset and the off-lock preset to lock instead (the
whole transistor lock; hours a corner, not in CI).
"""

import contextlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kitcells  # noqa: E402
import measure  # noqa: E402
import spicelib  # noqa: E402
import vcd  # noqa: E402

ROOT = Path.cwd()
F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 24
T_START = 2e-9          # first ref rising edge
RESET_END = 3e-9        # rst_n released before the first ckr edge (ref's first falling edge, 4 ns)
LOCK_HOLD = 48          # reference cycles the measured phase error must stay in its band to the end
LOCK_AFTER = 8          # reference cycles the settling run goes on after lock has risen
SETTLE_MAX = 120        # reference cycles at most of the settling run (preset, pull-in, 64 to lock, LOCK_AFTER)
TRACK_UPDATES = 10      # filter updates of the ten-cycle run
LOCK_E = 4              # the logic's lock band on e (rtl/sequencer.sv)
FINE_OFFSET = 8         # fine LSBs off the lock point at preset: a frequency error that builds a phase error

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
    """Analog nodes into digital ones, switching at vdd/2 with no unknown band."""
    return [f"A{tag} [{' '.join(analog)}] [{' '.join(digital)}] {tag}_m",
            f".model {tag}_m adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12"]


def bridges_out(digital, analog, tag, rise=10e-12):
    return [f"A{tag} [{' '.join(digital)}] [{' '.join(analog)}] {tag}_m",
            f".model {tag}_m dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={rise} t_fall={rise}"]


def constants(bits, prefix):
    """Digital constants from pull-up and pull-down models: {node: 0/1}."""
    lines = [".model one_m d_pullup", ".model zero_m d_pulldown"]
    for index, (node, value) in enumerate(bits.items()):
        lines.append(f"A{prefix}{index} {node} {'one_m' if value else 'zero_m'}")
    return lines


def reference_lines(t_start=T_START, reset=True):
    """The 250 MHz reference with real edges, its first rising step centred on t_start: a source
    through 100 ohm into two kit inverters (bench supply). reset: the logic's reset pulse; without
    it rst_n stays high (the logic started in lock by its wrapper)."""
    rst = (f"Vrst rstn_a 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0 {RESET_END:.4g} 0 {RESET_END + 20e-12:.4g} {{vdd}})"
           if reset else "Vrst rstn_a 0 {vdd}")
    return [
        "Vbench vddb 0 {vdd}",
        f"Vrefs refs 0 PULSE(0 {{vdd}} {t_start - 10e-12:.6g} 20p 20p {T_REF / 2 - 20e-12:.4g} {T_REF:.4g})",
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


def logic_lines(settle, preset_n, preset_fine, kc_ratio, so=None):
    """The logic through d_cosim, its inputs through adc bridges, constants from pull-ups and -downs.

    Without a library `so`, one is built with the preset codes and kc_ratio as register straps,
    starting from reset."""
    so = so or lock_logic(preset_n, preset_fine, kc_ratio, settle=settle, start_locked=False)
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
# time step there, and a 10 ps largest step takes it through (doc/failures/loop-solver-cost.md).
# The transistor run's 3 ps largest step is the DCO's (about 55 points a 6 GHz period).
OPTIONS_SETTLE = "method=trap klu rshunt=1e9 itl4=100 abstol=1e-10 vntol=1e-5 chgtol=1e-16"
OPTIONS_TRAN = "method=trap klu rshunt=1e9 itl4=100 abstol=1e-10 vntol=1e-5 chgtol=1e-15"


def run_deck(name, lines, stop, save, minutes, max_step, options, meas=(), stop_when=None):
    """Run one transient deck; returns (measures, CPU seconds of its ngspice, last time point).

    stop_when: (node, level) ends the transient early once v(node) rises past level."""
    digital = (control_nets("d_") + bus_nets("d_e", "", 5) + bus_nets("d_st", "", 3) + bus_nets("d_i", "", 12)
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


def dco_fit():
    """Rerun the DCO bench at this corner: its figures, the behavioural DCO's parameters, the preset codes.

    The cubic fit over the whole range is off by tens of MHz at places, so the behavioural DCO
    takes its shape from the fit but its fine gain from the bench's measured K_f at the codes
    around the preset (interpolated), and its offset so that it runs at the frequency measured
    at the preset codes: near the lock point it is the transistor DCO's local law."""
    import dco
    fig = dco.measure()
    n, m = int(fig["preset_n"]), int(fig["preset_fine"])
    tested = sorted((int(key[4:-4]), value) for key, value in fig.items() if re.fullmatch(r"kf_n\d+_mhz", key))
    if len(tested) < 2:
        raise ValueError("the DCO bench measured the fine gain at fewer than two coarse codes")
    kf = float(np.interp(n, [k for k, _ in tested], [v for _, v in tested]))
    p = {"f0": fig["fit_f0_ghz"], "k1": fig["fit_k1_mhz"], "k2": fig["fit_k2_khz"], "k3": fig["fit_k3_hz"], "kf": kf}
    law = p["f0"] + p["k1"] * 1e-3 * n + p["k2"] * 1e-6 * n ** 2 + p["k3"] * 1e-9 * n ** 3 + kf * 1e-3 * m
    p["f0"] += fig["f_preset_ghz"] - law
    kc = p["k1"] + 2e-3 * p["k2"] * n + 3e-6 * p["k3"] * n * n      # MHz per unit at the preset
    return fig, p, n, m, max(1, round(kc / kf))


def settle_deck(p, preset_n, preset_fine, kc_ratio, div_delay_s, cycles):
    """The settling run: behavioural DCO and divider, TDC on transistors, logic through d_cosim."""
    params = " ".join(f"{key}={value:.8g}" for key, value in p.items())
    lines = [".include " + str(ROOT / "model" / "dco_beh.sp"), ".include kit.sp",
             "Vip vdd 0 {vdd}", *reference_lines(),
             f"Xdco vdd vdd_dco 0 {' '.join(control_nets(''))} ck_div ck_out dco_beh {params}",
             *control_drivers(""),
             *logic_lines(True, preset_n, preset_fine, kc_ratio),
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


def analyse_settle(name, fig_step_ps):
    """Lock decision, settling cycle and static phase error of the settling run."""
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
        err = measure.phase_error(tail, div)
        ok, settled_at = measure.locked(err - np.mean(err[-LOCK_HOLD:]), 4 * fig_step_ps * 1e-12, LOCK_HOLD)
    except ValueError as error:
        print(f"loop bench: the settling run did not settle: {error}", file=sys.stderr)
        err, ok, settled_at = None, False, None
    return {"err": err, "lock_end": lock_end, "lock_rise": rise[0] if len(rise) else None, "settled": ok,
            "static_ps": measure.static_phase_ps(err, len(err) - LOCK_HOLD) if ok else None}


def tran_deck(preset_n, preset_fine, kc_ratio, ic, stop, t_start=T_START, so=None):
    """The transistor run: every analog block on transistors, the logic through d_cosim. With a
    logic library `so` built to start in lock, rst_n stays high; else the logic starts from reset."""
    p = " ".join(f"p{k}" for k in range(4, -1, -1))
    lines = [".include kit.sp", "Vip vdd 0 {vdd}", *reference_lines(t_start, reset=so is None),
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
             *logic_lines(False, preset_n, preset_fine, kc_ratio, so),
             *ic]
    return lines, stop


# The register straps of the loop runs' logic (rtl/cosim/adpll_cosim.v): EN | BAND_OFF | NORM_OFF
# (the preset walk, no band search, no normalisation), and g_f 0.22 at N = 24 in 1/512, which
# gives the first cut's alpha and beta.
CTRL_LOOP = 0x07
GF_LOOP = 113


def lock_logic(preset_n, lock_fine, kc_ratio=None, settle=False, start_locked=True):
    """Build the logic's d_cosim library with this corner's register straps in the run's folder.

    Started in lock (the transistor run): at the coarse code preset_n and the fine word of the
    lock point (LSBs, with its fraction). With start_locked False it starts from reset with the
    preset codes preset_n, lock_fine; settle builds the settling run's model (logic and divider)."""
    if not 0 <= lock_fine < 256:
        raise ValueError(f"the lock point's fine word {lock_fine:.2f} is outside the fine row")
    whole = int(np.floor(lock_fine))
    frac = min(4095, int(round((lock_fine - whole) * 4096)))
    what = "settle" if settle else "adpll"
    out = spicelib.workdir() / ("cosim_lock" if start_locked and not settle else f"cosim_{what}")
    params = [f"-GCTRL_RST={CTRL_LOOP}", f"-GN_RST={N_DIV}", f"-GPRESET_C_RST={preset_n}",
              f"-GPRESET_F_RST={whole}", f"-GGF_RST={GF_LOOP}"]
    if kc_ratio is not None:
        params.append(f"-GKCKF_RST={kc_ratio}")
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


def analyse_tran(name, first_div, first_update):
    """Count, the logic's error and integrator at each update, and the spur over the locked cycles.

    first_div: the time after which div edges start whole divisions; first_update: the time
    after which the ckr edges are filter updates."""
    folder = spicelib.workdir()
    vdd = spicelib.param("vdd")
    wave = measure.read_wrdata(folder / f"{name}.dat", ["v(ref)", "v(div)", "v(ck_div)", "v(out)"], single_scale=True)
    t = wave["time"]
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
    # the logic's error and integrator just after each update (both registered at the same ckr edge)
    ckr_t, ckr_v = nodes["d_ckr"]
    updates = ckr_t[(ckr_v == 1) & (ckr_t > first_update) & (ckr_t < t[-1] - 0.5e-9)]
    e = vcd.signed(vcd.bus(nodes, bus_nets("d_e", "", 5), updates + 0.5e-9), 5)
    integ = vcd.bus(nodes, bus_nets("d_i", "", 12), updates + 0.5e-9) / 16.0
    spur, spur_from = None, None
    try:
        spur_from = locked_from(e)
        window = out[out > updates[spur_from]]
        spur = measure.spur_dbc(window, 1 / np.mean(np.diff(window)), F_REF)
    except ValueError as error:
        print(f"loop bench: the transistor run gives no spur: {error}", file=sys.stderr)
    return {"counts": counts, "e": e, "integ": integ, "spur": spur, "spur_from": spur_from}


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


HANDOVER_LSB = 16   # an integrator move larger than this is a hand-over (beta x 4 x 16 = 1.2 LSB at most)


def correction_ok(e, integ):
    """The integrator moved the way that cancels the TDC's error: over the updates without a
    hand-over, its summed move has the sign of the summed error (e > 0: div late, code up).

    e[k] and integ[k] are read after update k: integ[k] - integ[k-1] = beta e[k]. Judged on the
    integrator, not on the fine code, whose proportional part relaxes as the error shrinks. No
    error to correct, or a summed error of zero, is not a correction: False."""
    e = np.asarray(e, dtype=float)
    integ = np.asarray(integ, dtype=float)
    if e.shape != integ.shape or e.ndim != 1 or not np.all(np.isfinite(e)) or not np.all(np.isfinite(integ)):
        raise ValueError("correction_ok: e and the integrator must be finite records of one length")
    if len(e) < 3:
        print("loop bench: fewer than three updates to judge the correction on", file=sys.stderr)
        return False
    move = np.diff(integ)
    keep = np.abs(move) <= HANDOVER_LSB
    moved, error = move[keep].sum(), e[1:][keep].sum()
    if error == 0 or moved == 0:
        print("loop bench: the transistor run shows no error or no integrator move to judge", file=sys.stderr)
        return False
    return bool(np.sign(moved) == np.sign(error))


def in_parallel(*calls):
    """Run the calls side by side (each runs its own ngspice, one thread each); their results in order.

    The block benches' functions print nothing of their own here: their output goes to stderr,
    so that the loop bench's figures are its own."""
    with contextlib.redirect_stdout(sys.stderr), ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


PLACE_AT = 1.6e-9   # the ring has settled from its kick (about 0.7 ns): the reference is placed after this


def transistor_run(preset_n, preset_fine, kc_ratio, f_preset_ghz, kf_mhz, full):
    """The transistor run: (measures, CPU seconds, reference cycles, first_div, first_update).

    Started in lock: the logic by its wrapper, the ring by its kick, the divider held with
    restart low; a short first run of the same deck (ref held off) gives the ring's ck edges, and
    the reference's first rising edge is placed APERTURE + T_dco/2 ahead of one of them, so that
    the divider's release is taken mid-window and the first error is the divider's restart offset.
    The integrator starts at the lock point's fine word: the preset code's, less its measured
    frequency error over K_f. With full, the whole lock from reset, the preset walk and FINE_OFFSET off the lock point."""
    import dco
    import divider
    meas = lambda stop: [f".meas tran iavg avg i(Vip) from={stop - 8 * T_REF:.4g} to={stop:.4g}"]
    if full:
        stop = T_START + SETTLE_MAX * T_REF
        lines, _ = tran_deck(preset_n, min(255, preset_fine + FINE_OFFSET), kc_ratio,
                             list(dco.ic_lines("xdco")) + list(divider.ic_lines("xdiv", N_DIV)), stop)
        values, cpu, _ = run_deck("loop_tran", lines, stop, ["ref", "div", "ck_div", "out"], minutes=600,
                                  max_step="3p", options=OPTIONS_TRAN, meas=meas(stop))
        release = T_START + (1 + -(-preset_n // 7) + 0.5) * T_REF
        return values, cpu, SETTLE_MAX, release + T_REF / 2, release + 2.75 * T_REF
    lock_fine = preset_fine + (N_DIV * F_REF / 1e9 - f_preset_ghz) * 1e3 / kf_mhz
    spicelib.figure("tran_lock_fine", lock_fine)
    so = lock_logic(preset_n, lock_fine)
    ic = lock_ic()
    lead = divider.APERTURE[spicelib.corner()] + 0.5e-9 / f_preset_ghz
    place_stop = PLACE_AT + lead + 3e-9 / f_preset_ghz
    lines, _ = tran_deck(preset_n, int(lock_fine), kc_ratio, ic, place_stop, t_start=1e-6, so=so)
    _, cpu_place, _ = run_deck("loop_place", lines, place_stop, ["ck_div"], minutes=10, max_step="3p",
                               options=OPTIONS_TRAN)
    wave = measure.read_wrdata(spicelib.workdir() / "loop_place.dat", ["v(ck_div)"], single_scale=True)
    t_start = place_reference(measure.edges(wave["time"], wave["v(ck_div)"], spicelib.param("vdd") / 2), PLACE_AT, lead)
    # ckr edges at t_start + (k + 1/2) T_ref: k = 0, 1 blanked, updates k = 2 .. TRACK_UPDATES + 1
    stop = t_start + (TRACK_UPDATES + 1.5) * T_REF + 0.6e-9
    lines, _ = tran_deck(preset_n, int(lock_fine), kc_ratio, ic, stop, t_start=t_start, so=so)
    values, cpu, _ = run_deck("loop_tran", lines, stop, ["ref", "div", "ck_div", "out"], minutes=45, max_step="3p",
                              options=OPTIONS_TRAN, meas=meas(stop))
    spicelib.figure("tran_ref_start_ns", t_start * 1e9)
    return values, cpu + cpu_place, stop / T_REF, t_start + T_REF / 2, t_start + 2.25 * T_REF


def main():
    import dco
    import divider
    import tdc
    full = os.environ.get("LOOP_FULL") == "1"
    kitcells.write_cdl(KIT_CELLS, spicelib.workdir() / "kit.sp")
    # 1. the block benches at this corner: the behavioural blocks' fits and the TDC's mismatch
    (dco_fig, p, preset_n, preset_fine, kc_ratio), tdc_fig, mm_ps, div_fig = in_parallel(
        dco_fit, tdc.step_and_zero, tdc.mismatch_3sigma_ps, divider.measure)
    step_ps = tdc_fig["tdc_step_ps"]
    delay = max(div_fig["div_delay_ps"] * 1e-12 - 20e-12, 1e-12)   # less the kit buffer and the bridge's edge
    for name, value in (("f_preset_ghz", dco_fig["f_preset_ghz"]), ("preset_n", preset_n),
                        ("preset_fine", preset_fine), ("kc_ratio", kc_ratio), ("tdc_step_ps", step_ps),
                        ("tdc_mm_3sigma_ps", mm_ps)):
        spicelib.figure(name, value)
    # 2. the settling run, from the preset FINE_OFFSET fine LSBs off the lock point until lock has
    #    risen and held LOCK_AFTER cycles, and the transistor run, started in lock, side by side
    settle_lines, settle_stop = settle_deck(p, preset_n, min(255, preset_fine + FINE_OFFSET), kc_ratio, delay, SETTLE_MAX)
    (_, cpu_settle, end_settle), (values, cpu_tran, cycles, first_div, first_update) = in_parallel(
        lambda: run_deck("loop_settle", settle_lines, settle_stop, ["ref", "div"], minutes=45, max_step="10p",
                         options=OPTIONS_SETTLE, stop_when=("lock_end", 0.75 * spicelib.param("vdd"))),
        lambda: transistor_run(preset_n, preset_fine, kc_ratio, dco_fig["f_preset_ghz"], p["kf"], full))
    # 3. the settling run: lock, its time and the static phase error of its settled end (S2)
    settle = analyse_settle("loop_settle", step_ps)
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
    if settle["static_ps"] is not None:
        spicelib.figure("static_ps", settle["static_ps"])
        spicelib.figure("spe_ps", abs(settle["static_ps"]) + mm_ps)
    # 4. the transistor run: count, sign of the correction, spur and power
    spicelib.figure("tran_cycles", cycles)
    spicelib.figure("cpu_tran_s", cpu_tran)
    spicelib.figure("sec_per_cycle_tran", cpu_tran / cycles)
    tran = analyse_tran("loop_tran", first_div, first_update)
    count_ok = bool(tran["counts"]) and all(n == N_DIV for n in tran["counts"])
    if tran["counts"]:
        spicelib.figure("count_min", min(tran["counts"]))
        spicelib.figure("count_max", max(tran["counts"]))
        spicelib.figure("count_intervals", len(tran["counts"]))
    if len(tran["e"]):
        spicelib.figure("tran_updates", len(tran["e"]))
        spicelib.figure("tran_e_first", tran["e"][0])
        spicelib.figure("tran_e_last", tran["e"][-1])
        spicelib.figure("tran_integ_move_lsb", tran["integ"][-1] - tran["integ"][0])
    sign_ok = correction_ok(tran["e"], tran["integ"])
    spicelib.figure("correction_ok", int(sign_ok))
    spicelib.figure("power_mw", -values["iavg"] * spicelib.param("vdd") * 1e3)
    if tran["spur"] is not None:
        spicelib.figure("spur_dbc", tran["spur"])
        spicelib.figure("spur_cycles", len(tran["e"]) - tran["spur_from"])
    spicelib.figure("locked", int(settled and count_ok and sign_ok))


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, ValueError, KeyError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
