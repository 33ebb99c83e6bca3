"""PFD bench measures"""

import os

import numpy as np

from wave import MeasureError, average, crossings, emit, main, read_wrdata

VECTORS = ("v(vdd)", "v(hold)", "v(vcoa)", "v(upa)", "v(dna)", "v(vcob)", "v(upb_)", "v(dnb_)",
           "v(vcoc)", "v(upc)", "v(dnc)", "v(xc.rst)", "v(refd)", "v(vcod)", "v(upd)", "v(xd.rst)",
           "i(vdda)")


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


if __name__ == "__main__":
    main(measure)
