"""The divider bench's top clock and two restart apertures (at a ck rise and at a ck fall): the
locked corners from its tables, any other corner (a crossing, tools/crossings.toml) from its
parameters, a missing or garbled one failing."""

import os
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import spicelib  # noqa: E402

PARAMS = {"SIGNOFF_DIV_F_TOP_GHZ": "8.6", "SIGNOFF_DIV_APERTURE_PS": "39", "SIGNOFF_DIV_APERTURE_FALL_PS": "31"}


class CornerValues(unittest.TestCase):
    def test_locked_corners_keep_their_tables(self):
        params = {"SIGNOFF_DIV_F_TOP_GHZ": "3.0", "SIGNOFF_DIV_APERTURE_PS": "500",
                  "SIGNOFF_DIV_APERTURE_FALL_PS": "400"}
        with mock.patch.dict(os.environ, params):
            for corner in ("tt", "ss", "ff"):
                self.assertEqual(divider.top_clock(corner), divider.F_TOP[corner])
                self.assertEqual(divider.aperture(corner), divider.APERTURE[corner])
                self.assertEqual(divider.aperture_fall(corner), divider.APERTURE_FALL[corner])
            self.assertEqual(divider.top_clock("ff"), 12.2e9)
            self.assertEqual(divider.aperture("ss"), 40.5e-12)
            self.assertEqual(divider.aperture_fall("ss"), 33.7e-12)
            self.assertEqual(divider.aperture("tt"), 31.5e-12)
            self.assertEqual(divider.aperture_fall("tt"), 25.7e-12)

    def test_top_clock_at_or_above_the_dco_top(self):
        # the DCO's f_high (bench dco, 2026-12-21, schematic): 10.09 tt, 7.72 ss, 12.10 ff GHz
        for corner, f_high in (("tt", 10.09e9), ("ss", 7.72e9), ("ff", 12.10e9)):
            self.assertGreaterEqual(divider.top_clock(corner), f_high, corner)

    def test_other_corner_from_its_parameters(self):
        with mock.patch.dict(os.environ, PARAMS):
            self.assertAlmostEqual(divider.top_clock("ss_cold"), 8.6e9, delta=1.0)
            self.assertAlmostEqual(divider.aperture("ss_cold"), 39e-12, delta=1e-18)
            self.assertAlmostEqual(divider.aperture_fall("ss_cold"), 31e-12, delta=1e-18)
            # the parameters are not swapped
            self.assertNotAlmostEqual(divider.aperture("ss_cold") * 1e12, 8.6, places=3)

    def test_missing_garbled_or_negative_parameter_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_DIV_")}
        with mock.patch.dict(os.environ, env, clear=True):
            for get in (divider.top_clock, divider.aperture, divider.aperture_fall):
                with self.assertRaises(spicelib.SimulationFailed):
                    get("ss_cold")
        for bad in ("8,6", "", "-105", "0", "nan"):
            for name, get in (("SIGNOFF_DIV_APERTURE_PS", divider.aperture),
                              ("SIGNOFF_DIV_APERTURE_FALL_PS", divider.aperture_fall)):
                with mock.patch.dict(os.environ, {name: bad}):
                    with self.assertRaises(spicelib.SimulationFailed):
                        get("ff_hot_low")

    def test_restart_plan_follows_both_apertures(self):
        # a release sits its polarity's aperture + SPAN (taken) or - SPAN (missed) before its source step
        with mock.patch.dict(os.environ, PARAMS):
            *_, releases, _ = divider.restart_plan("x_corner")
        want = {"rise": 39e-12, "fall": 31e-12}
        self.assertEqual([(n, side, edge) for n, side, edge, _, _ in releases], list(divider.RESTART))
        seen = set()
        for n, side, edge, r, step in releases:
            span = divider.SPAN if side == "taken" else -divider.SPAN
            self.assertAlmostEqual(step - r, want[edge] + span, delta=1e-15, msg=(n, side, edge))
            seen.add((side, edge))
        self.assertEqual(seen, {("taken", "rise"), ("taken", "fall"), ("missed", "rise"), ("missed", "fall")})


if __name__ == "__main__":
    unittest.main()
