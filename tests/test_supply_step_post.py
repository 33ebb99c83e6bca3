"""Tests of the supply-step measurement"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

import helpers
import supply_step_post
import waveform

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "supply_step_post.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP_UP = 1e-6
STEP_DOWN = 2.4e-6
STOP = 3.65e-6
SETTLE = 0.2e-6
PERIOD = 1 / 27.12e6


def vco_edges(frequencies, stop=STOP):
    # Return rising and falling edges of a VCO whose frequency changes SETTLE after each step
    changes = (STEP_UP + SETTLE, STEP_DOWN + SETTLE)
    edges, moment = [], 0.1e-6
    while moment < stop:
        frequency = frequencies[sum(moment >= change for change in changes)]
        edges += [moment, moment + 0.5 / frequency]
        moment += 1 / frequency
    return np.array(edges)


def step_record(frequencies, step=0.02, down=True, stop=STOP):
    # Return the bench's record with the supply stepped up, and down unless told otherwise
    time = np.arange(0, stop, 20e-12)
    corners = [0, STEP_UP, STEP_UP + 10e-9, STEP_DOWN, STEP_DOWN + 10e-9, stop]
    levels = [1.8, 1.8, 1.8 + step, 1.8 + step, 1.8 if down else 1.8 + step, 1.8 if down else 1.8 + step]
    supply = np.interp(time, corners, levels)
    return {
        "time": time,
        "v(vco_out)": helpers.square(time, vco_edges(frequencies, stop), high=1.8, rise=100e-12),
        "v(vdd)": supply,
        "v(vctrl)": supply / 2,
        "v(vmid)": supply / 2 + 0.2e-3,
    }


class ShiftTest(unittest.TestCase):
    def shifts(self, frequencies, **options):
        waves = step_record(frequencies, **options)
        time = waves["time"]
        edges = waveform.crossings(time, waves["v(vco_out)"], 0.9, "rise")
        steps = supply_step_post.supply_steps(time, waves["v(vdd)"])
        return [(direction, supply_step_post.step_shift(time, waves, edges, moment)["shift"] / 1e6)
                for moment, direction in steps]

    def test_known_shift_each_step(self):
        print("200 kHz up for 20 mV up is 10 MHz/V, 80 kHz down for 20 mV down is 4 MHz/V")
        shifts = self.shifts((30e6, 30.2e6, 30.12e6))
        self.assertEqual([direction for direction, _ in shifts], ["up", "down"])
        self.assertAlmostEqual(shifts[0][1], 10.0, delta=0.05)
        self.assertAlmostEqual(shifts[1][1], 4.0, delta=0.05)

    def test_sign_follows_the_frequency(self):
        print("a VCO that slows as vdd rises gives a negative shift")
        shifts = self.shifts((30e6, 29.9e6, 30e6))
        self.assertAlmostEqual(shifts[0][1], -5.0, delta=0.05)
        self.assertAlmostEqual(shifts[1][1], -5.0, delta=0.05)

    def test_shift_is_per_volt_of_the_step(self):
        print("the same 200 kHz over a 40 mV step is 5 MHz/V")
        shifts = self.shifts((30e6, 30.2e6, 30e6), step=0.04)
        self.assertAlmostEqual(shifts[0][1], 5.0, delta=0.05)

    def test_no_step_fails(self):
        waves = step_record((30e6, 30e6, 30e6), step=0.0)
        with self.assertRaises(waveform.MeasureError):
            supply_step_post.supply_steps(waves["time"], waves["v(vdd)"])

    def test_step_without_return_fails(self):
        waves = step_record((30e6, 30.1e6, 30.1e6), down=False)
        with self.assertRaises(waveform.MeasureError):
            supply_step_post.supply_steps(waves["time"], waves["v(vdd)"])

    def test_spike_on_the_edge_is_one_step(self):
        print("a 3 mV spike that crosses the halfway level twice on the falling edge is still one step down")
        waves = step_record((30e6, 30e6, 30e6))
        time, supply = waves["time"], waves["v(vdd)"].copy()
        spike = (time > STEP_DOWN + 5e-9) & (time < STEP_DOWN + 5.1e-9)
        supply[spike] = 1.813
        self.assertGreater(len(waveform.crossings(time, supply, 1.81, "fall")), 1)
        steps = supply_step_post.supply_steps(time, supply)
        self.assertEqual([direction for _, direction in steps], ["up", "down"])
        self.assertAlmostEqual(steps[1][0], STEP_DOWN + 5.1e-9, delta=0.05e-9)

    def test_bounce_past_the_band_fails(self):
        print("a supply that comes back above three quarters after the step down is a third step, which fails")
        waves = step_record((30e6, 30e6, 30e6))
        time, supply = waves["time"], waves["v(vdd)"].copy()
        supply[(time > STEP_DOWN + 100e-9) & (time < STEP_DOWN + 150e-9)] = 1.818
        with self.assertRaises(waveform.MeasureError):
            supply_step_post.supply_steps(time, supply)

    def test_stopped_vco_fails(self):
        print("a VCO that stops before the last window is an error")
        waves = step_record((30e6, 30e6, 30e6))
        edges = waveform.crossings(waves["time"], waves["v(vco_out)"], 0.9, "rise")
        edges = edges[edges < STEP_DOWN + 0.5e-6]
        with self.assertRaises(waveform.MeasureError):
            supply_step_post.step_shift(waves["time"], waves, edges, STEP_DOWN)


class PhaseTest(unittest.TestCase):
    def edges(self, bump):
        # Return reference edges and VCO edges 0.5 ns late, with a bump of phase after 10 us
        reference = 5e-6 + PERIOD * np.arange(600)
        error = 0.5e-9 + bump * np.exp(-((reference - 11e-6) / 0.3e-6) ** 2)
        return reference, reference + error

    def test_known_phase_change(self):
        print("phase 0.5 ns late, then 1.2 ns more at 1 us after the step")
        reference, vco = self.edges(1.2e-9)
        phase = supply_step_post.phase_around(reference, vco, 10e-6, 2e-6, 4.5e-6)
        self.assertAlmostEqual(phase["baseline"], 0.5e-9, delta=1e-12)
        self.assertAlmostEqual(phase["peak_change"], 1.2e-9, delta=0.01e-9)
        self.assertAlmostEqual(phase["worst_after"], 1.7e-9, delta=0.01e-9)
        self.assertAlmostEqual(phase["peak_time"], 1e-6, delta=PERIOD)

    def test_phase_change_keeps_its_sign(self):
        print("a VCO that falls behind by 0.8 ns gives -0.8 ns")
        reference, vco = self.edges(-0.8e-9)
        phase = supply_step_post.phase_around(reference, vco, 10e-6, 2e-6, 4.5e-6)
        self.assertAlmostEqual(phase["peak_change"], -0.8e-9, delta=0.01e-9)
        self.assertAlmostEqual(phase["worst_after"], 0.5e-9, delta=0.01e-9)

    def test_step_outside_the_record_fails(self):
        reference, vco = self.edges(1e-9)
        with self.assertRaises(waveform.MeasureError):
            supply_step_post.phase_around(reference, vco, 40e-6, 2e-6, 4.5e-6)


class ScriptTest(unittest.TestCase):
    def run_post(self, folder, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
        return subprocess.run([sys.executable, SCRIPT, *arguments], env=environment,
                              capture_output=True, text=True)

    def figures(self, result):
        return {name: float(value) for name, value in
                (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}

    def write_record(self, folder, frequencies):
        helpers.write_wrdata(os.path.join(folder, "supply_step.txt"), step_record(frequencies))

    def test_worst_in_either_order(self):
        print("the worse magnitude is the figure, whichever step gives it")
        for frequencies, up, down in (((30e6, 30.2e6, 30.12e6), 10.0, 4.0),
                                      ((30e6, 30.08e6, 30.28e6), 4.0, -10.0)):
            with tempfile.TemporaryDirectory() as folder:
                self.write_record(folder, frequencies)
                result = self.run_post(folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                figures = self.figures(result)
                self.assertAlmostEqual(figures["shift_up_mhz_per_v"], up, delta=0.05)
                self.assertAlmostEqual(figures["shift_down_mhz_per_v"], down, delta=0.05)
                self.assertAlmostEqual(figures["rejection_mhz_per_v"], 10.0, delta=0.05)

    def test_missing_and_garbled_input_fail(self):
        print("a missing record, a missing vector and a garbled line each fail")
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_post(folder).returncode, 0)
            waves = step_record((30e6, 30.1e6, 30e6))
            del waves["v(vmid)"]
            helpers.write_wrdata(os.path.join(folder, "supply_step.txt"), waves)
            self.assertNotEqual(self.run_post(folder).returncode, 0)
            shutil.copy(os.path.join(CASES, "supply_step_garbled.txt"), os.path.join(folder, "supply_step.txt"))
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("rejection_mhz_per_v", result.stdout)

    def test_short_record_fails(self):
        print("a record that ends before the last window fails")
        with tempfile.TemporaryDirectory() as folder:
            helpers.write_wrdata(os.path.join(folder, "supply_step.txt"),
                                 step_record((30e6, 30.1e6, 30e6), stop=3.4e-6))
            self.assertNotEqual(self.run_post(folder).returncode, 0)

    def test_phase_from_a_decode_record(self):
        print("phase around a step from a written decode record")
        time = np.arange(5e-6, 20e-6, 50e-12)
        reference = 5.1e-6 + PERIOD * np.arange(int(14.8e-6 / PERIOD))
        vco = reference + 0.3e-9 + 1.0e-9 * (reference > 12e-6) * np.exp(-(reference - 12e-6) / 2e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "decode_edges.txt")
            helpers.write_wrdata(path, {
                "time": time,
                "v(xcore.ref2x)": helpers.pulses(time, reference, PERIOD / 2, rise=200e-12),
                "v(xcore.vco_out)": helpers.pulses(time, vco, PERIOD / 2, rise=200e-12),
            })
            result = subprocess.run([sys.executable, SCRIPT, "--edges", path, "--step-time", "12e-6",
                                     "--vdd", "1.8"], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = self.figures(result)
            self.assertAlmostEqual(figures["step_phase_change_ns"], 1.0, delta=0.03)
            self.assertAlmostEqual(figures["step_phase_error_ns"], 1.3, delta=0.03)
            missing = subprocess.run([sys.executable, SCRIPT, "--edges", path, "--vdd", "1.8"],
                                     capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)
            absent = subprocess.run([sys.executable, SCRIPT, "--edges", os.path.join(folder, "none.txt"),
                                     "--step-time", "12e-6", "--vdd", "1.8"], capture_output=True, text=True)
            self.assertNotEqual(absent.returncode, 0)


if __name__ == "__main__":
    unittest.main()
