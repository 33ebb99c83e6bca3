#!/usr/bin/env python3
"""Search logic testbench and reset test"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic")
DESIGN = ["rtl/cal_search.sv"]
VCO_MODEL = ["model/params.sv", "model/vco.sv"]
SIMULATION_TIMEOUT_S = 300
TESTS = {
    "search_tb": ("failures", "search_tb.sv"),
    "reset_tb": ("reset_unknowns", "reset_tb.sv"),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def count(text, name):
    # Return the single whole count printed as "name = N"
    found = [match.group(2) for match in map(FIGURE.match, text.splitlines()) if match and match.group(1) == name]
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a count: {found[0]}")
    return int(found[0])


def failures(text):
    # Return the failure count, which must agree with the failures listed
    total = count(text, "failures")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != total:
        raise BenchError(f"failures = {total} but {listed} FAIL lines")
    if "$finish called" not in text:
        raise BenchError("the testbench did not reach its end")
    return total


def reset_unknowns(text):
    # Return the unknown count of a reset test that ran to its end
    total = count(text, "reset_unknowns")
    if "$finish called" not in text:
        raise BenchError("the reset test did not reach its end")
    return total


def run(command, log):
    # Run one step into its own log, failing on a non-zero exit or a time-out
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                    timeout=SIMULATION_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{os.path.basename(log)} ran past {SIMULATION_TIMEOUT_S} s") from None
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        sys.stdout.write(text)
        raise BenchError(f"{os.path.basename(log)} exited with {result.returncode}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/logic_bench)")
    parser.add_argument("--vco", nargs="+", default=VCO_MODEL, help="VCO model sources")
    args = parser.parse_args()

    # Check tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    sources = [os.path.join(ROOT, path) for path in args.vco + DESIGN] + [os.path.join(BENCH, "harness.sv")]
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench"))
    os.makedirs(work, exist_ok=True)

    # Compile and run each test
    figures = {}
    for top, (name, source) in TESTS.items():
        print(f"compiling {top}", flush=True)
        image = os.path.join(work, f"{top}.vvp")
        run(["iverilog", "-g2012", "-Wall", "-o", image, "-s", top, *sources, os.path.join(BENCH, source)],
            os.path.join(work, f"{top}_compile.log"))
        print(f"running {top}", flush=True)
        text = run(["vvp", "-n", image, f"+work={work}"], os.path.join(work, f"{top}.log"))
        for line in text.splitlines():
            if not FIGURE.match(line) and not line.startswith(("VCD info", "VCD warning")):
                print(f"  {line}")
        figures[name] = failures(text) if name == "failures" else reset_unknowns(text)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
