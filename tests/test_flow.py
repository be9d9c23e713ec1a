"""Tests of benches/flow.py's report parsing: known reports give their known figures, the worse
corner is picked whichever it is, and a missing or garbled report fails.

The cases (tests/cases/flow_*) are excerpts of the tools' own reports on adpll_ctrl: report_checks
after the clock tree (slow and fast corners, every path's body shortened), report_units, the
detailed route log (its first, last two and final lines), report_power of the routed design, and
a cells.rpt of flow_sta.tcl's form.
"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class Checks(unittest.TestCase):
    def test_known_reports(self):
        # one path a group; the worst of each report, in ps
        self.assertAlmostEqual(flow.parse_checks(case("flow_checks_slow_max.rpt"), "slow", "max"), -2034.021)
        self.assertAlmostEqual(flow.parse_checks(case("flow_checks_fast_max.rpt"), "fast", "max"), 813.800)
        self.assertAlmostEqual(flow.parse_checks(case("flow_checks_slow_min.rpt"), "slow", "min"), 41.982)
        self.assertAlmostEqual(flow.parse_checks(case("flow_checks_fast_min.rpt"), "fast", "min"), 20.690)

    def test_units(self):
        self.assertAlmostEqual(flow.parse_time_unit(case("flow_units.rpt")), 1e-3)
        self.assertAlmostEqual(flow.parse_time_unit(" time 1ns\n"), 1.0)
        for bad in ("", " capacitance 1fF\n", " time 1ps\n time 1ns\n", " time 1xs\n"):
            with self.assertRaises(flow.ReportError):
                flow.parse_time_unit(bad)

    def test_worse_corner_either_order(self):
        # setup: slow is the worse here; hold: fast is
        setup = {c: flow.parse_checks(case(f"flow_checks_{c}_max.rpt"), c, "max") for c in ("slow", "fast")}
        hold = {c: flow.parse_checks(case(f"flow_checks_{c}_min.rpt"), c, "min") for c in ("slow", "fast")}
        self.assertEqual(flow.worst(setup["slow"], setup["fast"]), setup["slow"])
        self.assertEqual(flow.worst(setup["fast"], setup["slow"]), setup["slow"])
        self.assertEqual(flow.worst(hold["slow"], hold["fast"]), hold["fast"])
        self.assertEqual(flow.worst(hold["fast"], hold["slow"]), hold["fast"])
        self.assertEqual(flow.worst(-0.5, 0.25), -0.5)
        self.assertEqual(flow.worst(0.25, -0.5), -0.5)

    def test_garbled(self):
        text = case("flow_checks_slow_max.rpt")
        broken = {
            "empty": "",
            "no paths": "No paths found.\n",
            "a slack line gone": text.replace("1884.311   slack (MET)", ""),
            "slack not a number": text.replace("1884.311   slack (MET)", "1884.3x1   slack (MET)"),
            "nan slack": text.replace("1884.311   slack (MET)", "nan   slack (MET)"),
            "wrong sign mark": text.replace("-2034.021   slack (VIOLATED)", "-2034.021   slack (MET)"),
            "corner line gone": text.replace("Corner: slow", "", 1),
            "another corner": text.replace("Corner: slow", "Corner: fast", 1),
            "another path type": text.replace("Path Type: max", "Path Type: min", 1),
        }
        for what, bad in broken.items():
            with self.subTest(what), self.assertRaises(flow.ReportError):
                flow.parse_checks(bad, "slow", "max")
        # the right report read as the other corner or path type
        with self.assertRaises(flow.ReportError):
            flow.parse_checks(text, "fast", "max")
        with self.assertRaises(flow.ReportError):
            flow.parse_checks(text, "slow", "min")


class Route(unittest.TestCase):
    def test_known_log(self):
        log = case("flow_route.log")
        self.assertEqual(flow.parse_drt_log(log), 0)
        self.assertEqual(flow.parse_antennas(log), (0, 0))

    def test_counts_after_the_last_iteration(self):
        log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 3.")
        self.assertEqual(flow.parse_drt_log(log), 3)
        log = case("flow_route.log")
        i = log.rindex("Found 0 net violations")
        log = log[:i] + "Found 2 net violations" + log[i + len("Found 0 net violations"):]
        self.assertEqual(flow.parse_antennas(log), (2, 0))

    def test_garbled(self):
        log = case("flow_route.log")
        broken = {
            "empty": "",
            "unfinished": log.replace("[INFO DRT-0198] Complete detail routing.", ""),
            "count not a number": log.replace("Number of violations = 0.", "Number of violations = many."),
        }
        for what, bad in broken.items():
            with self.subTest(what), self.assertRaises(flow.ReportError):
                flow.parse_drt_log(bad)
        no_ant = "\n".join(l for l in log.splitlines() if "ANT-000" not in l)
        with self.assertRaises(flow.ReportError):
            flow.parse_antennas(no_ant)
        one_sided = "\n".join(l for l in log.splitlines() if "ANT-0001" not in l)
        with self.assertRaises(flow.ReportError):
            flow.parse_antennas(one_sided)

    def test_drc_report(self):
        self.assertEqual(flow.parse_drc_report(""), 0)
        rpt = ("violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n"
               "violation type: EOL\n    srcs: net3\n    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer M3\n")
        self.assertEqual(flow.parse_drc_report(rpt), 2)


class PowerAndCells(unittest.TestCase):
    def test_power(self):
        self.assertAlmostEqual(flow.parse_power(case("flow_power.rpt")), 1.195199)

    def test_power_garbled(self):
        text = case("flow_power.rpt")
        broken = {
            "empty": "",
            "no unit": text.replace("(Watts)", ""),
            "no total": text.replace("Total ", "Sum   "),
            "total not a number": text.replace("1.195199e-03 100.0%", "1.19x199e-03 100.0%"),
            "parts do not add up": text.replace("1.195199e-03 100.0%", "2.195199e-03 100.0%"),
        }
        for what, bad in broken.items():
            with self.subTest(what), self.assertRaises(flow.ReportError):
                flow.parse_power(bad)

    def test_cells(self):
        self.assertEqual(flow.parse_cells(case("flow_cells.rpt")), (21834, 2518.374))
        for bad in ("", "cells 21834\n", "cells 2x\narea_um2 1.0\n", "cells 0\narea_um2 1.0\n",
                    "cells 10.5\narea_um2 1.0\n", "cells 10\narea_um2 nan\n"):
            with self.subTest(bad), self.assertRaises(flow.ReportError):
                flow.parse_cells(bad)


class StopAfterTree(unittest.TestCase):
    """The stop after the tree: its reports, its threshold and the flow it leaves out."""

    def cts_reports(self, d, slow=None):
        d = Path(d)
        (d / "4_cts_units.rpt").write_text(case("flow_units.rpt"))
        (d / "4_cts_checks_slow_max.rpt").write_text(slow or case("flow_checks_slow_max.rpt"))
        (d / "4_cts_checks_fast_max.rpt").write_text(case("flow_checks_fast_max.rpt"))
        return d

    def test_known_reports(self):
        with tempfile.TemporaryDirectory() as d:
            cts = flow.cts_setup(self.cts_reports(d))
        self.assertAlmostEqual(cts["slow"], -2.034021)
        self.assertAlmostEqual(cts["fast"], 0.813800)
        self.assertTrue(flow.stop_after_cts(cts["slow"]))

    def test_both_sides_of_the_threshold(self):
        t = flow.SETUP_UNRECOVERABLE_NS
        self.assertGreater(t, 0)
        self.assertTrue(flow.stop_after_cts(-t - 0.001))
        self.assertFalse(flow.stop_after_cts(-t + 0.001))
        self.assertFalse(flow.stop_after_cts(-t))
        self.assertFalse(flow.stop_after_cts(0.0))
        self.assertFalse(flow.stop_after_cts(0.512))
        for bad in (float("nan"), float("-inf")):
            with self.assertRaises(flow.ReportError):
                flow.stop_after_cts(bad)

    def test_missing_or_garbled_reports(self):
        for gone in ("4_cts_units.rpt", "4_cts_checks_slow_max.rpt", "4_cts_checks_fast_max.rpt"):
            with self.subTest(gone), tempfile.TemporaryDirectory() as d:
                (self.cts_reports(d) / gone).unlink()
                with self.assertRaises(flow.ReportError):
                    flow.cts_setup(Path(d))
        with tempfile.TemporaryDirectory() as d:
            d = self.cts_reports(d)
            text = case("flow_checks_slow_max.rpt").replace("-2034.021   slack", "-20x4.021   slack")
            (d / "4_cts_checks_slow_max.rpt").write_text(text)
            with self.assertRaises(flow.ReportError):
                flow.cts_setup(d)
        with tempfile.TemporaryDirectory() as d:
            d = self.cts_reports(d)
            # a fast-corner report in the slow corner's place
            (d / "4_cts_checks_slow_max.rpt").write_text(case("flow_checks_fast_max.rpt"))
            with self.assertRaises(flow.ReportError):
                flow.cts_setup(d)

    def run_flow(self, slow_report=None):
        """run_flow with run.sh replaced by a stand-in that writes the tree's reports."""
        called = []
        with tempfile.TemporaryDirectory() as d:
            run = Path(d) / "orfs"
            reports = run / "reports"

            def fake_steps(run_dir, steps):
                called.append(tuple(steps))
                if steps == flow.BEFORE_ROUTE:
                    reports.mkdir(parents=True)
                    self.cts_reports(reports, slow=slow_report)

            saved = flow.run_steps
            flow.run_steps = fake_steps
            try:
                wall, cpu, cts, stopped = flow.run_flow(run, reports)
            finally:
                flow.run_steps = saved
        return called, cts, stopped

    def test_a_failing_tree_is_not_routed(self):
        called, cts, stopped = self.run_flow()  # -2.034 ns at slow
        self.assertTrue(stopped)
        self.assertEqual(called, [flow.BEFORE_ROUTE])

    def test_a_passing_tree_is_routed(self):
        # the violated path at half the threshold below zero: within what routing may still add
        half = flow.SETUP_UNRECOVERABLE_NS / 2
        slow = case("flow_checks_slow_max.rpt").replace("-2034.021   slack (VIOLATED)",
                                                        f"{-half * 1000:.3f}   slack (VIOLATED)")
        called, cts, stopped = self.run_flow(slow)
        self.assertAlmostEqual(cts["slow"], -half)
        self.assertFalse(stopped)
        self.assertEqual(called, [flow.BEFORE_ROUTE, flow.ROUTE])

    def test_retries(self):
        self.assertEqual(flow.parse_retries(""), [])
        self.assertEqual(flow.parse_retries("synth\n"), ["synth"])
        self.assertEqual(flow.parse_retries("synth\nroute\n"), ["synth", "route"])
        for bad in ("synthesis\n", "synth route\n"):
            with self.subTest(bad), self.assertRaises(flow.ReportError):
                flow.parse_retries(bad)
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(flow.ReportError):
                flow.read_or_empty(Path(d) / "retries.txt")
            (Path(d) / "retries.txt").write_text("")
            self.assertEqual(flow.read_or_empty(Path(d) / "retries.txt"), "")


class Files(unittest.TestCase):
    def test_missing_and_empty(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(flow.ReportError):
                flow.read(Path(d) / "checks_slow_max.rpt")
            empty = Path(d) / "power.rpt"
            empty.write_text("\n")
            with self.assertRaises(flow.ReportError):
                flow.read(empty)

    def test_measure_on_an_empty_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(flow.ReportError):
                flow.measure(Path(d), "/nonexistent")


if __name__ == "__main__":
    unittest.main()
