#!/usr/bin/env python3
"""Real-number model runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)
SOURCES = ["params.sv", "rc_schmitt.sv", "carrier_source.sv", "doubler.sv", "pfd.sv", "charge_pump.sv",
           "loop_filter.sv", "vco.sv", "divider.sv", "data_path.sv", "retime.sv", "model_tb.sv"]
SEARCH = os.path.join(ROOT, "rtl", "cal_search.sv")
FIGURES = ["trim_code", "cal_time_us", "lock_time_us", "close_error_pct", "close_period_error_pct",
           "first_phase_error_ns", "phase_c1_ns", "phase_c8_ns", "phase_c16_ns", "phase_c32_ns", "phase_c64_ns",
           "phase_c128_ns", "phase_c256_ns", "phase_peak_ns", "prbs_errors", "prbs_bits"]
EDGES = "model_doubler_edges.txt"
RUN_LIMIT_S = 1200


class ModelError(Exception):
    pass


def check_image(image):
    # Refuse $isunknown of an expression, which Icarus 13 answers from a stale stack slot
    with open(image) as handle:
        for number, line in enumerate(handle, 1):
            if re.search(r'%vpi_func .*"\$isunknown" \d+, S<', line):
                raise ModelError(f"{image}:{number}: $isunknown of an expression, which Icarus 13 answers "
                                 "with a stale value")


def compile_model(folder, sources=SOURCES, generation="2012", extra=()):
    # Compile the model with the search logic, unchanged
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp must be on the path")
    image = os.path.join(folder, "model.vvp")
    command = (["iverilog", f"-g{generation}", "-o", image] + [os.path.join(MODEL, name) for name in sources]
               + [SEARCH] + list(extra))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("compilation failed:\n" + result.stdout + result.stderr)
    check_image(image)
    return image


def run_model(image, folder, params, duty, bits):
    # Run the model, echoing its progress
    command = ["vvp", "-n", image, f"+params={os.path.abspath(params)}", f"+duty={duty}", f"+bits={bits}",
               f"+edges={os.path.join(folder, EDGES)}"]
    lines = []
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        try:
            for line in process.stdout:
                lines.append(line.rstrip("\n"))
                print(line, end="", flush=True)
            process.wait(timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            raise ModelError(f"the model ran longer than {RUN_LIMIT_S} s")
    with open(os.path.join(folder, "model.log"), "w") as log:
        log.write("\n".join(lines) + "\n")
    if process.returncode != 0 or any(line.startswith(("FATAL", "ERROR")) for line in lines):
        raise ModelError(f"the model stopped with exit code {process.returncode}")
    return lines


def figures(lines):
    # Collect the name = value lines
    found = {}
    for line in lines:
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"unreadable figure: {line}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return found


def check_edges(path):
    # Check the doubler edge list that the block runs compare
    if not os.path.isfile(path):
        raise ModelError(f"{path} was not written")
    offsets = set()
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != 2:
                raise ModelError(f"{path}:{number}: garbled line")
            offsets.add(float(words[0]))
    if len(offsets) != 4:
        raise ModelError(f"{path} holds {len(offsets)} flip offsets, 4 expected")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run the real-number model")
    parser.add_argument("params")
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--bits", type=int, default=1024)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model"))
    arguments = parser.parse_args(argv)

    try:
        if not os.path.isfile(arguments.params):
            raise ModelError(f"no parameter file {arguments.params}")
        arguments.out = os.path.abspath(arguments.out)
        os.makedirs(arguments.out, exist_ok=True)
        print(f"run.py: compiling into {arguments.out}", flush=True)
        image = compile_model(arguments.out)
        print(f"run.py: running {arguments.bits} bits at {arguments.duty:.3f} carrier duty", flush=True)
        lines = run_model(image, arguments.out, arguments.params, arguments.duty, arguments.bits)
        found = figures(lines)
        check_edges(os.path.join(arguments.out, EDGES))
    except ModelError as error:
        print(f"run.py: {error}", file=sys.stderr, flush=True)
        return 1
    print("run.py: figures " + ", ".join(f"{name} = {found[name]:g}" for name in FIGURES), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
