"""Tests of flow/bounded_step.py, the bound on each flow step: a step that sleeps forever is found
hung, its files removed and run once more, then fails; a step that spins past its wall-time bound
is treated the same; a step that works, or fails by itself, is run once.

Short bounds (an idle window of 1 s) stand in for the flow's (180 s, flow/run.sh).
"""

import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

STEP = Path(__file__).resolve().parent.parent / "flow" / "bounded_step.py"


class BoundedStep(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = Path(self.tmp.name)
        (self.d / "results").mkdir()
        (self.d / "results" / "earlier.odb").write_text("the previous step's result\n")

    def tearDown(self):
        self.tmp.cleanup()

    def run_step(self, script, idle=1.0, limit=60.0):
        """Runs a shell script as the step, from the test's folder. Returns (exit, seconds)."""
        t0 = time.monotonic()
        proc = subprocess.run(
            [sys.executable, str(STEP), "--name", "fake", "--idle", str(idle), "--limit", str(limit),
             "--poll", "0.2", "--log", str(self.d / "flow.log"), "--record", str(self.d / "retries.txt"),
             "--keep", str(self.d / "results"), "--", "sh", "-c", script],
            cwd=self.d, capture_output=True, text=True, timeout=120)
        self.stderr = proc.stderr
        return proc.returncode, time.monotonic() - t0

    def lines(self, name):
        path = self.d / name
        return path.read_text().split() if path.exists() else []

    def test_a_step_that_works_runs_once(self):
        code, _ = self.run_step("echo run >> runs; echo out > results/new.odb")
        self.assertEqual(code, 0)
        self.assertEqual(self.lines("runs"), ["run"])
        self.assertEqual(self.lines("retries.txt"), [])
        self.assertTrue((self.d / "results" / "new.odb").exists())

    def test_a_failing_step_is_not_run_again(self):
        code, _ = self.run_step("echo run >> runs; exit 3")
        self.assertEqual(code, 3)
        self.assertEqual(self.lines("runs"), ["run"])
        self.assertEqual(self.lines("retries.txt"), [])

    def test_a_step_that_sleeps_forever_is_retried_once_then_fails(self):
        # each try: notes whether the first try's file is still there, writes it, then sleeps
        script = ("if [ -e results/partial.odb ]; then echo stale >> runs; else echo clean >> runs; fi; "
                  "echo half > results/partial.odb; sleep 1000")
        code, seconds = self.run_step(script)
        self.assertEqual(code, 124)
        self.assertEqual(self.lines("runs"), ["clean", "clean"])  # the retry found no stale file
        self.assertEqual(self.lines("retries.txt"), ["fake"])
        self.assertTrue((self.d / "results" / "earlier.odb").exists())  # the earlier step's kept
        log = (self.d / "flow.log").read_text()
        self.assertIn("step fake hung: its processes used no CPU time", log)
        self.assertIn("run once more", log)
        self.assertIn("step fake hung again", log)
        self.assertIn("step fake hung", self.stderr)
        self.assertLess(seconds, 30)

    def test_a_step_that_hangs_once_then_works(self):
        # the marker lies outside the kept folders, so the retry sees the first try happened
        code, _ = self.run_step("echo run >> runs; if [ -e tried ]; then exit 0; fi; touch tried; sleep 1000")
        self.assertEqual(code, 0)
        self.assertEqual(self.lines("runs"), ["run", "run"])
        self.assertEqual(self.lines("retries.txt"), ["fake"])

    def test_a_step_that_spins_meets_its_wall_time_bound(self):
        code, seconds = self.run_step("echo run >> runs; while :; do :; done", idle=30, limit=1.0)
        self.assertEqual(code, 124)
        self.assertEqual(self.lines("runs"), ["run", "run"])
        self.assertIn("its bound", (self.d / "flow.log").read_text())
        self.assertLess(seconds, 20)

    def test_a_hung_step_that_changed_an_earlier_file_is_not_retried(self):
        code, _ = self.run_step("echo run >> runs; echo changed >> results/earlier.odb; sleep 1000")
        self.assertEqual(code, 125)
        self.assertEqual(self.lines("runs"), ["run"])
        self.assertEqual(self.lines("retries.txt"), [])

    def test_no_command_is_refused(self):
        proc = subprocess.run([sys.executable, str(STEP), "--name", "x", "--idle", "1", "--limit", "1",
                               "--log", str(self.d / "l"), "--record", str(self.d / "r"), "--"],
                              capture_output=True, text=True)
        self.assertEqual(proc.returncode, 2)


if __name__ == "__main__":
    unittest.main()
