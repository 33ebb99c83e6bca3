"""Tests of the lock-time measurement"""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

import helpers
import lock_post  # noqa: E402
import waveform

PERIOD = 1 / 27.12e6


def edges_with_errors(errors, start=0.0):
    # Return reference edges and VCO edges offset by the given errors
    reference = start + PERIOD * np.arange(len(errors))
    return reference, reference + np.asarray(errors)


class LockTimeTest(unittest.TestCase):
    def test_known_lock_time(self):
        print("lock after ten cycles 5 ns late")
        reference, vco = edges_with_errors([5e-9] * 10 + [1e-9] * 40)
        self.assertAlmostEqual(lock_post.lock_time(reference, vco, -1e-9), reference[41] + 1e-9, delta=1e-15)

    def test_leading_vco_counts_as_locked(self):
        print("VCO 1.5 ns early counts as locked, 2.5 ns early does not")
        reference, vco = edges_with_errors([-2.5e-9] * 5 + [-1.5e-9] * 40)
        self.assertAlmostEqual(lock_post.lock_time(reference, vco, -1e-9), reference[36] + 1e-9, delta=1e-15)

    def test_limit_is_two_ns(self):
        reference, vco = edges_with_errors([2.5e-9] * 50)
        with self.assertRaises(waveform.MeasureError):
            lock_post.lock_time(reference, vco, -1e-9)
        reference, vco = edges_with_errors([1.9e-9] * 50)
        self.assertAlmostEqual(lock_post.lock_time(reference, vco, -1e-9), reference[31] + 1e-9, delta=1e-15)

    def test_one_bad_cycle_restarts_the_run(self):
        print("one bad cycle restarts the count")
        errors = [1e-9] * 20 + [3e-9] + [1e-9] * 40
        reference, vco = edges_with_errors(errors)
        self.assertAlmostEqual(lock_post.lock_time(reference, vco, -1e-9), reference[52] + 1e-9, delta=1e-15)

    def test_counts_from_start(self):
        reference, vco = edges_with_errors([1e-9] * 80)
        start = reference[10] + 1e-9
        self.assertAlmostEqual(lock_post.lock_time(reference, vco, start), reference[42] - start, delta=1e-15)

    def test_never_locked_fails(self):
        reference, vco = edges_with_errors([1e-9] * 31)
        with self.assertRaises(waveform.MeasureError):
            lock_post.lock_time(reference, vco, -1e-9)

    def test_nearest_edge_pairing(self):
        print("pairing picks the nearest VCO edge either side")
        reference = np.array([10e-9, 50e-9])
        vco = np.array([9e-9, 20e-9, 52e-9])
        np.testing.assert_allclose(lock_post.phase_errors(reference, vco), [-1e-9, 2e-9], atol=1e-18)


class CloseTest(unittest.TestCase):
    def test_first_cycle_error_and_sign(self):
        print("first cycle after the close, VCO 3 ns late, then 1 ns early")
        reference = 100e-9 + PERIOD * np.arange(10)
        late = reference[2:] + 3e-9
        self.assertAlmostEqual(lock_post.first_cycle(reference, late, 50e-9), 3e-9, delta=1e-15)
        early = reference[2:] - 1e-9
        self.assertAlmostEqual(lock_post.first_cycle(reference, early, 50e-9), -1e-9, delta=1e-15)

    def test_close_error_known_frequency(self):
        print("VCO 1% fast and 2% slow after the close")
        fast = 100e-9 + PERIOD / 1.01 * np.arange(10)
        self.assertAlmostEqual(lock_post.close_error(fast, 50e-9), 1.0, places=6)
        slow = 100e-9 + PERIOD / 0.98 * np.arange(10)
        self.assertAlmostEqual(lock_post.close_error(slow, 50e-9), -2.0, places=6)

    def test_first_period_is_skipped(self):
        print("the ring's slow first period is left out")
        edges = np.concatenate(([0.0], 40e-9 + PERIOD * np.arange(8)))
        self.assertAlmostEqual(lock_post.close_error(edges, -1e-9), 0.0, places=6)

    def test_too_few_edges_fail(self):
        with self.assertRaises(waveform.MeasureError):
            lock_post.close_error(PERIOD * np.arange(5), -1e-9)
        with self.assertRaises(waveform.MeasureError):
            lock_post.first_cycle(PERIOD * np.arange(5), np.array([]), 0.0)


class MeasureTest(unittest.TestCase):
    def run_post(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "lock_post.py")
        return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)

    def test_waveform_file(self):
        print("lock time from a written record")
        with tempfile.TemporaryDirectory() as folder:
            time = np.arange(0, 4e-6, 20e-12)
            reference = 0.3e-6 + PERIOD * np.arange(100)
            errors = np.where(np.arange(100) < 20, 6e-9, 0.5e-9)
            helpers.write_wrdata(os.path.join(folder, "lock.txt"), {
                "time": time,
                "v(cal_done)": helpers.square(time, [0.5e-6]),
                "v(xcore.ref2x)": helpers.pulses(time, reference, 10e-9),
                "v(xcore.vco_out)": helpers.pulses(time, reference + errors, PERIOD / 2),
            })
            result = self.run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            first = int(np.argmax(reference > 0.5e-6))
            expected = (reference[max(first, 20) + 31] - 0.5e-6) * 1e6
            figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
            self.assertAlmostEqual(float(figures["lock_time_us"]), expected, places=4)
            self.assertAlmostEqual(float(figures["phase_error_ns"]), 0.5, places=2)
            self.assertAlmostEqual(float(figures["first_phase_error_ns"]), 6.0, places=2)
            self.assertAlmostEqual(float(figures["close_error_pct"]), 0.0, places=2)

    def test_missing_and_garbled_input_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_post(folder).returncode, 0)
            with open(os.path.join(folder, "lock.txt"), "w") as handle:
                handle.write(" time v(cal_done)\n 0 0\n 1e-9 zz\n")
            self.assertNotEqual(self.run_post(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
