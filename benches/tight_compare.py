"""Whole-circuit settings against the tight run, on what the rows see

A setting is kept where the lock runs give the same trim code, the VCO frequency at the
close within 0.05% and the phase error at every reference cycle from 33 to 300 after the
close within 0.3 ns of the tight run, and where the decode runs give the same trim code
and bit errors and the ripple within 5% (design review, R29 and R33). The first cycle's
error and the peak are printed and not judged.

    python3 benches/tight_compare.py lock --vdd 1.8 TIGHT_FOLDER RUN_FOLDER [--table FILE]
    python3 benches/tight_compare.py decode TIGHT_FOLDER RUN_FOLDER
"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lock_post  # noqa: E402
import waveform  # noqa: E402

CYCLES = 300
JUDGED_FROM = 33
PHASE_LIMIT = 0.3e-9
CLOSE_LIMIT_PCT = 0.05
RIPPLE_SHARE = 0.05
SHOWN = (1, 8, 16, 32, 33, 48, 64, 96, 128, 192, 256, 300)
LOCK_VECTORS = ("v(cal_done)", "v(xcore.ref2x)", "v(xcore.vco_out)")


def figure(path, name):
    # Return the one figure printed as "name = value" in a log, which must be there once
    if not os.path.isfile(path):
        raise waveform.MeasureError(f"missing {path}")
    with open(path) as handle:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise waveform.MeasureError(f"{len(found)} lines of {name} in {path}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise waveform.MeasureError(f"{name} in {path} is not a number: {found[0]}") from None


def lock_record(folder, vdd):
    # Return the phase errors at cycles 1 to CYCLES after the close, the close frequency error and the trim code
    waves = waveform.read_wrdata(os.path.join(folder, "lock.txt"), LOCK_VECTORS)
    time = waves["time"]
    done = waveform.crossings(time, waves["v(cal_done)"], vdd / 2, "rise")
    if len(done) == 0:
        raise waveform.MeasureError(f"cal_done never rises in {folder}")
    reference = waveform.crossings(time, waves["v(xcore.ref2x)"], vdd / 2, "rise")
    vco = waveform.crossings(time, waves["v(xcore.vco_out)"], vdd / 2, "rise")
    return {
        "errors": lock_post.cycle_errors(reference, vco, done[0], CYCLES),
        "close_pct": lock_post.close_error(vco, done[0]),
        "code": figure(os.path.join(folder, "run.log"), "trim_code"),
    }


def compare_lock(tight, run):
    # Return the comparison of two lock records and the reasons that reject the run
    difference = run["errors"] - tight["errors"]
    judged = difference[JUDGED_FROM - 1:]
    worst = int(np.argmax(np.abs(judged)))
    peaks = [float(errors[1:][np.argmax(np.abs(errors[1:]))]) for errors in (tight["errors"], run["errors"])]
    result = {
        "worst_ns": float(judged[worst]) * 1e9,
        "worst_cycle": worst + JUDGED_FROM,
        "close_difference_pct": run["close_pct"] - tight["close_pct"],
        "first_ns": (float(tight["errors"][0]) * 1e9, float(run["errors"][0]) * 1e9),
        "peak_ns": (peaks[0] * 1e9, peaks[1] * 1e9),
    }
    reasons = []
    if run["code"] != tight["code"]:
        reasons.append(f"trim code {run['code']:.0f} against {tight['code']:.0f}")
    if abs(result["close_difference_pct"]) > CLOSE_LIMIT_PCT:
        reasons.append(f"close frequency {result['close_difference_pct']:+.3f}% off")
    if abs(judged[worst]) > PHASE_LIMIT:
        reasons.append(f"phase {result['worst_ns']:+.3f} ns off at cycle {result['worst_cycle']}")
    return result, reasons


def decode_record(folder):
    # Return the bit errors, ripple and trim code of a decode run
    return {
        "errors": figure(os.path.join(folder, "post.log"), "bit_errors"),
        "ripple": figure(os.path.join(folder, "post.log"), "ripple_mv"),
        "code": figure(os.path.join(folder, "run.log"), "trim_code"),
    }


def compare_decode(tight, run):
    # Return the reasons that reject a decode run against the tight one
    if tight["ripple"] <= 0:
        raise waveform.MeasureError("the tight run's ripple is not positive")
    reasons = []
    if run["code"] != tight["code"]:
        reasons.append(f"trim code {run['code']:.0f} against {tight['code']:.0f}")
    if run["errors"] != tight["errors"]:
        reasons.append(f"{run['errors']:.0f} bit errors against {tight['errors']:.0f}")
    share = run["ripple"] / tight["ripple"] - 1
    if abs(share) > RIPPLE_SHARE:
        reasons.append(f"ripple {share * 100:+.1f}% off")
    return share, reasons


def verdict(reasons):
    # Print whether the run's settings keep what the rows see
    if reasons:
        print("settings rejected: " + "; ".join(reasons))
    else:
        print("settings kept")
    waveform.emit("kept", 0 if reasons else 1)


def run_lock(args):
    tight = lock_record(args.tight, args.vdd)
    run = lock_record(args.run, args.vdd)
    result, reasons = compare_lock(tight, run)
    print(f"trim code {tight['code']:.0f} tight, {run['code']:.0f} run")
    print(f"close frequency error {tight['close_pct']:+.4f}% tight, {run['close_pct']:+.4f}% run")
    print(f"first cycle {result['first_ns'][0]:+.3f} ns tight, {result['first_ns'][1]:+.3f} ns run (not judged)")
    print(f"peak {result['peak_ns'][0]:+.3f} ns tight, {result['peak_ns'][1]:+.3f} ns run")
    print("cycle  tight_ns  run_ns")
    for cycle in SHOWN:
        print(f"{cycle:5d}  {tight['errors'][cycle - 1] * 1e9:+8.3f}  {run['errors'][cycle - 1] * 1e9:+7.3f}")
    print(f"largest difference after cycle {JUDGED_FROM - 1}: {result['worst_ns']:+.3f} ns at cycle {result['worst_cycle']}")
    waveform.emit("phase_difference_ns", result["worst_ns"])
    waveform.emit("close_difference_pct", result["close_difference_pct"])
    if args.table:
        with open(args.table, "w") as handle:
            handle.write("cycle,tight_ns,run_ns\n")
            for cycle, (a, b) in enumerate(zip(tight["errors"], run["errors"]), start=1):
                handle.write(f"{cycle},{a * 1e9:.4f},{b * 1e9:.4f}\n")
    verdict(reasons)


def run_decode(args):
    tight = decode_record(args.tight)
    run = decode_record(args.run)
    share, reasons = compare_decode(tight, run)
    print(f"trim code {tight['code']:.0f} tight, {run['code']:.0f} run")
    print(f"bit errors {tight['errors']:.0f} tight, {run['errors']:.0f} run")
    print(f"ripple {tight['ripple']:.3f} mV tight, {run['ripple']:.3f} mV run ({share * 100:+.1f}%)")
    waveform.emit("ripple_difference_pct", share * 100)
    verdict(reasons)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("lock", "decode"))
    parser.add_argument("tight")
    parser.add_argument("run")
    parser.add_argument("--vdd", type=float, help="supply of the lock runs, for the logic threshold")
    parser.add_argument("--table", help="file for the phase error of both runs at every cycle")
    args = parser.parse_args(argv)
    try:
        if args.kind == "lock":
            if args.vdd is None:
                raise waveform.MeasureError("--vdd is needed for lock runs")
            run_lock(args)
        else:
            run_decode(args)
    except waveform.MeasureError as error:
        print(f"compare failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
