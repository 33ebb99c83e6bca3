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


class TrajectoryTest(unittest.TestCase):
    def test_known_cycles(self):
        print("phase error at cycles 1, 8, 16, 32, 64, 128 and 256 after the close")
        errors = 1e-12 * np.arange(400)
        reference, vco = edges_with_errors(errors, start=100e-9)
        at, _ = lock_post.trajectory(reference, vco, 100e-9 + PERIOD / 2)
        for cycle in lock_post.TRAJECTORY_CYCLES:
            self.assertAlmostEqual(at[cycle], cycle * 1e-12, delta=1e-16)

    def test_peak_keeps_sign_in_both_orders(self):
        print("peak -2.3 ns before +1.9 ns and after it")
        for first, second in ((-2.3e-9, 1.9e-9), (1.9e-9, -2.3e-9)):
            errors = np.full(400, 0.2e-9)
            errors[40], errors[90] = first, second
            reference, vco = edges_with_errors(errors)
            _, peak = lock_post.trajectory(reference, vco, -1e-9)
            self.assertAlmostEqual(peak, -2.3e-9, delta=1e-15)

    def test_peak_leaves_out_the_first_cycle(self):
        errors = np.full(400, 0.1e-9)
        errors[0], errors[5] = 3e-9, -0.8e-9
        reference, vco = edges_with_errors(errors)
        at, peak = lock_post.trajectory(reference, vco, -1e-9)
        self.assertAlmostEqual(at[1], 3e-9, delta=1e-15)
        self.assertAlmostEqual(peak, -0.8e-9, delta=1e-15)

    def test_short_record_fails(self):
        reference, vco = edges_with_errors(np.zeros(250))
        with self.assertRaises(waveform.MeasureError):
            lock_post.trajectory(reference, vco, -1e-9)

    def test_close_offset_sign(self):
        print("vmid 2 mV above vctrl where hold falls, then below")
        time = np.linspace(0, 1e-6, 1001)
        hold = np.where(time < 0.5e-6, 1.8, 0.0)
        vctrl = np.full_like(time, 0.9)
        for step in (2e-3, -3e-3):
            vmid = 0.9 + step + 0 * time
            self.assertAlmostEqual(lock_post.close_offset(time, vmid, vctrl, hold, 0.9, 0.1e-6), step, delta=1e-12)

    def test_close_offset_needs_a_fall(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(waveform.MeasureError):
            lock_post.close_offset(time, time, time, np.full_like(time, 1.8), 0.9, 0.0)


class MeasureTest(unittest.TestCase):
    def run_post(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "lock_post.py")
        return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)

    def test_waveform_file(self):
        print("lock time from a written record")
        with tempfile.TemporaryDirectory() as folder:
            time = np.arange(0, 12.5e-6, 20e-12)
            reference = 0.3e-6 + PERIOD * np.arange(330)
            errors = np.where(np.arange(330) < 20, 6e-9, 0.5e-9)
            errors[100] = -1.5e-9
            helpers.write_wrdata(os.path.join(folder, "lock.txt"), {
                "time": time,
                "v(cal_done)": helpers.square(time, [0.5e-6]),
                "v(xcore.ref2x)": helpers.pulses(time, reference, 10e-9),
                "v(xcore.vco_out)": helpers.pulses(time, reference + errors, PERIOD / 2),
                "v(xcore.hold)": 1.8 - helpers.square(time, [0.55e-6]),
                "v(xcore.vmid)": np.full_like(time, 0.9),
                "v(xcore.vctrl)": np.full_like(time, 0.8985),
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
            self.assertAlmostEqual(float(figures["close_offset_mv"]), 1.5, places=3)
            self.assertAlmostEqual(float(figures["phase_c1_ns"]), 6.0, places=2)
            self.assertAlmostEqual(float(figures["phase_c32_ns"]), 0.5, places=2)
            self.assertAlmostEqual(float(figures["phase_peak_ns"]), 6.0, places=2)

    def test_missing_and_garbled_input_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_post(folder).returncode, 0)
            with open(os.path.join(folder, "lock.txt"), "w") as handle:
                handle.write(" time v(cal_done)\n 0 0\n 1e-9 zz\n")
            self.assertNotEqual(self.run_post(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
