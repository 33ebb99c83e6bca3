"""Tests of the PFD bench measures"""

import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)

import pfd_post  # noqa: E402
from waveform import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 36.87e-9
EDGE = 50e-12
RELEASE = 70e-9
STOP = 400e-9


def square(time, starts, widths):
    # Build trapezoid pulses of full swing
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start + EDGE / 2) / EDGE, 0, 1)
        fall = np.clip((time - start - width + EDGE / 2) / EDGE, 0, 1)
        value = np.maximum(value, VDD * (rise - fall))
    return value


def make_waves(up_a=1.0e-9, up_b=1.5e-9, timeout_width=0.81, timeout_end=0.83, swallow=2.0e-9,
               extra=True):
    time = np.arange(0, STOP, 10e-12)
    vco = 20e-9 - 1e-9 + PERIOD * np.arange(0, 10)
    vco = vco[vco > RELEASE]
    vco_b = vco - 9e-9
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    waves["v(hold)"] = VDD * np.clip((RELEASE - time) / EDGE + 0.5, 0, 1)

    # Lead by 1 ns in part a and by 10 ns in part b
    waves["v(vcoa)"] = square(time, vco, [PERIOD / 2] * len(vco))
    waves["v(dna)"] = square(time, vco, [1e-9 + up_a] * len(vco))
    waves["v(upa)"] = square(time, vco + 1e-9, [up_a] * len(vco))
    waves["v(vcob)"] = square(time, vco_b, [PERIOD / 2] * len(vco))
    waves["v(dnb_)"] = square(time, vco_b, [10e-9 + up_b] * len(vco))
    waves["v(upb_)"] = square(time, vco_b + 10e-9, [up_b] * len(vco))

    # Miss the reference edge after the third VCO edge in part c
    missing = 2
    widths = [2e-9] * len(vco)
    widths[missing] = timeout_width * PERIOD
    ups = [t + 1e-9 for k, t in enumerate(vco) if k != missing]
    waves["v(vcoc)"] = square(time, vco, [PERIOD / 2] * len(vco))
    waves["v(dnc)"] = square(time, vco, widths)
    waves["v(upc)"] = square(time, ups, [1e-9] * len(ups))
    resets = [t + 2e-9 for t in ups] + [vco[missing] + 0.8 * PERIOD]
    lengths = [1e-9] * len(ups) + [(timeout_end - 0.8) * PERIOD]
    waves["v(xc.rst)"] = square(time, resets, lengths)

    # Lead by 1.74 ns in part d, with an extra reference pulse 12 ns before the fourth edge
    lead = 1.74e-9
    vco_d = vco - lead + 1e-9
    refs = list(vco_d + lead)
    ups = [(t, 1e-9) for t in refs]
    resets = [(t + 0.5e-9, 1.5e-9) for t in refs]
    if extra:
        swallowed = 3
        start = refs[swallowed] - 12e-9
        refs.append(start)
        del ups[swallowed]
        ups.append((start, 12e-9 - lead + 1e-9))
        resets[swallowed] = (vco_d[swallowed] + 0.5e-9, lead + swallow - 0.5e-9)
    waves["v(vcod)"] = square(time, vco_d, [PERIOD / 2] * len(vco))
    waves["v(refd)"] = square(time, refs, [5e-9] * len(refs))
    waves["v(upd)"] = square(time, [t for t, _ in ups], [w for _, w in ups])
    waves["v(xd.rst)"] = square(time, [t for t, _ in resets], [w for _, w in resets])
    waves["i(vdda)"] = np.full_like(time, -5e-6)
    return waves


def make_slow_waves():
    # Give each clock edge of both slow-edge parts its own short pulse
    time = np.arange(0, STOP, 50e-12)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for ref, vco, up, upb, dn, dnb in pfd_post.SLOW_PARTS:
        refs = 20e-9 + PERIOD * np.arange(0, 10)
        vcos = refs - 2e-9
        waves[ref] = square(time, refs, [0.36 * PERIOD] * len(refs))
        waves[vco] = square(time, vcos, [0.55 * PERIOD] * len(vcos))
        waves[up] = square(time, refs + 0.2e-9, [1e-9] * len(refs))
        waves[dn] = square(time, vcos + 0.2e-9, [3e-9] * len(vcos))
        waves[upb] = VDD - waves[up]
        waves[dnb] = VDD - waves[dn]
    return waves


def write_file(folder, name, waves, vectors):
    names = ["time"] + list(vectors)
    data = np.column_stack([waves[vector] for vector in names])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def write_waves(folder, waves, slow=None):
    write_file(folder, "pfd.txt", waves, pfd_post.VECTORS)
    slow = make_slow_waves() if slow is None else slow
    for name in ("pfd_slow.txt", "pfd_coarse.txt", "pfd_in_use.txt"):
        write_file(folder, name, slow, pfd_post.SLOW_VECTORS)


def run_measure(waves, slow=None):
    with tempfile.TemporaryDirectory() as folder:
        write_waves(folder, waves, slow)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            pfd_post.measure(folder)
    figures = {}
    for line in output.getvalue().splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


class KnownSignals(unittest.TestCase):
    def test_widths_and_time_out(self):
        print("\nmeasuring a known PFD record", flush=True)
        figures = run_measure(make_waves())
        self.assertEqual(figures["hold_pulses"], 0)
        self.assertAlmostEqual(figures["dn_1ns_ns"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["dn_10ns_ns"], 11.5, delta=0.02)
        self.assertAlmostEqual(figures["up_width_ns"], 1.5, delta=0.02)
        self.assertAlmostEqual(figures["reset_pulse_ns"], 1.0, delta=0.02)
        self.assertAlmostEqual(figures["timeout_dn_T"], 0.81, delta=0.002)
        self.assertAlmostEqual(figures["timeout_end_T"], 0.83, delta=0.002)
        self.assertAlmostEqual(figures["idd_ua"], 5.0, delta=0.01)
        self.assertEqual(figures["long_up_pulses"], 1)
        self.assertAlmostEqual(figures["swallow_margin_ns"], 2.0, delta=0.02)
        self.assertEqual(figures["spurious_pulses"], 0)
        self.assertAlmostEqual(figures["settled_low_max_v"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["settled_high_min_v"], VDD, delta=0.01)

    def test_worst_cases_in_both_orders(self):
        print("\nswapping the longer and shorter UP pulse between parts", flush=True)
        figures = run_measure(make_waves(up_a=1.5e-9, up_b=1.0e-9))
        self.assertAlmostEqual(figures["up_width_ns"], 1.5, delta=0.02)
        self.assertAlmostEqual(figures["reset_pulse_ns"], 1.0, delta=0.02)

    def test_late_time_out(self):
        print("\nchecking a time-out that ends late", flush=True)
        figures = run_measure(make_waves(timeout_width=0.9, timeout_end=0.97))
        self.assertAlmostEqual(figures["timeout_dn_T"], 0.9, delta=0.002)
        self.assertAlmostEqual(figures["timeout_end_T"], 0.97, delta=0.002)

    def test_reset_ends_before_edge(self):
        print("\nchecking a reset that ends before the edge it must swallow", flush=True)
        figures = run_measure(make_waves(swallow=-0.5e-9))
        self.assertAlmostEqual(figures["swallow_margin_ns"], -0.5, delta=0.02)

    def test_pulse_during_hold(self):
        print("\ncounting a pulse while hold is high", flush=True)
        waves = make_waves()
        waves["v(upa)"] = np.maximum(waves["v(upa)"], square(waves["time"], [30e-9], [2e-9]))
        self.assertEqual(run_measure(waves)["hold_pulses"], 1)


class SlowEdges(unittest.TestCase):
    def test_pulse_without_edge(self):
        print("\ncounting an UP pulse that no reference edge started", flush=True)
        slow = make_slow_waves()
        slow["v(upe)"] = np.maximum(slow["v(upe)"], square(slow["time"], [240e-9], [1e-9]))
        # Each of the three records carries it
        self.assertEqual(run_measure(make_waves(), slow)["spurious_pulses"], 3)

    def test_second_pulse_after_one_edge(self):
        print("\ncounting a second DN pulse after a single VCO edge", flush=True)
        slow = make_slow_waves()
        vcos = 20e-9 - 2e-9 + PERIOD * np.arange(0, 10)
        starts = list(vcos + 0.2e-9) + [vcos[4] + 1.2e-9]
        widths = [3e-9] * len(vcos) + [0.5e-9]
        widths[4] = 0.5e-9
        slow["v(dnf)"] = square(slow["time"], starts, widths)
        self.assertEqual(run_measure(make_waves(), slow)["spurious_pulses"], 3)

    def test_output_stuck_between_rails(self):
        print("\nfinding DN held at 1.0 V", flush=True)
        slow = make_slow_waves()
        time = slow["time"]
        stuck = (time > 150e-9) & (time < 168e-9)
        slow["v(dne)"] = np.where(stuck, 1.0, slow["v(dne)"])
        figures = run_measure(make_waves(), slow)
        self.assertAlmostEqual(figures["settled_high_min_v"], 1.0, delta=0.01)

    def test_low_level_off_rail(self):
        print("\nfinding UPB held at 0.5 V", flush=True)
        slow = make_slow_waves()
        time = slow["time"]
        slow["v(upbf)"] = np.where((time > 100e-9) & (time < 105e-9), 0.5, slow["v(upbf)"])
        figures = run_measure(make_waves(), slow)
        self.assertAlmostEqual(figures["settled_low_max_v"], 0.5, delta=0.01)

    def test_numerical_ringing_ignored(self):
        print("\nignoring ringing of one sample on a flat output", flush=True)
        slow = make_slow_waves()
        time = slow["time"]
        ringing = 0.15 * np.sign(np.sin(2 * np.pi * time / 2e-9))
        slow["v(upe)"] = np.clip(slow["v(upe)"] + np.where(slow["v(upe)"] < 0.9, np.abs(ringing), 0), 0, VDD)
        figures = run_measure(make_waves(), slow)
        self.assertLess(figures["settled_low_max_v"], 0.2)
        self.assertEqual(figures["spurious_pulses"], 0)

    def test_missing_pulses_fail(self):
        print("\nmeasuring a slow-edge part whose UP output never moves", flush=True)
        slow = make_slow_waves()
        slow["v(upe)"] = np.zeros_like(slow["time"])
        with self.assertRaises(MeasureError):
            run_measure(make_waves(), slow)


class BadInput(unittest.TestCase):
    def run_script(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        script = os.path.join(BENCHES, "pfd_post.py")
        return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)

    def test_missing_file_fails(self):
        print("\nrunning on an empty run folder", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_garbled_file_fails(self):
        print("\nrunning on a garbled record", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "pfd.txt"), "w") as handle:
                handle.write("time v(vdd)\n0 1.8\n1e-9 garbage\n")
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_missing_vector_fails(self):
        print("\nmeasuring a record without the reset node", flush=True)
        waves = make_waves()
        del waves["v(xc.rst)"]
        with tempfile.TemporaryDirectory() as folder:
            write_file(folder, "pfd.txt", waves, [name for name in pfd_post.VECTORS if name in waves])
            with self.assertRaises(MeasureError):
                pfd_post.measure(folder)

    def test_no_extra_edge_fails(self):
        print("\nmeasuring a record without the extra reference edge", flush=True)
        with self.assertRaises(MeasureError):
            run_measure(make_waves(extra=False))

    def test_no_time_out_fails(self):
        print("\nmeasuring a record whose time-out reset never ends", flush=True)
        waves = make_waves()
        waves["v(xc.rst)"] = np.zeros_like(waves["time"])
        with self.assertRaises(MeasureError):
            run_measure(waves)


if __name__ == "__main__":
    unittest.main()
