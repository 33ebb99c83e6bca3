"""Lock time from the PFD inputs of a whole-circuit run"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

LOCK_LIMIT = 2e-9
LOCK_CYCLES = 32
TARGET_PERIOD = 1 / 27.12e6
TRAJECTORY_CYCLES = (1, 8, 16, 32, 64, 128, 256)
PEAK_CYCLES = 300


def phase_errors(reference_edges, vco_edges):
    # Pair each reference edge with its nearest VCO edge
    if len(vco_edges) == 0:
        raise waveform.MeasureError("no VCO edge")
    index = np.clip(np.searchsorted(vco_edges, reference_edges), 1, len(vco_edges) - 1)
    before = vco_edges[index - 1]
    after = vco_edges[index]
    nearest = np.where(np.abs(after - reference_edges) < np.abs(before - reference_edges), after, before)
    if len(vco_edges) == 1:
        nearest = np.full_like(reference_edges, vco_edges[0])
    return nearest - reference_edges


def lock_time(reference_edges, vco_edges, start, limit=LOCK_LIMIT, cycles=LOCK_CYCLES):
    # Return the end of the first run of cycles under limit, after start
    reference_edges = reference_edges[reference_edges > start]
    if len(reference_edges) < cycles:
        raise waveform.MeasureError("fewer reference edges than one lock run")
    errors = phase_errors(reference_edges, vco_edges)
    run = 0
    for edge, error in zip(reference_edges, errors):
        run = run + 1 if abs(error) < limit else 0
        if run == cycles:
            return edge - start
    raise waveform.MeasureError(f"no {cycles} consecutive cycles under {limit * 1e9:g} ns in the record")


def first_cycle(reference_edges, vco_edges, start):
    # Return the first VCO edge after the close less its nearest reference edge
    vco_edges = vco_edges[vco_edges > start]
    if len(vco_edges) == 0:
        raise waveform.MeasureError("no VCO edge after the close")
    if len(reference_edges) == 0:
        raise waveform.MeasureError("no reference edge")
    nearest = reference_edges[np.argmin(np.abs(reference_edges - vco_edges[0]))]
    return float(vco_edges[0] - nearest)


def cycle_errors(reference_edges, vco_edges, start, span=PEAK_CYCLES):
    # Return the phase error at cycles 1 to span after the close
    # Cycle 1 is the reference edge nearest the first VCO edge after start, as in first_cycle.
    after = vco_edges[vco_edges > start]
    if len(after) == 0 or len(reference_edges) == 0:
        raise waveform.MeasureError("no VCO or reference edge after the close")
    first = int(np.argmin(np.abs(reference_edges - after[0])))
    reference_edges = reference_edges[first:]
    if len(reference_edges) < span:
        raise waveform.MeasureError(f"{len(reference_edges)} reference edges after the close, "
                                    f"fewer than {span}")
    return phase_errors(reference_edges[:span], vco_edges)


def trajectory(reference_edges, vco_edges, start, cycles=TRAJECTORY_CYCLES, span=PEAK_CYCLES):
    # Return the phase error at the given cycles after the close, and the peak
    # The peak is the error of largest size from cycle 2 to cycle span, so that the ring's
    # restart from rest does not stand for the loop's overshoot.
    errors = cycle_errors(reference_edges, vco_edges, start, span)
    at = {cycle: float(errors[cycle - 1]) for cycle in cycles}
    later = errors[1:]
    return at, float(later[np.argmax(np.abs(later))])


def close_offset(time, vmid, vctrl, hold, threshold, after):
    # Return vmid - vctrl where hold first falls after the given time
    falls = waveform.crossings(time, hold, threshold, "fall")
    falls = falls[falls > after]
    if len(falls) == 0:
        raise waveform.MeasureError("hold never falls after cal_done")
    return float(np.interp(falls[0], time, vmid) - np.interp(falls[0], time, vctrl))


def close_error(vco_edges, start, skip=1, periods=4):
    # Return the frequency error of the first periods after the close, against 27.12 MHz
    vco_edges = vco_edges[vco_edges > start]
    if len(vco_edges) < skip + periods + 1:
        raise waveform.MeasureError("too few VCO edges after the close")
    span = vco_edges[skip + periods] - vco_edges[skip]
    return (periods / span * TARGET_PERIOD - 1) * 100


def level():
    # Return the logic threshold for the run's supply
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise waveform.MeasureError("SIGNOFF_VDD is not set")
    return float(supply) / 2


def measure(folder):
    # Measure lock time and the settled phase error
    waves = waveform.read_wrdata(os.path.join(folder, "lock.txt"),
                                 ("v(cal_done)", "v(xcore.ref2x)", "v(xcore.vco_out)", "v(xcore.hold)",
                                  "v(xcore.vmid)", "v(xcore.vctrl)"))
    time = waves["time"]
    threshold = level()
    done = waveform.crossings(time, waves["v(cal_done)"], threshold, "rise")
    if len(done) == 0:
        raise waveform.MeasureError("cal_done never rises")
    reference = waveform.crossings(time, waves["v(xcore.ref2x)"], threshold, "rise")
    vco = waveform.crossings(time, waves["v(xcore.vco_out)"], threshold, "rise")
    print(f"cal_done at {done[0] * 1e6:.3f} us, {len(reference)} reference and {len(vco)} VCO edges")
    locked = lock_time(reference, vco, done[0])
    settled = phase_errors(reference[-LOCK_CYCLES:], vco)
    waveform.emit("lock_time_us", locked * 1e6)
    waveform.emit("phase_error_ns", float(np.mean(settled)) * 1e9)
    waveform.emit("first_phase_error_ns", first_cycle(reference, vco, done[0]) * 1e9)
    waveform.emit("close_error_pct", close_error(vco, done[0]))
    offset = close_offset(time, waves["v(xcore.vmid)"], waves["v(xcore.vctrl)"], waves["v(xcore.hold)"],
                          threshold, done[0])
    waveform.emit("close_offset_mv", offset * 1e3)
    at, peak = trajectory(reference, vco, done[0])
    for cycle, error in at.items():
        waveform.emit(f"phase_c{cycle}_ns", error * 1e9)
    waveform.emit("phase_peak_ns", peak * 1e9)


if __name__ == "__main__":
    waveform.main(measure)
