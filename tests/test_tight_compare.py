"""Tests of the comparison of the whole-circuit settings with the tight run"""

import io
import os
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

import helpers
import tight_compare
import waveform

PERIOD = 1 / 27.12e6


def lock(errors, code=9, close=0.0):
    # Return a lock record as compare_lock takes it
    return {"errors": np.asarray(errors, dtype=float), "close_pct": close, "code": code}


def write_run(folder, lines, name="run.log"):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


class LockTest(unittest.TestCase):
    def test_small_difference_is_kept(self):
        print("0.2 ns off after cycle 32 is kept, 0.4 ns is not")
        tight = lock(np.linspace(5e-9, 0, 300))
        for offset, kept in ((0.2e-9, True), (0.4e-9, False)):
            run = lock(tight["errors"] + np.where(np.arange(300) >= 40, offset, 0))
            result, reasons = tight_compare.compare_lock(tight, run)
            self.assertAlmostEqual(result["worst_ns"], offset * 1e9, delta=1e-9)
            self.assertEqual(result["worst_cycle"], 41)
            self.assertEqual(not reasons, kept)

    def test_first_cycles_are_not_judged(self):
        print("1 ns off at cycles 1 to 32 is printed, not judged")
        tight = lock(np.zeros(300))
        run = lock(np.where(np.arange(300) < 32, 1e-9, 0.1e-9))
        result, reasons = tight_compare.compare_lock(tight, run)
        self.assertEqual(reasons, [])
        self.assertAlmostEqual(result["first_ns"][1], 1.0, delta=1e-9)
        self.assertEqual(result["worst_cycle"], 33)

    def test_worst_keeps_sign_in_both_orders(self):
        print("+0.35 ns at cycle 50 and -0.45 ns at cycle 120, in both orders")
        for first, second in ((0.35e-9, -0.45e-9), (-0.45e-9, 0.35e-9)):
            difference = np.zeros(300)
            difference[49], difference[119] = first, second
            result, _ = tight_compare.compare_lock(lock(np.zeros(300)), lock(difference))
            self.assertAlmostEqual(result["worst_ns"], -0.45, delta=1e-9)
            self.assertEqual(result["worst_cycle"], 50 if first < 0 else 120)

    def test_code_and_close_frequency(self):
        print("another trim code, or the close frequency 0.06% off, rejects; 0.04% does not")
        tight = lock(np.zeros(300), code=9, close=-1.10)
        self.assertTrue(tight_compare.compare_lock(tight, lock(np.zeros(300), code=10, close=-1.10))[1])
        self.assertTrue(tight_compare.compare_lock(tight, lock(np.zeros(300), close=-1.16))[1])
        self.assertTrue(tight_compare.compare_lock(tight, lock(np.zeros(300), close=-1.04))[1])
        self.assertFalse(tight_compare.compare_lock(tight, lock(np.zeros(300), close=-1.14))[1])

    def test_peak_after_the_first_cycle(self):
        errors = np.full(300, 0.1e-9)
        errors[0], errors[20], errors[60] = 4e-9, -2.5e-9, 2e-9
        result, _ = tight_compare.compare_lock(lock(errors), lock(errors))
        self.assertAlmostEqual(result["peak_ns"][0], -2.5, delta=1e-9)


class DecodeTest(unittest.TestCase):
    def test_ripple_share_both_ways(self):
        print("ripple 4% above or below the tight run is kept, 6% is not")
        tight = {"errors": 0, "ripple": 10.0, "code": 4}
        for ripple, kept in ((10.4, True), (9.6, True), (10.6, False), (9.4, False), (20.0, False)):
            _, reasons = tight_compare.compare_decode(tight, dict(tight, ripple=ripple))
            self.assertEqual(not reasons, kept, ripple)

    def test_bit_errors_and_code(self):
        tight = {"errors": 0, "ripple": 10.0, "code": 4}
        self.assertTrue(tight_compare.compare_decode(tight, dict(tight, errors=4))[1])
        self.assertTrue(tight_compare.compare_decode(tight, dict(tight, code=5))[1])


class ScriptTest(unittest.TestCase):
    def run_main(self, *argv):
        out = io.StringIO()
        with redirect_stdout(out):
            status = tight_compare.main(list(argv))
        return status, out.getvalue()

    def write_lock(self, folder, errors, code=9):
        time = np.arange(0, 12e-6, 50e-12)
        reference = 0.3e-6 + PERIOD * np.arange(320)
        helpers.write_wrdata(os.path.join(folder, "lock.txt"), {
            "time": time,
            "v(cal_done)": helpers.square(time, [0.4e-6], rise=100e-12),
            "v(xcore.ref2x)": helpers.pulses(time, reference, 10e-9, rise=100e-12),
            "v(xcore.vco_out)": helpers.pulses(time, reference + errors, PERIOD / 2, rise=100e-12),
        })
        write_run(folder, ["Circuit: lock", f"trim_code = {code}", "ngspice-45 done"])

    def test_lock_records(self):
        print("two written lock records 0.5 ns apart from cycle 101 and 0.7 ns at cycle 148 are rejected, at that cycle")
        with tempfile.TemporaryDirectory() as tight, tempfile.TemporaryDirectory() as run:
            errors = np.full(320, 1e-9)
            self.write_lock(tight, errors)
            # cal_done at 0.4 us makes reference edge 3 cycle 1
            shifted = np.where(np.arange(320) >= 103, 1.5e-9, 1e-9)
            shifted[150] = 1.7e-9
            self.write_lock(run, shifted)
            table = os.path.join(run, "table.csv")
            status, out = self.run_main("lock", "--vdd", "1.8", tight, run, "--table", table)
            self.assertEqual(status, 0, out)
            self.assertIn("settings rejected", out)
            self.assertIn("+0.700 ns at cycle 148", out)
            with open(table) as handle:
                self.assertEqual(len(handle.readlines()), 301)

    def test_decode_records(self):
        with tempfile.TemporaryDirectory() as tight, tempfile.TemporaryDirectory() as run:
            for folder, ripple in ((tight, 9.68), (run, 9.67)):
                write_run(folder, ["trim_code = 4"])
                write_run(folder, ["decoded bits: 1 1 1 0 0 1", "bit_errors = 0", f"ripple_mv = {ripple}"],
                          "post.log")
            status, out = self.run_main("decode", tight, run)
            self.assertEqual(status, 0, out)
            self.assertIn("settings kept", out)

    def test_missing_and_garbled_input_fail(self):
        print("a missing record, a missing trim code, a garbled figure and a second figure each fail")
        with tempfile.TemporaryDirectory() as tight, tempfile.TemporaryDirectory() as run:
            self.assertEqual(self.run_main("lock", "--vdd", "1.8", tight, run)[0], 1)
            self.assertEqual(self.run_main("decode", tight, run)[0], 1)
            for lines in ([], ["trim_code = x"], ["trim_code = 4", "trim_code = 5"]):
                for folder in (tight, run):
                    write_run(folder, lines)
                    write_run(folder, ["bit_errors = 0", "ripple_mv = 9.6"], "post.log")
                self.assertEqual(self.run_main("decode", tight, run)[0], 1, lines)
            with self.assertRaises(waveform.MeasureError):
                tight_compare.figure(os.path.join(run, "post.log"), "missing_figure")

    def test_lock_needs_the_supply(self):
        with tempfile.TemporaryDirectory() as tight:
            self.assertEqual(self.run_main("lock", tight, tight)[0], 1)


if __name__ == "__main__":
    unittest.main()
