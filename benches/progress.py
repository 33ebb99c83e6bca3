"""Run ngspice, keep its output in a log, and print the simulated time at intervals

ngspice -b prints its progress as "Reference value : T" lines ended by carriage returns.
This wrapper writes everything that the command prints to the log and, every --every
seconds of wall time, one line with the last simulated time against the stop time. It
exits with the command's status.

    python3 benches/progress.py --log run.log --stop 58.18e-6 -- ngspice -b run.sp
"""

import argparse
import re
import subprocess
import sys
import time

REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")


def last_time(chunk, previous):
    # Return the last simulated time printed in a chunk of output, or the previous one
    found = REFERENCE.findall(chunk)
    for text in reversed(found):
        try:
            return float(text)
        except ValueError:
            continue
    return previous


def report(simulated, stop, started, now):
    # Return one progress line
    minutes = (now - started) / 60
    if simulated is None:
        return f"progress: no simulated time printed yet, {minutes:.1f} min"
    return (f"progress: {simulated * 1e6:.2f} us of {stop * 1e6:.2f} us simulated "
            f"({100 * simulated / stop:.0f}%), {minutes:.1f} min")


def run(command, log, stop, every, clock=time.monotonic):
    # Run the command with its output into the log, printing progress lines; return its status
    started = clock()
    last_report = started
    simulated = None
    tail = b""
    with open(log, "wb") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        while True:
            chunk = process.stdout.read1(65536)
            if not chunk:
                break
            handle.write(chunk)
            # Keep the end of the last chunk so that a line split between reads is still found
            simulated = last_time(tail + chunk, simulated)
            tail = chunk[-64:]
            now = clock()
            if now - last_report >= every:
                print(report(simulated, stop, started, now), flush=True)
                last_report = now
        status = process.wait()
    print(report(simulated, stop, started, clock()) + f", ended with status {status}", flush=True)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", required=True)
    parser.add_argument("--stop", type=float, required=True, help="stop time of the run, s")
    parser.add_argument("--every", type=float, default=60.0, help="seconds between progress lines")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")
    if args.stop <= 0:
        parser.error("the stop time must be positive")
    return run(command, args.log, args.stop, args.every)


if __name__ == "__main__":
    sys.exit(main())
