"""Tests of the model bench's block measures and parameter file"""

import importlib.util
import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, BENCHES)
from waveform import MeasureError  # noqa: E402

# Load the bench by path, since model/ holds the model itself
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(BENCHES, "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8


def square(time, period, delay=0.0, duty=0.5):
    return np.where(((time - delay) % period) < duty * period, VDD, 0.0)


class FitTest(unittest.TestCase):

    def test_rail_tau(self):
        print("model bench: RC fits", flush=True)
        time = np.linspace(0, 40e-9, 400)
        for tau in (16e-9, 32e-9):
            rising = VDD - VDD * np.exp(-time / tau)
            self.assertAlmostEqual(bench.fit_rail_tau(time, rising[:], VDD) / tau, 1, delta=0.01)
            falling = 1.5 * np.exp(-time / tau)
            self.assertAlmostEqual(bench.fit_rail_tau(time, falling, 0.0) / tau, 1, delta=0.01)

    def test_rail_tau_wrong_rail(self):
        time = np.linspace(0, 40e-9, 400)
        rising = VDD - VDD * np.exp(-time / 16e-9)
        with self.assertRaises(MeasureError):
            bench.fit_rail_tau(time, rising, 0.0)

    def test_window_frequency(self):
        edges = np.arange(0, 200e-9, 1 / 27.12e6)
        hertz, inside = bench.window_frequency(edges, 10e-9, 160e-9)
        self.assertAlmostEqual(hertz / 27.12e6, 1, delta=1e-6)
        half, _ = bench.window_frequency(edges * 2, 10e-9, 360e-9)
        self.assertAlmostEqual(hertz / half, 2, delta=1e-6)

    def test_window_frequency_too_few_edges(self):
        with self.assertRaises(MeasureError):
            bench.window_frequency(np.array([10e-9]), 0, 150e-9)

    def test_window_frequency_edge_error(self):
        print("model bench: 50 ps edge errors on 55 ns periods pass, 2 ns fail", flush=True)
        edges = 55e-9 * np.arange(4) + np.array([0, 50e-12, -50e-12, 0])
        bench.window_frequency(edges, 0, 200e-9)
        edges = 55e-9 * np.arange(4) + np.array([0, 2e-9, -2e-9, 0])
        with self.assertRaises(MeasureError):
            bench.window_frequency(edges, 0, 200e-9)

    def test_window_frequency_scattered(self):
        edges = np.cumsum([36e-9, 40e-9, 34e-9, 41e-9, 35e-9])
        with self.assertRaises(MeasureError):
            bench.window_frequency(edges, 0, 300e-9)


class VcoTableTest(unittest.TestCase):

    @staticmethod
    def record(slots, rates=None, step=0.05e-9):
        # A VCO whose frequency follows the code and the control offset of each window
        rates = rates or (lambda code, offset: 20e6 + 1e6 * code + 17e6 * offset)
        time = np.arange(0, slots[-1].end + 1e-9, step)
        vctrl = np.full_like(time, VDD / 2)
        hertz = np.zeros_like(time)
        enable = np.full_like(time, VDD)
        bits = {name: np.zeros_like(time) for name in bench.TRIM_BITS}
        for number, slot in enumerate(slots):
            stop = slots[number + 1].origin if number + 1 < len(slots) else time[-1] + 1
            inside = (time >= slot.origin) & (time < stop)
            for bit, name in enumerate(reversed(bench.TRIM_BITS)):
                bits[name][inside] = VDD * ((slot.code >> bit) & 1)
            for index, offset in enumerate(slot.offsets):
                begin = slot.window_start(index) - (bench.SETTLE_TUNE if index else slot.settle)
                window = (time >= begin) & (time < stop)
                vctrl[window] = VDD / 2 + offset
                hertz[window] = rates(slot.code, offset)
            if slot.restart:
                enable[(time > slot.origin + 20e-9) & (time < slot.origin + 167.5e-9)] = 0
        hertz[enable < VDD / 2] = 0
        phase = np.cumsum(hertz) * step
        restart = np.zeros_like(time)
        for slot in slots:
            if slot.restart:
                # Restart the ring 20 ns after its enable, as a fresh phase
                start = slot.origin + 167.5e-9 + 20e-9
                phase[time >= start] -= phase[np.searchsorted(time, start)] - 0.5
                restart[(time >= slot.origin + 20e-9) & (time < start)] = 1
        fraction = phase % 1.0
        out = np.where(fraction >= 0.5, VDD, 0.0)
        out[restart > 0] = 0
        tap = np.where(((phase - 0.5 - 0.77) % 1.0) < 0.5, VDD, 0.0)
        toggles = np.floor(phase - 0.5)
        carrier = np.where(toggles % 2 == 0, VDD, 0.0)
        waves = {"time": time, "v(vco_out)": out, "v(tap)": tap, "v(vco_en)": enable,
                 "v(vctrl)": vctrl, "v(vmid)": np.full_like(time, VDD / 2),
                 "v(carrier_out)": np.roll(carrier, 4)}
        waves.update(bits)
        return waves

    def test_gain_slot(self):
        print("model bench: VCO gain from a synthetic ring at one code", flush=True)
        slots = bench.gain_slots(9)
        result = bench.vco_table(self.record(slots), slots)
        points = result["table"][9]
        self.assertEqual([round(v - VDD / 2, 3) for v, _ in points], [-0.1, -0.025, 0.0, 0.025, 0.1])
        for vctrl, hertz in points:
            expected = 20e6 + 9e6 + 17e6 * (vctrl - VDD / 2)
            self.assertAlmostEqual(hertz / expected, 1, delta=5e-4)
        self.assertAlmostEqual(result["start"][9], 20e-9, delta=0.5e-9)
        self.assertAlmostEqual(result["divider_delay"], 0.2e-9, delta=0.06e-9)

    def test_sweep_at_vmid(self):
        print("model bench: VCO table at vmid from a synthetic sweep", flush=True)
        slots = bench.sweep_slots(1)
        self.assertEqual([slot.code for slot in slots], list(range(16, 32)))
        self.assertAlmostEqual(slots[-1].end, 16 * (bench.SETTLE_CODE + bench.WINDOW))
        result = bench.vco_table(self.record(slots, step=0.1e-9), slots)
        for code in range(16, 32):
            (vctrl, hertz), = result["table"][code]
            self.assertAlmostEqual(vctrl, VDD / 2, delta=1e-9)
            self.assertAlmostEqual(hertz / (20e6 + 1e6 * code), 1, delta=5e-4)
        self.assertEqual(result["start"], {})

    def test_schedule_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "schedule.inc")
            bench.write_schedule(path, bench.gain_slots(5), VDD)
            with open(path) as handle:
                text = handle.read()
        self.assertIn("Vt0 trim_src0 0 dc 1.8", text)
        self.assertIn("Vt1 trim_src1 0 dc 0", text)
        self.assertIn("Vt2 trim_src2 0 dc 1.8", text)
        self.assertIn("sweep_end=1.9000e-06", text)
        self.assertIn("5.0000e-07 0.9 5.0020e-07 0.925", text)

    def test_code_out_of_order(self):
        slots = bench.gain_slots(9)
        waves = self.record(slots)
        waves["v(trim0)"] = VDD - waves["v(trim0)"]
        with self.assertRaises(MeasureError):
            bench.vco_table(waves, slots)

    def test_short_record(self):
        slots = bench.gain_slots(9)
        waves = self.record(slots)
        keep = waves["time"] < 0.8e-6
        with self.assertRaises(MeasureError):
            bench.vco_table({name: value[keep] for name, value in waves.items()}, slots)

    def test_control_step_missing(self):
        slots = bench.gain_slots(9)
        waves = self.record(slots)
        waves["v(vctrl)"] = np.full_like(waves["time"], VDD / 2)
        with self.assertRaises(MeasureError):
            bench.vco_table(waves, slots)


class FullTableTest(unittest.TestCase):

    def test_gain_codes_around_the_nearest(self):
        middle = {code: 20e6 + 1e6 * code for code in range(32)}
        self.assertEqual(bench.gain_codes(middle), [6, 7, 8])
        self.assertEqual(bench.gain_codes({code: 30e6 + 1e6 * code for code in range(32)}), [0, 1])
        self.assertEqual(bench.gain_codes({code: 1e6 * code for code in range(32)}), [26, 27, 28])

    def test_shape_from_the_nearest_measured_code(self):
        print("model bench: codes at vmid shaped by the gain of the nearest measured code", flush=True)
        middle = {code: (0.9, 20e6 + 1e6 * code) for code in range(32)}
        gains = {7: [(0.8, 24e6), (0.9, 27e6), (1.0, 30e6)], 8: [(0.8, 26e6), (0.9, 28e6), (1.0, 30e6)]}
        table = bench.full_table(middle, gains)
        self.assertEqual(sorted(table), list(range(32)))
        self.assertEqual([f for _, f in table[7]], [24e6, 27e6, 30e6])
        low = table[0]
        self.assertAlmostEqual(low[1][1], 20e6)
        self.assertAlmostEqual(low[0][1] / low[1][1], 24 / 27)
        high = table[31]
        self.assertAlmostEqual(high[1][1], 51e6)
        self.assertAlmostEqual(high[2][1] / high[1][1], 30 / 28)

    def test_tie_takes_the_lower_code(self):
        middle = {5: (0.9, 25e6)}
        gains = {4: [(0.8, 20e6), (0.9, 25e6), (1.0, 30e6)], 6: [(0.8, 24e6), (0.9, 25e6), (1.0, 26e6)]}
        self.assertAlmostEqual(bench.full_table(middle, gains)[5][0][1], 20e6)
        gains = {6: gains[4], 4: gains[6]}
        self.assertAlmostEqual(bench.full_table(middle, gains)[5][0][1], 24e6)

    def test_no_gain_or_vmid_outside_fails(self):
        middle = {0: (0.9, 20e6)}
        with self.assertRaises(MeasureError):
            bench.full_table(middle, {})
        with self.assertRaises(MeasureError):
            bench.full_table({0: (1.2, 20e6)}, {0: [(0.8, 1e6), (0.9, 2e6), (1.0, 3e6)]})


class EdgeListTest(unittest.TestCase):

    def edges(self, shift=0.0, drop=None):
        result = {}
        for offset in bench.FLIP_OFFSETS:
            times = list(np.arange(-140e-9, 240e-9, 36.87e-9) + shift)
            if drop is not None and offset == drop:
                times.pop(5)
            result[offset] = times
        return result

    def test_same_edges(self):
        self.assertAlmostEqual(bench.edge_difference(self.edges(), self.edges()), 0, delta=1e-15)

    def test_shift_both_orders(self):
        self.assertAlmostEqual(bench.edge_difference(self.edges(0.3e-9), self.edges()), 0.3e-9, delta=1e-13)
        self.assertAlmostEqual(bench.edge_difference(self.edges(), self.edges(0.6e-9)), 0.6e-9, delta=1e-13)

    def test_missing_edge_both_orders(self):
        # A missing edge costs about one reference period, whichever list lacks it
        self.assertGreater(bench.edge_difference(self.edges(drop=20e-9), self.edges()), 30e-9)
        self.assertGreater(bench.edge_difference(self.edges(), self.edges(drop=1e-9)), 30e-9)

    def test_missing_offset(self):
        partial = self.edges()
        del partial[30e-9]
        with self.assertRaises(MeasureError):
            bench.edge_difference(partial, self.edges())

    def test_read_edge_list(self):
        edges = bench.read_edge_list(os.path.join(CASES, "model_blocks_edges.txt"))
        self.assertEqual(sorted(edges), sorted(bench.FLIP_OFFSETS))
        self.assertAlmostEqual(edges[20e-9][0], -3.6e-8)

    def test_garbled_edge_list(self):
        with self.assertRaises(MeasureError):
            bench.read_edge_list(os.path.join(CASES, "model_blocks_edges_garbled.txt"))

    def test_missing_edge_list(self):
        with self.assertRaises(MeasureError):
            bench.read_edge_list(os.path.join(CASES, "no_such_file.txt"))


class FigureTest(unittest.TestCase):

    def test_read_figures(self):
        text = "model: cal_done\nlock_time_us = 1.25\nprbs_errors = 0\nrun.py: figures lock_time_us = 9\n"
        found = bench.read_figures(text, ("lock_time_us", "prbs_errors"))
        self.assertEqual(found, {"lock_time_us": 1.25, "prbs_errors": 0.0})

    def test_missing_figure(self):
        with self.assertRaises(MeasureError):
            bench.read_figures("lock_time_us = 1.25\n", ("lock_time_us", "prbs_errors"))

    def test_garbled_figure(self):
        with self.assertRaises(MeasureError):
            bench.read_figures("lock_time_us = fast\n", ("lock_time_us",))

    def test_twice(self):
        with self.assertRaises(MeasureError):
            bench.read_figures("a = 1\na = 2\n", ("a",))


class LoopTest(unittest.TestCase):

    def test_phase_margin_known(self):
        # With the crossover on the zero and a pole far above, the margin is near 45 degrees
        r1, c1, c2 = 10e3, 100e-12, 0.01e-12
        zero = 1 / (r1 * c1)
        kv_pump = zero ** 2 * (c1 + c2) / math.sqrt(2)
        margin, crossover = bench.phase_margin(kv_pump / 2.5e-6, 2.5e-6, r1, c1, c2)
        self.assertAlmostEqual(crossover * 2 * math.pi / zero, 1, delta=0.02)
        self.assertAlmostEqual(margin, 45, delta=1)

    def test_phase_margin_moves_with_gain(self):
        low, _ = bench.phase_margin(10e6, 2.5e-6, 19e3, 56e-12, 5e-12)
        high, _ = bench.phase_margin(40e6, 2.5e-6, 19e3, 56e-12, 5e-12)
        self.assertGreater(high, low + 10)

    def test_phase_margin_rejects_sign(self):
        with self.assertRaises(MeasureError):
            bench.phase_margin(-17e6, 2.5e-6, 19e3, 56e-12, 5e-12)

    def test_kv(self):
        points = [(0.8, 25e6), (0.9, 27e6), (1.0, 29e6)]
        self.assertAlmostEqual(bench.kv_at(points, 0.9), 20e6)
        with self.assertRaises(MeasureError):
            bench.kv_at(points, 1.2)

    def test_kv_near_vmid(self):
        print("model bench: Kv from the points nearest vmid, not the chord", flush=True)
        points = [(0.8, 25e6), (0.875, 26.5e6), (0.9, 27e6), (0.925, 27.6e6), (1.0, 29e6)]
        self.assertAlmostEqual(bench.kv_at(points, 0.9), 22e6)
        self.assertAlmostEqual(bench.kv_at(points, 0.91), 24e6)


class ParameterFileTest(unittest.TestCase):

    def values(self):
        names = ("vdd", "vmid", "doubler_tau_s", "doubler_vth_high_v", "doubler_vth_low_v",
                 "doubler_delay_s", "pfd_delay_s", "pfd_reset_s", "pfd_timeout_t", "pump_up_a",
                 "pump_dn_a", "filter_r1_ohm", "filter_c1_f", "filter_c2_f", "vco_start_delay_s",
                 "divider_delay_s", "data_tau_s", "data_slicer_high_v", "data_slicer_low_v",
                 "data_delay_s")
        return {name: 1.0 + index for index, name in enumerate(names)}

    def table(self):
        return {code: [(0.8, 20e6 + 1e5 * code), (0.9, 21e6 + 1e5 * code), (1.0, 22e6 + 1e5 * code)] for code in range(32)}

    def test_write(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            bench.write_params(path, self.values(), self.table())
            with open(path) as handle:
                lines = [line.split() for line in handle if not line.startswith("#")]
        self.assertEqual(len([line for line in lines if line[0] == "vco"]), 96)
        self.assertEqual(len([line for line in lines if line[0] != "vco"]), 20)
        self.assertIn(("31", 1.0, 25.1e6), [(line[1], float(line[2]), float(line[3])) for line in lines if line[0] == "vco"])

    def test_missing_value(self):
        values = self.values()
        del values["pfd_reset_s"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                bench.write_params(os.path.join(folder, "params.txt"), values, self.table())

    def test_missing_code(self):
        table = self.table()
        del table[7]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                bench.write_params(os.path.join(folder, "params.txt"), self.values(), table)


if __name__ == "__main__":
    unittest.main()
