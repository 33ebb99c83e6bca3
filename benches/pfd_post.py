"""PFD bench measures"""

import os

import numpy as np

from waveform import MeasureError, average, crossings, emit, main, read_wrdata

VECTORS = ("v(vdd)", "v(hold)", "v(vcoa)", "v(upa)", "v(dna)", "v(vcob)", "v(upb_)", "v(dnb_)",
           "v(vcoc)", "v(upc)", "v(dnc)", "v(xc.rst)", "v(refd)", "v(vcod)", "v(upd)", "v(xd.rst)",
           "i(vdda)")
SLOW_VECTORS = ("v(vdd)", "v(refe)", "v(vcoe)", "v(upe)", "v(upbe)", "v(dne)", "v(dnbe)",
                "v(reff)", "v(vcof)", "v(upf)", "v(upbf)", "v(dnf)", "v(dnbf)")
SLOW_PARTS = (("v(refe)", "v(vcoe)", "v(upe)", "v(upbe)", "v(dne)", "v(dnbe)"),
              ("v(reff)", "v(vcof)", "v(upf)", "v(upbf)", "v(dnf)", "v(dnbf)"))
START_DELAY = 2e-9
SETTLE = 1e-9
GRID = 50e-12


def pulses(time, value, level):
    # Pair each rising crossing with the falling crossing that follows it
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def widths(found):
    return np.array([stop - start for start, stop in found])


def period(edges):
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} VCO edges")
    return float(np.median(np.diff(edges)))


def lock_part(time, waves, vco, up, dn, level, release):
    # Measure one part with the VCO leading, after hold is released
    up_pulses = [p for p in pulses(time, waves[up], level) if p[0] > release]
    dn_pulses = [p for p in pulses(time, waves[dn], level) if p[0] > release]
    both = np.minimum(waves[up], waves[dn])
    overlaps = [p for p in pulses(time, both, level) if p[0] > release]
    if len(dn_pulses) < 3 or len(up_pulses) < 3 or len(overlaps) < 3:
        raise MeasureError(f"{dn}: too few pulses after hold release")
    if len(up_pulses) != len(dn_pulses):
        raise MeasureError(f"{up} and {dn}: {len(up_pulses)} against {len(dn_pulses)} pulses")
    return widths(dn_pulses), widths(up_pulses), widths(overlaps)


def spurious(time, clock, output, level):
    # Count output rises with no clock rise of their own shortly before
    clock_rises = crossings(time, clock, level, "rise")
    count = 0
    previous = -np.inf
    for rise in crossings(time, output, level, "rise"):
        earlier = clock_rises[clock_rises <= rise]
        if not len(earlier) or rise - earlier[-1] > START_DELAY or earlier[-1] <= previous:
            count += 1
        else:
            previous = earlier[-1]
    return count


def settled(time, value, level):
    # Return the highest low and the lowest high level held for SETTLE, away from mid-rail crossings
    grid = np.arange(time[0], time[-1], GRID)
    sampled = np.interp(grid, time, value)
    edges = np.sort(np.concatenate(([time[0], time[-1]], crossings(time, value, level, "rise"),
                                    crossings(time, value, level, "fall"))))
    after = np.clip(np.searchsorted(edges, grid), 0, len(edges) - 1)
    before = np.clip(after - 1, 0, len(edges) - 1)
    quiet = np.minimum(np.abs(grid - edges[after]), np.abs(grid - edges[before])) >= SETTLE
    span = int(round(SETTLE / GRID)) + 1
    if len(grid) < span:
        raise MeasureError("record shorter than the settling time")
    windows = np.lib.stride_tricks.sliding_window_view(sampled, span)
    calm = np.lib.stride_tricks.sliding_window_view(quiet, span).all(axis=1)
    low = calm & (windows.max(axis=1) < level)
    high = calm & (windows.min(axis=1) > level)
    low_level = float(windows[low].min(axis=1).max()) if low.any() else -np.inf
    high_level = float(windows[high].max(axis=1).min()) if high.any() else np.inf
    return low_level, high_level


def slow_edges(waves, level):
    # Check the slow-edge parts for spurious pulses and outputs stuck between the rails
    time = waves["time"]
    count, low_max, high_min = 0, -np.inf, np.inf
    for ref, vco, up, upb, dn, dnb in SLOW_PARTS:
        ref_rises = len(crossings(time, waves[ref], level, "rise"))
        vco_rises = len(crossings(time, waves[vco], level, "rise"))
        up_rises = len(crossings(time, waves[up], level, "rise"))
        dn_rises = len(crossings(time, waves[dn], level, "rise"))
        if 2 * up_rises < ref_rises or 2 * dn_rises < vco_rises:
            raise MeasureError(f"{up} and {dn}: {up_rises} and {dn_rises} pulses for "
                               f"{ref_rises} and {vco_rises} clock edges")
        count += spurious(time, waves[ref], waves[up], level)
        count += spurious(time, waves[vco], waves[dn], level)
        for name in (up, upb, dn, dnb):
            low, high = settled(time, waves[name], level)
            low_max, high_min = max(low_max, low), min(high_min, high)
    return count, low_max, high_min


def measure(folder):
    waves = read_wrdata(os.path.join(folder, "pfd.txt"), VECTORS)
    time = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"]))
    level = vdd / 2

    # Check hold and find its release
    hold_falls = crossings(time, waves["v(hold)"], level, "fall")
    if len(hold_falls) != 1:
        raise MeasureError(f"hold falls {len(hold_falls)} times, expected once")
    release = hold_falls[0]
    held = 0
    for name in ("v(upa)", "v(dna)", "v(upb_)", "v(dnb_)", "v(upc)", "v(dnc)"):
        held += int(np.sum(crossings(time, waves[name], level, "rise") < release))
    emit("hold_pulses", held)

    # Measure lock with the VCO leading by 1 ns and by 10 ns
    dn_1, up_1, both_1 = lock_part(time, waves, "v(vcoa)", "v(upa)", "v(dna)", level, release)
    dn_10, up_10, both_10 = lock_part(time, waves, "v(vcob)", "v(upb_)", "v(dnb_)", level, release)
    emit("dn_1ns_ns", float(np.mean(dn_1)) * 1e9)
    emit("dn_10ns_ns", float(np.mean(dn_10)) * 1e9)
    emit("up_width_ns", float(max(up_1.max(), up_10.max())) * 1e9)
    emit("reset_pulse_ns", float(min(both_1.min(), both_10.min())) * 1e9)

    # Find the DN pulse that the time-out ended
    vco_edges = crossings(time, waves["v(vcoc)"], level, "rise")
    vco_edges = vco_edges[vco_edges > release]
    cycle = period(vco_edges)
    dn_pulses = [p for p in pulses(time, waves["v(dnc)"], level) if p[0] > release]
    if len(dn_pulses) < 3:
        raise MeasureError("too few DN pulses in the missing-edge part")
    longest = max(dn_pulses, key=lambda p: p[1] - p[0])
    emit("timeout_dn_T", (longest[1] - longest[0]) / cycle)

    # Time the end of its reset from the VCO edge that started it
    start = vco_edges[vco_edges <= longest[0]]
    if not len(start):
        raise MeasureError("no VCO edge before the time-out pulse")
    reset_falls = crossings(time, waves["v(xc.rst)"], level, "fall")
    reset_falls = reset_falls[reset_falls > longest[0]]
    if not len(reset_falls):
        raise MeasureError("the time-out reset never ends")
    emit("timeout_end_T", (reset_falls[0] - start[-1]) / cycle)

    # Find the normal reference edge after the extra one
    extra = [p for p in pulses(time, waves["v(upd)"], level) if p[0] > release]
    long_up = [p for p in extra if p[1] - p[0] > cycle / 4]
    emit("long_up_pulses", len(long_up))
    if not long_up:
        raise MeasureError("no UP pulse from the extra reference edge")
    vco_d = crossings(time, waves["v(vcod)"], level, "rise")
    vco_d = vco_d[vco_d > long_up[0][0]]
    if not len(vco_d):
        raise MeasureError("no VCO edge after the extra reference edge")
    ref_d = crossings(time, waves["v(refd)"], level, "rise")
    ref_d = ref_d[ref_d > vco_d[0]]
    reset_d = crossings(time, waves["v(xd.rst)"], level, "fall")
    reset_d = reset_d[reset_d > vco_d[0]]
    if not len(ref_d) or not len(reset_d):
        raise MeasureError("no reference edge or reset end after the extra edge")

    # Time the end of that reset from the edge that it must swallow
    emit("swallow_margin_ns", (reset_d[0] - ref_d[0]) * 1e9)

    # Average the supply current over whole cycles of part a
    edges_a = crossings(time, waves["v(vcoa)"], level, "rise")
    edges_a = edges_a[edges_a > release]
    if len(edges_a) < 3:
        raise MeasureError("too few VCO edges in part a")
    emit("idd_ua", -average(time, waves["i(vdda)"], edges_a[0], edges_a[-1]) * 1e6)

    # Check slow clock edges at fine and at whole-circuit time steps
    count, low_max, high_min = 0, -np.inf, np.inf
    for name in ("pfd_slow.txt", "pfd_coarse.txt", "pfd_in_use.txt"):
        slow = read_wrdata(os.path.join(folder, name), SLOW_VECTORS)
        part_count, part_low, part_high = slow_edges(slow, level)
        print(f"{name}: {part_count} spurious, settled low up to {part_low:.3f} V, "
              f"high down to {part_high:.3f} V", flush=True)
        count, low_max, high_min = count + part_count, max(low_max, part_low), min(high_min, part_high)
    emit("spurious_pulses", count)
    emit("settled_low_max_v", low_max)
    emit("settled_high_min_v", high_min)


if __name__ == "__main__":
    main(measure)
