"""VCO frequency shift per volt of supply, and the loop's phase around a supply step"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from lock_post import phase_errors  # noqa: E402

VECTORS = ("v(vco_out)", "v(vdd)", "v(vctrl)", "v(vmid)")
BEFORE = (-0.4e-6, 0.0)
AFTER = (0.8e-6, 1.2e-6)
SMALLEST_STEP = 5e-3


def supply_steps(time, supply):
    # Return the times and directions of the supply's steps: a step is a move from below a quarter of
    # the way between the levels to above three quarters (or back), timed at its last crossing of the
    # halfway level, so that the ring's current spikes on the edge cannot count as further steps
    low, high = np.percentile(supply, [2, 98])
    if high - low < SMALLEST_STEP:
        raise waveform.MeasureError(f"the supply moves by {(high - low) * 1e3:.2f} mV, no step")
    level = 0.5 * (low + high)
    band = 0.25 * (high - low)
    state = np.where(supply > level + band, 1, np.where(supply < level - band, -1, 0))
    settled = np.nonzero(state)[0]
    changes = settled[1:][np.diff(state[settled]) != 0]
    rises = waveform.crossings(time, supply, level, "rise")
    falls = waveform.crossings(time, supply, level, "fall")
    steps = []
    for index in changes:
        direction = "up" if state[index] > 0 else "down"
        candidates = rises if direction == "up" else falls
        candidates = candidates[candidates <= time[index]]
        if len(candidates) == 0:
            raise waveform.MeasureError(f"no crossing of the halfway level before the step at {time[index] * 1e6:.3f} us")
        steps.append((float(candidates[-1]), direction))
    if len(steps) != 2 or {direction for _, direction in steps} != {"up", "down"}:
        raise waveform.MeasureError(f"{len(steps)} supply steps, one up and one down expected")
    return sorted(steps)


def window_frequency(edges, start, stop):
    # Average frequency over the whole periods inside a window
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise waveform.MeasureError(f"fewer than three VCO edges from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def step_shift(time, waves, edges, moment):
    # Return the frequencies and supplies before and 1 us after a step, and the shift per volt
    before = (moment + BEFORE[0], moment + BEFORE[1])
    after = (moment + AFTER[0], moment + AFTER[1])
    if before[0] < time[0] or after[1] > time[-1]:
        raise waveform.MeasureError(f"the record does not cover the windows of the step at {moment * 1e6:.3f} us")
    result = {
        "f_before": window_frequency(edges, *before),
        "f_after": window_frequency(edges, *after),
        "v_before": waveform.average(time, waves["v(vdd)"], *before),
        "v_after": waveform.average(time, waves["v(vdd)"], *after),
    }
    for name in ("v(vctrl)", "v(vmid)"):
        key = name[2:-1]
        result[key] = (waveform.average(time, waves[name], *after)
                       - waveform.average(time, waves[name], *before))
    result["shift"] = (result["f_after"] - result["f_before"]) / (result["v_after"] - result["v_before"])
    return result


def measure(folder):
    # Print the shift per volt after each step and the worse of the two
    waves = waveform.read_wrdata(os.path.join(folder, "supply_step.txt"), VECTORS)
    time = waves["time"]
    threshold = float(np.median(waves["v(vdd)"])) / 2
    edges = waveform.crossings(time, waves["v(vco_out)"], threshold, "rise")
    worst = 0.0
    for moment, direction in supply_steps(time, waves["v(vdd)"]):
        shift = step_shift(time, waves, edges, moment)
        print(f"supply_step: {direction} at {moment * 1e6:.3f} us, vdd {shift['v_before']:.4f} to "
              f"{shift['v_after']:.4f} V, VCO {shift['f_before'] / 1e6:.4f} to {shift['f_after'] / 1e6:.4f} MHz, "
              f"vctrl moved {shift['vctrl'] * 1e3:.2f} mV and vmid {shift['vmid'] * 1e3:.2f} mV", flush=True)
        waveform.emit(f"shift_{direction}_mhz_per_v", shift["shift"] / 1e6)
        worst = max(worst, abs(shift["shift"]) / 1e6)
    waveform.emit("rejection_mhz_per_v", worst)


def phase_around(reference, vco, moment, before, after):
    # Return the mean phase error before a step and the largest change from it after the step
    reference = reference[(reference >= moment - before) & (reference <= moment + after)]
    errors = phase_errors(reference, vco)
    earlier = errors[reference < moment]
    later = errors[reference >= moment]
    if len(earlier) < 8 or len(later) < 8:
        raise waveform.MeasureError(f"too few reference edges around the step at {moment * 1e6:.3f} us")
    baseline = float(np.mean(earlier))
    deviation = later - baseline
    peak = int(np.argmax(np.abs(deviation)))
    return {
        "baseline": baseline,
        "spread_before": float(np.max(np.abs(earlier - baseline))),
        "peak_change": float(deviation[peak]),
        "peak_time": float(reference[reference >= moment][peak] - moment),
        "worst_after": float(np.max(np.abs(later))),
    }


def measure_phase(path, moment, before, after, supply):
    # Print what the loop's phase did around a supply step in a decode run
    waves = waveform.read_wrdata(path, ("v(xcore.ref2x)", "v(xcore.vco_out)"))
    time = waves["time"]
    reference = waveform.crossings(time, waves["v(xcore.ref2x)"], supply / 2, "rise")
    vco = waveform.crossings(time, waves["v(xcore.vco_out)"], supply / 2, "rise")
    phase = phase_around(reference, vco, moment, before, after)
    print(f"supply_step: phase error {phase['baseline'] * 1e9:.3f} ns on average over {before * 1e6:.1f} us "
          f"before the step, within {phase['spread_before'] * 1e9:.3f} ns of it", flush=True)
    print(f"supply_step: largest change {phase['peak_change'] * 1e9:+.3f} ns, {phase['peak_time'] * 1e6:.2f} us "
          f"after the step; largest error {phase['worst_after'] * 1e9:.3f} ns in the {after * 1e6:.1f} us after it",
          flush=True)
    waveform.emit("step_phase_change_ns", phase["peak_change"] * 1e9)
    waveform.emit("step_phase_error_ns", phase["worst_after"] * 1e9)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--edges", help="decode run's ref2x and vco_out record, for the phase around a step")
    parser.add_argument("--step-time", type=float, help="time of the supply step in the decode run, s")
    parser.add_argument("--before", type=float, default=2e-6, help="span before the step, s")
    parser.add_argument("--after", type=float, default=4.5e-6, help="span after the step, s")
    parser.add_argument("--vdd", type=float, help="supply before the step, V")
    options = parser.parse_args(argv)
    if options.edges is None:
        waveform.main(measure)
        return
    if options.step_time is None or options.vdd is None:
        parser.error("--edges needs --step-time and --vdd")
    try:
        measure_phase(options.edges, options.step_time, options.before, options.after, options.vdd)
    except waveform.MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
