"""tools/crossings.py: the figures and verdicts it reads from a bench's log and signoff's output,
a garbled or repeated figure failing, and the page naming a failed run and a missed row; the DCO
bench's frequency estimate at a corner of another name."""

import sys
import unittest
from unittest import mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

LOG = """divider bench: N = 12 taken: taken by the ck edge 87.7 ps after ref0, first div edge -227.7 ps (-0.683 T_dco)
div_count_ok = 1
restart_err_frac = -0.683177
power_mw = 2.07485e-02
"""
STDOUT = """divider ff_hot_low: div_count_ok=1, restart_err_frac=-0.68427
row div_count, met on the schematic: 1 (at least 1) at ff_hot_low
row div_restart, missed on the schematic: -0.684265 (at least -0.5, at most 0.5) at ff_hot_low
Not a sign-off. Schematic of divider; runs in build/signoff/crossings.sim.divider/spec
"""


class Parsing(unittest.TestCase):
    def test_figures_known_answer(self):
        f = crossings.parse_figures(LOG)
        self.assertEqual(f, {"div_count_ok": 1.0, "restart_err_frac": -0.683177, "power_mw": 0.0207485})

    def test_figures_garbled_or_repeated_fail(self):
        with self.assertRaises(ValueError):
            crossings.parse_figures("f_low_ghz = \n")
        with self.assertRaises(ValueError):
            crossings.parse_figures("f_low_ghz = 1.9\nf_low_ghz = 2.0\n")

    def test_rows(self):
        rows = crossings.parse_rows(STDOUT)
        self.assertEqual(rows["div_count"][0], "met on the schematic")
        self.assertEqual(rows["div_restart"][0], "missed on the schematic")
        self.assertEqual(crossings.parse_rows("nothing here\n"), {})


class Page(unittest.TestCase):
    CONFIG = {"corner": [{"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25,
                          "params": {"res_scale": 1.0, "cap_scale": 1.0}},
                         {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": 0,
                          "params": {"res_scale": 1.2, "cap_scale": 1.2, "div_f_top_ghz": 8.6}}],
              "spec": [{"name": "div_restart", "figure": "divider.restart_err_frac", "min": -0.5, "max": 0.5}],
              "bench": []}
    META = {"date": "2026-12-21 00:00 UTC", "command": "make crossings", "commit": "abc", "dirty": ""}

    def record(self, corner, rc, stdout, log):
        return {"bench": "divider", "corner": corner, "rc": rc, "cpu_s": 10.0, "wall_s": 10.0,
                "stdout": stdout, "log": log, "figures": crossings.parse_figures(log) if log else None}

    def test_missed_row_and_failed_run_are_listed(self):
        ok = self.record("tt", 0, STDOUT.replace("ff_hot_low", "tt"), LOG)
        bad = self.record("ss_cold", 1, "divider ss_cold: the command of bench divider exited with 1: "
                          "divider bench: div_restart: ngspice failed (Error); see x\n"
                          "row div_restart, not measured: 1 of 1 runs gave no value\n", "")
        text, failed = crossings.page(self.META, [ok, bad], self.CONFIG)
        self.assertIn("| div_restart | divider.restart_err_frac | >= -0.5 and <= 0.5 | -0.6832 missed | not measured |", text)
        self.assertIn("row div_restart at tt: missed", failed)
        self.assertIn("row div_restart at ss_cold: not measured", failed)
        self.assertIn("bench divider at ss_cold: the command of bench divider exited with 1: "
                      "divider bench: div_restart: ngspice failed (Error); see x", failed)
        # a missed row exits 1 too, but the run gave its figures: no run failure
        self.assertFalse([f for f in failed if f.startswith("bench divider at tt")])
        self.assertIn("ngspice failed (Error)", text)
        self.assertIn("| ss_cold | crossing | ss | 0.665 | 0 | 1.2 | 1.2 | 8.6 GHz |", text)
        self.assertIn("| tt | locked | tt | 0.7 | 25 | 1.0 | 1.0 | the divider bench's table |", text)

    def test_run_all_keeps_one_ngspice_a_core(self):
        # tdc runs two ngspice (alone); others one, two at once; every job ends once, its index kept
        import threading
        import time as _time
        running, seen, lock, ends = [], [], threading.Lock(), {}

        def fake(bench, corner):
            with lock:
                running.append(bench)
                seen.append(list(running))
            _time.sleep(0.02)
            with lock:
                running.remove(bench)
            return {"bench": bench, "corner": corner}

        jobs = [("dco", "tt"), ("tdc", "tt"), ("divider", "tt"), ("outbuf", "tt"), ("tdc", "ss"), ("dco", "ss")]
        with mock.patch.object(crossings, "run_one", fake):
            crossings.run_all(jobs, lambda i, r: ends.setdefault(i, (r["bench"], r["corner"])))
        self.assertEqual([ends[i] for i in range(len(jobs))], jobs)
        self.assertTrue(all(len(s) <= 2 for s in seen))
        self.assertTrue(all(s == ["tdc"] for s in seen if "tdc" in s), seen)
        self.assertTrue(any(len(s) == 2 for s in seen), seen)

    def test_run_failure(self):
        r = self.record("tt", 1, "", None)
        self.assertEqual(crossings.run_failure(r), "no log")
        r = self.record("tt", 0, "", "divider bench: N = 12\n")
        self.assertEqual(crossings.run_failure(r), "no figure in the log")
        self.assertEqual(crossings.run_failure(self.record("tt", 1, STDOUT, LOG)), "")

    def test_all_met_gives_no_failure(self):
        met = STDOUT.replace("missed on the schematic", "met on the schematic").replace("ff_hot_low", "tt")
        _, failed = crossings.page(self.META, [self.record("tt", 0, met, LOG)], self.CONFIG)
        self.assertEqual(failed, [])


class UnnamedCornerDefaults(unittest.TestCase):
    """A corner of another name takes the DCO bench's slowest frequency estimate (ss's): ff's own
    would be wrong where temperature and supply cross (ff at 0.665 V and 105 C runs near tt). The
    estimate only sets window lengths and must stay under the measured frequency; the figures are
    bench dco's at ss_cold and ss_rc_fast, the two slowest crossings (make crossings, 2026-12-21,
    schematic)."""

    MEASURED = {"ss_cold": {0: 1.634, 15: 4.889, 32: 8.055}, "ss_rc_fast": {0: 1.416, 15: 4.383, 32: 7.373}}

    def test_dco_estimate_under_the_crossings(self):
        sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
        import dco
        for corner, points in self.MEASURED.items():
            for n, f in points.items():
                est = dco.f_estimate_ghz(n, 0, corner)
                self.assertEqual(est, dco.f_estimate_ghz(n, 0, "ss"))
                self.assertLess(est, f)
                self.assertGreater(est, 0.5 * f)       # not so low that the windows grow past twice


if __name__ == "__main__":
    unittest.main()
