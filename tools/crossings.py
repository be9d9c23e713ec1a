"""Each analog block's shortest bench at the crossings of the specification's ranges, with the three
locked corners beside them; writes doc/crossings.md.

    /usr/bin/python3 tools/crossings.py                 (make crossings: run, then write the page)
    /usr/bin/python3 tools/crossings.py --page-only     (write the page again from build/crossings)

Runs `signoff sim tools/crossings.toml BENCH --corner C --out build/signoff/crossings.BENCH.C`
two at a time (one ngspice a core on two cores; the TDC bench runs two ngspice at once for its
mismatch loop, so it runs alone), keeps each run's bench log in build/crossings/, and writes
every figure each bench printed, each row of those benches with its limit and signoff's verdict
at that corner, and the CPU seconds of each run. The page's last section is
tools/crossings_notes.md as written. Exits 1, after writing, when a run failed or a row is not met.
"""

import argparse
import datetime
import json
import re
import os
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
MAIN = ["tt", "ss", "ff"]
CROSSINGS = ["ss_cold", "ff_hot_low", "ff_rc_slow", "ss_rc_fast"]
BENCHES = ["dco", "tdc", "divider", "outbuf"]
CROSSING_ONLY = ["divcount"]          # the divider's count deck alone (tools/crossings_divcount.py)
OUT = ROOT / "build" / "crossings"
NOTES = ROOT / "tools" / "crossings_notes.md"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})\s*$")
_ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def parse_figures(text):
    """{name: value} of the 'name = number' lines a bench printed; a name given twice, or a line
    'name = ' with no number, raises ValueError."""
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line.strip())
        if m:
            if m[1] in out:
                raise ValueError(f"figure {m[1]} printed twice")
            out[m[1]] = float(m[2])
        elif re.match(r"^[A-Za-z_]\w* =\s*$", line.strip()):
            raise ValueError(f"figure line with no number: {line.strip()!r}")
    return out


def parse_rows(text):
    """{row: (verdict, detail)} from the 'row NAME, VERDICT: DETAIL' lines of `signoff sim`."""
    out = {}
    for line in text.splitlines():
        m = _ROW.match(line.strip())
        if m:
            out[m[1]] = (m[2].strip(), m[3].strip())
    return out


def load_config(path):
    """The configuration with its includes (paths from the project's root): corners, specs, benches."""
    data = tomllib.loads((ROOT / path).read_text())
    merged = {"corner": [], "spec": [], "bench": []}
    if "include" in data:
        for key, items in load_config(data["include"]).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


CORES = 2
NGSPICE = {"tdc": 2}                  # ngspice processes a bench runs at once (others: one)


def run_one(bench, corner):
    """One `signoff sim` run: its record (exit code, CPU and wall seconds, stdout, the bench's log).
    The CPU seconds are the run's own (wait4 on its process: signoff, the script and its ngspice)."""
    t0 = time.monotonic()
    out_dir = Path("build") / "signoff" / f"crossings.{bench}.{corner}"   # a folder a run: signoff locks its own
    proc = subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out_dir)], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = proc.stdout.read()
    proc.stdout.close()
    _, status, use = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = use.ru_utime + use.ru_stime
    log = ROOT / out_dir / "spec" / bench / corner / "command.log"
    return {"bench": bench, "corner": corner, "rc": proc.returncode, "cpu_s": round(cpu, 1),
            "wall_s": round(time.monotonic() - t0, 1), "stdout": out,
            "log": log.read_text() if log.exists() else None}


def run_all(jobs, done):
    """Runs the (bench, corner) jobs in order with at most CORES ngspice at once; a job starts when
    the cores its bench takes are free. done(index, record) is called as each one ends."""
    free = threading.Condition()
    cores = [CORES]

    def work(i, bench, corner, need):
        try:
            r = run_one(bench, corner)
        except OSError as err:
            r = {"bench": bench, "corner": corner, "rc": 1, "cpu_s": 0.0, "wall_s": 0.0,
                 "stdout": f"{bench} {corner}: exited with no run: {err}\n", "log": None}
        with free:
            try:
                done(i, r)
            finally:
                cores[0] += need
                free.notify_all()

    threads = []
    for i, (bench, corner) in enumerate(jobs):
        need = min(NGSPICE.get(bench, 1), CORES)
        with free:
            free.wait_for(lambda: cores[0] >= need)
            cores[0] -= need
        print(f"crossings: {bench} at {corner}", flush=True)
        t = threading.Thread(target=work, args=(i, bench, corner, need))
        t.start()
        threads.append(t)
    for t in threads:
        t.join()


def run_failure(r):
    """Why a run gave no figures ("" when it gave them): signoff's line saying that the bench's
    command failed, else a missing log or no figure in it."""
    said = [ln.strip() for ln in r["stdout"].splitlines()
            if ln.startswith(f"{r['bench']} {r['corner']}: ") and " exited with " in ln]
    if said:
        return said[0].split(": ", 1)[1]
    if r["log"] is None:
        return "no log"
    if not r["figures"]:
        return "no figure in the log"
    return ""


def plan(corners, benches):
    """(bench, corner) in order: the corners one after another, each through its benches."""
    return [(b, c) for c in corners for b in BENCHES + (CROSSING_ONLY if c in CROSSINGS else []) if b in benches]


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def fmt(value):
    return "" if value is None else f"{value:.4g}"


def page(meta, records, config):
    """The text of doc/crossings.md from the run's records."""
    corners = [c for c in MAIN + CROSSINGS if any(r["corner"] == c for r in records)]
    by = {(r["bench"], r["corner"]): r for r in records}
    cdef = {c["name"]: c for c in config["corner"]}
    benches = [b for b in BENCHES + CROSSING_ONLY if any(r["bench"] == b for r in records)]
    lines = ["# Crossings of the specification's ranges",
             "",
             "Each analog block's shortest bench, once, at the crossings of the specification's ranges "
             "that the three locked corners leave out (slow and cold; fast and hot at the low supply; "
             "passives against transistors), with the locked corners tt, ss and ff from the same run "
             "beside them. Every figure is from the schematic (pre-layout transistor netlists with "
             "estimated wire loads); none is from the model.",
             "",
             f"- Run: {meta['date']}, `{meta['command']}` (each bench as `signoff sim {CONFIG} BENCH "
             f"--corner C`, two at a time), at commit {meta['commit']}{meta['dirty']}.",
             f"- Configuration: {CONFIG}, the project's configuration whole with these corners added; "
             "not in signoff/, so CI does not run it.",
             "",
             "## Corners",
             "",
             "| corner | kind | process | vdd (V) | temp (C) | res_scale | cap_scale | divider count clock |",
             "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        d = cdef[c]
        p = d.get("params", {})
        div = f"{p['div_f_top_ghz']} GHz" if "div_f_top_ghz" in p else "the divider bench's table"
        kind = "locked" if c in MAIN else "crossing"
        lines.append(f"| {c} | {kind} | {d['process']} | {d['vdd']} | {d['temp']} | {p.get('res_scale')} | "
                     f"{p.get('cap_scale')} | {div} |")
    lines += ["", "## Rows", "",
              "Each row of these benches with its limit; the figure at each corner and signoff's verdict "
              "(met, missed, or not measured when the bench stopped).", "",
              "| row | figure | limit | " + " | ".join(corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    failed = []
    for spec in config["spec"]:
        bench, name = spec["figure"].split(".", 1)
        if bench not in benches:
            continue
        cells = []
        for c in corners:
            r = by.get((bench, c))
            if r is None:
                cells.append("")
                continue
            verdict = parse_rows(r["stdout"]).get(spec["name"])
            value = (r["figures"] or {}).get(name)
            word = verdict[0].split()[0] if verdict else "no verdict"
            word = "not measured" if verdict and verdict[0].startswith("not measured") else word
            if word != "met":
                failed.append(f"row {spec['name']} at {c}: {word}")
            cells.append(f"{fmt(value)} {word}".strip())
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    for bench in benches:
        lines += ["", f"## Figures of bench {bench}", "",
                  "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        names = []
        for c in corners:
            for n in (by.get((bench, c)) or {}).get("figures") or {}:
                if n not in names:
                    names.append(n)
        for n in names:
            vals = [fmt(((by.get((bench, c)) or {}).get("figures") or {}).get(n)) for c in corners]
            lines.append(f"| {n} | " + " | ".join(vals) + " |")
    lines += ["", "## Runs", "",
              "CPU seconds of each run: signoff, the bench script and its ngspice processes together. "
              "`signoff sim` exits 1 when its bench failed and also when a row was missed.", "",
              "| bench | corner | exit | CPU s | wall s | failure |", "|---|---|---|---|---|---|"]
    total = 0.0
    for r in records:
        total += r["cpu_s"]
        why = run_failure(r)
        if why:
            failed.append(f"bench {r['bench']} at {r['corner']}: {why}")
            why = why.replace("|", "/")
        lines.append(f"| {r['bench']} | {r['corner']} | {r['rc']} | {r['cpu_s']:.1f} | {r['wall_s']:.1f} | {why} |")
    lines += ["", f"CPU seconds in all: {total:.0f}."]
    if NOTES.exists():
        lines += ["", NOTES.read_text().rstrip()]
    return "\n".join(lines) + "\n", failed


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--page-only", action="store_true",
                    help="write the page from build/crossings/runs.json (the runs and the configuration they used)")
    ap.add_argument("--corners", nargs="+", default=MAIN + CROSSINGS)
    ap.add_argument("--benches", nargs="+", default=BENCHES + CROSSING_ONLY)
    ap.add_argument("--out", default="doc/crossings.md")
    args = ap.parse_args()
    store = OUT / "runs.json"
    if args.page_only:
        saved = json.loads(store.read_text())
        meta, records, config = saved["meta"], saved["records"], saved["config"]
    else:
        OUT.mkdir(parents=True, exist_ok=True)
        status = git("status", "--porcelain", "--untracked-files=no")
        meta = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                "command": "make crossings", "commit": git("rev-parse", "--short=12", "HEAD"),
                "dirty": " with uncommitted changes" if status else ""}
        config = load_config(CONFIG)
        jobs = plan(args.corners, args.benches)
        slots = [None] * len(jobs)

        def done(i, r):
            bench, corner = r["bench"], r["corner"]
            if r["log"] is not None:
                (OUT / f"{bench}.{corner}.log").write_text(r["log"])
            try:
                r["figures"] = parse_figures(r["log"]) if r["log"] is not None else None
            except ValueError as err:
                r["figures"], r["rc"] = None, r["rc"] or 1
                r["stdout"] += f"\n{bench} {corner}: {err}\n"
            print(f"crossings: {bench} at {corner}: exit {r['rc']}, {r['cpu_s']:.0f} CPU s", flush=True)
            slots[i] = r
            records = [x for x in slots if x is not None]          # the plan's order
            store.write_text(json.dumps({"meta": meta, "records": records, "config": config}, indent=1))

        run_all(jobs, done)
        records = [x for x in slots if x is not None]
        if len(records) != len(jobs):
            raise SystemExit("crossings: a run left no record")
    text, failed = page(meta, records, config)
    (ROOT / args.out).write_text(text)
    print(f"crossings: wrote {args.out}")
    for f in failed:
        print(f"crossings: {f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
