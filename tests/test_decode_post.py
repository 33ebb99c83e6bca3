"""Tests of the decode measurement"""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

import helpers  # noqa: F401
import decode_post
import waveform

START = 40e-6
RATE = 330e3
BIT = 1 / RATE
BITS = [1, 1, 1, 0, 0, 1]


def sliced_record(phases, delay=0.5e-6, invert=False):
    # Return a slicer output that follows the phase of each bit after a delay
    time = np.arange(30e-6, START + len(phases) * BIT + 1e-6, 1e-9)
    level = np.zeros_like(time)
    for k, phase in enumerate(phases):
        level = np.where(time >= START + k * BIT + delay, phase, level)
    if invert:
        level = 1 - level
    return time, 1.8 * level


def phases_of(bits):
    # Return the phase state of each bit for differential encoding
    phase, states = 0, []
    for bit in bits:
        phase ^= bit
        states.append(phase)
    return states


class DecodeTest(unittest.TestCase):
    def test_pattern_decodes(self):
        print("the six-bit pattern decodes with no error")
        time, sliced = sliced_record(phases_of(BITS))
        decoded = decode_post.decode(time, sliced, 0.9, START, BIT, 6)
        self.assertEqual(decoded, BITS)
        self.assertEqual(decode_post.bit_errors(decoded, BITS), 0)

    def test_inverted_carrier_decodes_the_same(self):
        print("the divider's 180 degree ambiguity does no harm")
        time, sliced = sliced_record(phases_of(BITS), invert=True)
        self.assertEqual(decode_post.decode(time, sliced, 0.9, START, BIT, 6), BITS)

    def test_lost_flip_costs_one_bit(self):
        print("a flip erased by a cycle slip gives one error")
        phases = phases_of([1, 0, 1, 0, 0, 1])
        time, sliced = sliced_record(phases)
        decoded = decode_post.decode(time, sliced, 0.9, START, BIT, 6)
        self.assertEqual(decoded, [1, 0, 1, 0, 0, 1])
        self.assertEqual(decode_post.bit_errors(decoded, BITS), 1)

    def test_slow_slicer_misses_bits(self):
        print("a slicer slower than 0.75 bit decodes one bit late")
        time, sliced = sliced_record(phases_of(BITS), delay=0.8 * BIT)
        decoded = decode_post.decode(time, sliced, 0.9, START, BIT, 6)
        self.assertEqual(decoded, [0, 1, 1, 1, 0, 0])
        self.assertEqual(decode_post.bit_errors(decoded, BITS), 3)

    def test_unsampled_bit_is_an_error(self):
        time, sliced = sliced_record(phases_of(BITS))
        keep = time < START + 4.5 * BIT
        decoded = decode_post.decode(time[keep], sliced[keep], 0.9, START, BIT, 6)
        self.assertEqual(decoded[4:], [None, None])
        self.assertEqual(decode_post.bit_errors(decoded, BITS), 2)


class FlipTest(unittest.TestCase):
    def test_flips_checked_against_pattern(self):
        flips = np.array([START, START + BIT + 1e-9, START + 2 * BIT + 20e-9, START + 5 * BIT + 30e-9])
        decode_post.check_flips(flips, START, BIT, BITS)
        with self.assertRaises(waveform.MeasureError):
            decode_post.check_flips(flips[:3], START, BIT, BITS)
        with self.assertRaises(waveform.MeasureError):
            decode_post.check_flips(flips + 0.3 * BIT, START, BIT, BITS)


class RippleTest(unittest.TestCase):
    def bumps(self, heights):
        time = np.arange(0, 10e-6, 1e-9)
        control = np.full_like(time, 0.9)
        flips = [2e-6, 5e-6]
        for flip, height in zip(flips, heights):
            control += height * np.exp(-((time - flip - 0.2e-6) / 0.1e-6) ** 2)
        return time, control, flips

    def test_worst_bump_either_order(self):
        print("ripple picks the larger bump in both orders")
        for heights in ((0.012, -0.020), (-0.020, 0.012)):
            time, control, flips = self.bumps(heights)
            self.assertAlmostEqual(decode_post.ripple(time, control, flips), 0.020, places=4)

    def test_baseline_is_removed(self):
        time, control, flips = self.bumps((0.010, 0.0))
        self.assertAlmostEqual(decode_post.ripple(time, control + 0.3, flips), 0.010, places=4)


class MeasureTest(unittest.TestCase):
    def run_post(self, folder, *extra):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "decode_post.py")
        arguments = ["--start", str(START), "--rate", str(RATE), "--bits", "111001", *extra]
        return subprocess.run([sys.executable, script, *arguments], env=environment,
                              capture_output=True, text=True)

    def write_record(self, folder, bits_sent):
        time, sliced = sliced_record(phases_of(bits_sent))
        flips = [START + k * BIT + 1e-9 for k, bit in enumerate(bits_sent) if bit]
        helpers.write_wrdata(os.path.join(folder, "decode.txt"), {
            "time": time,
            "v(data)": helpers.square(time, flips, rise=1e-9),
            "v(data_out)": sliced,
            "v(xcore.vctrl)": np.full_like(time, 0.9) + 0.005 * (time > START + 10e-9),
        })

    def test_written_record(self):
        print("bit errors and ripple from a written record")
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, BITS)
            result = self.run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
            self.assertEqual(float(figures["bit_errors"]), 0)
            self.assertAlmostEqual(float(figures["ripple_mv"]), 5.0, places=3)

    def test_wrong_pattern_in_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, [1, 0, 1, 0, 0, 1])
            self.assertNotEqual(self.run_post(folder).returncode, 0)

    def test_missing_and_garbled_input_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_post(folder).returncode, 0)
            with open(os.path.join(folder, "decode.txt"), "w") as handle:
                handle.write(" time v(data) v(data_out)\n 0 0\n")
            self.assertNotEqual(self.run_post(folder).returncode, 0)
            self.write_record(folder, BITS)
            self.assertNotEqual(self.run_post(folder, "--bits", "11x").returncode, 0)


if __name__ == "__main__":
    unittest.main()
