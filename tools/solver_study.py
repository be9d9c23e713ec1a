"""Solver study of the loop bench: its two runs rerun with one solver option changed at a time,
against the bench's own run of the same deck.

    python3 tools/solver_study.py BENCH_FOLDER [--out DIR] [--only NAME ...] [--jobs K]
                                  [--stop-ns NAME=T ...] [--analyse-only]

BENCH_FOLDER is a finished loop bench folder (build/signoff/adpll.sim.loop/spec/loop/tt): its
decks loop_settle.sp and loop_tran.sp, their .dat, .vcd and .log, and command.log with the CPU
seconds. The changed decks go to DIR (build/solver), with the .spiceinit of the bench's spice
folder beside them, and run one at a time (--jobs K: K at once, one ngspice thread each).

Each run is compared with its reference on what the loop does with it:
  counts   dividing-clock edges between successive div edges (24 each)
  codes    the fine code and its dither bit, the coarse units and e just after each ckr rising edge
  freq     the output's mean frequency over each reference cycle (the transistor run's out
           edges; the settling run's ck_div events)
  div-ref  div's rising edge minus the reference's, each reference cycle
The references: the bench's own outputs, except for the settling run's counts and frequency,
which need its ck_div events; the bench's deck is rerun with those added to its dump
(settle_base) and that rerun must give the bench's codes and div - ref.

Prints one markdown row a run: run, option changed, value, CPU s, stopped, counts, codes,
frequency difference (ppm, largest over the cycles both runs have), div - ref difference (ps,
largest), verdict.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import spicelib  # noqa: E402
import vcd  # noqa: E402

N_DIV = 24
T_REF = 4e-9
FREQ_PPM = 1000          # 0.1 %
DIVREF_STEPS = 0.1       # div - ref within a tenth of a TDC step

# name: (deck, option changed, value, edit)
#   edit: ("option", key, value or None to drop it) or ("step", largest step) or ("base",)
VARIANTS = {
    "tran_chgtol": ("loop_tran", "chgtol", "1e-14 (default)", [("option", "chgtol", None)]),
    "tran_step4": ("loop_tran", "largest step", "4 ps", [("step", "4p")]),
    "settle_chgtol": ("loop_settle", "chgtol", "1e-15", [("option", "chgtol", "1e-15")]),
    "settle_step20": ("loop_settle", "largest step", "20 ps", [("step", "20p")]),
    "tran_tol": ("loop_tran", "abstol, vntol", "1e-12 A, 1e-6 V (defaults, tighter)",
                 [("option", "abstol", None), ("option", "vntol", None)]),
    "settle_tol": ("loop_settle", "abstol, vntol", "1e-12 A, 1e-6 V (defaults, tighter)",
                   [("option", "abstol", None), ("option", "vntol", None)]),
    "settle_itl4": ("loop_settle", "itl4", "10 (default)", [("option", "itl4", None)]),
    "tran_itl4": ("loop_tran", "itl4", "10 (default)", [("option", "itl4", None)]),
    "tran_chgtol16": ("loop_tran", "chgtol, tighter: has the bench's run settled?", "1e-16",
                      [("option", "chgtol", "1e-16")]),
    "settle_base": ("loop_settle", "none (the bench's deck, ck_div dumped)", "-", [("base",)]),
    "tran_base": ("loop_tran", "none (the bench's deck)", "-", [("base",)]),
}
STUDY = ["tran_chgtol", "tran_step4", "settle_chgtol", "settle_step20", "tran_tol", "settle_tol", "settle_itl4",
         "tran_itl4"]
BASES = ["settle_base", "tran_base"]
CHECKS = ["tran_chgtol16"]   # a tighter setting: whether the bench's own run has settled on its codes

_TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
_OPTIONS = re.compile(r"^\.options\s+(.*)$", re.M)


# ---------------------------------------------------------------- decks

def edit_deck(text, name, base, edits, stop=None):
    """The bench's deck `base` as run `name`: its outputs renamed, the edits made, the settling
    run's ck_div and divider output added to its dump, relative includes made absolute by the caller.

    Raises ValueError when the deck has not exactly one .options line, one tran line and one
    wrdata and eprvcd of its own outputs, or an option to change is not on its .options line."""
    options = _OPTIONS.findall(text)
    trans = _TRAN.findall(text)
    if len(options) != 1 or len(trans) != 1:
        raise ValueError(f"{base}: expected one .options line and one tran line")
    for old in (f"wrdata {base}.dat", f"> {base}.vcd"):
        if text.count(old) != 1:
            raise ValueError(f"{base}: expected one '{old}'")
    text = text.replace(f"wrdata {base}.dat", f"wrdata {name}.dat").replace(f"> {base}.vcd", f"> {name}.vcd")
    if base == "loop_settle":
        text = text.replace(f"> {name}.vcd", f"ck_div d_divo > {name}.vcd")
    words = options[0].split()
    for edit in edits:
        if edit[0] == "option":
            key, value = edit[1], edit[2]
            index = [k for k, word in enumerate(words) if word.split("=")[0].lower() == key]
            if len(index) != 1:
                raise ValueError(f"{base}: option {key} is not on the .options line once")
            if value is None:
                del words[index[0]]
            else:
                words[index[0]] = f"{key}={value}"
        elif edit[0] == "step":
            trans = [(trans[0][0], trans[0][1], trans[0][2], edit[1])]
        elif edit[0] != "base":
            raise ValueError(f"unknown edit {edit}")
    text = _OPTIONS.sub(lambda _: ".options " + " ".join(words), text)
    step, end, start, largest = trans[0]
    if stop is not None:
        end = f"{stop:.6g}"
    return _TRAN.sub(lambda _: f"tran {step} {end} {start} {largest}", text)


def absolute_includes(text, folder):
    def fix(match):
        path = Path(match[2].strip('"'))
        return match[1] + str(path if path.is_absolute() else Path(folder) / path)
    return re.sub(r"^(\.include\s+)(\S+)", fix, text, flags=re.M)


def run_ngspice(deck, minutes):
    """Run one deck in its folder; (CPU seconds of the ngspice process, exit code, log text)."""
    log = deck.with_suffix(".log")
    with open(log, "w+") as out:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(minutes * 60, proc.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        return usage.ru_utime + usage.ru_stime, proc.returncode, out.read()


# ---------------------------------------------------------------- measures

def vdd_of(folder):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", (Path(folder) / "header.spice").read_text(), re.M)
    if not match:
        raise ValueError(f"{folder}: no vdd in header.spice")
    return float(match[1])


def bus_or_unknown(nodes, names, t):
    """The bus (msb first) at times t, -1 where a bit is unknown or the node has not yet changed."""
    missing = [name for name in names if name not in nodes]
    if missing:
        raise ValueError(f"no node {missing[0]} in the dump")
    bits = np.array([vcd.value_at(nodes[name], t) for name in names])
    value = (bits * (1 << np.arange(len(names) - 1, -1, -1))[:, None]).sum(axis=0)
    return np.where((bits < 0).any(axis=0), -1, value)


def coarse_units(nodes, t):
    """Enabled matrix units at times t: a full row is 8, a selected row the columns set."""
    cols = np.array([vcd.value_at(nodes[f"d_col{k}"], t) for k in range(8)])
    total = np.zeros(len(t), dtype=int)
    unknown = (cols < 0).any(axis=0)
    for row in range(4):
        on = vcd.value_at(nodes[f"d_row_on{row}"], t)
        sel = vcd.value_at(nodes[f"d_row_sel{row}"], t)
        unknown |= (on < 0) | (sel < 0)
        total += np.where(on == 1, 8, np.where(sel == 1, cols.clip(0).sum(axis=0), 0))
    return np.where(unknown, -1, total)


def rising(node):
    times, values = node
    return times[values == 1]


def nearest_error(ref, div):
    """For each reference edge within the div record, the nearest div edge minus it (s)."""
    ref = ref[(ref >= div[0] - T_REF / 2) & (ref <= div[-1] + T_REF / 2)]
    j = np.clip(np.searchsorted(div, ref), 1, len(div) - 1)
    lo, hi = div[j - 1] - ref, div[j] - ref
    return ref, np.where(np.abs(lo) <= np.abs(hi), lo, hi)


def cycle_frequency(ref, edges):
    """Mean frequency of the clock edges over each reference cycle [ref_k, ref_k+1) (nan with fewer than 2)."""
    out = []
    for a, b in zip(ref[:-1], ref[1:]):
        inside = edges[(edges >= a) & (edges < b)]
        out.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 2 else np.nan)
    return np.array(out)


def analyse(folder, name, settle, vdd):
    """The measures of one finished run: ref edges, div - ref, counts, per-cycle frequency, codes."""
    folder = Path(folder)
    vectors = ["v(ref)", "v(div)"] + ([] if settle else ["v(ck_div)", "v(out)"])
    wave = measure.read_wrdata(folder / f"{name}.dat", vectors, single_scale=True)
    t = wave["time"]
    ref = measure.edges(t, wave["v(ref)"], vdd / 2)
    div = measure.edges(t, wave["v(div)"], vdd / 2)
    if len(ref) < 2 or len(div) < 2:
        raise ValueError(f"{name}: fewer than two reference or div edges")
    nodes = vcd.read(folder / f"{name}.vcd")
    result = {"end": float(t[-1]), "ref": ref}
    result["ref_at"], result["div_ref"] = nearest_error(ref, div)
    if settle:
        ck = rising(nodes["ck_div"]) if "ck_div" in nodes else None
        divo = rising(nodes["d_divo"]) if "d_divo" in nodes else None
        counted = divo
    else:
        ck = measure.edges(t, wave["v(ck_div)"], vdd / 2)
        counted = div[div > ref[0] + T_REF / 2]
    if ck is not None and counted is not None and len(counted) >= 2:
        counted = counted[(counted > ck[0]) & (counted < ck[-1])]
        result["counts"] = measure.counts_between(counted, ck) if len(counted) >= 2 else []
    else:
        result["counts"] = None
    out = None if settle else measure.edges(t, wave["v(out)"], vdd / 2)
    if settle and ck is not None:
        out = ck
    result["freq"] = cycle_frequency(ref, out) if out is not None else None
    ckr = rising(nodes["d_ckr"])
    updates = ckr[ckr < t[-1] - 0.5e-9] + 0.5e-9
    result["updates"] = updates
    result["fine"] = bus_or_unknown(nodes, [f"d_fine{k}" for k in range(7, -1, -1)], updates)
    result["coarse"] = coarse_units(nodes, updates)
    result["dith"] = bus_or_unknown(nodes, ["d_dith"], updates)
    e = bus_or_unknown(nodes, [f"d_e{k}" for k in range(4, -1, -1)], updates)
    result["e"] = np.where(e < 0, -99, vcd.signed(e.clip(0), 5))
    lock = nodes.get("d_lock")
    result["lock_rise"] = float(rising(lock)[0]) if lock is not None and len(rising(lock)) else None
    return result


def compare(base, run, step_ps):
    """The differences of one run from its reference over the span both cover."""
    out = {}
    n = min(len(base["updates"]), len(run["updates"]))
    if n == 0:
        raise ValueError("compare: no common updates")
    if np.max(np.abs(base["updates"][:n] - run["updates"][:n])) > 1e-10:
        raise ValueError("compare: the two runs' ckr edges do not pair")
    differ = []
    for key in ("fine", "dith", "coarse", "e"):
        bad = np.nonzero(base[key][:n] != run[key][:n])[0]
        if len(bad):
            differ.append(f"{key} at {len(bad)} of {n} updates, first update {bad[0]} "
                          f"({base['updates'][bad[0]] * 1e9:.0f} ns: {base[key][bad[0]]} -> {run[key][bad[0]]})")
    out["updates"] = n
    out["codes"] = f"same at {n} updates" if not differ else "; ".join(differ)
    # div - ref at the reference edges both runs have
    gap = np.abs(run["ref_at"][:, None] - base["ref_at"][None, :])   # reference edges paired by time
    near = np.argmin(gap, axis=1)
    paired = gap[np.arange(len(near)), near] < T_REF / 4
    delta = run["div_ref"][paired] - base["div_ref"][near[paired]]
    out["divref_ps"] = float(np.max(np.abs(delta)) * 1e12) if len(delta) else np.nan
    out["divref_cycles"] = len(delta)
    if base["freq"] is not None and run["freq"] is not None:
        m = min(len(base["freq"]), len(run["freq"]))
        both = np.isfinite(base["freq"][:m]) & np.isfinite(run["freq"][:m])
        # a cycle that the shorter run ends inside is left out
        end = min(base["end"], run["end"])
        whole = base["ref"][1:m + 1] < end
        keep = both & whole
        ratio = run["freq"][:m][keep] / base["freq"][:m][keep] - 1
        out["freq_ppm"] = float(np.max(np.abs(ratio)) * 1e6) if len(ratio) else np.nan
    else:
        out["freq_ppm"] = np.nan
    counts = run["counts"]
    out["counts"] = ("-" if counts is None else
                     f"{len(counts)} x {counts[0]}" if counts and min(counts) == max(counts) else
                     f"{len(counts)}: {min(counts) if counts else '-'}..{max(counts) if counts else '-'}")
    out["counts_ok"] = counts is not None and bool(counts) and all(c == N_DIV for c in counts)
    out["same"] = (not differ and (counts is None or out["counts_ok"])
                   and not out["freq_ppm"] > FREQ_PPM and not out["divref_ps"] > DIVREF_STEPS * step_ps)
    return out


def bench_figures(folder):
    """The bench's printed figures (command.log): {name: value}."""
    text = (Path(folder) / "command.log").read_text()
    return {m[1]: float(m[2]) for m in re.finditer(rf"^(\w+)\s*=\s*({spicelib.NUMBER})\s*$", text, re.M)}


def stopped(text, code):
    errors = [m.group(0).strip() for m in spicelib._ERROR.finditer(text)]
    if code != 0 or errors:
        where = re.search(r"time\s*=\s*([0-9.eE+-]+)", text[text.find(errors[0]) - 200:] if errors else "")
        return (errors[0] if errors else f"exit code {code}") + (f" at {float(where[1]) * 1e9:.2f} ns" if where else "")
    return ""


# ---------------------------------------------------------------- study

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/solver"))
    parser.add_argument("--only", nargs="*", choices=list(VARIANTS), default=None)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--stop-ns", nargs="*", default=[], help="NAME=T: end that run at T ns")
    parser.add_argument("--minutes", type=float, default=60)
    parser.add_argument("--analyse-only", action="store_true", help="tabulate the runs already in --out")
    args = parser.parse_args(argv)
    bench = args.bench.resolve()
    names = args.only if args.only is not None else STUDY + BASES + CHECKS
    stops = {k: float(v) * 1e-9 for k, v in (item.split("=") for item in args.stop_ns)}
    for deck in sorted({VARIANTS[name][0] for name in names}):
        for suffix in (".sp", ".dat", ".vcd", ".log"):
            if not (bench / f"{deck}{suffix}").is_file():
                raise ValueError(f"{bench}: no {deck}{suffix}: the loop bench has not finished there")
    spiceinit = bench.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise ValueError(f"no {spiceinit}")
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, out / ".spiceinit")
    figs = bench_figures(bench)
    vdd = vdd_of(bench)
    step_ps = figs["tdc_step_ps"]

    def one(name):
        base, _, _, edits = VARIANTS[name]
        deck = out / f"{name}.sp"
        text = absolute_includes((bench / f"{base}.sp").read_text(), bench)
        deck.write_text(edit_deck(text, name, base, edits, stops.get(name)))
        cpu, code, log = run_ngspice(deck, args.minutes)
        (out / f"{name}.cpu").write_text(f"{cpu:.1f} {code}\n")
        print(f"{name}: {cpu:.0f} CPU s, exit {code}", file=sys.stderr, flush=True)

    if not args.analyse_only:
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            list(pool.map(one, names))

    refs = {deck: analyse(bench, deck, deck == "loop_settle", vdd) for deck in ("loop_settle", "loop_tran")
            if (bench / f"{deck}.vcd").is_file()}
    cpu_ref = {"loop_settle": figs.get("cpu_settle_s"), "loop_tran": figs.get("cpu_tran_s")}
    if (out / "settle_base.cpu").is_file():
        settle_base = analyse(out, "settle_base", True, vdd)
        check = compare(refs["loop_settle"], settle_base, step_ps)
        if not check["codes"].startswith("same") or check["divref_ps"] > 0.01:
            raise ValueError(f"settle_base does not repeat the bench's settling run: {check}")
        refs["loop_settle"] = settle_base
    for name, deck in (("settle_base", "loop_settle"), ("tran_base", "loop_tran")):
        if (out / f"{name}.cpu").is_file():
            cpu_ref[deck] = float((out / f"{name}.cpu").read_text().split()[0])
    corner = (bench / "header.spice").read_text().split()[1]
    print(f"Bench folder {bench}, reruns in {out}, corner {corner}.\n")
    print("| run (deck, corner, date) | option changed | value | CPU s (bench's setting) | stopped | counts | codes | "
          "freq diff ppm | div - ref diff ps | verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for name in [name for name in BASES + STUDY + CHECKS if name in names]:
        base, option, value, _ = VARIANTS[name]
        cpu_file = out / f"{name}.cpu"
        if not cpu_file.is_file():
            continue
        cpu, code = cpu_file.read_text().split()
        date = time.strftime("%Y-%m-%d", time.gmtime(cpu_file.stat().st_mtime))
        cpu = float(cpu)
        stop = stopped((out / f"{name}.log").read_text(), int(code))
        try:
            bench_ref = analyse(bench, base, base == "loop_settle", vdd) if name in BASES else refs[base]
            cmp = compare(bench_ref, analyse(out, name, base == "loop_settle", vdd), step_ps)
        except ValueError as error:
            cmp = {"counts": "-", "codes": f"none to compare ({error})", "freq_ppm": np.nan, "divref_ps": np.nan,
                   "same": False, "updates": 0}
        ends = [float(_TRAN.search(text)[2]) for text in ((out / f"{name}.sp").read_text(), (bench / f"{base}.sp").read_text())]
        cut = ends[0] < ends[1] * (1 - 1e-6)
        short = f" (to {ends[0] * 1e9:.1f} ns)" if cut else ""
        if name in CHECKS:
            verdict = "tighter gives the bench's result" if cmp["same"] else "tighter changes the result too"
        elif option.startswith("none"):
            verdict = "repeats the bench's run" if cmp["same"] else "DIFFERS from the bench's run"
        elif stop:
            verdict = "the bench's setting earns its cost (looser stops)"
        elif not cmp["same"]:
            verdict = "the bench's setting earns its cost (looser changes the result)"
        elif cut:
            verdict = "same result over the cut run; its CPU is not comparable with the whole run's"
        elif cpu_ref[base] is not None and cpu < cpu_ref[base]:
            verdict = "loosen: same result for less CPU"
        else:
            verdict = "keep the bench's: same result, no less CPU"
        ref_cpu = f"{cpu_ref[base]:.0f}" if cpu_ref[base] is not None else "-"
        freq = "-" if np.isnan(cmp["freq_ppm"]) else f"{cmp['freq_ppm']:.0f}"
        divref = "-" if np.isnan(cmp["divref_ps"]) else f"{cmp['divref_ps']:.2f}"
        print(f"| {name}.sp from {base}.sp{short}, {corner}, {date} | {option} | {value} | {cpu:.0f} ({ref_cpu}) | "
              f"{stop or 'no'} | {cmp['counts']} | {cmp['codes']} | {freq} | {divref} | {verdict} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, KeyError) as error:
        print(f"solver study: {error}", file=sys.stderr)
        sys.exit(1)
