"""Closed-loop bench at 6 GHz (N = 24): the settling run and the ten-cycle transistor run.

Run by signoff as the command bench "loop" at each corner. Benches share no results, so this
script first reruns the DCO and divider benches at its corner (benches/dco.py, benches/divider.py)
to fit the behavioural DCO and divider, and the TDC's seeded mismatch loop (benches/tdc.py).

1. Settling run (R9): the behavioural DCO (model/dco_beh.sp) and divider (model/divider_beh.v),
   fitted at this corner; the TDC on transistors; the logic (rtl/) through ngspice's d_cosim; its
   controls through the kit's buffer cells. It starts from preset codes off the lock point, so
   that a phase error builds up, and runs until the loop has settled and held. It gives the lock
   decision, the settling transient and the static phase error (design review S2: from the
   settled end of this run, which has the real TDC).
2. Ten-cycle run: every analog block on transistors (DCO with bias and header, TDC, divider,
   output buffer into 20 fF), the logic through d_cosim, started at the preset codes of the lock
   point. It shows the divider's count (N output cycles between div edges) and the sign of the
   correction (the fine code moves so as to cancel the TDC's error), and gives the reference
   spur at the output and the power.

Prints (each figure names its run in the comment of signoff/adpll.toml's rows and the README):
  locked             1 when the settling run locks and holds and the ten-cycle run counts N and
                     corrects with the right sign
  spe_ps             static phase error of the settling run's settled end plus the TDC's 3 sigma
  spur_dbc, power_mw from the ten-cycle transistor run
  sec_per_cycle_settle, sec_per_cycle_tran   CPU seconds per reference cycle of each run (R9)
With LOOP_FULL=1 in the environment the transistor run goes on from the off-lock preset to lock
(the whole transistor lock; over 30 minutes a corner, not in CI).
"""

import contextlib
import os
import re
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
COSIM = ROOT / "build" / "cosim"
F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 24
T_START = 2e-9          # first ref rising edge
RESET_END = 3e-9        # rst_n released before the first ckr edge (ref's first falling edge, 4 ns)
LOCK_HOLD = 48          # reference cycles the measured phase error must stay in its band to the end
SETTLE_CYCLES = 110       # reference cycles of the settling run: preset, pull-in, and 64 cycles to lock
TRAN_CYCLES = 16          # reset, preset walk, two blank updates and ten cycles of tracking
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


def reference_lines():
    """The 250 MHz reference with real edges: a source through 100 ohm into two kit inverters (bench supply)."""
    return [
        "Vbench vddb 0 {vdd}",
        f"Vrefs refs 0 PULSE(0 {{vdd}} {T_START - 10e-12:.4g} 20p 20p {T_REF / 2 - 20e-12:.4g} {T_REF:.4g})",
        "Rref refs refi 100",
        "Xrefa refi vddb 0 refn INVx2_ASAP7_75t_L_cdl",
        "Xrefb refn vddb 0 ref INVx4_ASAP7_75t_L_cdl",
        "Cw_refi refi 0 {cw}", "Cw_refn refn 0 {cw}", "Cw_ref ref 0 {cw}",
        # rst_n: high, a reset pulse from 0.5 ns, released at RESET_END (the logic's asynchronous
        # reset acts on its falling edge, as at power-up)
        f"Vrst rstn_a 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0 {RESET_END:.4g} 0 {RESET_END + 20e-12:.4g} {{vdd}})",
    ]


def tdc_lines(div_net):
    q = " ".join(f"q{k}" for k in range(NTAP - 1, -1, -1))
    return [f"Xtdc vdd 0 ref {div_net} {q} ckr tdc"]


def din_nets(settle):
    """The digital nodes of the logic's input word, bit 0 first (rtl/cosim/adpll_cosim.v's table)."""
    bits = ["d_ckr", "d_rstn", "d_zero" if settle else "d_div"]
    bits += [f"d_q{k}" for k in range(NTAP)]
    bits += [f"d_n{k}" for k in range(5)] + [f"d_pc{k}" for k in range(6)]
    bits += [f"d_pf{k}" for k in range(8)] + [f"d_kc{k}" for k in range(8)]
    if settle:  # rtl/cosim/settle_cosim.v: din[62] ref, din[63] ck
        bits += ["d_ref", "ck_div"]
    return bits


def dout_nets(settle):
    """The digital nodes of the logic's output word, bit 0 first."""
    bits = [f"d_row_on{k}" for k in range(4)] + [f"d_row_sel{k}" for k in range(4)]
    bits += [f"d_col{k}" for k in range(8)] + [f"d_fine{k}" for k in range(8)] + ["d_dith"]
    bits += [f"d_p{k}" for k in range(5)] + ["d_restart", "d_lock", "d_lol", "d_calfail"]
    bits += [f"d_e{k}" for k in range(5)] + [f"d_st{k}" for k in range(3)]
    if settle:  # dout[42]: div of the behavioural divider
        bits += ["d_divo"]
    return bits


def config_bits(preset_n, preset_fine, kc_ratio, settle):
    bits = {f"d_n{k}": (N_DIV >> k) & 1 for k in range(5)}
    bits |= {f"d_pc{k}": (preset_n >> k) & 1 for k in range(6)}
    bits |= {f"d_pf{k}": (preset_fine >> k) & 1 for k in range(8)}
    bits |= {f"d_kc{k}": (kc_ratio >> k) & 1 for k in range(8)}
    if settle:
        bits["d_zero"] = 0
    return bits


def logic_lines(settle, preset_n, preset_fine, kc_ratio):
    """The logic through d_cosim, its inputs through adc bridges, constants from pull-ups and -downs."""
    so = COSIM / ("settle/settle_cosim.so" if settle else "adpll/adpll_cosim.so")
    if not so.is_file():
        raise OSError(f"{so} is missing: run make first")
    din, dout = din_nets(settle), dout_nets(settle)
    analog = ["ckr", "rstn_a"] + ([] if settle else ["div"]) + [f"q{k}" for k in range(NTAP)] + (["ref"] if settle else [])
    digital = ["d_ckr", "d_rstn"] + ([] if settle else ["d_div"]) + [f"d_q{k}" for k in range(NTAP)] + (["d_ref"] if settle else [])
    lines = bridges_in(analog, digital, "adc_in")
    lines += constants(config_bits(preset_n, preset_fine, kc_ratio, settle), "k")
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

# Solver settings. gear (order 2) damps the ringing of trap on the small nodes that the kit cells
# drive; chgtol makes the step control see the charge of the 0.15 fF wire loads (without it the
# step runs past the TDC's 3 ps sampler regeneration and Newton fails, doc/failures/tdc-loop-timestep.md);
# rshunt gives dummy devices' inner nodes a path. The settling run, whose TDC samplers decide
# near balance every cycle once the loop is locked, stopped on its time step with order 2 (tt at
# 63 ns, ss at 40 ns), so it runs with backward Euler (order 1), which damps the most, and tries
# order 2 should that stop too.
OPTIONS = "method=gear maxord=2 klu rshunt=1e9 itl4=100 abstol=1e-10 vntol=1e-5 chgtol=1e-17"
OPTIONS_SETTLE = OPTIONS.replace("maxord=2", "maxord=1")


def run_deck(name, lines, stop, save, minutes, max_step="2p", meas=(), options=OPTIONS):
    """Run one transient deck; returns (measures, ngspice's own analysis seconds)."""
    digital = control_nets("d_") + bus_nets("d_e", "", 5) + bus_nets("d_st", "", 3) + ["d_lock", "d_restart", "d_ckr"]
    body = "\n".join([*lines, *meas]) + f"""
.options {options}
.save {' '.join(f'v({node})' for node in save)} i(Vip)
.control
set wr_singlescale
option numdgt=12
tran 1p {stop:.6g} 0 {max_step}
wrdata {name}.dat {' '.join(f'v({node})' for node in save)}
eprvcd {' '.join(digital)} > {name}.vcd
rusage all
quit
.endc
"""
    values = spicelib.run(name, body, minutes=minutes)
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", (spicelib.workdir() / f"{name}.log").read_text())
    if not found:
        raise spicelib.SimulationFailed(f"{name}: ngspice reported no analysis time")
    return values, float(found[-1])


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
             *[f"Cq{k} q{k} 0 0.5f" for k in range(NTAP)]]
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


def tran_deck(preset_n, preset_fine, kc_ratio, ic, cycles):
    """The ten-cycle run: every analog block on transistors, the logic through d_cosim."""
    q = " ".join(f"q{k}" for k in range(NTAP - 1, -1, -1))
    p = " ".join(f"p{k}" for k in range(4, -1, -1))
    lines = [".include kit.sp", "Vip vdd 0 {vdd}", *reference_lines(),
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
             *logic_lines(False, preset_n, preset_fine, kc_ratio),
             *ic]
    return lines, T_START + cycles * T_REF


def analyse_tran(name, release_cycles):
    """Count, correction sign, spur and the span of the tracking part of the ten-cycle run."""
    folder = spicelib.workdir()
    vdd = spicelib.param("vdd")
    wave = measure.read_wrdata(folder / f"{name}.dat", ["v(ref)", "v(div)", "v(ck_div)", "v(out)"], single_scale=True)
    t = wave["time"]
    ref = measure.edges(t, wave["v(ref)"], vdd / 2)
    div = measure.edges(t, wave["v(div)"], vdd / 2)
    ck = measure.edges(t, wave["v(ck_div)"], vdd / 2)
    out = measure.edges(t, wave["v(out)"], vdd / 2)
    nodes = vcd.read(folder / f"{name}.vcd")
    restart_t, restart_v = nodes["d_restart"]
    released = restart_t[(restart_v == 0) & (restart_t > RESET_END)]
    if not len(released):
        raise ValueError(f"{name}: restart was never released")
    track_div = div[div > released[0] + T_REF]
    try:
        counts = measure.counts_between(track_div, ck)
    except ValueError as error:   # too few div edges to count: no count, which the lock decision takes as wrong
        print(f"loop bench: the ten-cycle run gives no count: {error}", file=sys.stderr)
        counts = []
    # the logic's error and fine code at each ckr edge of the tracking part
    ckr_t, ckr_v = nodes["d_ckr"]
    edges_ckr = ckr_t[(ckr_v == 1) & (ckr_t > released[0] + release_cycles * T_REF)]
    e = vcd.signed(vcd.bus(nodes, bus_nets("d_e", "", 5), edges_ckr + 0.5e-9), 5)
    fine = vcd.bus(nodes, bus_nets("d_", "fine", 8), edges_ckr + 0.5e-9)
    start = track_div[0] if len(track_div) else t[-1]
    window = out[(out > start) & (out < t[-1])]
    try:
        spur = measure.spur_dbc(window, 1 / np.mean(np.diff(window)), F_REF)
    except ValueError as error:
        print(f"loop bench: the ten-cycle run gives no spur: {error}", file=sys.stderr)
        spur = None
    return {"counts": counts, "e": e, "fine": fine, "spur": spur}


def correction_ok(e, fine):
    """The fine code moved the way that cancels the TDC's mean error (e > 0: div late: code up)."""
    e, fine = np.asarray(e), np.asarray(fine, dtype=float)
    if len(e) < 3 or np.mean(e) == 0:
        print("loop bench: the ten-cycle run shows no phase error to correct", file=sys.stderr)
        return False
    return bool(np.sign(fine[-1] - fine[0]) == np.sign(np.mean(e)))


def in_parallel(*calls):
    """Run the calls side by side (each runs its own ngspice, one thread each); their results in order.

    The block benches' functions print nothing of their own here: their output goes to stderr,
    so that the loop bench's figures are its own."""
    with contextlib.redirect_stdout(sys.stderr), ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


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
    # 2. the settling run, from the preset FINE_OFFSET fine LSBs off the lock point, and the
    #    ten-cycle run on transistors, started at the lock point's codes (the restart leaves its
    #    phase error, up to about 0.75 T_dco, to correct), side by side
    settle_lines, settle_stop = settle_deck(p, preset_n, min(255, preset_fine + FINE_OFFSET), kc_ratio, delay, SETTLE_CYCLES)
    ic = list(getattr(dco, "ic_lines", lambda name: [])("xdco")) + list(divider.ic_lines("xdiv", N_DIV))
    cycles = SETTLE_CYCLES if full else TRAN_CYCLES
    tran_lines, tran_stop = tran_deck(preset_n, min(255, preset_fine + FINE_OFFSET) if full else preset_fine, kc_ratio, ic, cycles)
    def settle_run():
        try:
            return run_deck("loop_settle", settle_lines, settle_stop, ["ref", "div"], minutes=80, max_step="40p",
                            options=OPTIONS_SETTLE)
        except spicelib.SimulationFailed as error:
            if "Timestep too small" not in str(error):
                raise
            # (the log line must not repeat ngspice's words, which would void the whole bench)
            print("loop bench: the settling run stopped on its time step; again with order 2", file=sys.stderr)
            return run_deck("loop_settle", settle_lines, settle_stop, ["ref", "div"], minutes=80, max_step="40p")

    (_, cpu_settle), (values, cpu_tran) = in_parallel(
        settle_run,
        lambda: run_deck("loop_tran", tran_lines, tran_stop, ["ref", "div", "ck_div", "out"], minutes=80, max_step="3p",
                         meas=[f".meas tran iavg avg i(Vip) from={tran_stop - 8 * T_REF:.4g} to={tran_stop:.4g}"]))
    # 3. the settling run: lock, its time and the static phase error of its settled end (S2)
    settle = analyse_settle("loop_settle", step_ps)
    spicelib.figure("sec_per_cycle_settle", cpu_settle / SETTLE_CYCLES)
    settled = settle["settled"] and settle["lock_end"] == 1
    spicelib.figure("settle_locked", int(settled))
    if settle["lock_rise"] is not None:
        spicelib.figure("lock_time_ns", settle["lock_rise"] * 1e9)
    if settle["static_ps"] is not None:
        spicelib.figure("static_ps", settle["static_ps"])
        spicelib.figure("spe_ps", abs(settle["static_ps"]) + mm_ps)
    # 4. the ten-cycle run: count, sign of the correction, spur and power
    spicelib.figure("sec_per_cycle_tran", cpu_tran / cycles)
    tran = analyse_tran("loop_tran", 2)
    count_ok = bool(tran["counts"]) and all(n == N_DIV for n in tran["counts"])
    if tran["counts"]:
        spicelib.figure("count_min", min(tran["counts"]))
        spicelib.figure("count_max", max(tran["counts"]))
    sign_ok = correction_ok(tran["e"], tran["fine"])
    spicelib.figure("correction_ok", int(sign_ok))
    spicelib.figure("power_mw", -values["iavg"] * spicelib.param("vdd") * 1e3)
    if tran["spur"] is not None:
        spicelib.figure("spur_dbc", tran["spur"])
    spicelib.figure("locked", int(settled and count_ok and sign_ok))


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationFailed, ValueError, KeyError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
