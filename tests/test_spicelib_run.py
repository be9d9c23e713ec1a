import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from io import StringIO
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicelib  # noqa: E402

@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class Run(unittest.TestCase):
    BODY = """V1 a 0 PWL(0 0 1p 0.7)
R1 a b 1k
C1 b 0 1p
.control
tran 10p 5n
meas tran vb find v(b) at=1n
wrdata rc.dat v(b)
quit
.endc"""

    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.tmp)
        self.old = os.getcwd()
        os.chdir(self.tmp)
        self.addCleanup(os.chdir, self.old)
        (self.tmp / "header.spice").write_text("* corner tt\n")
        (self.tmp / "cells.spice").write_text("* no cells\n")
        self.env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(self.tmp / "header.spice"),
                    "SIGNOFF_NETLIST": str(self.tmp / "cells.spice")}

    def run_in(self, folder, body=None):
        env = self.env | {"SIGNOFF_DIR": str(self.tmp / folder)}
        old = {k: os.environ.get(k) for k in env}
        os.environ.update(env)
        try:
            err = StringIO()
            with redirect_stderr(err):
                values, cpu = spicelib.run_timed("rc", body or self.BODY, minutes=1, required=["vb"])
            return values, cpu, err.getvalue()
        finally:
            for k, v in old.items():
                if v is None:
                    os.environ.pop(k, None)
                else:
                    os.environ[k] = v

    def test_each_bench_runs_its_own_deck(self):
        v1, cpu1, err1 = self.run_in("one")
        v2, cpu2, err2 = self.run_in("two")
        self.assertAlmostEqual(v1["vb"], 0.7 * (1 - 2.718281828 ** -1), delta=0.02)   # one time constant after the step
        self.assertAlmostEqual(v2["vb"], v1["vb"], delta=1e-9)
        self.assertEqual((err1, err2), ("", ""))
        self.assertGreater(cpu1, 0)
        self.assertGreater(cpu2, 0)      # the second bench ran ngspice itself
        for folder in ("one", "two"):
            self.assertIn("vb ", (self.tmp / folder / "rc.log").read_text())
            self.assertTrue((self.tmp / folder / "rc.dat").is_file())
        self.assertFalse((self.tmp / "build").exists())   # no result kept outside the bench's folder

    def test_a_failed_run_raises(self):
        with self.assertRaises(spicelib.SimulationFailed):
            self.run_in("one", self.BODY.replace("meas tran vb", "meas tran vx"))   # the required measure is missing

    def test_the_failure_names_ngspice_own_words(self):
        log = ("Note: No compatibility mode selected!\n"
               "Error: unknown subckt: xb_row_on3 d_row_on3 vddl 0 row_on3 invx2_asap7_75t_l_cdl\n"
               "    in line no. 12 from file /x/dco_6g.sp\n    Simulation interrupted due to error!\n")
        with self.assertRaises(spicelib.SimulationFailed) as err:
            spicelib.check("dco_6g", log)
        self.assertIn("unknown subckt: xb_row_on3", str(err.exception))
        self.assertIn("in line no. 12", str(err.exception))
        with self.assertRaises(spicelib.SimulationFailed) as err:
            spicelib.check("loop_tran", "Doing analysis\ndoAnalyses: TRAN:  Timestep too small; time = 1.7743e-08, timestep = 1e-20: trouble with node \"x\"\n")
        self.assertIn("time = 1.7743e-08", str(err.exception))


if __name__ == "__main__":
    unittest.main()
