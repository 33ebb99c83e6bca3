"""Doubler edge measurements"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, average, crossings, emit, main, read_wrdata  # noqa: E402

SETTLE = 300e-9
MATCH_TOLERANCE = 1.5e-9
FLIP_WINDOW = 200e-9
MIN_CLEAN_EDGES = 8


def all_edges(time, value, level):
    # Merge rising and falling crossings into one sorted list
    return np.sort(np.concatenate((crossings(time, value, level, "rise"),
                                   crossings(time, value, level, "fall"))))


def nearest(times, target):
    # Return the entry of times closest to target
    if len(times) == 0:
        raise MeasureError("no edge to compare with")
    return times[np.argmin(np.abs(times - target))]


def clean_figures(waves, level, start, stop):
    # Measure offset, duty and branch delay over the unmodulated cycles
    time = waves["time"]
    cin_rise = crossings(time, waves["v(cin)"], level, "rise")
    cin_fall = crossings(time, waves["v(cin)"], level, "fall")
    cin_all = np.sort(np.concatenate((cin_rise, cin_fall)))
    cin_all = cin_all[(cin_all > start) & (cin_all < stop)]
    if len(cin_all) < MIN_CLEAN_EDGES:
        raise MeasureError(f"only {len(cin_all)} clean cin edges")
    ref_rise = crossings(time, waves["v(ref2x)"], level, "rise")
    ref_fall = crossings(time, waves["v(ref2x)"], level, "fall")

    offsets = np.array([nearest(ref_rise, edge) - edge for edge in cin_all])

    high = 0.0
    total = 0.0
    rises = ref_rise[(ref_rise > start) & (ref_rise < stop)]
    for first, second in zip(rises[:-1], rises[1:]):
        falls = ref_fall[(ref_fall > first) & (ref_fall < second)]
        if len(falls) != 1:
            raise MeasureError(f"ref2x has {len(falls)} falling edges in one clean cycle")
        high += falls[0] - first
        total += second - first
    if total <= 0:
        raise MeasureError("no complete clean ref2x cycle")

    delays = {}
    for edge in ("rise", "fall"):
        cin_edges = cin_rise if edge == "rise" else cin_fall
        cin_edges = cin_edges[(cin_edges > start) & (cin_edges < stop)]
        branch = crossings(time, waves["v(xdbl.dly)"], level, edge)
        values = []
        for cin_edge in cin_edges:
            later = branch[branch > cin_edge]
            if len(later):
                values.append(later[0] - cin_edge)
        if not values:
            raise MeasureError(f"delayed branch never makes a {edge} edge")
        delays[edge] = float(np.median(values))

    return {
        "offsets": offsets,
        "edge_offset": float(np.max(np.abs(offsets))),
        "duty": high / total,
        "delay_rise": delays["rise"],
        "delay_fall": delays["fall"],
    }


def classify(expected, actual, tolerance=MATCH_TOLERANCE):
    # Sort rising edges into matched, extra, missing and early
    expected = sorted(expected)
    matched = [False] * len(expected)
    unmatched = []
    for edge in sorted(actual):
        candidates = [index for index, value in enumerate(expected)
                      if not matched[index] and abs(edge - value) <= tolerance]
        if candidates:
            matched[min(candidates, key=lambda index: abs(edge - expected[index]))] = True
        else:
            unmatched.append(edge)

    extra = []
    early = []
    for edge in unmatched:
        following = [index for index, value in enumerate(expected) if value > edge]
        if following and not matched[following[0]]:
            matched[following[0]] = True
            early.append((edge, expected[following[0]] - edge))
        else:
            extra.append(edge)
    missing = [value for index, value in enumerate(expected) if not matched[index]]
    return extra, missing, early


def flip_results(waves, level, latency):
    # Compare ref2x rising edges near each flip with the clean pattern
    time = waves["time"]
    carrier_edges = all_edges(time, waves["v(car)"], level)
    flips = all_edges(time, waves["v(data)"], level)
    ref_rise = crossings(time, waves["v(ref2x)"], level, "rise")
    results = []
    for flip in flips:
        before = carrier_edges[carrier_edges <= flip + 0.1e-9]
        if len(before) == 0:
            raise MeasureError(f"flip at {flip * 1e9:.2f} ns precedes the carrier")
        origin = before[-1]
        if origin + FLIP_WINDOW > time[-1]:
            raise MeasureError(f"flip at {flip * 1e9:.2f} ns is too close to the end of the run")
        expected = carrier_edges[(carrier_edges >= origin) & (carrier_edges <= origin + FLIP_WINDOW)] + latency
        low = origin + latency - 2 * MATCH_TOLERANCE
        high = origin + FLIP_WINDOW + latency + MATCH_TOLERANCE
        actual = ref_rise[(ref_rise > low) & (ref_rise < high)]
        extra, missing, early = classify(expected, actual)
        results.append({
            "x": flip - origin,
            "origin": origin,
            "actual": actual,
            "extra": extra,
            "missing": missing,
            "early": early,
        })
    return results


def spacing(waves, level):
    # Return the mean shorter and longer of alternating ref2x rise intervals
    time = waves["time"]
    rises = crossings(time, waves["v(ref2x)"], level, "rise")
    rises = rises[rises > SETTLE]
    if len(rises) < 5:
        raise MeasureError("too few ref2x edges to measure the spacing")
    intervals = np.diff(rises)
    first = float(np.mean(intervals[0::2]))
    second = float(np.mean(intervals[1::2]))
    return min(first, second), max(first, second)


def measure(folder):
    # Read the flip run
    waves = read_wrdata(os.path.join(folder, "doubler_flips.txt"),
                        ["v(car)", "v(data)", "v(cin)", "v(ref2x)", "v(xdbl.dly)",
                         "i(vddbuf)", "i(vdddbl)"])
    time = waves["time"]
    level = 0.5 * float(np.max(waves["v(car)"]))
    if level < 0.5:
        raise MeasureError("carrier never reaches a logic level")
    flips = all_edges(time, waves["v(data)"], level)
    if len(flips) == 0:
        raise MeasureError("the data source makes no flip")
    stop = flips[0] - 20e-9
    print(f"clean window {SETTLE * 1e9:.0f} to {stop * 1e9:.0f} ns, {len(flips)} flips", flush=True)

    # Clean-carrier figures
    clean = clean_figures(waves, level, SETTLE, stop)
    emit("edge_offset_ns", clean["edge_offset"] * 1e9)
    emit("duty_pct", clean["duty"] * 100)
    print(f"branch delay rise {clean['delay_rise'] * 1e9:.3f} ns, fall {clean['delay_fall'] * 1e9:.3f} ns")
    emit("delay_ns", 0.5 * (clean["delay_rise"] + clean["delay_fall"]) * 1e9)
    emit("idd_ua", -average(time, waves["i(vdddbl)"], SETTLE, stop) * 1e6)
    emit("buffer_idd_ua", -average(time, waves["i(vddbuf)"], SETTLE, stop) * 1e6)

    # Latency of the clean pattern from the source carrier
    carrier_edges = all_edges(time, waves["v(car)"], level)
    carrier_edges = carrier_edges[(carrier_edges > SETTLE) & (carrier_edges < stop)]
    ref_rise = crossings(time, waves["v(ref2x)"], level, "rise")
    latency = float(np.median([nearest(ref_rise, edge) - edge for edge in carrier_edges]))
    print(f"clean ref2x latency from the source carrier {latency * 1e9:.3f} ns")

    # Edge list per flip position
    totals = {"extra": 0, "missing": 0, "early": 0}
    for result in flip_results(waves, level, latency):
        rises = " ".join(f"{(edge - result['origin']) * 1e9:.2f}" for edge in result["actual"])
        early = " ".join(f"{shift * 1e9:.1f}" for _, shift in result["early"])
        print(f"flip x = {result['x'] * 1e9:5.2f} ns: ref2x rises at {rises} ns;"
              f" extra {len(result['extra'])}, missing {len(result['missing'])},"
              f" early {len(result['early'])}" + (f" by {early} ns" if early else ""), flush=True)
        for key in totals:
            totals[key] += len(result[key])
    emit("extra_edges", totals["extra"])
    emit("missing_edges", totals["missing"])
    emit("early_edges", totals["early"])

    # Unequal carrier duty
    for duty in ("48", "52"):
        waves = read_wrdata(os.path.join(folder, f"doubler_duty{duty}.txt"), ["v(car)", "v(ref2x)"])
        short, long = spacing(waves, level)
        emit(f"duty{duty}_spacing_short_ns", short * 1e9)
        emit(f"duty{duty}_spacing_long_ns", long * 1e9)


if __name__ == "__main__":
    main(measure)
