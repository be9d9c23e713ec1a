"""The divider bench's two searches: the bisection of the restart apertures (a trial's sel reading,
the bisection over a deck of trials) and the search of the top count frequency."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

VDD = 0.7


class TrialTaken(unittest.TestCase):
    T = np.array([0.0, 1e-9, 2e-9])

    def test_sel_low_is_a_rising_edge(self):
        sel = np.array([VDD, 0.0, 0.0])                     # sel falls: a rising edge took the release
        self.assertTrue(divider.trial_taken(self.T, sel, 1.5e-9, "rise", VDD))
        self.assertFalse(divider.trial_taken(self.T, sel, 1.5e-9, "fall", VDD))

    def test_sel_high_is_a_falling_edge(self):
        sel = np.array([VDD, VDD, VDD])
        self.assertFalse(divider.trial_taken(self.T, sel, 1.5e-9, "rise", VDD))
        self.assertTrue(divider.trial_taken(self.T, sel, 1.5e-9, "fall", VDD))

    def test_reading_time_matters(self):
        sel = np.array([VDD, VDD, 0.0])
        self.assertFalse(divider.trial_taken(self.T, sel, 0.5e-9, "rise", VDD))
        self.assertTrue(divider.trial_taken(self.T, sel, 2e-9, "rise", VDD))

    def test_undecided_or_outside_or_bad_edge_fails(self):
        with self.assertRaises(ValueError):
            divider.trial_taken(self.T, np.array([0.35, 0.35, 0.35]), 1e-9, "rise", VDD)
        with self.assertRaises(ValueError):
            divider.trial_taken(self.T, np.array([0.0, 0.0, 0.0]), 3e-9, "rise", VDD)
        with self.assertRaises(ValueError):
            divider.trial_taken(self.T, np.array([0.0, 0.0, 0.0]), 1e-9, "up", VDD)
        with self.assertRaises(ValueError):
            divider.trial_taken([], [], 0.0, "rise", VDD)


def fake_trial(apertures, log):
    """A deck of trials against known apertures: a lead above the aperture is taken."""
    def trial(leads):
        log.append(dict(leads))
        return {e: lead > apertures[e] for e, lead in leads.items()}
    return trial


class BisectLeads(unittest.TestCase):
    BRACKET = {"rise": divider.LEAD_BRACKET, "fall": divider.LEAD_BRACKET}

    def test_known_apertures_to_half_a_picosecond(self):
        known = {"rise": 38.7e-12, "fall": 31.2e-12}
        log = []
        got = divider.bisect_leads(fake_trial(known, log), self.BRACKET, divider.LEAD_STEPS)
        self.assertEqual(len(log), divider.LEAD_STEPS)                 # one deck a step, both edges in each
        for e, (lo, hi) in got.items():
            self.assertLessEqual(lo, known[e])
            self.assertGreater(hi, known[e])
            self.assertLessEqual(hi - lo, 0.5e-12 + 1e-18)
        # the middle of the bracket: within a quarter of a picosecond; the edges are not swapped
        self.assertAlmostEqual(0.5 * sum(got["rise"]), 38.7e-12, delta=0.25e-12)
        self.assertAlmostEqual(0.5 * sum(got["fall"]), 31.2e-12, delta=0.25e-12)

    def test_aperture_outside_the_bracket_fails(self):
        for known in ({"rise": 70e-12, "fall": 30e-12}, {"rise": 30e-12, "fall": 2e-12}):
            with self.assertRaises(ValueError):
                divider.bisect_leads(fake_trial(known, []), self.BRACKET, divider.LEAD_STEPS)

    def test_inverted_reading_fails(self):
        # a trial that reads sel the wrong way round (taken below the aperture) never sees both ends
        def inverted(leads):
            return {e: lead < 35e-12 for e, lead in leads.items()}
        with self.assertRaises(ValueError):
            divider.bisect_leads(inverted, self.BRACKET, divider.LEAD_STEPS)

    def test_missing_answer_fails(self):
        with self.assertRaises(ValueError):
            divider.bisect_leads(lambda leads: {"rise": True}, self.BRACKET, 3)


class SearchFmax(unittest.TestCase):
    def counter(self, f_max, log):
        def ok(f):
            log.append(f)
            return f <= f_max
        return ok

    def test_known_limit(self):
        log = []
        good, bad, ok = divider.search_fmax(self.counter(14.9e9, log), 9.3e9)
        self.assertTrue(ok)
        self.assertLessEqual(good, 14.9e9)
        self.assertGreater(bad, 14.9e9)
        self.assertLessEqual(bad / good, divider.FMAX_RATIO ** (1 / 2 ** divider.FMAX_BISECT) + 1e-9)
        self.assertEqual(log[0], 9.3e9)                     # the count clock first
        # 9.3, 11.16, 13.39, 16.07 (wrong), then three bisection steps
        self.assertEqual(len(log), 4 + divider.FMAX_BISECT)

    def test_start_wrong_steps_down(self):
        log = []
        good, bad, ok = divider.search_fmax(self.counter(6.0e9, log), 9.3e9)
        self.assertFalse(ok)
        self.assertLessEqual(good, 6.0e9)
        self.assertGreater(bad, 6.0e9)
        self.assertLess(log[1], log[0])

    def test_factor_of_two_is_seen(self):
        good, _, _ = divider.search_fmax(self.counter(29.8e9, []), 9.3e9)
        self.assertGreater(good, 25e9)
        good, _, _ = divider.search_fmax(self.counter(7.45e9, []), 9.3e9)
        self.assertLess(good, 7.5e9)

    def test_no_limit_found_fails(self):
        with self.assertRaises(ValueError):
            divider.search_fmax(lambda f: True, 9.3e9)

    def test_never_right_gives_zero(self):
        good, bad, ok = divider.search_fmax(lambda f: False, 9.3e9)
        self.assertEqual(good, 0.0)
        self.assertFalse(ok)
        self.assertLess(bad, 9.3e9 / divider.FMAX_RATIO ** (divider.FMAX_STEPS - 1))

    def test_bad_arguments_fail(self):
        for args in ((0.0,), (9.3e9, 1.0), (9.3e9, 1.2, 0)):
            with self.assertRaises(ValueError):
                divider.search_fmax(lambda f: True, *args)


if __name__ == "__main__":
    unittest.main()
