"""Release sweep of the divider's restart at N = 24: a release every STEP across both restart
apertures (rising and falling ck edge), each followed to its first div edge; and the page
doc/runs/divider-release-sweep.md from a run at tt, ss and ff.

    /usr/bin/python3 tools/divider_sweep.py bench      (signoff's command bench "divsweep" of
                                                        tools/divider_sweep.toml, cell divider)
    /usr/bin/python3 tools/divider_sweep.py            (make divider-sweep: the bench at tt, ss and ff,
                                                        three at once, then the page)
    /usr/bin/python3 tools/divider_sweep.py --page-only   (the page again from build/divider_sweep)

The bench measures both apertures by the divider bench's own bisection (benches/divider.py,
apertures()), then releases at aperture + k STEP for k = -SIDE..SIDE at each, with the divider
bench's drivers and restart deck options, PER_DECK releases a deck. Each release's first div edge is
compared with ref0 + N T_ck (divider.restart_error); the ck edge that took it is read back from that
edge (divider.taking_edge). A release whose first div edge is missing or more than two ck periods
off is a failure: it is counted and listed, and the sweep goes on. Figures: sweep_err_frac (worst
signed over every release that gave an edge), sweep_err_rise_frac and sweep_err_fall_frac (worst at
each aperture), sweep_failures, sweep_releases, div_aperture_rise_ps, div_aperture_fall_ps. The
releases go to sweep.csv in the bench's folder. Exits non-zero when a deck fails.
"""

import argparse
import csv
import datetime
import io
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


CONFIG = "tools/divider_sweep.toml"
BENCH = "divsweep"
CORNERS = ["tt", "ss", "ff"]
OUT = ROOT / "build" / "divider_sweep"
PAGE = ROOT / "doc" / "runs" / "divider-release-sweep.md"
NOTES = ROOT / "tools" / "divider_sweep_notes.md"
N = 24
STEP = 0.25e-12      # release phase step
SIDE = 12            # steps either side of each aperture: +-3 ps, six times the bisection's bracket
PER_DECK = 10        # releases a deck (each N + 7 ck periods: 5.2 ns at 6 GHz)
PERIODS = N + 3      # ck periods from a release's held ones to the next: a first div edge one period late
                     # (N - 1/2 + 1 from a falling edge) still comes 1.5 periods before restart is taken again
FIELDS = ["edge", "offset_ps", "lead_ps", "err_ps", "err_frac", "taken_by", "periods", "failure"]


def leads(apert, side=SIDE, step=STEP):
    """[(edge, offset, lead)]: releases at each aperture + k step, k = -side..side, rise first."""
    if side < 0 or step <= 0:
        raise ValueError("leads: side must be 0 or more and the step positive")
    return [(e, k * step, apert[e] + k * step) for e in ("rise", "fall") for k in range(-side, side + 1)]


def judge(n, t_ck, r, step, ck, ckf, ref, rs_f, div):
    """One release's row: (err_s, err_frac, taken_by, periods) with taken_by the polarity of the ck
    edge that took it and periods its distance from the source step in ck periods, or a failure
    text in place of the row (a missing restart fall, no first div edge, a wrong first count)."""
    import divider
    fall = rs_f[(rs_f < r) & (rs_f > r - 0.3e-9)]
    if len(fall) != 1:
        return f"{len(fall)} restart falls before the release"
    try:
        err, ref0 = divider.restart_error(ref, fall[0], div, n, t_ck)
        e, pol = divider.taking_edge(ck, ckf, div[div > ref0][0], n)
    except ValueError as failure:
        return str(failure)
    return err, err / t_ck, pol, (e - step) / t_ck


def worst(rows, edge=None):
    """The signed first-div-edge error (T_dco) of largest magnitude over the rows without a failure
    (of one edge when given); None when there is none."""
    errs = [float(r["err_frac"]) for r in rows if not r["failure"] and (edge is None or r["edge"] == edge)]
    return max(errs, key=abs) if errs else None


def bench():
    import divider
    import spicelib
    vdd = spicelib.param("vdd")
    apert = divider.apertures(vdd)
    todo = leads(apert)
    t_ck = 1 / (N * divider.F_REF)
    rows = []
    for d in range(0, len(todo), PER_DECK):
        part = todo[d:d + PER_DECK]
        ck_falls, ref, restart, p_changes, rel, t_stop = divider.plan([(N, e, lead, PERIODS) for e, _, lead in part])
        probes = ["v(ck)", "v(ref)", "v(restart)", "v(div)"]
        body = divider.deck(divider.ck_source(ck_falls, t_stop), divider.pulses(ref), restart,
                            divider.bits(N, p_changes), N, probes, t_stop, shunt=True)
        data = divider.run_deck(f"div_sweep_{d // PER_DECK}", body, probes)
        ck, ckf = divider.rises(data, "v(ck)", vdd), divider.falls(data, "v(ck)", vdd)
        ref_r, rs_f = divider.rises(data, "v(ref)", vdd), divider.falls(data, "v(restart)", vdd)
        div = divider.rises(data, "v(div)", vdd)
        for (e, off, lead), (_, _, _, r, step, _) in zip(part, rel):
            got = judge(N, t_ck, r, step, ck, ckf, ref_r, rs_f, div)
            row = {"edge": e, "offset_ps": f"{off * 1e12:+.2f}", "lead_ps": f"{lead * 1e12:.2f}",
                   "err_ps": "", "err_frac": "", "taken_by": "", "periods": "", "failure": ""}
            if isinstance(got, str):
                row["failure"] = got
            else:
                err, frac, pol, periods = got
                row.update(err_ps=f"{err * 1e12:+.2f}", err_frac=f"{frac:+.4f}", taken_by=pol, periods=f"{periods:.2f}")
            rows.append(row)
            print(f"divider sweep: {e} aperture {off * 1e12:+.2f} ps: " +
                  (row["failure"] or f"taken by a ck {row['taken_by']} {row['periods']} periods after the step, "
                                      f"first div edge {row['err_frac']} T_dco"), file=sys.stderr)
    with open(spicelib.workdir() / "sweep.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS)
        w.writeheader()
        w.writerows(rows)
    failures = sum(1 for r in rows if r["failure"])
    print(f"divider sweep: {len(rows)} releases, {failures} failures; {divider._cpu['decks']} decks, "
          f"{divider._cpu['s']:.1f} CPU s of ngspice", file=sys.stderr)
    spicelib.figure("div_aperture_rise_ps", apert["rise"] * 1e12)
    spicelib.figure("div_aperture_fall_ps", apert["fall"] * 1e12)
    spicelib.figure("sweep_releases", len(rows))
    spicelib.figure("sweep_failures", failures)
    for name, edge in (("sweep_err_frac", None), ("sweep_err_rise_frac", "rise"), ("sweep_err_fall_frac", "fall")):
        w = worst(rows, edge)
        if w is None:
            raise spicelib.SimulationFailed(
                f"divider sweep: no release at the {edge or 'either'} aperture gave a div edge")
        spicelib.figure(name, w)


# ---------------------------------------------------------------------------------------------
# The run at tt, ss and ff and the page
# ---------------------------------------------------------------------------------------------

def read_rows(text):
    """The rows of a sweep.csv's text; a missing column or an unknown edge raises ValueError."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows:
        raise ValueError("sweep.csv: no release")
    for r in rows:
        if set(FIELDS) - set(r) or r["edge"] not in ("rise", "fall"):
            raise ValueError(f"sweep.csv: a garbled row {r}")
        if not r["failure"]:
            float(r["err_frac"])
    return rows


def run_one(corner):
    t0 = time.monotonic()
    out_dir = Path("build") / "signoff" / f"divsweep.{corner}"
    proc = subprocess.Popen(["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out_dir), "-j1"],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = proc.stdout.read()
    proc.stdout.close()
    _, status, use = os.wait4(proc.pid, 0)
    folder = ROOT / out_dir / "spec" / BENCH / corner
    return {"corner": corner, "rc": os.waitstatus_to_exitcode(status), "cpu_s": round(use.ru_utime + use.ru_stime, 1),
            "wall_s": round(time.monotonic() - t0, 1), "stdout": out,
            "log": (folder / "command.log").read_text() if (folder / "command.log").exists() else "",
            "csv": (folder / "sweep.csv").read_text() if (folder / "sweep.csv").exists() else ""}


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def figures(log):
    sys.path.insert(0, str(ROOT / "tools"))
    import crossings
    return crossings.parse_figures(log)


def page(meta, records):
    """The page's text and the list of what failed (a run without its figures or releases, a
    release without a div edge, a worst error past +-0.5 T_dco)."""
    failed = []
    lines = ["# Divider: release sweep across both restart apertures",
             "",
             f"What was run: `make divider-sweep` ({meta['date']}, commit {meta['commit']}{meta['dirty']}): bench "
             f"{BENCH} of {CONFIG} (tools/divider_sweep.py) at tt, ss and ff, schematic, one ngspice thread each, "
             "three corners at once. At each corner both restart apertures are measured by the divider bench's "
             f"bisection at N = {N}, then a release every {STEP * 1e12:.2f} ps from {-SIDE * STEP * 1e12:.1f} to "
             f"+{SIDE * STEP * 1e12:.1f} ps around each (offset > 0: the release comes earlier, ahead of the "
             "aperture), ck at 6 GHz with the divider bench's drivers, each followed to its first div edge. The "
             "error is the first div edge against ref0 + N T_ck, in T_dco; R3 asks |error| <= 0.5. "
             "Not run: N other than 24, the crossings, doubled wires.",
             "",
             "## Worst first div edge",
             "",
             "| corner | aperture rise (ps) | aperture fall (ps) | worst at rise (T_dco) | worst at fall (T_dco) | "
             "releases | failures | CPU s | exit |",
             "|---|---|---|---|---|---|---|---|---|"]
    tables = {}
    for r in records:
        c = r["corner"]
        try:
            fig = figures(r["log"]) if r["log"] else {}
            rows = read_rows(r["csv"]) if r["csv"] else []
        except ValueError as err:
            fig, rows = {}, []
            failed.append(f"{c}: {err}")
        if r["rc"] != 0 or not rows:
            why = [ln for ln in r["stdout"].splitlines() if "exited with" in ln or "missed" in ln]
            failed.append(f"{c}: exit {r['rc']}" + (f": {why[0]}" if why else "") + ("" if rows else ", no releases"))
        tables[c] = rows
        wr, wf = worst(rows, "rise"), worst(rows, "fall")
        nfail = sum(1 for x in rows if x["failure"])
        for w, e in ((wr, "rise"), (wf, "fall")):
            if w is not None and abs(w) > 0.5:
                failed.append(f"{c}: worst at the {e} aperture {w:+.3f} T_dco")
        if nfail:
            failed.append(f"{c}: {nfail} releases without a first div edge")

        def f(x, d=3):
            return "" if x is None else f"{x:+.{d}f}"
        lines.append(f"| {c} | {fig.get('div_aperture_rise_ps', '')} | {fig.get('div_aperture_fall_ps', '')} | "
                     f"{f(wr)} | {f(wf)} | {len(rows)} | {nfail} | {r['cpu_s']:.0f} | {r['rc']} |")
    lines += ["", "## Every release", "",
              "First div edge in T_dco; the ck edge that took the release, as read back from the first div "
              "edge (r: rising, f: falling), and its distance from the ck source step the release was placed "
              "ahead of, in ck periods (0.1: the edge of the aperture's own polarity; 0.6: the next one, of the "
              "other polarity; 1.1: the own polarity's edge one period late).", ""]
    corners = [r["corner"] for r in records]
    head = [f"{c} {e}" for c in corners for e in ("rise", "fall")]
    lines += ["| offset (ps) | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
    offsets = sorted({x["offset_ps"] for rows in tables.values() for x in rows}, key=float, reverse=True)
    for off in offsets:
        cells = []
        for c in corners:
            for e in ("rise", "fall"):
                hit = [x for x in tables.get(c, []) if x["edge"] == e and x["offset_ps"] == off]
                if not hit:
                    cells.append("")
                elif hit[0]["failure"]:
                    cells.append("failed: " + hit[0]["failure"].replace("|", "/"))
                else:
                    x = hit[0]
                    cells.append(f"{float(x['err_frac']):+.3f} {x['taken_by'][0]} {float(x['periods']):.1f}")
        lines.append(f"| {off} | " + " | ".join(cells) + " |")
    if failed:
        lines += ["", "## Failures of this run", ""] + [f"- {x}" for x in failed]
    if NOTES.exists():
        lines += ["", NOTES.read_text().rstrip()]
    return "\n".join(lines) + "\n", failed


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", nargs="?", choices=["bench"], help="run as the command bench (signoff sets the corner)")
    ap.add_argument("--page-only", action="store_true", help="write the page from build/divider_sweep/runs.json")
    args = ap.parse_args()
    if args.mode == "bench":
        import spicelib
        try:
            bench()
        except (spicelib.SimulationFailed, ValueError) as err:
            print(f"divider sweep: {err}", file=sys.stderr)
            return 1
        return 0
    import json
    store = OUT / "runs.json"
    if args.page_only:
        saved = json.loads(store.read_text())
        meta, records = saved["meta"], saved["records"]
    else:
        OUT.mkdir(parents=True, exist_ok=True)
        meta = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                "commit": git("rev-parse", "--short=12", "HEAD"),
                "dirty": " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""}
        records = [None] * len(CORNERS)

        def work(i, c):
            records[i] = run_one(c)
            print(f"divider sweep: {c}: exit {records[i]['rc']}, {records[i]['cpu_s']:.0f} CPU s", flush=True)

        threads = [threading.Thread(target=work, args=(i, c)) for i, c in enumerate(CORNERS)]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        if any(r is None for r in records):
            raise SystemExit("divider sweep: a run left no record")
        store.write_text(json.dumps({"meta": meta, "records": records}, indent=1))
    text, failed = page(meta, records)
    PAGE.write_text(text)
    print(f"divider sweep: wrote {PAGE.relative_to(ROOT)}")
    for f in failed:
        print(f"divider sweep: {f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
