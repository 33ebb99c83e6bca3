"""Tests of the progress wrapper of the main command"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import helpers  # noqa: F401, puts benches/ on the path
import progress

# A stand-in for ngspice: progress lines ended by carriage returns, with pauses between them
FAKE = ("import sys, time\n"
        "for t in (1e-6, 2.5e-6, 29.09e-6):\n"
        "    sys.stdout.write(f' Reference value : {t:12.5e}\\r'); sys.stdout.flush(); time.sleep(0.3)\n"
        "print('ngspice-45 done')\n"
        "sys.exit(int(sys.argv[1]))\n")


class ParseTest(unittest.TestCase):
    def test_last_time_in_a_chunk(self):
        print("the last of several progress lines is the simulated time")
        chunk = b" Reference value :  1.00000e-06\r Reference value :  2.37920e-06\r"
        self.assertAlmostEqual(progress.last_time(chunk, None), 2.3792e-6, delta=1e-12)

    def test_no_progress_keeps_the_previous_time(self):
        self.assertEqual(progress.last_time(b"Circuit: decode\n", 5e-6), 5e-6)
        self.assertIsNone(progress.last_time(b"Reference value : zz\r", None))

    def test_report_in_microseconds_and_share(self):
        line = progress.report(29.09e-6, 58.18e-6, 0.0, 120.0)
        self.assertIn("29.09 us of 58.18 us", line)
        self.assertIn("(50%)", line)
        self.assertIn("2.0 min", line)


class RunTest(unittest.TestCase):
    def run_fake(self, status):
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "run.log")
            out = io.StringIO()
            with redirect_stdout(out):
                code = progress.run([sys.executable, "-c", FAKE, str(status)], log, 58.18e-6, 0.2)
            with open(log, "rb") as handle:
                kept = handle.read()
        return code, out.getvalue(), kept

    def test_prints_progress_and_keeps_the_log(self):
        print("a run that prints three times gives progress lines and ends at 29.09 us")
        code, out, kept = self.run_fake(0)
        self.assertEqual(code, 0)
        self.assertGreaterEqual(out.count("progress:"), 2)
        self.assertIn("29.09 us of 58.18 us simulated (50%)", out.splitlines()[-1])
        self.assertIn(b"ngspice-45 done", kept)

    def test_failing_command_fails(self):
        code, out, _ = self.run_fake(3)
        self.assertEqual(code, 3)
        self.assertIn("status 3", out)

    def test_missing_command_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                progress.run([os.path.join(folder, "no_such_simulator")], os.path.join(folder, "log"), 1e-6, 1)


if __name__ == "__main__":
    unittest.main()
