"""Real-number model through its runner"""

import contextlib
import importlib.util
import io
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "model", "run.py")
TYPICAL = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
WATCH = os.path.join(ROOT, "tests", "cases", "model_watch.sv")
SHORT_BITS = 8

specification = importlib.util.spec_from_file_location("model_run", RUNNER)
runner = importlib.util.module_from_spec(specification)
specification.loader.exec_module(runner)


def typical_lines():
    with open(TYPICAL) as handle:
        return handle.read().splitlines()


def scale_table(lines, factor):
    # Scale every VCO frequency
    scaled = []
    for line in lines:
        words = line.split()
        if words and words[0] == "vco":
            line = f"vco {words[1]} {words[2]} {float(words[3]) * factor:.6e}"
        scaled.append(line)
    return scaled


def replace_value(lines, name, value):
    return [f"{name} {value}" if line.split()[:1] == [name] else line for line in lines]


class ModelRun:
    def __init__(self, lines, bits=SHORT_BITS, name="case"):
        self.folder = tempfile.TemporaryDirectory(prefix="model_")
        self.params = os.path.join(self.folder.name, f"{name}.txt")
        with open(self.params, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"\n  model run: {name}, {bits} bits", flush=True)
        result = subprocess.run([sys.executable, RUNNER, self.params, "--bits", str(bits),
                                 "--out", os.path.join(self.folder.name, "out")],
                                capture_output=True, text=True)
        self.returncode = result.returncode
        self.output = result.stdout + result.stderr
        self.figures = {}
        for line in result.stdout.splitlines():
            match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
            if match:
                self.figures[match.group(1)] = float(match.group(2))
        print("  " + ", ".join(f"{key} = {value:g}" for key, value in self.figures.items()), flush=True)
        self.folder.cleanup()


class TypicalCorner(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.model = ModelRun(typical_lines(), bits=1024, name="typical")

    def test_decodes_prbs(self):
        self.assertEqual(self.model.returncode, 0, self.model.output)
        self.assertEqual(self.model.figures["prbs_bits"], 1024)
        self.assertEqual(self.model.figures["prbs_errors"], 0)

    def test_locks_after_calibration(self):
        self.assertEqual(self.model.returncode, 0, self.model.output)
        self.assertLess(self.model.figures["cal_time_us"], 20)
        self.assertGreater(self.model.figures["cal_time_us"], 15)
        self.assertLess(self.model.figures["lock_time_us"], 15)
        self.assertLess(abs(self.model.figures["close_error_pct"]), 4)


class TableShift(unittest.TestCase):
    def test_slow_and_fast_tables(self):
        typical = ModelRun(typical_lines(), name="typical_short")
        slow = ModelRun(scale_table(typical_lines(), 0.85), name="slow_table")
        fast = ModelRun(scale_table(typical_lines(), 1.15), name="fast_table")
        for run in (typical, slow, fast):
            self.assertEqual(run.returncode, 0, run.output)
        self.assertGreater(slow.figures["trim_code"], typical.figures["trim_code"])
        self.assertLess(fast.figures["trim_code"], typical.figures["trim_code"])
        for run in (slow, fast):
            self.assertLess(abs(run.figures["close_error_pct"]), 4)

    def test_larger_c1_locks_later(self):
        typical = ModelRun(typical_lines(), name="typical_short")
        large = ModelRun(replace_value(typical_lines(), "filter_c1_f", "560e-12"), name="c1_ten_times")
        self.assertEqual(typical.returncode, 0, typical.output)
        if large.returncode == 0:
            self.assertGreater(large.figures["lock_time_us"], typical.figures["lock_time_us"] * 1.5)
        else:
            self.assertIn("missing figures: lock_time_us", large.output)


def ordered_run(name, sources, generation="2012", watch=False):
    # Build the model in the given file order and language generation, then run the short pattern
    print(f"\n  model build: {name}", flush=True)
    with tempfile.TemporaryDirectory(prefix="model_order_") as folder:
        with contextlib.redirect_stdout(io.StringIO()):
            image = runner.compile_model(folder, sources, generation, [WATCH] if watch else [])
            found = runner.figures(runner.run_model(image, folder, TYPICAL, 0.5, SHORT_BITS))
        log = []
        if watch:
            with open(os.path.join(folder, "model_watch.txt")) as handle:
                log = sorted(handle.read().splitlines())
    print(f"  lock_time_us = {found['lock_time_us']:g}, first_phase_error_ns = {found['first_phase_error_ns']:g}, "
          f"{len(log)} logged events", flush=True)
    return found, log


class EventOrder(unittest.TestCase):
    def test_watched_and_reordered_builds_agree(self):
        plain, _ = ordered_run("plain", runner.SOURCES)
        watched, watched_log = ordered_run("with an edge watcher", runner.SOURCES, watch=True)
        reordered_sources = runner.SOURCES[:1] + runner.SOURCES[:0:-1]
        reordered, reordered_log = ordered_run("files reversed, -g2009, with the watcher", reordered_sources,
                                               generation="2009", watch=True)
        self.assertEqual(watched, plain)
        self.assertEqual(reordered, plain)
        self.assertGreater(sum(line.startswith("ref2x ") for line in watched_log), 1000)
        self.assertEqual(watched_log, reordered_log)


class StaleUnknownCheck(unittest.TestCase):
    def compile(self, condition):
        folder = tempfile.TemporaryDirectory(prefix="model_check_")
        self.addCleanup(folder.cleanup)
        source = os.path.join(folder.name, "probe.sv")
        image = os.path.join(folder.name, "probe.vvp")
        with open(source, "w") as handle:
            handle.write("module probe;\n  logic a, b;\n"
                         f"  initial if ({condition}) $display(\"unknown\");\nendmodule\n")
        subprocess.run(["iverilog", "-g2012", "-o", image, source], check=True)
        return image

    def test_expression_is_refused(self):
        with self.assertRaisesRegex(runner.ModelError, "isunknown of an expression"):
            runner.check_image(self.compile("$isunknown(a ^ b)"))

    def test_variable_and_comparison_pass(self):
        runner.check_image(self.compile("$isunknown(a) || (a ^ b) === 1'bx"))

    def test_missing_image_fails(self):
        with self.assertRaises(OSError):
            runner.check_image(os.path.join(ROOT, "tests", "cases", "nofile.vvp"))


class BadParameterFile(unittest.TestCase):
    def assert_rejected(self, lines, name, message):
        run = ModelRun(lines, bits=1, name=name)
        self.assertNotEqual(run.returncode, 0, run.output)
        self.assertIn(message, run.output)
        self.assertNotIn("prbs_errors", run.figures)

    def test_missing_name(self):
        lines = [line for line in typical_lines() if not line.startswith("pfd_reset_s")]
        self.assert_rejected(lines, "missing_name", "pfd_reset_s is missing")

    def test_missing_table_point(self):
        lines = [line for line in typical_lines() if not line.startswith("vco 7 1.000")]
        self.assert_rejected(lines, "missing_point", "code 7 has 2 vco points")

    def test_garbled_value(self):
        self.assert_rejected(replace_value(typical_lines(), "filter_r1_ohm", "19k"), "garbled_value",
                             "expected 'filter_r1_ohm VALUE'")

    def test_garbled_table_line(self):
        lines = [line.replace("vco 3 0.900", "vco 3 0.900 x") for line in typical_lines()]
        self.assert_rejected(lines, "garbled_table", "expected 'vco CODE VCTRL_V FREQ_HZ'")

    def test_unknown_name(self):
        self.assert_rejected(typical_lines() + ["pump_mismatch 0.01"], "unknown_name", "unknown name pump_mismatch")

    def test_missing_file(self):
        result = subprocess.run([sys.executable, RUNNER, os.path.join(ROOT, "tests", "cases", "nofile.txt")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no parameter file", result.stderr)


if __name__ == "__main__":
    unittest.main()
