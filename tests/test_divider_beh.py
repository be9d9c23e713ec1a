"""The behavioural divider (model/divider_beh.v) against its self-checking Icarus bench."""

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DividerBeh(unittest.TestCase):
    def test_icarus_bench(self):
        for tool in ("iverilog", "vvp"):
            self.assertIsNotNone(shutil.which(tool), f"{tool} is not installed")
        with tempfile.TemporaryDirectory() as tmp:
            out = Path(tmp) / "tb.vvp"
            build = subprocess.run(["iverilog", "-g2012", "-o", str(out),
                                    str(ROOT / "tests/cases/divider_beh_tb.sv"), str(ROOT / "model/divider_beh.v")],
                                   capture_output=True, text=True)
            self.assertEqual(build.returncode, 0, build.stderr)
            run = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=120)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        found = re.search(r"divider_beh: (\d+) passed, (\d+) failed", run.stdout)
        self.assertIsNotNone(found, run.stdout)
        self.assertEqual(int(found[2]), 0, run.stdout)
        self.assertGreaterEqual(int(found[1]), 13 * 6, "fewer checks than 13 values of N x 6")


if __name__ == "__main__":
    unittest.main()
