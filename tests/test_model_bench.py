"""Short tests of the model bench (benches/model.py): the DCO's law from the DCO bench's figures,
the parameter file, and the call of the model with its figures read back."""

import stat
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def stored_figures(name="dco_sweep_tt.txt"):
    fig = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split("=")
            fig[key.strip()] = float(value)
    return fig


def linear_shape(codes=(0, 15)):
    """Shape figures of a linear fine row at the given codes (g = m / 255 at m = 32 .. 224)."""
    return {f"fine_shape_n{n}_g{m}": m / 255 for n in codes for m in range(32, 255, 32)}


class LawTest(unittest.TestCase):
    """The DCO bench's figures at tt (typed in from its run; the shape runs came later, so a linear
    row is added here) give the law over 3 to 6 GHz."""

    def setUp(self):
        self.fig = dict(stored_figures(), **linear_shape())

    def test_points_span_the_range_and_two_codes_past_each_end(self):
        pts = model.law_points(model.sweep_points(self.fig)[0])
        self.assertEqual([n for n, _ in pts], [0, 1, 7, 8, 15, 16, 23])
        self.assertEqual(model.dco_law(self.fig)["dco_span_n"], [0, 23])

    def test_cubic_meets_the_measured_codes(self):
        law = model.dco_law(self.fig)
        for n in (0, 1, 7, 8, 15, 16, 23):
            self.assertAlmostEqual(model.law_f(law, n) / 1e9, self.fig[f"f_n{n}_ghz"], delta=0.005)
        self.assertLess(law["fit_max_hz"], 5e6)
        # 6 GHz at the DCO bench's preset (15, 89): its f_preset_ghz 6.014 within 12 MHz
        self.assertAlmostEqual(model.law_f(law, 15, 89) / 1e9, self.fig["f_preset_ghz"], delta=0.012)
        # a coarse step of 240 MHz there (K_c 238 MHz at tt), not half or twice that
        self.assertAlmostEqual((model.law_f(law, 16) - model.law_f(law, 15)) / 1e6, 240.75, delta=3)

    def test_fine_gain_table_in_hz(self):
        law = model.dco_law(self.fig)
        self.assertEqual(law["dco_kf_n"], [0, 7, 15, 23, 31])
        self.assertAlmostEqual(law["dco_kf_hz"][2], 2.63174e6, delta=1)
        self.assertAlmostEqual(model.law_f(law, 15, 1) - model.law_f(law, 15, 0), 2.63174e6, delta=1)

    def test_a_range_not_reached_or_a_missing_code_fails(self):
        f0 = {n: f for n, f in model.sweep_points(self.fig)[0].items() if n <= 15}   # tops out at 5.77 GHz
        with self.assertRaises(ValueError):
            model.law_points(f0)
        with self.assertRaises(ValueError):
            model.dco_law({k: v for k, v in self.fig.items() if not k.startswith("kf_n") or k == "kf_n15_mhz"})
        with self.assertRaises(ValueError):
            model.dco_law({})

    def test_garbled_figures_fail(self):
        bad = dict(self.fig, f_n8_ghz=3.5)        # below f_n7: not rising
        with self.assertRaises(ValueError):
            model.dco_law(bad)
        with self.assertRaises(ValueError):
            model.dco_law(dict(self.fig, kf_n15_mhz=float("nan")))
        with self.assertRaises(ValueError):
            model.dco_law(dict(self.fig, kf_n15_mhz=-2.6))

    def test_the_row_shape_known_answer(self):
        # a compressive row at code 0 (g 0.6 at 128) and a linear one at 10: f at fine 128 is the
        # chord's 0.6 at code 0, the mean of both at 5, held past the codes; linear between 128 and 255
        g0 = {f"fine_shape_n0_g{m}": (0.6 * m / 128 if m <= 128 else 0.6 + 0.4 * (m - 128) / 127)
              for m in range(32, 255, 32)}
        g10 = {f"fine_shape_n10_g{m}": m / 255 for m in range(32, 255, 32)}
        fig = {k: v for k, v in self.fig.items() if not k.startswith("fine_shape")}
        law = model.dco_law(dict(fig, **g0, **g10))
        self.assertEqual(law["dco_shape_n"], [0, 10])
        self.assertEqual(law["dco_shape_m"], [0, 32, 64, 96, 128, 160, 192, 224, 255])
        chord = 255 * law["dco_kf_hz"][0]
        base = model.law_f(law, 0, 0)
        self.assertAlmostEqual((model.law_f(law, 0, 128) - base) / chord, 0.6, places=9)
        self.assertAlmostEqual((model.law_f(law, 0, 255) - base) / chord, 1.0, places=9)
        self.assertAlmostEqual(model.shape_g(law, 5, 128), (0.6 + 128 / 255) / 2, places=9)
        self.assertAlmostEqual(model.shape_g(law, 31, 128), 128 / 255, places=9)
        self.assertAlmostEqual(model.shape_g(law, -1, 128), 0.6, places=9)
        # the dither's code 256: on the last step's slope
        self.assertAlmostEqual(model.shape_g(law, 0, 256), 1 + (1 - g0["fine_shape_n0_g224"]) / 31, places=9)

    def test_a_missing_or_garbled_shape_fails(self):
        fig = {k: v for k, v in self.fig.items() if not k.startswith("fine_shape")}
        with self.assertRaises(ValueError):
            model.dco_law(fig)
        with self.assertRaises(ValueError):
            model.dco_law(dict(self.fig, fine_shape_n0_g64=float("nan")))
        bad = dict(self.fig)
        del bad["fine_shape_n15_g96"]              # one code short of a fine code
        with self.assertRaises(ValueError):
            model.dco_law(bad)
        with self.assertRaises(ValueError):
            model.dco_law(dict(self.fig, fine_shape_n0_g255=1.0))   # the ends are not measured figures

    def test_more_points_taken_when_the_range_holds_few(self):
        # codes 0, 8, 16, 24, 32 only; 3 to 6 GHz holds 8 and 16: 0 and 24 join, then the nearer of the rest
        f0 = {0: 2.0e9, 8: 4.0e9, 16: 5.9e9, 24: 7.5e9, 32: 9.0e9}
        self.assertEqual([n for n, _ in model.law_points(f0)], [0, 8, 16, 24, 32])
        with self.assertRaises(ValueError):
            model.law_points({0: 2.0e9, 8: 4.0e9, 16: 6.5e9})


def sample_params():
    return {"corner": "tt", "f_ref_hz": 250e6, "units": 32, "dco_f0_hz": [1.91e9, 2.71e8, -8.6e5, -4.7e3],
            "dco_kf_n": [0, 7, 15, 23, 31], "dco_kf_hz": [2.75e6, 2.80e6, 2.63e6, 2.41e6, 2.18e6],
            "dco_span_n": [0, 32], "dco_shape_n": [0, 15], "dco_shape_m": [0, 128, 255],
            "dco_shape_g": [0, 0.55, 1, 0, 0.52, 1], "code_delay_s": 45e-12, "div_delay_s": 38e-12, "div_restart_frac": -0.683, "tdc_step_s": 7.31e-12,
            "tdc_zero_code": 16.2, "tdc_offset_s": 0.0, "dco_pn_dbc_1mhz": None, "dco_flicker_corner_hz": None}


class ParamsTest(unittest.TestCase):
    def test_round_trip(self):
        text = model.params_text(sample_params(), {"code_delay_s": "measured"})
        got = model.read_params(text)
        self.assertEqual(got["corner"], ["tt"])
        self.assertEqual(got["units"], ["32"])
        self.assertEqual([float(x) for x in got["dco_f0_hz"]], [1.91e9, 2.71e8, -8.6e5, -4.7e3])
        self.assertEqual(got["dco_kf_n"], ["0", "7", "15", "23", "31"])
        self.assertEqual(float(got["div_restart_frac"][0]), -0.683)
        self.assertEqual(got["dco_pn_dbc_1mhz"], ["none"])
        self.assertIn("# measured", text)
        self.assertEqual([line.split()[0] for line in text.splitlines()], [k for k, _, _ in model.KEYS])

    def test_missing_unknown_or_wrong_values_fail(self):
        for change in ({"code_delay_s": float("nan")}, {"dco_f0_hz": [1.0, 2.0, 3.0]}, {"tdc_step_s": None},
                       {"dco_kf_hz": [2.7e6, 2.8e6]}, {"extra_key": 1.0}, {"dco_span_n": [0]},
                       {"dco_shape_g": [0, 0.55, 1, 0, 0.52]}):
            with self.assertRaises(ValueError, msg=str(change)):
                model.params_text(dict(sample_params(), **change))
        p = sample_params()
        del p["div_delay_s"]
        with self.assertRaises(ValueError):
            model.params_text(p)

    def test_reading_a_garbled_file_fails(self):
        text = model.params_text(sample_params())
        with self.assertRaises(ValueError):
            model.read_params(text.replace("units = 32", "units 32"))
        with self.assertRaises(ValueError):
            model.read_params(text + "units = 32\n")
        with self.assertRaises(ValueError):
            model.read_params("\n".join(text.splitlines()[1:]))
        with self.assertRaises(ValueError):
            model.read_params("")


class FiguresTest(unittest.TestCase):
    def test_figures_read(self):
        got = model.parse_figures("settle_us = 0.84\nsettle_from = 12\n\nsettle_to = 24\n", ["settle_us", "settle_to"])
        self.assertEqual(got, {"settle_us": 0.84, "settle_from": 12.0, "settle_to": 24.0})

    def test_missing_garbled_or_repeated_fail(self):
        for text in ("settle_us = 0.84\n", "settle_us = 0.84\nsettle_to = nan\n", "settle_us = 0.84\nsettle_to 24\n",
                     "settle_us = 0.84\nsettle_to = 24\nsettle_us = 0.9\n", "settle_us = 0.84\nsettle_to = x\n", ""):
            with self.assertRaises(ValueError, msg=text):
                model.parse_figures(text, ["settle_us", "settle_to"])


# A stand-in for the model's command line, for these tests only: it checks the parameter file's
# corner line, prints each task's figures, and fails on the task "broken" or when asked to.
STAND_IN = textwrap.dedent("""\
    #!/usr/bin/env python3
    import sys
    params, task = sys.argv[1], sys.argv[2]
    if "\\ncorner = " not in "\\n" + open(params).read():
        sys.exit(3)
    out = {"cold": "cal_fail = 0\\nm24 = 182\\ngf = 123\\nkckf = 91\\nlock_us = 3.1",
           "sweep": "settle_us = 0.84\\nsettle_from = 12\\nsettle_to = 24\\nsweep_cpu_s = 41.5",
           "bw": "bw_min_mhz = 8.1\\nbw_max_mhz = 11.9\\npeaking_db = 1.4",
           "tones": "dither_tone_dbc = -44.2",
           "short": "bw_min_mhz = 8.1"}
    if task not in out:
        sys.exit(2)
    print(out[task])
    """)


class CallTest(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        folder = Path(self.dir.name)
        self.binary = folder / "stand_in_model"
        self.binary.write_text(STAND_IN)
        self.binary.chmod(self.binary.stat().st_mode | stat.S_IXUSR)
        self.params = folder / "model.params"
        self.params.write_text("# test\n" + model.params_text(sample_params()))

    def tearDown(self):
        self.dir.cleanup()

    def test_every_task_and_its_figures(self):
        got = model.run_tasks(self.params, binary=self.binary)
        self.assertEqual(list(got), ["cold", "sweep", "bw", "tones"])
        self.assertEqual(got["sweep"]["settle_us"], 0.84)
        self.assertEqual(got["bw"]["peaking_db"], 1.4)
        self.assertEqual(got["tones"]["dither_tone_dbc"], -44.2)

    def test_a_failing_missing_or_short_model_fails(self):
        with self.assertRaises(OSError):
            model.run_model(self.binary, self.params, "broken")
        with self.assertRaises(OSError):
            model.run_model(Path(self.dir.name) / "no_model", self.params, "cold")
        with self.assertRaises(ValueError):
            model.run_model(self.binary, self.params, "short", required=model.TASKS["bw"][1])
        bad = Path(self.dir.name) / "bad.params"
        bad.write_text("units = 32\n")
        with self.assertRaises(OSError):
            model.run_model(self.binary, bad, "cold")


class FmaxMarginTest(unittest.TestCase):
    """div_fmax_margin: the divider's measured top count frequency over the DCO's f_high."""

    def test_known_ratio(self):
        # bench divider at tt (14.67 GHz) against bench dco at tt with junction areas (8.80 GHz)
        got = model.fmax_margin({"div_fmax_ghz": 14.67}, {"f_high_ghz": 8.80})
        self.assertAlmostEqual(got, 1.667, places=3)
        # not the inverse
        self.assertAlmostEqual(model.fmax_margin({"div_fmax_ghz": 8.80}, {"f_high_ghz": 14.67}), 0.600, places=3)

    def test_nothing_counted_reads_zero(self):
        self.assertEqual(model.fmax_margin({"div_fmax_ghz": 0.0}, {"f_high_ghz": 8.8}), 0.0)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(KeyError):
            model.fmax_margin({}, {"f_high_ghz": 8.8})
        with self.assertRaises(KeyError):
            model.fmax_margin({"div_fmax_ghz": 14.7}, {"f_low_ghz": 1.9})
        for div, dco in ((float("nan"), 8.8), (14.7, 0.0), (14.7, -1.0), (-1.0, 8.8), (14.7, float("inf"))):
            with self.assertRaises(ValueError):
                model.fmax_margin({"div_fmax_ghz": div}, {"f_high_ghz": dco})


if __name__ == "__main__":
    unittest.main()
