"""One of the project's benches (benches/BENCH.py) as the doubled-wire study runs it: the bench's
own code and decks, with the timing constants that the TDC bench holds from 1x runs re-measured
where the doubled loads move past them; every change is printed as a figure.

    /usr/bin/python3 tools/wire_study_bench.py BENCH     (signoff's command for tdc, divider,
                                                          model and loop in the study's configuration)

- TDC mismatch slice (tdc.SL_STOP): each slice run stops at a fixed time, set for tap 19's
  crossing at 1x (0.263 ns at tt against 0.30); with the slower line at 2x the crossing measures
  fall out of the run and the bench stops. Here the window is 1.5 times as long (printed as
  wire_slice_stop_ns); the measures take the first crossing, so the figures are the same as with
  a window that just covers it.
- Divider restart apertures: nothing to adapt; the divider bench measures both itself in every run
  (a bisection at N = 24) and prints them as div_aperture_rise_ps and div_aperture_fall_ps.
- TDC transfer run timing (tdc.T2, HIGHS, DELAYS, T_STOP): cycle 1 samples 400 ps late, after
  the edge has passed tap 32 (330 ps at ss at 1x), and cycle 2 stops soon after its sampling
  instant. When the run fails (a crossing measure past the stop) or the bench's own check finds
  that cycle 1 sampled before the edge had passed every tap, the run is repeated once with these
  times 1.6 times as long (printed as wire_transfer_scale; 1 when the bench's own timing served).
  The thresholds come from the same crossings, and the bench's checks (every tap passed before
  cycle 1's sampling, the two cycles' thresholds within a tenth of a step, every sampler read
  against its threshold) still judge the run.
Nothing else of the bench changes: its figures, checks and exit code are its own.
With WIRE_STUDY_WORKERS=N in the environment, benches model and loop run N of their ngspice and
model processes at once instead of 3 (a machine's core budget; the same runs, in another order).
"""

import atexit
import importlib
import os
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spicelib  # noqa: E402
import tdc  # noqa: E402

SLICE_SCALE = 1.5
_lock = threading.Lock()
_original_run_transfer = tdc.run_transfer
_original_transfer = tdc.transfer
TRANSFER_SCALE = 1.6
_transfer = {"scale": 1.0}


def stretch_transfer():
    """The transfer run's times TRANSFER_SCALE times as long (once)."""
    with _lock:
        if _transfer["scale"] != 1.0:
            return False
        tdc.T2 *= TRANSFER_SCALE
        tdc.HIGHS = tuple(h * TRANSFER_SCALE for h in tdc.HIGHS)
        tdc.DELAYS = tuple(d * TRANSFER_SCALE for d in tdc.DELAYS)
        tdc.T_STOP = tdc.T2 + tdc.HIGHS[1] + 0.02e-9
        _transfer["scale"] = TRANSFER_SCALE
        return True


def run_transfer():
    """tdc.run_transfer, repeated once with stretched times when a measure fell past the stop."""
    try:
        return _original_run_transfer()
    except spicelib.SimulationFailed as failure:
        if "tdc_transfer: ngspice failed" not in str(failure) or not stretch_transfer():
            raise
        print(f"wire study: {failure}; again with the transfer run's times x {TRANSFER_SCALE}", file=sys.stderr)
        return _original_run_transfer()


def transfer(v, aperture):
    """tdc.transfer; when cycle 1 sampled before the edge had passed every tap, the run again
    with stretched times."""
    try:
        return _original_transfer(v, aperture)
    except spicelib.SimulationFailed as failure:
        if "cycle 1 sampled before the edge had passed every tap" not in str(failure) or not stretch_transfer():
            raise
        print(f"wire study: {failure}; again with the transfer run's times x {TRANSFER_SCALE}", file=sys.stderr)
        return _original_transfer(_original_run_transfer(), aperture)


def report(bench):
    corner = spicelib.corner()
    if bench in ("tdc", "loop"):
        spicelib.figure("wire_slice_stop_ns", tdc.SL_STOP[corner] * 1e9)
    if bench in ("tdc", "model", "loop"):
        spicelib.figure("wire_transfer_scale", _transfer["scale"])


def adapt(bench):
    for corner in list(tdc.SL_STOP):
        tdc.SL_STOP[corner] *= SLICE_SCALE
    tdc.run_transfer = run_transfer
    tdc.transfer = transfer
    atexit.register(report, bench)


def main(bench):
    adapt(bench)
    if os.environ.get("WIRE_STUDY_WORKERS") and bench in ("model", "loop"):
        import model
        model.in_parallel.__kwdefaults__["workers"] = int(os.environ["WIRE_STUDY_WORKERS"])
        print(f"wire study: {bench} runs {os.environ['WIRE_STUDY_WORKERS']} processes at once", file=sys.stderr)
    module = importlib.import_module(bench)
    try:
        rc = module.main()
    except (spicelib.SimulationFailed, ValueError, KeyError, OSError) as error:
        print(f"{bench} bench: {error}", file=sys.stderr)
        return 1
    return rc or 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("tdc", "divider", "model", "loop"):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
