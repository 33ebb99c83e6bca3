#!/usr/bin/env python3
"""Search logic through the OpenROAD flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CELL_MODELS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
POWER_CORNER = "tt_025C_1v80"
POWER_VDD = 1.8
VCO_MODEL = ["model/params.sv", "model/vco.sv"]
VCO_TABLE = "flow/vco_tt.table"
RESULTS = ["6_final.odb", "6_final.spef", "6_final.sdc", "6_final.v", "6_final.gds"]
TOOLS = ["make", "openroad", "yosys", "iverilog", "vvp"]
DERATE = 0.05
FLOW_TIMEOUT_S = 1200
STEP_TIMEOUT_S = 300


class FlowError(Exception):
    pass


def figure(text, name):
    # Return the single number printed as "name = value"
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one line '{name} = VALUE', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {found[0]}")
    return value


def route_violations(metrics):
    # Sum the router's DRC errors and the antenna nets and pins it left
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins"]
    total = 0
    for key in keys:
        if key not in metrics:
            raise FlowError(f"route metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise FlowError(f"{key} is not a count: {value!r}")
        total += int(value)
    return total


def worst_slack(text):
    # Return the worse of setup and hold slack, and fail on any electrical violation or a
    # derate weaker than the one required
    early = figure(text, "derate_early")
    late = figure(text, "derate_late")
    if early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
        raise FlowError(f"derate of {early} early and {late} late is weaker than {DERATE:.0%}")
    setup = figure(text, "setup_slack_ns")
    hold = figure(text, "hold_slack_ns")
    for name in ("max_slew_violations", "max_capacitance_violations"):
        if figure(text, name) != 0:
            raise FlowError(f"{name} is not 0")
    return min(setup, hold)


def supply_current_ua(text, vdd):
    # Convert the total power of the calibration window into supply current
    power = figure(text, "calibration_power_w")
    if power <= 0:
        raise FlowError(f"calibration power is not positive: {power}")
    if not re.search(r"^unannotated\s+0\s*$", text, re.MULTILINE):
        raise FlowError("some pins have no activity from the calibration VCD")
    if "STA-1453" in text:
        raise FlowError("a clock has no transitions in the calibration VCD")
    return power / vdd * 1e6


def run(command, log, timeout, env=None, cwd=None):
    # Run one step into its own log, failing on a non-zero exit or a time-out
    print(f"running {os.path.basename(log)}: {' '.join(command[:2])} ...", flush=True)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{os.path.basename(log)} ran past {timeout} s") from None
    if result.returncode != 0:
        raise FlowError(f"{os.path.basename(log)} exited with {result.returncode}, see {log}")
    with open(log) as handle:
        return handle.read()


def expand(path):
    return os.path.expandvars(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--vco", nargs="+", default=VCO_MODEL, help="VCO model sources for the power run")
    parser.add_argument("--table", default=VCO_TABLE, help="VCO table for the power run")
    args = parser.parse_args()

    # Check tools and kit
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"${name} is not set")
    sources = [os.path.join(ROOT, path) for path in args.vco]
    for path in sources:
        if not os.path.isfile(path):
            raise FlowError(f"missing VCO model source {path}")
    table = os.path.join(ROOT, args.table)
    if not os.path.isfile(table):
        raise FlowError(f"missing VCO table {table}")

    # Start from an empty run folder
    work = args.work or (os.path.join(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR")
                         else os.path.join(ROOT, "build", "flow"))
    work = os.path.abspath(work)
    for name in ("logs", "objects", "reports", "results", "power"):
        shutil.rmtree(os.path.join(work, name), ignore_errors=True)
    os.makedirs(os.path.join(work, "power"), exist_ok=True)

    # Run the stock flow
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}",
         f"PROJECT_ROOT={ROOT}", f"NUM_CORES={args.cores}"],
        os.path.join(work, "flow.log"), FLOW_TIMEOUT_S)
    results = os.path.join(work, "results", "sky130hd", "cal_search", "base")
    for name in RESULTS:
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow left no {name}")

    # Count routing violations
    metrics_path = os.path.join(work, "logs", "sky130hd", "cal_search", "base", "5_2_route.json")
    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read route metrics: {error}") from None
    violations = route_violations(metrics)

    # Time the routed design at each corner alone
    design = {"FLOW_ODB": os.path.join(results, "6_final.odb"), "FLOW_SDC": os.path.join(results, "6_final.sdc"),
              "FLOW_SPEF": os.path.join(results, "6_final.spef")}
    slacks = {}
    for corner, library in CORNERS.items():
        env = dict(os.environ, FLOW_CORNER=corner, FLOW_LIB=expand(LIBERTY.format(library)),
                   FLOW_SDC_READBACK=os.path.join(work, f"timing_{corner}.sdc"), **design)
        text = run(["openroad", "-no_init", "-exit", os.path.join(FLOW, "timing.tcl")],
                   os.path.join(work, f"timing_{corner}.log"), STEP_TIMEOUT_S, env=env)
        slacks[corner] = worst_slack(text)

    # Simulate the routed netlist through calibration
    power_dir = os.path.join(work, "power")
    models = expand(CELL_MODELS)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", os.path.join(power_dir, "power.vvp"),
         "-s", "power_tb", *sources, os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v"),
         os.path.join(results, "6_final.v"), os.path.join(ROOT, "benches", "logic", "harness.sv"),
         os.path.join(FLOW, "power_tb.sv")],
        os.path.join(power_dir, "compile.log"), STEP_TIMEOUT_S)
    text = run(["vvp", "-n", os.path.join(power_dir, "power.vvp"), f"+work={power_dir}", f"+table={table}"],
               os.path.join(power_dir, "simulate.log"), STEP_TIMEOUT_S)
    window = [line for line in text.splitlines() if line.startswith("calibration from")]
    if len(window) != 1:
        raise FlowError("the power testbench did not report its calibration window")
    print(window[0], flush=True)

    # Analyse power with the calibration activity
    env = dict(os.environ, FLOW_LIB=expand(LIBERTY.format(POWER_CORNER)), FLOW_VCD_SCOPE="power_tb/h/search",
               FLOW_VCD=os.path.join(power_dir, "calibration.vcd"), **design)
    text = run(["openroad", "-no_init", "-exit", os.path.join(FLOW, "power.tcl")],
               os.path.join(work, "power.log"), STEP_TIMEOUT_S, env=env)
    current = supply_current_ua(text, POWER_VDD)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"calibration_current_ua = {current:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
