"""Running ngspice from a bench script: the corner's header and netlist, one deck, its log checked.

A bench script runs in the project's root with the environment that `signoff` gives a command
bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD, ...). Each deck
it writes includes the header (models, temperature, vdd and the corner's parameters) and the
netlist of the listed cells, and runs in its own file in SIGNOFF_DIR. A run whose log shows an
error, an abort, or a measure that failed raises SimulationFailed: a figure is never printed
from a run that did not finish.
"""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|Too (few|many) parameters for subcircuit", re.M)
_MEAS = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", re.M)
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


class SimulationFailed(RuntimeError):
    pass


def env(name):
    """A variable that signoff sets; its absence means the script was not started as a bench."""
    try:
        return os.environ[name]
    except KeyError:
        raise SimulationFailed(f"{name} is not set: run this script as a signoff bench") from None


def corner():
    return env("SIGNOFF_CORNER")


def param(name):
    """A corner parameter (vdd, temp, res_scale, cap_scale) as a number."""
    return float(env("SIGNOFF_" + name.upper()))


def workdir():
    path = Path(env("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def preamble():
    """The lines that every deck starts with after its title."""
    return f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"


def run(name, body, minutes=20, required=()):
    """Run deck NAME (title + header + netlist + body) and return {measure: value} from its log.

    required: measures that must be in the log with a number; a missing or failed one raises.
    """
    return run_timed(name, body, minutes, required)[0]


def run_timed(name, body, minutes=20, required=()):
    """As run(), and the CPU seconds (user + system) of its ngspice process. Every call runs
    ngspice in this bench's own folder: nothing is kept for another bench."""
    folder = workdir()
    (folder / f"{name}.sp").write_text(f"* {name} at corner {corner()}\n{preamble()}{body}\n.end\n")
    return _run_deck(name, folder, required, minutes)


def _run_deck(name, folder, required, minutes):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    with open(log, "w+") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                text=True)
        fired = threading.Event()
        timer = threading.Timer(minutes * 60, lambda: (fired.set(), proc.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)   # reaped here: Popen must not wait again
        out.seek(0)
        text = out.read()
    if fired.is_set():
        raise SimulationFailed(f"{name}: ngspice had not finished after {minutes} minutes")
    return check(name, text, proc.returncode, required), usage.ru_utime + usage.ru_stime


def error_text(text, match):
    """ngspice's own words at an error match: the whole line it stands in and the line after it
    (where ngspice names the deck's line or the time point)."""
    start = text.rfind("\n", 0, match.start()) + 1
    lines = text[start:].splitlines()[:2]
    return " / ".join(line.strip() for line in lines if line.strip())


def check(name, text, returncode=0, required=()):
    """The measures of a finished run's log; raises on an error line, a failed measure or a missing one."""
    errors = [error_text(text, m) for m in _ERROR.finditer(text)]
    if errors or returncode != 0:
        raise SimulationFailed(f"{name}: ngspice failed ({errors[0] if errors else 'exit code %d' % returncode})")
    if "Doing analysis" not in text and "Transient analysis" not in text and "No. of Data Rows" not in text:
        raise SimulationFailed(f"{name}: ngspice ran no analysis")
    failed = {(m.group(1) or m.group(2)).lower() for m in _FAILED.finditer(text)}
    values = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(text)}
    missing = [key for key in required if key.lower() in failed or key.lower() not in values]
    if missing:
        raise SimulationFailed(f"{name}: measure {', '.join(missing)} failed or missing")
    return values


def figure(name, value, digits=6):
    """Print one figure for signoff: 'name = value'."""
    print(f"{name} = {value:.{digits}g}", flush=True)
