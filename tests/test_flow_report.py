"""Tests of the flow report readers"""

import importlib.util
import json
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")

# Load the flow script under its own name, because "run" is a common module name
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(HERE, "..", "flow", "run.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def metrics(name):
    with open(os.path.join(CASES, name)) as handle:
        return json.load(handle)


class SlackTest(unittest.TestCase):
    def test_hold_worse(self):
        print("worst slack is the hold slack when hold is smaller")
        self.assertAlmostEqual(flow.worst_slack(read("flow_timing_hold_worse.log")), 0.8356, places=6)

    def test_setup_worse(self):
        print("worst slack is a negative setup slack when setup is smaller")
        self.assertAlmostEqual(flow.worst_slack(read("flow_timing_setup_worse.log")), -0.3120, places=6)

    def test_missing_hold_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(read("flow_timing_no_hold.log"))

    def test_unconstrained_fails(self):
        print("an infinite slack means nothing was timed and must fail")
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(read("flow_timing_unconstrained.log"))

    def test_slew_violation_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(read("flow_timing_slew.log"))

    def test_duplicate_line_fails(self):
        text = read("flow_timing_hold_worse.log") + "hold_slack_ns = 0.5\n"
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(text)

    def test_empty_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slack("")

    def test_missing_derate_fails(self):
        print("a timing report that prints no derate must fail")
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(read("flow_timing_no_derate.log"))

    def test_weak_derate_fails(self):
        print("a 2% late derate on cell delays is weaker than 5% and must fail")
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(read("flow_timing_weak_derate.log"))

    def test_weak_early_derate_fails(self):
        text = read("flow_timing_hold_worse.log").replace("derate_early = 0.9500", "derate_early = 0.9800")
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(text)


class RouteTest(unittest.TestCase):
    def test_clean_route(self):
        print("clean route counts 0 although early iterations had errors")
        self.assertEqual(flow.route_violations(metrics("flow_route_clean.json")), 0)

    def test_dirty_route_adds_drc_and_antennas(self):
        print("3 DRC errors, 1 antenna net and 2 antenna pins count 6")
        self.assertEqual(flow.route_violations(metrics("flow_route_dirty.json")), 6)

    def test_missing_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(metrics("flow_route_missing.json"))

    def test_garbled_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(metrics("flow_route_garbled.json"))


class PowerTest(unittest.TestCase):
    def test_known_current(self):
        print("180 uW at 1.8 V is 100 uA")
        self.assertAlmostEqual(flow.supply_current_ua(read("flow_power.log"), 1.8), 100.0, places=6)

    def test_unannotated_pins_fail(self):
        with self.assertRaises(flow.FlowError):
            flow.supply_current_ua(read("flow_power_unannotated.log"), 1.8)

    def test_clock_without_transitions_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.supply_current_ua(read("flow_power_dead_clock.log"), 1.8)

    def test_truncated_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.supply_current_ua(read("flow_power_truncated.log"), 1.8)


class CommandTest(unittest.TestCase):
    def test_missing_table_fails(self):
        print("a missing VCO table stops the flow script with a non-zero exit before the flow runs")
        result = subprocess.run([sys.executable, os.path.join(HERE, "..", "flow", "run.py"), "--table",
                                 "flow/notable.table", "--work", os.path.join(HERE, "..", "build", "flow_test")],
                                capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("calibration_current_ua", result.stdout)
        self.assertNotIn("running flow.log", result.stdout)


if __name__ == "__main__":
    unittest.main()
