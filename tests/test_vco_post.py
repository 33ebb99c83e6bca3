"""Tests of the VCO bench figures"""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import vco_post  # noqa: E402
from waveform import MeasureError  # noqa: E402

VDD = 1.8
STEP = 20e-12
SEGMENT = 600e-9


def square(phase, offset=0.0):
    # Clip a sine into a logic level with fast, finite edges
    return np.clip(VDD / 2 + 20 * VDD * (np.sin(phase) + offset), 0, VDD)


def build(time, hertz, code, tap_fraction, offset=0.0, enable=20e-9, launch=None, control=None):
    # Make a full set of bench vectors from a frequency and code profile
    phase = 2 * np.pi * np.cumsum(hertz) * STEP
    if launch is not None:
        phase = phase - np.interp(launch, time, phase) + np.arcsin(-offset)
    out = square(phase, offset)
    tap = square(phase - 2 * np.pi * tap_fraction - np.arcsin(-offset))
    if launch is not None:
        out[time < launch] = 0.0
        tap[time < launch] = 0.0
    waves = {
        "time": time,
        "v(vco_out)": out,
        "v(tap)": tap,
        "v(vco_en)": np.where(time < enable, 0.0, VDD),
        "v(vmid)": np.full_like(time, VDD / 2),
        "v(vctrl)": VDD / 2 + (control if control is not None else np.zeros_like(time)),
        "i(vdd)": np.full_like(time, -18e-6),
    }
    for bit, name in enumerate(reversed(vco_post.BITS)):
        waves[name] = np.where((code >> bit) & 1, VDD, 0.0)
    return waves


def sweep_waves(msb_extra=0.4e6, taps=None):
    # Codes 0 to 31 in turn, 0.8 MHz apart, with a larger step at the MSB
    time = np.arange(0, 32 * SEGMENT, STEP)
    code = np.minimum((time // SEGMENT).astype(int), 31)
    hertz = 20e6 + 0.8e6 * code + msb_extra * (code >= 16)
    fraction = np.full(32, 0.78)
    for index, value in (taps or {}).items():
        fraction[index] = value
    return build(time, hertz, code, fraction[code])


def skewed_sweep(width):
    # Rising bits lag the falling ones by width at each code change, as through buffers
    waves = sweep_waves()
    time = waves["time"]
    for code in range(1, 32):
        inside = (time >= code * SEGMENT) & (time < code * SEGMENT + width)
        between = (code - 1) & code
        for bit, name in enumerate(reversed(vco_post.BITS)):
            waves[name][inside] = VDD if (between >> bit) & 1 else 0.0
    return waves


def tune_waves(code=9, offset=0.0):
    # One code at vmid, then +100 mV, then -100 mV
    time = np.arange(0, 1100e-9, STEP)
    control = np.where(time < 500e-9, 0.0, np.where(time < 800e-9, 0.1, -0.1))
    hertz = np.where(control > 0, 29.2e6, np.where(control < 0, 25.0e6, 27.2e6))
    return build(time, hertz, np.full(len(time), code), 0.78, offset=offset,
                 launch=38e-9, control=control)


def filtered_tune_waves(tau=200e-9, kv=21e6):
    # vctrl settling behind a filter, with the frequency following it linearly
    time = np.arange(0, 2100e-9, STEP)
    target = np.where(time < 500e-9, 0.0, np.where(time < 1300e-9, 0.1, -0.1))
    control = np.zeros_like(time)
    decay = np.exp(-STEP / tau)
    for index in range(1, len(time)):
        control[index] = target[index] + (control[index - 1] - target[index]) * decay
    hertz = 27.2e6 + kv * control
    return build(time, hertz, np.full(len(time), 9), 0.78, launch=38e-9, control=control)


class SweepTest(unittest.TestCase):
    def test_known_sweep(self):
        print("sweep with a known MSB step", flush=True)
        result = vco_post.summarize_sweep(vco_post.measure_sweep(sweep_waves()))
        self.assertAlmostEqual(result["fmin_mhz"], 20.0, delta=0.02)
        self.assertAlmostEqual(result["fmax_mhz"], 45.2, delta=0.05)
        self.assertAlmostEqual(result["step_max_pct"], 1.2 / 27.12 * 100, delta=0.05)
        self.assertAlmostEqual(result["msb_step_lsb"], 1.2 / (25.2 / 31), delta=0.02)
        self.assertEqual(result["nearest"], 9)

    def test_small_msb_step(self):
        print("sweep with a short MSB step", flush=True)
        result = vco_post.summarize_sweep(vco_post.measure_sweep(sweep_waves(msb_extra=-0.4e6)))
        self.assertAlmostEqual(result["msb_step_lsb"], 0.4 / (24.4 / 31), delta=0.02)
        self.assertAlmostEqual(result["step_max_pct"], 0.8 / 27.12 * 100, delta=0.05)

    def test_tap_worst_late(self):
        print("worst tap phase, late one farther out", flush=True)
        result = vco_post.summarize_sweep(vco_post.measure_sweep(sweep_waves(taps={5: 0.72, 20: 0.84})))
        self.assertAlmostEqual(result["tap_phase"], 0.84, delta=0.005)

    def test_tap_worst_early(self):
        print("worst tap phase, early one farther out", flush=True)
        result = vco_post.summarize_sweep(vco_post.measure_sweep(sweep_waves(taps={5: 0.84, 20: 0.70})))
        self.assertAlmostEqual(result["tap_phase"], 0.70, delta=0.005)

    def test_buffer_skew(self):
        print("sweep with brief intermediate codes at each change", flush=True)
        result = vco_post.summarize_sweep(vco_post.measure_sweep(skewed_sweep(1e-9)))
        self.assertAlmostEqual(result["fmin_mhz"], 20.0, delta=0.02)
        self.assertAlmostEqual(result["fmax_mhz"], 45.2, delta=0.05)
        self.assertEqual(result["nearest"], 9)

    def test_stray_code(self):
        print("sweep with a stray code that lasts 50 ns", flush=True)
        with self.assertRaises(MeasureError):
            vco_post.measure_sweep(skewed_sweep(50e-9))

    def test_missing_code(self):
        print("sweep that skips a code", flush=True)
        waves = sweep_waves()
        late = waves["time"] >= 31 * SEGMENT
        waves["v(trim0)"][late] = 0.0
        with self.assertRaises(MeasureError):
            vco_post.measure_sweep(waves)

    def test_stopped_ring(self):
        print("sweep with the ring stopped", flush=True)
        waves = sweep_waves()
        waves["v(vco_out)"][:] = 0.0
        with self.assertRaises(MeasureError):
            vco_post.measure_sweep(waves)


class TuneTest(unittest.TestCase):
    def test_known_tuning(self):
        print("tuning run with known slope and delay", flush=True)
        result = vco_post.measure_tune(tune_waves())
        self.assertEqual(result["code"], 9)
        self.assertAlmostEqual(result["hertz"], 27.2e6, delta=0.02e6)
        self.assertAlmostEqual(result["kv_mhz_per_v"], 21.0, delta=0.2)
        self.assertAlmostEqual(result["duty_pct"], 50.0, delta=0.3)
        self.assertAlmostEqual(result["start_delay_ns"], 18.0, delta=0.1)
        self.assertAlmostEqual(result["idd_ua"], 18.0, delta=0.01)

    def test_settling_control(self):
        print("tuning run with vctrl settling behind a filter", flush=True)
        result = vco_post.measure_tune(filtered_tune_waves())
        self.assertAlmostEqual(result["kv_mhz_per_v"], 21.0, delta=0.4)

    def test_settling_control_steep(self):
        print("tuning run behind a filter, twice the slope", flush=True)
        result = vco_post.measure_tune(filtered_tune_waves(kv=42e6))
        self.assertAlmostEqual(result["kv_mhz_per_v"], 42.0, delta=0.8)

    def test_short_step(self):
        print("tuning run whose steps end before vctrl settles", flush=True)
        waves = tune_waves()
        late = waves["time"] > 560e-9
        waves["v(vctrl)"][late] = VDD / 2 - 0.1
        with self.assertRaises(MeasureError):
            vco_post.measure_tune(waves)

    def test_duty_below_half(self):
        print("duty cycle of 45%", flush=True)
        result = vco_post.measure_tune(tune_waves(offset=-np.sin(0.05 * np.pi)))
        self.assertAlmostEqual(result["duty_pct"], 45.0, delta=0.3)

    def test_duty_above_half(self):
        print("duty cycle of 55%", flush=True)
        result = vco_post.measure_tune(tune_waves(offset=np.sin(0.05 * np.pi)))
        self.assertAlmostEqual(result["duty_pct"], 55.0, delta=0.3)

    def test_wrong_code(self):
        print("tuning run away from the nearest code", flush=True)
        sweep = vco_post.summarize_sweep(vco_post.measure_sweep(sweep_waves()))
        vco_post.check_choice(sweep, {"code": 9})
        with self.assertRaises(MeasureError):
            vco_post.check_choice(sweep, {"code": 12})


class FileTest(unittest.TestCase):
    def run_post(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "vco_post.py")],
                              env=environment, capture_output=True, text=True)

    def test_missing_files(self):
        print("post script with no waveform files", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_post(folder).returncode, 0)

    def test_garbled_file(self):
        print("post script with a garbled waveform file", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            for name in ("sweep.txt", "tune.txt"):
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write("time v(vco_out)\n0 0.1\n1e-9 nan-ish\n")
            self.assertNotEqual(self.run_post(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
