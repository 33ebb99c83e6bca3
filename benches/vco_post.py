"""VCO bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, average, crossings, emit, main, read_wrdata  # noqa: E402

TARGET_HZ = 27.12e6
TAP_CENTRE = 0.775
SWEEP_SETTLE_S = 300e-9
TUNE_SETTLE_S = 150e-9
GLITCH_S = 5e-9
BITS = ("v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")
VECTORS = ("v(vco_out)", "v(tap)", "v(vco_en)", "v(vctrl)", "v(vmid)", "i(vdd)") + BITS


def supply(waves):
    # Take the supply from vmid, which sits at vdd/2
    return 2 * float(np.mean(waves["v(vmid)"]))


def decode(waves, half):
    # Read the trim word at every sample
    code = np.zeros(len(waves["time"]), dtype=int)
    for name in BITS:
        code = 2 * code + (waves[name] > half)
    return code


def enable_time(waves, half):
    # Return the first rising edge of vco_en
    edges = crossings(waves["time"], waves["v(vco_en)"], half, "rise")
    if len(edges) == 0:
        raise MeasureError("vco_en never rises")
    return float(edges[0])


def rising(waves, half, start, stop, name="v(vco_out)"):
    # Return the rising edges of one node inside a window
    edges = crossings(waves["time"], waves[name], half, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def frequency(waves, half, start, stop):
    # Average frequency over whole periods in a window
    edges = rising(waves, half, start, stop)
    if len(edges) < 3:
        raise MeasureError(f"fewer than three vco_out edges from {start:g} to {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0]), edges


def tap_phase(waves, half, edges):
    # Delay from each vco_out rise to the next tap rise, in periods
    taps = crossings(waves["time"], waves["v(tap)"], half, "rise")
    phases = []
    for first, second in zip(edges[:-1], edges[1:]):
        after = taps[(taps > first) & (taps <= second)]
        if len(after) != 1:
            raise MeasureError(f"{len(after)} tap edges in the period from {first:g} s")
        phases.append((after[0] - first) / (second - first))
    return float(np.mean(phases))


def duty(waves, half, edges):
    # High time of vco_out over each period
    falls = crossings(waves["time"], waves["v(vco_out)"], half, "fall")
    ratios = []
    for first, second in zip(edges[:-1], edges[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the period from {first:g} s")
        ratios.append((fall[0] - first) / (second - first))
    return float(np.mean(ratios))


def segments(time, code, start):
    # Split the record into runs of one code, each with its window
    # Runs shorter than GLITCH_S are dropped, because the trim bits come through kit
    # buffers whose skew passes brief intermediate codes at each change.
    change = np.nonzero(np.diff(code))[0] + 1
    bounds = np.concatenate(([0], change, [len(code)]))
    result = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        end = time[last] if last < len(time) else time[-1]
        if end - time[first] < GLITCH_S:
            continue
        begin = max(time[first], start) + SWEEP_SETTLE_S
        result.append((int(code[first]), begin, float(time[last - 1])))
    return result


def longest_run(inside):
    # Return the first and last index of the longest true run
    edges = np.diff(np.concatenate(([0], inside.astype(int), [0])))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0]
    if len(starts) == 0:
        return 0, 0
    longest = int(np.argmax(stops - starts))
    return int(starts[longest]), int(stops[longest] - 1)


def measure_sweep(waves):
    # Frequency and tap phase at every code
    half = supply(waves) / 2
    start = enable_time(waves, half)
    runs = segments(waves["time"], decode(waves, half), start)
    codes = [code for code, _, _ in runs]
    if sorted(codes) != list(range(32)):
        raise MeasureError(f"sweep holds codes {codes}, expected 0 to 31 once each")
    table = {}
    for code, begin, stop in runs:
        hertz, edges = frequency(waves, half, begin, stop)
        table[code] = (hertz, tap_phase(waves, half, edges))
    return table


def summarize_sweep(table):
    # Range, steps and worst tap phase over the codes
    hertz = np.array([table[code][0] for code in range(32)])
    steps = np.diff(hertz)
    mean_step = (hertz[31] - hertz[0]) / 31
    if mean_step <= 0:
        raise MeasureError("frequency does not rise with the code")
    phases = np.array([table[code][1] for code in range(32)])
    worst = phases[np.argmax(np.abs(phases - TAP_CENTRE))]
    return {
        "fmin_mhz": hertz[0] / 1e6,
        "fmax_mhz": hertz[31] / 1e6,
        "step_max_pct": float(np.max(np.abs(steps))) / TARGET_HZ * 100,
        "msb_step_lsb": float(steps[15] / mean_step),
        "tap_phase": float(worst),
        "nearest": int(np.argmin(np.abs(hertz - TARGET_HZ))),
        "hertz": hertz,
    }


def measure_tune(waves):
    # Tuning slope, duty, start delay and current at one code
    half = supply(waves) / 2
    code = decode(waves, half)
    if np.any(code != code[0]):
        raise MeasureError("trim code changes during the tuning run")
    time = waves["time"]
    start = enable_time(waves, half)
    offset = waves["v(vctrl)"] - waves["v(vmid)"]
    windows = {}
    for name, inside in (("mid", np.abs(offset) < 0.02), ("up", offset > 0.05), ("down", offset < -0.05)):
        first, last = longest_run(inside & (time > start))
        if last - first < 2:
            raise MeasureError(f"no {name} step of vctrl")
        begin = max(time[first], start) + TUNE_SETTLE_S
        stop = float(time[last])
        if stop <= begin:
            raise MeasureError(f"{name} step of vctrl shorter than its settling time")

        # Average vctrl over the window whose frequency is counted, because behind the
        # loop filter it is still settling there
        windows[name] = (begin, stop, average(time, offset, begin, stop))
    rates = {name: frequency(waves, half, begin, stop) for name, (begin, stop, _) in windows.items()}
    swing = windows["up"][2] - windows["down"][2]
    if swing < 0.1:
        raise MeasureError(f"vctrl steps span only {swing * 1e3:.0f} mV")
    hertz, edges = rates["mid"]
    launches = rising(waves, half, start, time[-1])
    if len(launches) == 0:
        raise MeasureError("no vco_out edge after vco_en rises")
    current = -average(time, waves["i(vdd)"], edges[0], edges[-1])
    return {
        "code": int(code[0]),
        "hertz": hertz,
        "kv_mhz_per_v": (rates["up"][0] - rates["down"][0]) / swing / 1e6,
        "duty_pct": duty(waves, half, edges) * 100,
        "start_delay_ns": (launches[0] - start) * 1e9,
        "idd_ua": current * 1e6,
    }


def check_choice(sweep, tune):
    # The tuning run must sit at the code nearest the target
    hertz = sweep["hertz"]
    best = abs(hertz[sweep["nearest"]] - TARGET_HZ)
    used = abs(hertz[tune["code"]] - TARGET_HZ)
    if used > best + 0.002 * TARGET_HZ:
        raise MeasureError(f"tuning run at code {tune['code']}, nearest is code {sweep['nearest']}")


def measure(folder):
    print("vco_post: reading sweep", flush=True)
    sweep = summarize_sweep(measure_sweep(read_wrdata(os.path.join(folder, "sweep.txt"), VECTORS)))
    print("vco_post: reading tuning run", flush=True)
    tune = measure_tune(read_wrdata(os.path.join(folder, "tune.txt"), VECTORS))
    check_choice(sweep, tune)
    print(f"vco_post: code {tune['code']} at {tune['hertz'] / 1e6:.3f} MHz", flush=True)
    for name in ("fmin_mhz", "fmax_mhz", "step_max_pct", "msb_step_lsb"):
        emit(name, sweep[name])
    for name in ("kv_mhz_per_v", "duty_pct"):
        emit(name, tune[name])
    emit("tap_phase", sweep["tap_phase"])
    for name in ("start_delay_ns", "idd_ua"):
        emit(name, tune[name])


if __name__ == "__main__":
    main(measure)
