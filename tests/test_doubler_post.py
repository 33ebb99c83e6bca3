"""Doubler post script tests"""

import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import doubler_post  # noqa: E402
from waveform import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 73.746e-9
HALF = PERIOD / 2
EDGE = 0.1e-9


def square(transitions, start_level, grid):
    # Build a logic waveform on grid from its transition times
    times = [grid[0]]
    values = [start_level * VDD]
    level = start_level
    for when in sorted(transitions):
        times += [when - EDGE / 2, when + EDGE / 2]
        values += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    times.append(max(grid[-1], times[-1]) + EDGE)
    values.append(level * VDD)
    return np.interp(grid, times, values)


def pulses(rises, width, grid):
    # Build ref2x from its rising edges and a fixed high time
    transitions = []
    for rise in rises:
        transitions += [rise, rise + width]
    return square(transitions, 0, grid)


def write(folder, name, columns):
    # Write columns in wrdata form with a vector-name header
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[key] for key in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class Bench:
    """Synthetic doubler run with an ideal carrier and chosen ref2x edges"""

    def __init__(self, flip_time=None, rise_offset=0.3e-9, fall_offset=0.3e-9,
                 high=18.0e-9, delay=(18.0e-9, 17.0e-9), edit=None, stop=1.6e-6):
        carrier = [10e-9 + index * HALF for index in range(int((stop - 20e-9) / HALF))]
        self.carrier = carrier
        flips = [] if flip_time is None else [flip_time]
        breaks = sorted(set(np.concatenate([np.array(carrier) + delta for delta in (-EDGE, 0, EDGE)]
                                           + [np.arange(0, stop, 0.05e-9)])))
        self.grid = np.array([value for value in breaks if 0 <= value <= stop])

        data = square(flips, 0, self.grid)
        car = square(carrier, 0, self.grid)
        cin = square(carrier, 0, self.grid) if not flips else np.where(data > VDD / 2, VDD - car, car)
        rises = [edge + (rise_offset if index % 2 == 0 else fall_offset) for index, edge in enumerate(carrier)]
        if edit:
            rises = edit(rises)
        branch = square([edge + delay[index % 2] for index, edge in enumerate(carrier)], 0, self.grid)
        self.columns = {
            "time": self.grid,
            "v(car)": car,
            "v(data)": data,
            "v(cin)": cin,
            "v(ref2x)": pulses(rises, high, self.grid),
            "v(xdbl.dly)": branch,
            "i(vddbuf)": np.full(len(self.grid), -1.2e-6),
            "i(vdddbl)": np.full(len(self.grid), -8.0e-6),
        }

    def duty_file(self, folder, name, duty):
        # Write a clean run whose ref2x follows a carrier of the given duty
        edges = []
        time = 10e-9
        while time < 800e-9:
            edges += [time, time + duty * PERIOD]
            time += PERIOD
        grid = np.arange(0, 850e-9, 0.05e-9)
        write(folder, name, {"time": grid, "v(car)": square(edges, 0, grid),
                             "v(cin)": square(edges, 0, grid),
                             "v(ref2x)": pulses([edge + 0.3e-9 for edge in edges], 15e-9, grid)})

    def run(self, folder, duty=True):
        # Write every input file and return the printed figures
        write(folder, "doubler_flips.txt", self.columns)
        if duty:
            self.duty_file(folder, "doubler_duty48.txt", 0.48)
            self.duty_file(folder, "doubler_duty52.txt", 0.52)
        output = io.StringIO()
        with redirect_stdout(output):
            doubler_post.measure(folder)
        figures = {}
        for line in output.getvalue().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and " " not in name:
                figures[name] = float(value)
        return figures


class CleanFigures(unittest.TestCase):

    def test_offset_duty_delay(self):
        print("clean carrier: offset, duty, branch delay, currents")
        with tempfile.TemporaryDirectory() as folder:
            figures = Bench(flip_time=1.3e-6 + 20e-9).run(folder)
        self.assertAlmostEqual(figures["edge_offset_ns"], 0.3, delta=0.02)
        self.assertAlmostEqual(figures["duty_pct"], 100 * 18e-9 / HALF, delta=0.2)
        self.assertAlmostEqual(figures["delay_ns"], 17.5, delta=0.05)
        self.assertAlmostEqual(figures["idd_ua"], 8.0, delta=0.01)
        self.assertAlmostEqual(figures["buffer_idd_ua"], 1.2, delta=0.01)

    def test_worst_offset_either_edge(self):
        print("edge offset picks the worse cin edge, in both orders")
        for rise, fall in ((0.2e-9, 0.9e-9), (0.9e-9, 0.2e-9)):
            with tempfile.TemporaryDirectory() as folder:
                figures = Bench(flip_time=1.3e-6 + 20e-9, rise_offset=rise, fall_offset=fall).run(folder)
            self.assertAlmostEqual(figures["edge_offset_ns"], 0.9, delta=0.02)

    def test_quadrature_polarity_shows(self):
        print("ref2x rising a quarter period late gives an 18 ns offset")
        with tempfile.TemporaryDirectory() as folder:
            figures = Bench(flip_time=1.3e-6 + 20e-9, rise_offset=18.4e-9, fall_offset=18.4e-9).run(folder)
        self.assertAlmostEqual(figures["edge_offset_ns"], 18.4, delta=0.05)


class FlipClassification(unittest.TestCase):

    def flip(self, edit):
        # Place one flip 20 ns after a carrier edge and edit the ref2x edges after it
        bench = Bench(flip_time=None)
        flip = bench.carrier[34] + 20e-9
        with tempfile.TemporaryDirectory() as folder:
            return Bench(flip_time=flip, high=10e-9, edit=lambda rises: edit(rises, 34)).run(folder)

    def test_unchanged(self):
        print("flip with the clean edge pattern counts nothing")
        figures = self.flip(lambda rises, index: rises)
        self.assertEqual((figures["extra_edges"], figures["missing_edges"], figures["early_edges"]), (0, 0, 0))

    def test_extra(self):
        print("an added edge between two clean edges is extra")
        figures = self.flip(lambda rises, index: sorted(rises + [rises[index] + 20.5e-9]))
        self.assertEqual((figures["extra_edges"], figures["missing_edges"], figures["early_edges"]), (1, 0, 0))

    def test_missing(self):
        print("a removed edge is missing")
        figures = self.flip(lambda rises, index: rises[:index + 1] + rises[index + 2:])
        self.assertEqual((figures["extra_edges"], figures["missing_edges"], figures["early_edges"]), (0, 1, 0))

    def test_early(self):
        print("an edge moved 10 ns earlier is early, not extra plus missing")
        def move(rises, index):
            rises = list(rises)
            rises[index + 1] -= 10e-9
            return rises
        figures = self.flip(move)
        self.assertEqual((figures["extra_edges"], figures["missing_edges"], figures["early_edges"]), (0, 0, 1))

    def test_classify_order(self):
        print("classify: early shift is the expected minus the actual time")
        extra, missing, early = doubler_post.classify([0.0, 36.9e-9, 73.7e-9], [0.1e-9, 30e-9, 73.8e-9])
        self.assertEqual((len(extra), len(missing), len(early)), (0, 0, 1))
        self.assertAlmostEqual(early[0][1], 6.9e-9, delta=1e-12)


class DutySpacing(unittest.TestCase):

    def test_alternation(self):
        print("48% and 52% carriers give 0.48 T and 0.52 T spacings")
        with tempfile.TemporaryDirectory() as folder:
            figures = Bench(flip_time=1.3e-6 + 20e-9).run(folder)
        for duty in ("48", "52"):
            self.assertAlmostEqual(figures[f"duty{duty}_spacing_short_ns"], 0.48 * PERIOD * 1e9, delta=0.05)
            self.assertAlmostEqual(figures[f"duty{duty}_spacing_long_ns"], 0.52 * PERIOD * 1e9, delta=0.05)


class BadInput(unittest.TestCase):

    def test_missing_file(self):
        print("missing flip run fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                doubler_post.measure(folder)

    def test_missing_duty_file(self):
        print("missing duty run fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                Bench(flip_time=1.3e-6 + 20e-9).run(folder, duty=False)

    def test_garbled(self):
        print("garbled flip run fails")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "doubler_flips.txt"), "w") as handle:
                handle.write("time v(car)\n0 0\n1e-9 nonsense\n")
            with self.assertRaises(MeasureError):
                doubler_post.measure(folder)

    def test_no_flip(self):
        print("a run without a flip fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                Bench(flip_time=None).run(folder)

    def test_exit_status(self):
        print("script exits non-zero on an empty run folder")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "doubler_post.py")],
                                    env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
