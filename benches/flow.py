"""Bench flow: the logic (adpll_ctrl) through the kit's stock OpenROAD flow, and its figures.

Runs flow/run.sh in $SIGNOFF_DIR/orfs (build/flow/orfs outside signoff), then OpenROAD's OpenSTA
on the routed design and the flow's own RCX parasitics (benches/flow_sta.tcl), and prints:
  setup_slack_ns, hold_slack_ns   worst of the slow (SS) and fast (FF) corners, each corner's
                                  worst from report_checks -corner C -path_delay max | min (every
                                  clock group, the max-delay paths, recovery and removal), with
                                  the SDC's 5 % derate; also each corner's own figure
  drc_violations                  the routed block's DRC count left by detailed route
  antenna_violations              check_antennas after detailed route (asap7: no rules, see stderr)
  violations                      the two added
  cells, area_um2                 standard cells (no tap, filler or decap) and their area
  power_mw                        at the typical corner, both clocks at 250 MHz, every other net
                                  toggling in 10 % of the cycles (set_power_activity -global
                                  -activity 0.1)
  flow_wall_min, flow_cpu_min     the flow's own time (flow/run.sh and every process under it)
  flow_retries                    flow steps run once more after a hang (flow/bounded_step.py),
                                  each also named on stderr
  cts_setup_slack_slow_ns, cts_setup_slack_fast_ns
                                  each corner's worst setup slack after the tree's repairs
                                  (flow/post_cts.tcl, placement parasitics)
  flow_last_step                  6 (the final report) when the flow routed; 4 (the tree) when
                                  it stopped there
The flow stops after the tree (step 4) when the slow corner's worst setup slack there is below
-SETUP_UNRECOVERABLE_NS: nothing after the tree repairs setup, and routing moved that slack by far
less on the clean design (see the constant). It then prints setup_slack_ns and its corners from
that step, names the step on stderr and in flow_last_step, and prints no hold, DRC, cell or power
figure (their rows then fail for want of a figure): a measured failure, with exit 0.
Every report is parsed strictly: a missing report, a missing line or a figure that does not
parse stops the bench with its reason and a non-zero exit. No figure is ever defaulted.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "adpll_ctrl"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    """A report that is missing, incomplete or garbled: the bench cannot measure."""


def read_or_empty(path):
    """A file that may be empty (run.sh's retries.txt) but must exist."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


# ---------------------------------------------------------------------------------------------
# OpenSTA reports
# ---------------------------------------------------------------------------------------------

UNIT_SCALE = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def parse_time_unit(text):
    """ns per unit of report_units' time line (' time 1ps' -> 0.001)."""
    found = re.findall(r"^\s*time\s+(\d+(?:\.\d+)?)\s*([fpnu]s)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"report_units: {len(found)} time lines, expected one")
    scale, unit = found[0]
    return number(scale, "report_units time") * UNIT_SCALE[unit]


PATH_TYPE = {"max": "max", "min": "min"}


def parse_checks(text, corner, delay):
    """The worst slack (report units) of report_checks -corner CORNER -path_delay DELAY, format
    full: one path a path group. Every path must name the corner and path type asked for and end
    on a slack line; no path at all is an error (the corner was not timed)."""
    if "No paths found" in text:
        raise ReportError(f"report_checks {corner} {delay}: no paths found")
    blocks = [b for b in re.split(r"^Startpoint:", text, flags=re.M)[1:]]
    if not blocks:
        raise ReportError(f"report_checks {corner} {delay}: no path in the report")
    slacks = []
    for k, block in enumerate(blocks, 1):
        c = re.findall(r"^Corner:\s*(\S+)\s*$", block, re.M)
        if c != [corner]:
            raise ReportError(f"report_checks {corner} {delay}: path {k} is at corner {c or 'none'}")
        t = re.findall(r"^Path Type:\s*(\S+)\s*$", block, re.M)
        if t != [PATH_TYPE[delay]]:
            raise ReportError(f"report_checks {corner} {delay}: path {k} is of type {t or 'none'}")
        s = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if len(s) != 1:
            raise ReportError(f"report_checks {corner} {delay}: path {k} has {len(s)} slack lines")
        value = number(s[0][0], f"report_checks {corner} {delay} path {k} slack")
        if (value < 0) != (s[0][1] == "VIOLATED"):
            raise ReportError(f"report_checks {corner} {delay}: path {k} slack {value} marked {s[0][1]}")
        slacks.append(value)
    return min(slacks)


def worst(a, b):
    """The worse (smaller) of two corners' slacks."""
    return a if a <= b else b


def parse_power(text):
    """Total power in mW from report_power (its table in Watts)."""
    if "(Watts)" not in text:
        raise ReportError("report_power: no '(Watts)' header")
    rows = re.findall(r"^Total\s+(.*)$", text, re.M)
    if len(rows) != 1:
        raise ReportError(f"report_power: {len(rows)} Total rows, expected one")
    fields = rows[0].split()
    if len(fields) < 4:
        raise ReportError(f"report_power: Total row {rows[0]!r} has {len(fields)} fields")
    internal, switching, leakage, total = (number(f, "report_power Total") for f in fields[:4])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"report_power: Total {total} is not its parts' sum")
    return total * 1e3


def parse_cells(text):
    """(cells, area_um2) from flow_sta.tcl's cells.rpt."""
    cells = re.findall(r"^cells\s+(\S+)\s*$", text, re.M)
    area = re.findall(r"^area_um2\s+(\S+)\s*$", text, re.M)
    if len(cells) != 1 or len(area) != 1:
        raise ReportError("cells.rpt: expected one cells line and one area_um2 line")
    n = number(cells[0], "cells")
    a = number(area[0], "area_um2")
    if n <= 0 or n != int(n) or a <= 0:
        raise ReportError(f"cells.rpt: cells {cells[0]}, area {area[0]}")
    return int(n), a


# ---------------------------------------------------------------------------------------------
# Detailed route's reports
# ---------------------------------------------------------------------------------------------

def parse_drt_log(text):
    """The DRC count left by detailed route: the last 'Number of violations = N.' of its log
    before its 'Complete detail routing' line (the count of its last iteration)."""
    if "Complete detail routing" not in text:
        raise ReportError("detailed route log: no 'Complete detail routing' line (did it finish?)")
    head = text[:text.rindex("Complete detail routing")]
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", head, re.M)
    if not counts:
        raise ReportError("detailed route log: no 'Number of violations' line before it finished")
    n = number(counts[-1], "detailed route violations")
    if n < 0 or n != int(n):
        raise ReportError(f"detailed route log: violations {counts[-1]!r}")
    return int(n)


def parse_drc_report(text):
    """Violations listed in detailed route's DRC report (one 'violation type:' line each); an
    empty report is none."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def parse_antennas(text):
    """Net and pin violations of the last check_antennas in detailed route's log (its 'Found N
    net violations.' and 'Found N pin violations.' lines, after 'Complete detail routing'): the
    check the flow ran on the routed block. Returns (nets, pins)."""
    if "Complete detail routing" not in text:
        raise ReportError("detailed route log: no 'Complete detail routing' line (did it finish?)")
    tail = text[text.rindex("Complete detail routing"):]
    nets = re.findall(r"Found (\S+) net violations", tail)
    pins = re.findall(r"Found (\S+) pin violations", tail)
    if not nets or len(nets) != len(pins):
        raise ReportError("detailed route log: no check_antennas result ('Found N net violations' "
                          "and 'Found N pin violations') after routing")
    n = number(nets[-1], "antenna net violations")
    p = number(pins[-1], "antenna pin violations")
    if n < 0 or p < 0 or n != int(n) or p != int(p):
        raise ReportError(f"check_antennas: {nets[-1]!r} nets, {pins[-1]!r} pins")
    return int(n), int(p)


# ---------------------------------------------------------------------------------------------
# The run, and its stop after the tree
# ---------------------------------------------------------------------------------------------

# The most that the steps after the tree can add to the slow corner's worst setup slack. None of
# them repairs setup: global route runs no repair (SKIP_INCREMENTAL_REPAIR = 1, RECOVER_POWER 0),
# detailed route none, and their antenna repair has no rules to act on (asap7); hold was
# repaired in the tree's step already. What moves is the wire: the routed RCX parasitics against
# the tree's placement estimate. On the clean logic that moved the worst setup slack by +0.043 ns
# at the slow corner (+0.469 after the tree, +0.512 routed) and +0.033 ns at the fast one (bench
# flow, 2026-12-22, commit f8e4661), and by +0.056 and +0.040 ns on the logic with the repairs
# for the design review's rows R31 to R34 (+0.386 -> +0.442 at the slow corner; commit 38c8070,
# 2026-12-22). 0.25 ns is over four times the larger shift and 6 % of ckr's period: a flow stops
# only when the tree leaves it more than 0.25 ns short, far past what routing added in these runs.
SETUP_UNRECOVERABLE_NS = 0.25


def parse_retries(text):
    """The steps named in run.sh's retries.txt, one line a retry (an empty file: none)."""
    steps = [line.strip() for line in text.splitlines() if line.strip()]
    for step in steps:
        if step not in STEPS:
            raise ReportError(f"retries.txt: {step!r} is not a flow step")
    return steps


def stop_after_cts(slow_ns):
    """True when the slow corner's worst setup slack after the tree (ns) is below
    -SETUP_UNRECOVERABLE_NS, so that the routed figure can no longer reach zero."""
    if slow_ns != slow_ns or slow_ns in (float("inf"), float("-inf")):
        raise ReportError(f"setup slack after the tree: {slow_ns!r} is not a finite number")
    return slow_ns < -SETUP_UNRECOVERABLE_NS


def cts_setup(reports):
    """{corner: worst setup slack in ns} after the tree, from post_cts.tcl's reports."""
    unit = parse_time_unit(read(reports / "4_cts_units.rpt"))
    return {c: parse_checks(read(reports / f"4_cts_checks_{c}_max.rpt"), c, "max") * unit
            for c in CORNERS}


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


STEPS = ("synth", "floorplan", "place", "cts", "grt", "route", "final")
BEFORE_ROUTE = STEPS[:4]
ROUTE = STEPS[4:]


def run_steps(run, steps):
    proc = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(run), *steps], cwd=ROOT,
                          stdout=sys.stderr, stderr=sys.stderr)
    if proc.returncode != 0:
        raise ReportError(f"flow/run.sh exited {proc.returncode} in steps {' '.join(steps)} "
                          f"(log: {run / 'flow.log'})")


def run_flow(run, reports):
    """Runs the flow to the tree, then on to the final report unless the tree's setup slack
    stops it. Returns (wall minutes, CPU minutes, {corner: slack after the tree}, stopped)."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    t0, c0 = time.monotonic(), cpu_children()
    run_steps(run, BEFORE_ROUTE)
    cts = cts_setup(reports)
    stopped = stop_after_cts(cts["slow"])
    if not stopped:
        run_steps(run, ROUTE)
    wall, cpu = (time.monotonic() - t0) / 60, (cpu_children() - c0) / 60
    return wall, cpu, cts, stopped


def run_sta(results, libs, out, mode):
    env = dict(os.environ, FLOW_STA=mode, FLOW_RESULTS=str(results), FLOW_LIBS=str(libs),
               FLOW_OUT=str(out))
    log = out / f"sta_{mode}.log"
    with open(log, "w") as f:
        proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                               str(ROOT / "benches" / "flow_sta.tcl")],
                              cwd=out, env=env, stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if proc.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.M):
        raise ReportError(f"openroad ({mode}) failed, exit {proc.returncode} (log: {log})")


BASE = Path("asap7") / DESIGN / "base"


def measure(run, flow_home):
    """Every figure from a finished run folder; raises ReportError on anything missing."""
    results, logs, reports = run / "results" / BASE, run / "logs" / BASE, run / "reports" / BASE
    libs = Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    out = run / "bench"
    out.mkdir(exist_ok=True)
    figures = {}

    route_log = read(logs / "5_2_route.log")
    drc = parse_drt_log(route_log)
    drc_rpt = reports / "5_route_drc.rpt"
    if drc_rpt.is_file() and parse_drc_report(drc_rpt.read_text(errors="replace")) != drc:
        raise ReportError(f"{drc_rpt} lists {parse_drc_report(drc_rpt.read_text())} violations, "
                          f"the log {drc}")
    if drc > 0 and not drc_rpt.is_file():
        raise ReportError(f"{drc} DRC violations and no {drc_rpt}")
    ant_nets, ant_pins = parse_antennas(route_log)

    run_sta(results, libs, out, "timing")
    unit = parse_time_unit(read(out / "units.rpt"))
    for kind, delay in (("setup", "max"), ("hold", "min")):
        per = {}
        for corner in CORNERS:
            per[corner] = parse_checks(read(out / f"checks_{corner}_{delay}.rpt"), corner, delay) * unit
            figures[f"{kind}_slack_{corner}_ns"] = per[corner]
        figures[f"{kind}_slack_ns"] = worst(per["slow"], per["fast"])
    figures["cells"], figures["area_um2"] = parse_cells(read(out / "cells.rpt"))

    run_sta(results, libs, out, "power")
    figures["power_mw"] = parse_power(read(out / "power.rpt"))

    figures["drc_violations"] = drc
    figures["antenna_violations"] = ant_nets
    figures["violations"] = drc + ant_nets
    return figures, ant_pins


def tech_has_antenna_rules(flow_home):
    lef = Path(flow_home) / "platforms" / "asap7" / "lef" / "asap7_tech_1x_201209.lef"
    return "ANTENNA" in read(lef).upper()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow: FLOW_HOME is not set (the OpenROAD flow)", file=sys.stderr)
        return 1
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            print(f"flow: {tool} is not installed", file=sys.stderr)
            return 1
    sig = os.environ.get("SIGNOFF_DIR")
    run = (Path(sig) if sig else ROOT / "build" / "flow") / "orfs"
    try:
        wall, cpu, cts, stopped = run_flow(run, run / "reports" / BASE)
        retries = parse_retries(read_or_empty(run / "retries.txt"))
        if not stopped:
            figures, ant_pins = measure(run, flow_home)
            rules = tech_has_antenna_rules(flow_home)
    except ReportError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for step in retries:
        print(f"flow: step {step} hung and was run once more (flow.log in {run})", file=sys.stderr)
    print(f"flow: run folder {run}", file=sys.stderr)
    if stopped:
        print(f"flow: stopped after the tree (step 4, cts): the slow corner's worst setup slack "
              f"there is {cts['slow']:.3f} ns, below -{SETUP_UNRECOVERABLE_NS} ns, which the "
              "steps after it cannot recover; setup_slack_ns and its corners are that step's, "
              "not a routed design's; no hold, DRC, cell or power figure", file=sys.stderr)
        figures = {"setup_slack_ns": worst(cts["slow"], cts["fast"]),
                   "setup_slack_slow_ns": cts["slow"], "setup_slack_fast_ns": cts["fast"]}
        names = ["setup_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns"]
    else:
        if not rules:
            print("flow: the asap7 tech LEF has no antenna rules, so check_antennas finds nothing to "
                  f"check: antenna_violations = {figures['antenna_violations']} (pins "
                  f"{ant_pins}) checks nothing", file=sys.stderr)
        names = ["setup_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                 "drc_violations", "antenna_violations", "violations", "cells", "area_um2",
                 "power_mw"]
    figures["cts_setup_slack_slow_ns"] = cts["slow"]
    figures["cts_setup_slack_fast_ns"] = cts["fast"]
    figures["flow_last_step"] = 4 if stopped else 6
    figures["flow_retries"] = len(retries)
    figures["flow_wall_min"] = wall
    figures["flow_cpu_min"] = cpu
    for name in names + ["cts_setup_slack_slow_ns", "cts_setup_slack_fast_ns", "flow_last_step",
                         "flow_retries", "flow_wall_min", "flow_cpu_min"]:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
