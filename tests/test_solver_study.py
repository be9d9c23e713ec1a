"""Short tests of the solver study's deck edits and comparisons (tools/solver_study.py)."""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import solver_study as study  # noqa: E402

DECK = """* loop_tran at corner tt
.include kit.sp
.options method=trap klu rshunt=1e9 itl4=100 abstol=1e-10 vntol=1e-5 chgtol=1e-15
.control
tran 1p 4.9e-08 0 3p
wrdata loop_tran.dat v(ref) v(div)
eprvcd d_ckr d_lock > loop_tran.vcd
quit
.endc
"""


def run(updates, fine, coarse, e, ref, div_ref, freq, end):
    return {"updates": np.array(updates), "fine": np.array(fine), "dith": np.zeros(len(fine), dtype=int), "coarse": np.array(coarse), "e": np.array(e),
            "ref": np.array(ref), "ref_at": np.array(ref), "div_ref": np.array(div_ref),
            "freq": np.array(freq), "counts": [24] * (len(ref) - 1), "end": end}


class EditTest(unittest.TestCase):
    def test_chgtol_dropped_and_outputs_renamed(self):
        text = study.edit_deck(DECK, "tran_chgtol", "loop_tran", [("option", "chgtol", None)])
        self.assertIn(".options method=trap klu rshunt=1e9 itl4=100 abstol=1e-10 vntol=1e-5\n", text)
        self.assertIn("wrdata tran_chgtol.dat", text)
        self.assertIn("> tran_chgtol.vcd", text)
        self.assertIn("tran 1p 4.9e-08 0 3p", text)

    def test_step_and_stop(self):
        text = study.edit_deck(DECK, "x", "loop_tran", [("step", "4p")], stop=40e-9)
        self.assertIn("tran 1p 4e-08 0 4p\n", text)
        self.assertIn("chgtol=1e-15", text)

    def test_settling_run_dumps_its_clock(self):
        deck = DECK.replace("loop_tran", "loop_settle")
        text = study.edit_deck(deck, "s", "loop_settle", [("option", "chgtol", "1e-15")])
        self.assertIn("eprvcd d_ckr d_lock ck_div d_divo > s.vcd", text)
        self.assertIn("chgtol=1e-15", text)

    def test_missing_option_or_line_fails(self):
        with self.assertRaises(ValueError):
            study.edit_deck(DECK, "x", "loop_tran", [("option", "reltol", None)])
        with self.assertRaises(ValueError):
            study.edit_deck(DECK.replace("tran 1p", "* tran 1p"), "x", "loop_tran", [("step", "4p")])
        with self.assertRaises(ValueError):
            study.edit_deck(DECK, "x", "loop_settle", [("base",)])

    def test_includes_made_absolute(self):
        text = study.absolute_includes(DECK + ".include /abs/x.sp\n", "/bench")
        self.assertIn(".include /bench/kit.sp", text)
        self.assertIn(".include /abs/x.sp", text)


class MeasureTest(unittest.TestCase):
    def test_cycle_frequency_of_6_ghz(self):
        ref = np.arange(5) * 4e-9
        edges = np.arange(0, 16e-9, 1 / 6e9) + 10e-12
        f = study.cycle_frequency(ref, edges)
        np.testing.assert_allclose(f, 6e9, rtol=1e-9)
        f3 = study.cycle_frequency(ref, np.arange(0, 16e-9, 1 / 3e9) + 10e-12)
        np.testing.assert_allclose(f3, 3e9, rtol=1e-9)   # half the edges: half the frequency

    def test_nearest_error_sign(self):
        ref = np.arange(4) * 4e-9 + 2e-9
        late = study.nearest_error(ref, ref + 5e-12)[1]
        early = study.nearest_error(ref, ref - 7e-12)[1]
        np.testing.assert_allclose(late, 5e-12, atol=1e-18)
        np.testing.assert_allclose(early, -7e-12, atol=1e-18)


class CompareTest(unittest.TestCase):
    REF = [2e-9, 6e-9, 10e-9, 14e-9]

    def base(self, **change):
        args = dict(updates=[4e-9, 8e-9, 12e-9], fine=[100, 101, 102], coarse=[15, 15, 15], e=[3, 1, 0],
                    ref=self.REF, div_ref=[1e-12, 2e-12, 0, -1e-12], freq=[6e9, 6e9, 6e9], end=16e-9)
        args.update(change)
        return run(**args)

    def test_same(self):
        got = study.compare(self.base(), self.base(div_ref=[1.2e-12, 2e-12, 0, -1e-12]), 7.3)
        self.assertTrue(got["same"])
        self.assertAlmostEqual(got["divref_ps"], 0.2, places=6)

    def test_code_difference_both_orders(self):
        a, b = self.base(), self.base(fine=[100, 102, 102])
        for x, y in ((a, b), (b, a)):
            got = study.compare(x, y, 7.3)
            self.assertFalse(got["same"])
            self.assertIn("fine at 1 of 3 updates, first update 1 (8 ns: ", got["codes"])

    def test_frequency_and_div_ref_limits(self):
        got = study.compare(self.base(), self.base(freq=[6e9, 6.012e9, 6e9]), 7.3)   # 2000 ppm
        self.assertFalse(got["same"])
        self.assertAlmostEqual(got["freq_ppm"], 2000, delta=1)
        got = study.compare(self.base(), self.base(div_ref=[1e-12, 3e-12, 0, -1e-12]), 7.3)  # 1 ps > 0.73
        self.assertFalse(got["same"])

    def test_shorter_run_compared_over_its_span(self):
        short = self.base(updates=[4e-9, 8e-9], fine=[100, 101], coarse=[15, 15], e=[3, 1], ref=self.REF[:3],
                          div_ref=[1e-12, 2e-12, 0], freq=[6e9, 6e9], end=11e-9)
        got = study.compare(self.base(), short, 7.3)
        self.assertEqual(got["updates"], 2)
        self.assertEqual(got["codes"], "same at 2 updates")

    def test_unpaired_updates_fail(self):
        with self.assertRaises(ValueError):
            study.compare(self.base(), self.base(updates=[5e-9, 9e-9, 13e-9]), 7.3)


class InputTest(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                study.analyse(folder, "loop_tran", False, 0.7)
            with self.assertRaises(ValueError):
                study.main([folder, "--analyse-only", "--out", folder])

    def test_garbled_dump_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "r.dat").write_text("0 0 0\n1e-9 0.7 0.7\n2e-9 0 0.7\n3e-9 0.7 0\n4e-9 0 0.7\n")
            Path(folder, "r.vcd").write_text("$timescale 1 ps $end\n$enddefinitions $end\n#0\n")
            with self.assertRaises(ValueError):
                study.analyse(folder, "r", True, 0.7)


if __name__ == "__main__":
    unittest.main()
