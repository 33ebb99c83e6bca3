"""Tests of the period jitter estimate"""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

import helpers  # noqa: F401
import jitter
import waveform

F0 = 27.12e6
PERIOD = 1 / F0


def white(density, points=200001):
    # Return a flat spectrum from 0 to 200 VCO frequencies
    frequency = np.linspace(0, 200 * F0, points)
    return frequency, np.full(points, density)


class PeriodJitterTest(unittest.TestCase):
    def test_white_noise_known_answer(self):
        print("white noise gives T Kv D sqrt(1/2T) / f0")
        frequency, density = white(1e-6)
        expected = PERIOD * 20e6 * 1e-6 * np.sqrt(1 / (2 * PERIOD)) / F0
        self.assertAlmostEqual(jitter.period_jitter(frequency, density, 20e6, F0) / expected, 1, delta=0.01)

    def test_scales_with_kv(self):
        print("twice the Kv gives twice the jitter")
        frequency, density = white(1e-6)
        single = jitter.period_jitter(frequency, density, 10e6, F0)
        double = jitter.period_jitter(frequency, density, 20e6, F0)
        self.assertAlmostEqual(double / single, 2, places=6)

    def test_lower_bound_removes_noise(self):
        frequency, density = white(1e-6)
        whole = jitter.period_jitter(frequency, density, 10e6, F0)
        upper = jitter.period_jitter(frequency, density, 10e6, F0, lowest=0.5 * F0)
        self.assertLess(upper, 0.5 * whole)

    def test_bad_inputs_fail(self):
        frequency, density = white(1e-6, 11)
        with self.assertRaises(waveform.MeasureError):
            jitter.period_jitter(frequency[::-1], density, 10e6, F0)
        with self.assertRaises(waveform.MeasureError):
            jitter.period_jitter(frequency, density, -10e6, F0)


class SpectrumFileTest(unittest.TestCase):
    def test_refers_output_noise_by_low_frequency_gain(self):
        print("output noise referred back by the gain at the first point")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            with open(path, "w") as handle:
                handle.write(" frequency inoise_spectrum onoise_spectrum\n")
                handle.write(" 1e3 2e-6 1e-7\n 1e6 2e-6 1e-7\n 1e8 4e-6 1e-7\n")
            frequency, density = jitter.read_spectrum(path)
            np.testing.assert_allclose(density, [2e-6, 2e-6, 2e-6])

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            with self.assertRaises(waveform.MeasureError):
                jitter.read_spectrum(path)
            with open(path, "w") as handle:
                handle.write(" frequency inoise_spectrum onoise_spectrum\n 1e3 zz 1e-7\n 1e6 1 1\n")
            with self.assertRaises(waveform.MeasureError):
                jitter.read_spectrum(path)

    def test_command_fails_without_kv(self):
        with tempfile.TemporaryDirectory() as folder:
            noise = os.path.join(folder, "noise.txt")
            with open(noise, "w") as handle:
                handle.write(" frequency inoise_spectrum onoise_spectrum\n 1e3 1e-6 1e-7\n 1e6 1e-6 1e-7\n")
            log = os.path.join(folder, "post.log")
            with open(log, "w") as handle:
                handle.write("fmin_mhz = 20\n")
            script = os.path.join(os.path.dirname(__file__), "..", "benches", "jitter.py")
            result = subprocess.run([sys.executable, script, noise, log], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
