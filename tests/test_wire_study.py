"""Short tests of the doubled-wire study's configuration, parsing and margin arithmetic
(tools/wire_study.py)."""

import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wire_study as ws  # noqa: E402

WIRE = """* Wire loads of the pre-layout schematics.
.param cw=0.15f
.param cwl=0.2f
"""

ROW_MAX = {"name": "bw_high", "figure": "model.bw_max_mhz", "bench": "model", "short": "bw_max_mhz",
           "min": None, "max": 13.0, "unit": "MHz", "corners": ("tt", "ss"), "stretch": False, "about": ""}
ROW_MIN = {"name": "f_high", "figure": "dco.f_high_ghz", "bench": "dco", "short": "f_high_ghz",
           "min": 6.0, "max": None, "unit": "GHz", "corners": ("tt", "ss"), "stretch": False, "about": ""}
ROW_LOGIC = {"name": "logic_failures", "figure": "logic.failures", "bench": "logic", "short": "failures",
             "min": None, "max": 0, "unit": "", "corners": ("tt",), "stretch": False, "about": ""}
STUDY = {"benches": ["dco", "model"], "not_affected": {"logic": "no netlist"},
         "extra": {"dco.kf_mhz": "K_f"}, "absent": []}


def write_run(folder, bench, corner, log, values=None, exit_code=0, cpu=12.5):
    d = Path(folder) / bench / corner
    d.mkdir(parents=True)
    (d / "command.log").write_text(log)
    if values is not None:
        (d / "values.csv").write_text(values)
    (d / "run.txt").write_text(f"command = signoff sim x {bench} --corner {corner}\ncommit = {'a' * 40}\n"
                               f"start = 2026-12-21T01:00:00Z\nend = 2026-12-21T01:02:00Z\nexit = {exit_code}\n"
                               f"wall_s = 120.0\ncpu_s = {cpu}\n")


class Readme(ws.ReadmeSource):
    def __init__(self, figures):
        self.figures, self.label, self.short, self.runs = figures, "1x test run", "1x test run", []


class ConfigTest(unittest.TestCase):
    def test_doubled_wire_known_answer(self):
        text, values = ws.doubled_wire(WIRE)
        self.assertAlmostEqual(values["cw"], 0.30e-15, delta=1e-22)
        self.assertAlmostEqual(values["cwl"], 0.40e-15, delta=1e-22)
        self.assertIn(".param cw=0.3f\n", text)
        self.assertIn(".param cwl=0.4f\n", text)
        self.assertNotIn("0.15f\n", text.split("\n", 1)[1].replace("* Wire", ""))

    def test_missing_or_garbled_wire_file_fails(self):
        with self.assertRaises(ws.StudyError):
            ws.doubled_wire("* only cw\n.param cw=0.15f\n")
        with self.assertRaises(ws.StudyError):
            ws.doubled_wire(WIRE + "Cx a 0 1f\n")
        with self.assertRaises(ws.StudyError):
            ws.doubled_wire(WIRE.replace("0.15f", "0.15 fF"))
        with self.assertRaises(ws.StudyError):
            ws.doubled_wire(WIRE + ".param cw=0.15f\n")

    def test_config_points_at_the_doubled_file(self):
        benches = "".join(f'command = "/usr/bin/python3 benches/{b}.py"\n' for b in ("dco", "tdc", "divider", "model", "loop"))
        text = ws.doubled_config('include = "x"\n[spice]\ninclude = ["signoff/wire.spice"]\n' + benches, "build/w/wire2x.spice")
        self.assertIn('include = ["build/w/wire2x.spice"]', text)
        self.assertNotIn("signoff/wire.spice\"]", text)
        self.assertIn('command = "/usr/bin/python3 benches/dco.py"', text)
        self.assertIn('command = "/usr/bin/python3 tools/wire_study_bench.py divider"', text)
        self.assertNotIn("benches/loop.py", text)
        with self.assertRaises(ws.StudyError):
            ws.doubled_config('[spice]\ninclude = ["other.spice"]\n' + benches, "w.spice")
        with self.assertRaises(ws.StudyError):       # a bench command the study can't find
            ws.doubled_config('[spice]\ninclude = ["signoff/wire.spice"]\n' + benches.replace("model.py", "m.py"), "w")

    def test_the_project_configuration_doubles(self):
        text = ws.doubled_config(ws.CONFIG.read_text(), "build/wire_study/wire2x.spice")
        self.assertIn('include = ["build/wire_study/wire2x.spice"]', text)
        _, values = ws.doubled_wire(ws.WIRE.read_text())
        self.assertAlmostEqual(values["cw"], 0.30e-15, delta=1e-22)
        self.assertAlmostEqual(values["cwl"], 0.40e-15, delta=1e-22)


class BenchTest(unittest.TestCase):
    def test_divider_is_run_as_written(self):
        # the divider bench measures its apertures itself: the study changes nothing of it
        import wire_study_bench as wb
        self.assertFalse(hasattr(wb, "aperture_move"))
        self.assertIn("div_aperture_rise_ps", wb.__doc__)


class MarginTest(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(ws.margin(11.0, hi=13.0), 2.0)
        self.assertAlmostEqual(ws.margin(7.72, lo=6.0), 1.72)
        self.assertAlmostEqual(ws.margin(14.0, hi=13.0), -1.0)          # over a max: negative
        self.assertAlmostEqual(ws.margin(5.0, lo=6.0), -1.0)            # under a min: negative
        self.assertAlmostEqual(ws.margin(16.22, 15.5, 16.5), 0.28)      # window: the nearer edge
        self.assertAlmostEqual(ws.margin(15.6, 15.5, 16.5), 0.10)
        self.assertAlmostEqual(ws.margin(-0.75, -0.5, 0.5), -0.25)
        with self.assertRaises(ws.StudyError):
            ws.margin(1.0)

    def test_worst_both_orders(self):
        a, b = ("tt", 11.0, 2.0), ("ss", 12.5, 0.5)
        self.assertEqual(ws.worst([a, b])[0], "ss")
        self.assertEqual(ws.worst([b, a])[0], "ss")
        self.assertIsNone(ws.worst([("tt", ws.Absent("x"), None)]))


class ChangeTest(unittest.TestCase):
    def test_largest_changes_both_orders_and_sign_flip(self):
        a = ("tdc.tdc_step_ps", "tt", 7.3, 11.49)        # +57 %
        b = ("dco.kf_mhz", "ss", 1.75, 1.388)            # -21 %
        c = ("divider.restart_err_frac", "tt", -0.683, 0.738)   # sign flips: no ratio
        self.assertEqual(ws.largest_changes([a, b, c]), [a, b])
        self.assertEqual(ws.largest_changes([c, b, a]), [a, b])
        self.assertEqual(ws.largest_changes([("x", "tt", ws.Absent("r"), 1.0)]), [])


class NormTest(unittest.TestCase):
    def test_ranges_known_answer(self):
        text = ("parameter int unsigned M_LO = 96,\nparameter int unsigned M_HI = 248,\nparameter int unsigned GF_LO = 32,\n"
                "parameter int unsigned GF_HI = 255,\nparameter int unsigned KC_LO = 48,\nparameter int unsigned KC_HI = 127\n")
        r = ws.norm_ranges(text)
        self.assertEqual(r["model.m24_true"], (12.0, 31.0))
        self.assertEqual(r["model.gf_true"], (0.0625, 255 / 512))
        self.assertEqual(r["model.kckf_true"], (48, 127))
        with self.assertRaises(ws.StudyError):
            ws.norm_ranges(text.replace("GF_LO", "GF_LOW"))

    def test_the_logic_has_them(self):
        ws.norm_ranges((ws.ROOT / "rtl" / "norm.sv").read_text())


class ChangeTextTest(unittest.TestCase):
    def test_change(self):
        self.assertEqual(ws.change(7.3, 11.49), "+4.19, +57.4 %")
        self.assertEqual(ws.change(11.49, 7.3), "-4.19, -36.5 %")
        self.assertEqual(ws.change(-0.683, 0.738), "+1.42")       # across zero: no ratio
        self.assertEqual(ws.change(ws.Absent("r"), 1.0), "")


class ParseTest(unittest.TestCase):
    def test_log_known_answer_and_messages(self):
        figs = ws.parse_log("divider bench: N = 12 taken\nkc_mhz = 238.5\nlocked = 1\n", "log")
        self.assertEqual(figs, {"kc_mhz": 238.5, "locked": 1.0})

    def test_log_garbled_fails(self):
        for text in ("kc_mhz = abc\n", "kc_mhz = 1\nkc_mhz = 2\n", "kc_mhz = nan\n"):
            with self.assertRaises(ws.StudyError):
                ws.parse_log(text, "log")

    def test_values(self):
        v = ws.parse_values("row,where,value,unit,netlist\nf_high,tt,10.09,GHz,schematic\n", "v")
        self.assertEqual(v, {("f_high", "tt"): 10.09})
        for text in ("", "f_high,tt,10.09,GHz,schematic\n", "row,where,value,unit,netlist\nf_high,tt,x,GHz,s\n",
                     "row,where,value,unit,netlist\nf_high,tt,1,GHz\n"):
            with self.assertRaises(ws.StudyError):
                ws.parse_values(text, "v")


class StudyTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.runs = Path(self.tmp.name) / "runs"

    def tearDown(self):
        self.tmp.cleanup()

    def one(self, table, row, corner):
        return next(e for e in table if e["row"]["name"] == row and e["corner"] == corner)

    def test_margin_moved_and_not_run(self):
        write_run(self.runs, "model", "tt", "bw_max_mhz = 12.0\n",
                  "row,where,value,unit,netlist\nbw_high,tt,12.0,MHz,schematic\n")
        write_run(self.runs, "dco", "tt", "f_high_ghz = 9.5\nkf_mhz = 2.2\n")
        write_run(self.runs, "dco", "ss", "f_high_ghz = 5.5\nkf_mhz = 1.5\n")
        src2 = ws.FolderSource(self.runs, [ROW_MAX, ROW_MIN, ROW_LOGIC])
        src1 = Readme({"model.bw_max_mhz": {"tt": 11.0, "ss": 12.02}, "dco.f_high_ghz": {"tt": 10.09, "ss": 7.72},
                       "dco.kf_mhz": {"tt": 2.63, "ss": 1.75, "ff": "not recorded"}})
        study = dict(STUDY, absent=[{"figure": "dco.kf_mhz", "corner": "ff", "load": "2x", "reason": "r"}])
        table, extras, outside = ws.study_table([ROW_MAX, ROW_MIN, ROW_LOGIC], study, src1, src2)
        e = self.one(table, "bw_high", "tt")
        self.assertAlmostEqual(e["m1"], 2.0)
        self.assertAlmostEqual(e["m2"], 1.0)
        self.assertAlmostEqual(e["moved"], -1.0)                  # the margin shrank by 1 MHz
        e = self.one(table, "f_high", "tt")
        self.assertAlmostEqual(e["moved"], (9.5 - 6.0) - (10.09 - 6.0))
        self.assertEqual(self.one(table, "bw_high", "ss")["v2"], ws.NOT_RUN)
        e = self.one(table, "f_high", "ss")
        self.assertLess(e["m2"], 0)
        self.assertEqual(ws.status(e), "fails")
        self.assertEqual([r["name"] for r in outside], ["logic_failures"])
        self.assertEqual(src2.runs[0]["cpu_s"], 12.5)
        text = ws.render([ROW_MAX, ROW_MIN, ROW_LOGIC], study, src1, src2, "test")
        self.assertIn("- f_high at ss: 5.5 GHz against >= 6 GHz", text)
        self.assertIn("Not run at 2x: dco at ff, model at ss, model at ff", text)
        self.assertIn("| bw_high | <= 13 MHz | 11 (tt) | 12 (tt) | 2 | 1 | -1 |", text)

    def test_constants_section(self):
        write_run(self.runs, "divider", "tt", "div_count_ok = 1\ndiv_aperture_rise_ps = 45.25\n")
        write_run(self.runs, "tdc", "ss", "tdc_zero_code = 16\nwire_slice_stop_ns = 0.6\n")
        lines = ws.constants_section(ws.FolderSource(self.runs, []))
        import tdc
        self.assertFalse([ln for ln in lines if ln.startswith("| restart aperture")])
        self.assertIn(f"| TDC slice window (ns) | ss | {tdc.SL_STOP['ss'] * 1e9:.2f} | 0.60 | tdc |", lines)

    def test_own_1x_runs_stand_before_the_record(self):
        own = Path(self.tmp.name) / "own"
        write_run(own, "model", "tt", "bw_max_mhz = 10.5\n")
        write_run(self.runs, "model", "tt", "bw_max_mhz = 12.0\n")
        write_run(self.runs, "model", "ss", "bw_max_mhz = 12.5\n")
        src1 = ws.MixedSource(Readme({"model.bw_max_mhz": {"tt": 11.0, "ss": 12.02}}), ws.FolderSource(own, [ROW_MAX]))
        table, _, _ = ws.study_table([ROW_MAX], dict(STUDY, extra={}), src1, ws.FolderSource(self.runs, [ROW_MAX]))
        self.assertEqual(self.one(table, "bw_high", "tt")["v1"], 10.5)        # the own run
        self.assertEqual(self.one(table, "bw_high", "ss")["v1"], 12.02)       # the record
        self.assertAlmostEqual(self.one(table, "bw_high", "tt")["moved"], (13 - 12.0) - (13 - 10.5))

    def test_marker(self):
        own = Path(self.tmp.name) / "own"
        write_run(own, "model", "tt", "bw_max_mhz = 10.5\n")
        readme = Readme({"model.bw_max_mhz": {"tt": 11.0, "ss": 12.0}})
        study = dict(STUDY, changed_since_1x={"model": "changed"})
        mixed = ws.MixedSource(readme, ws.FolderSource(own, [ROW_MAX]))
        self.assertEqual(ws.marker(mixed, study, "model.bw_max_mhz", "tt", 10.5), " (own run)")
        self.assertEqual(ws.marker(mixed, study, "model.bw_max_mhz", "ss", 12.0), " (earlier bench)")
        self.assertEqual(ws.marker(readme, STUDY, "model.bw_max_mhz", "ss", 12.0), "")
        self.assertEqual(ws.marker(readme, study, "dco.f_high_ghz", "ss", 7.7), "")

    def test_missing_figure_fails(self):
        write_run(self.runs, "model", "tt", "peaking_db = 1.2\n")
        src2 = ws.FolderSource(self.runs, [ROW_MAX])
        src1 = Readme({"model.bw_max_mhz": {"tt": 11.0, "ss": 12.0}})
        with self.assertRaises(ws.StudyError):
            ws.study_table([ROW_MAX], dict(STUDY, extra={}), src1, src2)

    def test_missing_1x_figure_fails(self):
        write_run(self.runs, "model", "tt", "bw_max_mhz = 12.0\n")
        src2 = ws.FolderSource(self.runs, [ROW_MAX])
        with self.assertRaises(ws.StudyError):
            ws.study_table([ROW_MAX], dict(STUDY, extra={}), Readme({"model.bw_max_mhz": {"ss": 12.0}}), src2)

    def test_values_and_log_disagree_fails(self):
        write_run(self.runs, "model", "tt", "bw_max_mhz = 12.0\n",
                  "row,where,value,unit,netlist\nbw_high,tt,11.5,MHz,schematic\n")
        with self.assertRaises(ws.StudyError):
            ws.FolderSource(self.runs, [ROW_MAX])

    def test_garbled_run_record_fails(self):
        write_run(self.runs, "model", "tt", "bw_max_mhz = 12.0\n")
        (self.runs / "model" / "tt" / "run.txt").write_text("command = x\nexit = 0\n")
        with self.assertRaises(ws.StudyError):
            ws.FolderSource(self.runs, [ROW_MAX])
        with self.assertRaises(ws.StudyError):
            ws.FolderSource(Path(self.tmp.name) / "nothing", [ROW_MAX])

    def test_whole_run_folder(self):
        run = Path(self.tmp.name) / "adpll"
        for c, v in (("tt", 11.0), ("ss", 12.4)):
            (run / "spec" / "model" / c).mkdir(parents=True)
            (run / "spec" / "model" / c / "command.log").write_text(f"bw_max_mhz = {v}\n")
        (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nbw_high,tt,11.0,MHz,schematic\n"
                                                 "bw_high,ss,12.4,MHz,schematic\n")
        (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "name": "adpll", "figures": {}}))
        src = ws.FolderSource(run, [ROW_MAX], "CI run of a test")
        self.assertEqual(src.get("model.bw_max_mhz", "ss"), 12.4)
        with self.assertRaises(ws.StudyError):                     # a whole run lacks no bench
            src.get("dco.f_high_ghz", "tt")
        with self.assertRaises(ws.StudyError):                     # and names its run
            ws.FolderSource(run, [ROW_MAX])
        (run / "report.json").write_text("{garbled")
        with self.assertRaises(ws.StudyError):
            ws.FolderSource(run, [ROW_MAX], "CI run of a test")


if __name__ == "__main__":
    unittest.main()
