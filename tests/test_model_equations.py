"""Model blocks against their closed-form responses"""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(CASES, "model_equations_tb.sv")
TYPICAL = os.path.join(CASES, "model_params_tt.txt")
SOURCES = ["params.sv", "pfd.sv", "loop_filter.sv", "vco.sv"]
PULSE_START = 200e-9
PULSE_STOP = 500e-9
CONTROL_TOLERANCE = 50e-6
EDGE_TOLERANCE = 1e-12


def run_bench(params, current):
    # Compile the blocks with the bench and return its printed lines
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog and vvp must be on the path")
    with tempfile.TemporaryDirectory(prefix="model_equations_") as folder:
        image = os.path.join(folder, "bench.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(MODEL, name) for name in SOURCES]
                       + [BENCH], check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", image, f"+params={params}", f"+current={current}"],
                                cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout


def parse(text):
    # Collect the scalars, the control samples and the PFD edges
    scalars = {}
    control = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "control":
            control.append((float(words[1]), float(words[2])))
        elif len(words) == 2 and re.fullmatch(r"[a-z_0-9]+", words[0]):
            scalars[words[0]] = float(words[1])
    return scalars, control


def filter_step(t, current, r1, c1, c2, start_level):
    # vctrl of R1-C1 with C2 across it, driven by current from PULSE_START to PULSE_STOP
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    if t <= PULSE_START:
        return start_level
    on = min(t, PULSE_STOP) - PULSE_START
    across = current * r1 * c1 / total * (1 - math.exp(-on / tau))
    if t > PULSE_STOP:
        across *= math.exp(-(t - PULSE_STOP) / tau)
    return start_level + current * on / total + c1 * across / total


class ControlVoltage(unittest.TestCase):

    def check_pulse(self, current):
        code, text = run_bench(TYPICAL, current)
        self.assertEqual(code, 0, text)
        scalars, control = parse(text)
        self.assertGreater(len(control), 40)
        worst = 0.0
        for t, seen in control:
            expected = filter_step(t, current, scalars["r1"], scalars["c1"], scalars["c2"], scalars["vmid"])
            worst = max(worst, abs(seen - expected))
        print(f"model equations: {current * 1e6:+.1f} uA pulse, VCO control within {worst * 1e6:.2f} uV "
              "of the closed form", flush=True)
        self.assertLess(worst, CONTROL_TOLERANCE)
        return control

    def test_charging_pulse(self):
        control = self.check_pulse(2.5e-6)
        self.assertGreater(max(level for _, level in control), 0.94)

    def test_discharging_pulse(self):
        control = self.check_pulse(-2.5e-6)
        self.assertLess(min(level for _, level in control), 0.86)

    def test_closed_form_sees_the_decay_term(self):
        # A base without the decay term is about 40 mV off at the start of a 2.5 uA pulse
        scalars = {"r1": 19e3, "c1": 56e-12, "c2": 5e-12}
        jump = filter_step(PULSE_START + 1e-12, 2.5e-6, scalars["r1"], scalars["c1"], scalars["c2"], 0.9) - 0.9
        late = filter_step(PULSE_STOP, 2.5e-6, scalars["r1"], scalars["c1"], scalars["c2"], 0.9) - 0.9
        self.assertLess(jump, 1e-4)
        self.assertGreater(late, 0.045)

    def test_missing_parameter_file_fails(self):
        code, text = run_bench(os.path.join(CASES, "no_such_params.txt"), 2.5e-6)
        self.assertNotEqual(code, 0, text)


class TimeOut(unittest.TestCase):

    def test_dn_ends_at_the_tap(self):
        code, text = run_bench(TYPICAL, 2.5e-6)
        self.assertEqual(code, 0, text)
        scalars, _ = parse(text)
        for name in ("vco_edge", "tap_edge", "dn_rise", "dn_fall", "pfd_delay"):
            self.assertIn(name, scalars, text)
        print(f"model equations: DN from {(scalars['dn_rise'] - scalars['vco_edge']) * 1e9:.3f} ns to "
              f"{(scalars['dn_fall'] - scalars['vco_edge']) * 1e9:.3f} ns after the VCO edge, tap at "
              f"{(scalars['tap_edge'] - scalars['vco_edge']) * 1e9:.3f} ns", flush=True)
        self.assertAlmostEqual(scalars["dn_rise"] - scalars["vco_edge"], scalars["pfd_delay"], delta=EDGE_TOLERANCE)
        self.assertAlmostEqual(scalars["dn_fall"], scalars["tap_edge"], delta=EDGE_TOLERANCE)


if __name__ == "__main__":
    unittest.main()
