"""The divider bench's count clock (the top-frequency search's start): the locked corners from its
table, any other corner (a crossing, tools/crossings.toml) from its parameter, a missing or garbled
one failing; the release plans of the restart deck and of the aperture trials."""

import os
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import spicelib  # noqa: E402

T24 = 1 / (24 * divider.F_REF)


class CountClock(unittest.TestCase):
    def test_locked_corners_keep_their_table(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIV_F_TOP_GHZ": "3.0"}):
            for corner in ("tt", "ss", "ff"):
                self.assertEqual(divider.top_clock(corner), divider.F_TOP[corner])
            self.assertEqual(divider.top_clock("ss"), 7.0e9)

    def test_count_clock_at_or_above_the_dco_top(self):
        # the DCO's f_high with junction areas (bench dco, 22 December 2026, schematic): 8.80 tt,
        # 6.63 ss, 10.77 ff GHz
        for corner, f_high in (("tt", 8.80e9), ("ss", 6.63e9), ("ff", 10.77e9)):
            self.assertGreaterEqual(divider.top_clock(corner), f_high, corner)
            self.assertLess(divider.top_clock(corner), 1.1 * f_high, corner)

    def test_other_corner_from_its_parameter(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIV_F_TOP_GHZ": "8.6"}):
            self.assertAlmostEqual(divider.top_clock("ss_cold"), 8.6e9, delta=1.0)

    def test_missing_garbled_or_negative_parameter_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_DIV_")}
        with mock.patch.dict(os.environ, env, clear=True):
            with self.assertRaises(spicelib.SimulationFailed):
                divider.top_clock("ss_cold")
        for bad in ("8,6", "", "-105", "0", "nan"):
            with mock.patch.dict(os.environ, {"SIGNOFF_DIV_F_TOP_GHZ": bad}):
                with self.assertRaises(spicelib.SimulationFailed):
                    divider.top_clock("ff_hot_low")


class Plans(unittest.TestCase):
    APERT = {"rise": 39e-12, "fall": 31e-12}

    def test_restart_plan_follows_both_apertures(self):
        # a release sits its polarity's aperture + SPAN (taken) or - SPAN (missed) before its source step
        *_, releases, _ = divider.restart_plan(self.APERT)
        self.assertEqual([(n, side, edge) for n, side, edge, _, _ in releases], list(divider.RESTART))
        seen = set()
        for n, side, edge, r, step in releases:
            span = divider.SPAN if side == "taken" else -divider.SPAN
            self.assertAlmostEqual(step - r, self.APERT[edge] + span, delta=1e-15, msg=(n, side, edge))
            seen.add((side, edge))
        self.assertEqual(seen, {("taken", "rise"), ("taken", "fall"), ("missed", "rise"), ("missed", "fall")})

    def test_restart_plan_last_release_stays_released(self):
        _, ref, restart, _, releases, t_stop = divider.restart_plan(self.APERT)
        r_last = releases[-1][3]
        self.assertEqual(restart[-1], (r_last - 0.15e-9, 0))         # restart falls and is not raised again
        self.assertAlmostEqual(ref[-1], r_last + 1.5 * divider.T_REF)  # one reference edge in the power window
        self.assertEqual(ref, sorted(ref))
        self.assertGreater(t_stop, ref[-1])

    def test_rise_step_is_a_source_fall_and_fall_step_half_a_period_later(self):
        ck_falls, ref, restart, p_changes, rel, t_stop = divider.plan(
            [(24, "rise", 30e-12, 4), (24, "fall", 20e-12, 4)])
        (_, e1, l1, r1, s1, end1), (_, e2, l2, r2, s2, end2) = rel
        self.assertEqual((e1, e2), ("rise", "fall"))
        self.assertTrue(any(abs(f - s1) < 1e-18 for f in ck_falls))      # a ck source falling step: a ck rise
        self.assertFalse(any(abs(f - s2) < 1e-15 for f in ck_falls))
        self.assertTrue(any(abs(f + 0.5 * T24 - s2) < 1e-18 for f in ck_falls))
        self.assertAlmostEqual(s1 - r1, 30e-12, delta=1e-18)
        self.assertAlmostEqual(s2 - r2, 20e-12, delta=1e-18)
        # restart taken again half a period before the second release's held periods, p set while held
        self.assertIn(end1 - 0.5 * T24, ref)
        self.assertEqual(p_changes, [(end1 + 2.5 * T24, 24)])
        self.assertAlmostEqual(end2 - end1, 8 * T24, delta=1e-18)
        self.assertEqual(t_stop, end2)

    def test_bad_release_fails(self):
        with self.assertRaises(ValueError):
            divider.plan([(24, "up", 30e-12, 4)])
        with self.assertRaises(ValueError):
            divider.plan([(24, "rise", 30e-12, 0)])


if __name__ == "__main__":
    unittest.main()
