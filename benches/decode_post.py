"""Bit errors and control-voltage ripple of a whole-circuit decode run"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

CARRIER_PERIOD = 1 / 13.56e6


def flip_times(time, data, threshold):
    # Return every transition of the bench's modulating data
    rises = waveform.crossings(time, data, threshold, "rise")
    falls = waveform.crossings(time, data, threshold, "fall")
    return np.sort(np.concatenate((rises, falls)))


def check_flips(flips, start, bit_time, bits):
    # Check that the bench flips the phase exactly at the 1 bits
    expected = [start + k * bit_time for k, bit in enumerate(bits) if bit]
    if len(flips) != len(expected):
        raise waveform.MeasureError(f"{len(flips)} phase flips in the record, {len(expected)} expected")
    for flip, nominal in zip(flips, expected):
        if abs(flip - nominal) > CARRIER_PERIOD:
            raise waveform.MeasureError(f"flip at {flip * 1e6:.4f} us, none due near it")


def decode(time, sliced, threshold, start, bit_time, count):
    # Sample the slicer once per bit and difference successive samples
    def sample(moment):
        if moment > time[-1]:
            return None
        return bool(np.interp(moment, time, sliced) > threshold)

    previous = sample(start - 0.25 * bit_time)
    if previous is None:
        raise waveform.MeasureError("the record ends before the preamble reference")
    decoded = []
    for k in range(count):
        level = sample(start + (k + 0.75) * bit_time)
        decoded.append(None if level is None else int(level != previous))
        if level is not None:
            previous = level
    return decoded


def bit_errors(decoded, bits):
    # Count wrong and never-sampled bits
    return sum(1 for got, want in zip(decoded, bits) if got is None or got != want)


def ripple(time, control, flips, before=0.5e-6, after=1e-6):
    # Return the largest control-voltage excursion after a flip
    worst = 0.0
    for flip in flips:
        baseline = waveform.average(time, control, flip - before, flip)
        window = (time >= flip) & (time <= min(flip + after, time[-1]))
        if not np.any(window):
            raise waveform.MeasureError(f"no control samples after the flip at {flip * 1e6:.4f} us")
        worst = max(worst, float(np.max(np.abs(control[window] - baseline))))
    return worst


def measure(folder, start, rate, bits):
    # Measure decode errors and ripple
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise waveform.MeasureError("SIGNOFF_VDD is not set")
    threshold = float(supply) / 2
    waves = waveform.read_wrdata(os.path.join(folder, "decode.txt"),
                             ("v(data)", "v(data_out)", "v(xcore.vctrl)"))
    time = waves["time"]
    bit_time = 1 / rate
    flips = flip_times(time, waves["v(data)"], threshold)
    check_flips(flips, start, bit_time, bits)
    decoded = decode(time, waves["v(data_out)"], threshold, start, bit_time, len(bits))
    print("decoded bits:", " ".join("-" if bit is None else str(bit) for bit in decoded))
    print("sent bits:   ", " ".join(str(bit) for bit in bits))
    waveform.emit("bit_errors", bit_errors(decoded, bits))
    waveform.emit("ripple_mv", ripple(time, waves["v(xcore.vctrl)"], flips) * 1e3)


def parse(argv):
    # Read the pattern's timing from the command line
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--rate", type=float, required=True)
    parser.add_argument("--bits", required=True)
    arguments = parser.parse_args(argv)
    if not arguments.bits or set(arguments.bits) - {"0", "1"}:
        parser.error("--bits takes a string of 0 and 1")
    return arguments.start, arguments.rate, [int(bit) for bit in arguments.bits]


if __name__ == "__main__":
    pattern = parse(sys.argv[1:])
    waveform.main(lambda folder: measure(folder, *pattern))
