"""Tests of the data path measures"""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import data_path_post  # noqa: E402
from waveform import MeasureError, read_wrdata  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.8
HALF = 73.746e-9 / 2


def synthetic(tau=150e-9, high=1.1, low=0.6, flips=(0.5e-6, 3.5e-6), stop=6.5e-6, lag=1e-9,
              inverted=False):
    # Carriers with a first-order low-pass and an ideal slicer behind them
    time = np.arange(0, stop, 0.1e-9)
    data = np.where((time > flips[0]) & (time < flips[1]), VDD, 0.0)
    if inverted:
        data = VDD - data
    square = np.where(np.floor(time / HALF) % 2 == 0, VDD, 0.0)
    carrier_in = np.where(data > 0, VDD - square, square)
    carrier_out = np.where(np.floor((time - lag) / HALF) % 2 == 0, VDD, 0.0)
    phase = np.where(np.abs(carrier_in - carrier_out) > VDD / 2, VDD, 0.0)
    phase = np.roll(phase, 2)
    lp = np.zeros_like(time)
    out = np.zeros_like(time)
    state = 0.0
    step = time[1] - time[0]
    for index in range(1, len(time)):
        lp[index] = lp[index - 1] + (phase[index - 1] - lp[index - 1]) * (1 - np.exp(-step / tau))
        if state == 0 and lp[index] > high:
            state = VDD
        elif state == VDD and lp[index] < low:
            state = 0.0
        out[index] = state
    return {"time": time, "v(data)": data, "v(carrier_in)": carrier_in, "v(cin)": carrier_in,
            "v(carrier_out)": carrier_out, "v(xdp.phase)": phase, "v(xdp.lp)": lp,
            "v(data_out)": out}


class DataPathTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("data_path_post: building the synthetic waveforms", flush=True)
        cls.nominal = data_path_post.measure_waves(synthetic())
        cls.slow = data_path_post.measure_waves(synthetic(tau=300e-9))

    def test_time_constant(self):
        self.assertAlmostEqual(self.nominal["tau_ns"], 150, delta=7)
        self.assertAlmostEqual(self.slow["tau_ns"], 300, delta=15)

    def test_delays_double_with_tau(self):
        for name in ("delay_rise_ns", "delay_fall_ns"):
            self.assertAlmostEqual(self.slow[name] / self.nominal[name], 2.0, delta=0.1)

    def test_thresholds_not_swapped(self):
        self.assertAlmostEqual(self.nominal["slicer_high_v"], 1.1, delta=0.01)
        self.assertAlmostEqual(self.nominal["slicer_low_v"], 0.6, delta=0.01)

    def test_rise_and_fall_by_direction(self):
        # With the phases in the other order the first flip gives the fall
        figures = data_path_post.measure_waves(synthetic(inverted=True, flips=(1.5e-6, 4.5e-6), stop=7.5e-6))
        self.assertAlmostEqual(figures["delay_rise_ns"], self.nominal["delay_rise_ns"], delta=3)
        self.assertAlmostEqual(figures["delay_fall_ns"], self.nominal["delay_fall_ns"], delta=3)

    def test_unequal_delays_kept_apart(self):
        # A higher rising threshold lengthens only the rise delay
        late = data_path_post.measure_waves(synthetic(high=1.4))
        self.assertGreater(late["delay_rise_ns"], self.nominal["delay_rise_ns"] + 20)
        self.assertAlmostEqual(late["delay_fall_ns"], self.nominal["delay_fall_ns"], delta=2)

    def test_xor_delay(self):
        self.assertAlmostEqual(self.nominal["xor_delay_ns"], 0.2, delta=0.01)

    def test_output_never_switches(self):
        waves = synthetic()
        waves["v(data_out)"] = np.zeros_like(waves["time"])
        with self.assertRaises(MeasureError):
            data_path_post.measure_waves(waves)

    def test_one_flip_only(self):
        waves = synthetic()
        waves["v(data)"] = np.where(waves["time"] > 0.5e-6, VDD, 0.0)
        with self.assertRaises(MeasureError):
            data_path_post.measure_waves(waves)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                data_path_post.measure(folder)

    def test_garbled_file(self):
        with self.assertRaises(MeasureError):
            read_wrdata(os.path.join(CASES, "data_path_garbled.txt"), data_path_post.VECTORS)


if __name__ == "__main__":
    unittest.main()
