"""Data path figures: flip delays, low-pass time constant and slicer thresholds"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, crossings, emit, main, read_wrdata  # noqa: E402

RIPPLE_PERIOD = 73.746e-9 / 2
GRID = 0.5e-9
FIT_LOW = 0.1
FIT_HIGH = 0.9
VECTORS = ("v(data)", "v(carrier_in)", "v(cin)", "v(carrier_out)", "v(xdp.phase)", "v(xdp.lp)",
           "v(data_out)")


def ripple_average(time, value, span=RIPPLE_PERIOD, grid=GRID):
    # Average over one ripple period on a uniform grid, centred on each point
    uniform = np.arange(time[0], time[-1], grid)
    sampled = np.interp(uniform, time, value)
    width = int(round(span / grid))
    if width < 1 or len(uniform) <= width:
        raise MeasureError("record shorter than one ripple period")
    kernel = np.ones(width) / width
    smooth = np.convolve(sampled, kernel, mode="valid")
    centre = uniform[:len(smooth)] + (width - 1) * grid / 2
    return centre, smooth


def fit_tau(time, value):
    # Fit dv/dt = (target - v) / tau over the middle of one settling run
    if len(time) < 8:
        raise MeasureError("too few samples to fit the low-pass")
    start, end = value[0], value[-1]
    swing = end - start
    if abs(swing) < 0.2:
        raise MeasureError(f"low-pass moves only {swing * 1e3:.0f} mV")
    progress = (value - start) / swing
    slope = np.gradient(value, time)
    use = (progress > FIT_LOW) & (progress < FIT_HIGH)
    if np.count_nonzero(use) < 8:
        raise MeasureError("too few samples in the middle of the settling run")
    gain, _ = np.polyfit(value[use], slope[use], 1)
    if gain >= 0:
        raise MeasureError("the low-pass does not settle toward a level")
    return -1.0 / gain


def xor_delay(time, waves, level):
    # Each XOR output edge follows the latest edge of either input
    inputs = []
    for name in ("v(carrier_in)", "v(carrier_out)"):
        inputs.append(np.sort(np.concatenate((crossings(time, waves[name], level, "rise"),
                                              crossings(time, waves[name], level, "fall")))))
    delays = []
    for edge_kind in ("rise", "fall"):
        for output in crossings(time, waves["v(xdp.phase)"], level, edge_kind):
            before = [edges[edges < output] for edges in inputs]
            if any(len(edges) == 0 for edges in before):
                continue
            delays.append(output - max(edges[-1] for edges in before))
    if not delays:
        raise MeasureError("no XOR output edge")
    return float(np.median(delays))


def measure_waves(waves):
    time = waves["time"]
    level = 0.5 * float(np.max(waves["v(carrier_in)"]))
    if level < 0.5:
        raise MeasureError("carrier_in never reaches a logic level")
    flips = np.sort(np.concatenate((crossings(time, waves["v(data)"], level, "rise"),
                                    crossings(time, waves["v(data)"], level, "fall"))))
    if len(flips) != 2:
        raise MeasureError(f"{len(flips)} phase flips, expected 2")
    out_rise = crossings(time, waves["v(data_out)"], level, "rise")
    out_fall = crossings(time, waves["v(data_out)"], level, "fall")
    centre, smooth = ripple_average(time, waves["v(xdp.lp)"])
    bounds = list(flips) + [time[-1]]
    figures = {}
    taus = []
    for index, flip in enumerate(flips):
        stop = bounds[index + 1]
        rises = out_rise[(out_rise > flip) & (out_rise < stop)]
        falls = out_fall[(out_fall > flip) & (out_fall < stop)]
        if len(rises) + len(falls) != 1:
            raise MeasureError(f"data_out makes {len(rises)} rising and {len(falls)} falling "
                               f"edges after the flip at {flip * 1e6:.3f} us")
        kind = "rise" if len(rises) else "fall"
        if f"delay_{kind}_ns" in figures:
            raise MeasureError(f"both flips give a {kind} of data_out")
        edge = rises[0] if len(rises) else falls[0]
        figures[f"delay_{kind}_ns"] = (edge - flip) * 1e9
        threshold = float(np.interp(edge, time, waves["v(xdp.lp)"]))
        figures["slicer_high_v" if kind == "rise" else "slicer_low_v"] = threshold
        run = (centre > flip + RIPPLE_PERIOD) & (centre < stop - RIPPLE_PERIOD / 2)
        taus.append(fit_tau(centre[run], smooth[run]))
        print(f"data_path_post: flip at {flip * 1e6:.4f} us, data_out {kind} after "
              f"{figures[f'delay_{kind}_ns']:.2f} ns at {threshold:.4f} V, tau {taus[-1] * 1e9:.2f} ns",
              flush=True)
    if figures["slicer_high_v"] <= figures["slicer_low_v"]:
        raise MeasureError("the slicer's rising threshold is not above its falling one")
    figures["tau_ns"] = float(np.mean(taus)) * 1e9
    figures["xor_delay_ns"] = xor_delay(time, waves, level) * 1e9
    return figures


def measure(folder):
    waves = read_wrdata(os.path.join(folder, "data_path.txt"), VECTORS)
    figures = measure_waves(waves)
    for name in ("delay_rise_ns", "delay_fall_ns", "tau_ns", "slicer_high_v", "slicer_low_v",
                 "xor_delay_ns"):
        emit(name, figures[name])


if __name__ == "__main__":
    main(measure)
