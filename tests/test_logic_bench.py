"""Tests of the logic bench readers"""

import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import logic  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class FailureCountTest(unittest.TestCase):
    def test_passing_bench(self):
        self.assertEqual(logic.failures(read("logic_search_pass.log")), 0)

    def test_planted_fault(self):
        print("the reversed compare gives 14 listed failures")
        self.assertEqual(logic.failures(read("logic_search_fault.log")), 14)

    def test_count_must_match_listed_failures(self):
        with self.assertRaises(logic.BenchError):
            logic.failures(read("logic_search_miscount.log"))

    def test_missing_count_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.failures(read("logic_search_no_count.log"))

    def test_unfinished_run_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.failures(read("logic_search_truncated.log"))


class ResetUnknownTest(unittest.TestCase):
    def test_passing_reset_test(self):
        self.assertEqual(logic.reset_unknowns(read("logic_reset_pass.log")), 0)

    def test_garbled_count_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.reset_unknowns(read("logic_reset_garbled.log"))

    def test_second_count_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.reset_unknowns(read("logic_reset_twice.log"))


class CommandTest(unittest.TestCase):
    def test_missing_source_fails(self):
        print("a missing VCO model source stops the bench with a non-zero exit")
        result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "logic.py"), "--vco",
                                 "model/nomodel.sv", "--work", os.path.join(HERE, "..", "build", "logic_test")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
