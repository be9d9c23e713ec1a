"""Run dco_fine_steps's plan and its reading of the deck's measures (benches/dco.py, design review R37)."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402

NAMES = ["base", "fine0", "fine1", "fine2", "dith", "lo", "hi"]


def measures(freq_hz, periods=dco.FINE_PERIODS):
    """The deck's measures for segment frequencies freq_hz: the time of `periods` periods a train."""
    return {f"t_{name}_{ph}{key}": periods / f for name, f in freq_hz.items() for ph in "abc" for key in "rf"}


class FinePlan(unittest.TestCase):
    def test_bits_stepped_alone_on_a_cleared_base(self):
        plan, names = dco.fine_plan(23, 141, "ss")
        self.assertEqual(names, NAMES)
        code = {name: (fine, dith) for name, (n, fine, dith, _, _) in zip(names, plan)}
        self.assertEqual(code["base"], (136, 0))
        self.assertEqual(code["fine0"], (137, 0))
        self.assertEqual(code["fine1"], (138, 0))
        self.assertEqual(code["fine2"], (140, 0))
        self.assertEqual(code["dith"], (136, 1))
        self.assertEqual((code["lo"], code["hi"]), ((104, 0), (168, 0)))
        self.assertTrue(all(n == 23 for n, *_ in plan))

    def test_each_window_holds_its_periods(self):
        plan, _ = dco.fine_plan(15, 100, "tt")
        for n, fine, dith, settle, length in plan:
            # the estimate is under the frequency measured, so the window holds the periods at it
            self.assertGreaterEqual((length - settle) * dco.f_estimate_ghz(n, fine + dith, "tt"), dco.FINE_PERIODS + 1)

    def test_no_span_either_side_fails(self):
        for m in (20, 240):
            with self.assertRaises(ValueError):
                dco.fine_plan(15, m, "tt")


class FineFigures(unittest.TestCase):
    def test_known_steps(self):
        # K_f 2 MHz over lo .. hi; fine0 a whole LSB, fine1 one LSB (half its weight), fine2 four
        # LSBs less 10 %, dith one LSB down (a swapped sign)
        f0, kf = 6.0e9, 2.0e6
        freq = {"base": f0, "fine0": f0 + kf, "fine1": f0 + kf, "fine2": f0 + 4 * kf * 0.9, "dith": f0 - kf,
                "lo": f0 - 32 * kf, "hi": f0 + 32 * kf}
        got, k, ratio, dnl = dco.fine_figures(measures(freq), NAMES)
        self.assertAlmostEqual(k, kf, delta=1.0)
        self.assertAlmostEqual(got["base"], f0, delta=1.0)
        self.assertAlmostEqual(ratio["fine0"], 1.0, places=6)
        self.assertAlmostEqual(ratio["fine1"], 0.5, places=6)
        self.assertAlmostEqual(ratio["fine2"], 0.9, places=6)
        self.assertAlmostEqual(ratio["dith"], -1.0, places=6)
        self.assertAlmostEqual(dnl, -2.0, places=6)

    def test_worst_deviation_either_order(self):
        self.assertAlmostEqual(dco.worst_deviation([0.95, 1.2, 0.9]), 0.2, places=12)
        self.assertAlmostEqual(dco.worst_deviation([1.2, 0.7, 1.05]), -0.3, places=12)
        self.assertAlmostEqual(dco.worst_deviation([0.7, 1.2]), -0.3, places=12)
        with self.assertRaises(ValueError):
            dco.worst_deviation([])

    def test_missing_garbled_or_disagreeing_input_fails(self):
        freq = {name: 6.0e9 + k * 1e6 for k, name in enumerate(NAMES)}
        good = measures(freq)
        missing = dict(good)
        del missing["t_fine1_bf"]
        negative = dict(good, t_dith_ar=-good["t_dith_ar"])
        garbled = dict(good, t_base_cr=float("nan"))
        apart = dict(good, t_fine2_af=good["t_fine2_af"] * 1.01)
        flat = measures(dict(freq, hi=freq["lo"]))
        for case in (missing, negative, garbled, apart, flat):
            with self.assertRaises(ValueError):
                dco.fine_figures(case, NAMES)


if __name__ == "__main__":
    unittest.main()
