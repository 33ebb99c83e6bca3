"""Tests of the waveform helpers"""

import os
import tempfile
import unittest

import numpy as np

import helpers  # noqa: F401
import waveform


class CrossingTest(unittest.TestCase):
    def test_sine_crossings(self):
        print("crossings of a 1 MHz sine")
        time = np.linspace(0.1e-6, 1.9e-6, 18001)
        value = np.sin(2 * np.pi * 1e6 * time)
        rises = waveform.crossings(time, value, 0.0, "rise")
        falls = waveform.crossings(time, value, 0.0, "fall")
        np.testing.assert_allclose(rises, [1e-6], atol=1e-12)
        np.testing.assert_allclose(falls, [0.5e-6, 1.5e-6], atol=1e-12)

    def test_level_moves_crossing(self):
        print("crossing of a ramp at two levels")
        time = np.array([0.0, 1.0])
        value = np.array([0.0, 2.0])
        self.assertAlmostEqual(waveform.crossings(time, value, 0.5)[0], 0.25)
        self.assertAlmostEqual(waveform.crossings(time, value, 1.0)[0], 0.5)

    def test_bad_edge_name(self):
        with self.assertRaises(ValueError):
            waveform.crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


class AverageTest(unittest.TestCase):
    def test_ramp_average(self):
        print("average of a ramp over two windows")
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(waveform.average(time, time, 0.0, 1.0), 0.5)
        self.assertAlmostEqual(waveform.average(time, time, 0.25, 0.75), 0.5)
        self.assertAlmostEqual(waveform.average(time, 2 * time, 0.0, 0.5), 0.5)

    def test_window_outside_record(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(waveform.MeasureError):
            waveform.average(time, time, 0.5, 1.5)


class ReadTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "run.txt")

    def tearDown(self):
        self.folder.cleanup()

    def test_reads_columns(self):
        print("reading a two-column record")
        with open(self.path, "w") as handle:
            handle.write(" time v(a)\n 0.0 1.0\n 1.0e-9 2.0\n")
        waves = waveform.read_wrdata(self.path, ("v(a)",))
        np.testing.assert_allclose(waves["v(a)"], [1.0, 2.0])

    def test_missing_file_fails(self):
        with self.assertRaises(waveform.MeasureError):
            waveform.read_wrdata(self.path)

    def test_missing_vector_fails(self):
        with open(self.path, "w") as handle:
            handle.write(" time v(a)\n 0.0 1.0\n 1.0e-9 2.0\n")
        with self.assertRaises(waveform.MeasureError):
            waveform.read_wrdata(self.path, ("v(b)",))

    def test_garbled_line_fails(self):
        for body in (" time v(a)\n 0.0 1.0\n 1.0e-9 x\n", " time v(a)\n 0.0 1.0\n 1.0e-9\n",
                     " v(a)\n 0.0\n 1.0\n", " time v(a)\n 0.0 1.0\n", ""):
            with open(self.path, "w") as handle:
                handle.write(body)
            with self.assertRaises(waveform.MeasureError, msg=repr(body)):
                waveform.read_wrdata(self.path)

    def test_emit_refuses_nan(self):
        with self.assertRaises(waveform.MeasureError):
            waveform.emit("x", float("nan"))


if __name__ == "__main__":
    unittest.main()
