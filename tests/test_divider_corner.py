"""The divider bench's top clock and restart aperture: the locked corners from its tables, any other
corner (a crossing, tools/crossings.toml) from its parameters, a missing or garbled one failing."""

import os
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import spicelib  # noqa: E402


class CornerValues(unittest.TestCase):
    def test_locked_corners_keep_their_tables(self):
        params = {"SIGNOFF_DIV_F_TOP_GHZ": "3.0", "SIGNOFF_DIV_APERTURE_PS": "500"}
        with mock.patch.dict(os.environ, params):
            self.assertEqual(divider.top_clock("tt"), 9.5e9)
            self.assertEqual(divider.top_clock("ss"), 6.5e9)
            self.assertEqual(divider.top_clock("ff"), 12.0e9)
            self.assertEqual(divider.aperture("ss"), 115e-12)
            self.assertEqual(divider.aperture("ff"), 65e-12)

    def test_other_corner_from_its_parameters(self):
        params = {"SIGNOFF_DIV_F_TOP_GHZ": "8.6", "SIGNOFF_DIV_APERTURE_PS": "105"}
        with mock.patch.dict(os.environ, params):
            self.assertAlmostEqual(divider.top_clock("ss_cold"), 8.6e9, delta=1.0)
            self.assertAlmostEqual(divider.aperture("ss_cold"), 105e-12, delta=1e-18)
            # the two parameters are not swapped
            self.assertNotAlmostEqual(divider.aperture("ss_cold") * 1e12, 8.6, places=3)

    def test_missing_garbled_or_negative_parameter_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_DIV_")}
        with mock.patch.dict(os.environ, env, clear=True):
            with self.assertRaises(spicelib.SimulationFailed):
                divider.top_clock("ss_cold")
        for bad in ("8,6", "", "-105", "0", "nan"):
            with mock.patch.dict(os.environ, {"SIGNOFF_DIV_APERTURE_PS": bad}):
                with self.assertRaises(spicelib.SimulationFailed):
                    divider.aperture("ff_hot_low")

    def test_restart_plan_follows_the_aperture(self):
        # releases sit APERTURE +- SPAN before the ck source fall that a taken release is taken at
        with mock.patch.dict(os.environ, {"SIGNOFF_DIV_APERTURE_PS": "100"}):
            *_, releases, _ = divider.restart_plan("x_corner")
        (n, side, r, s) = releases[0]
        self.assertEqual((n, side), (12, "taken"))
        self.assertAlmostEqual(s - r, 100e-12 + divider.SPAN, delta=1e-15)
        (n, side, r, s) = releases[1]
        self.assertEqual(side, "missed")
        self.assertAlmostEqual(s - r, 100e-12 - divider.SPAN, delta=1e-15)


if __name__ == "__main__":
    unittest.main()
