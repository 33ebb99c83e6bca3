"""Block runs and parameter file for the real-number model"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
from waveform import MeasureError, crossings, read_wrdata  # noqa: E402
from pfd_post import pulses  # noqa: E402

TARGET_HZ = 27.12e6
CODES = 32

# Schedule of the VCO table runs
# A sweep steps the codes of one half of the range, each with a window at vdd/2 after 300 ns
# of settling. Every code step kicks the mirror's gate and summing nodes, and the period then
# settles with a time constant near 70 ns whatever the bits switched, so a shorter wait does
# not serve (design-failure note on the VCO trim settling). A gain run holds one code and steps
# vctrl 25 mV and 100 mV either side after its window at vdd/2, and stops the ring early in
# its slot to time the restart. The pair's gain is higher near balance than its chord over
# 100 mV, and the loop works within about 20 mV of vmid, so the table keeps both.
SETTLE_CODE = 300e-9
SETTLE_TUNE = 150e-9
WINDOW = 200e-9
MIDDLE_OFFSETS = (0.0,)
TUNE_OFFSETS = (0.0, 0.025, -0.025, 0.1, -0.1)
STOP_START = 20e-9
STOP_WIDTH = 147.5e-9
SCHEDULE_EDGE = 200e-12
FLAT_TOLERANCE = 2e-3
RESOLUTION_LIMIT = 1e-3
EDGE_GUARD = 1e-9


class Slot:
    def __init__(self, code, origin, settle, offsets, restart):
        self.code = code
        self.origin = origin
        self.settle = settle
        self.offsets = offsets
        self.restart = restart

    def window_start(self, index):
        return self.origin + self.settle + index * (WINDOW + SETTLE_TUNE)

    @property
    def end(self):
        return self.window_start(len(self.offsets) - 1) + WINDOW


def sweep_slots(half):
    # Codes 16 half to 16 half + 15, each with a window at vdd/2
    slots = []
    for index in range(16):
        origin = slots[-1].end if slots else 0.0
        slots.append(Slot(16 * half + index, origin, SETTLE_CODE, MIDDLE_OFFSETS, False))
    return slots


def gain_slots(code):
    return [Slot(code, 0.0, SETTLE_CODE, TUNE_OFFSETS, True)]


def pwl(points):
    if len(points) == 1:
        return f"dc {points[0][1]:.6g}"
    return "pwl(" + " ".join(f"{t:.4e} {v:.6g}" for t, v in points) + ")"


def write_schedule(path, slots, vdd):
    # Write the trim, enable and control sources of the table deck for these slots
    bits = {bit: [(0.0, vdd * ((slots[0].code >> bit) & 1))] for bit in range(5)}
    control = [(0.0, vdd / 2 + slots[0].offsets[0])]
    enable = [(0.0, vdd)]
    for slot in slots:
        for bit, points in bits.items():
            level = vdd * ((slot.code >> bit) & 1)
            if level != points[-1][1]:
                points.extend([(slot.origin, points[-1][1]), (slot.origin + SCHEDULE_EDGE, level)])
        for index, offset in enumerate(slot.offsets):
            level = vdd / 2 + offset
            if level != control[-1][1]:
                change = slot.window_start(index) - (SETTLE_TUNE if index else slot.settle)
                control.extend([(change, control[-1][1]), (change + SCHEDULE_EDGE, level)])
        if slot.restart:
            stop = slot.origin + STOP_START
            enable.extend([(stop, vdd), (stop + SCHEDULE_EDGE, 0.0), (stop + STOP_WIDTH, 0.0),
                           (stop + STOP_WIDTH + SCHEDULE_EDGE, vdd)])
    with open(path, "w") as handle:
        handle.write("* Stimulus of the VCO table run, written by benches/model.py\n")
        handle.write(f".csparam sweep_end={slots[-1].end:.4e}\n")
        for bit, points in bits.items():
            handle.write(f"Vt{bit} trim_src{bit} 0 {pwl(points)}\n")
        handle.write(f"Vctl vctl_src 0 {pwl(control)}\n")
        handle.write(f"Ven en_src 0 {pwl(enable)}\n")


VCO_VECTORS = ("v(vco_out)", "v(tap)", "v(vco_en)", "v(vctrl)", "v(vmid)", "v(carrier_out)",
               "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")
TRIM_BITS = ("v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")


def sample(time, value, at):
    return float(np.interp(at, time, value))


def window_frequency(edges, start, stop):
    # Average frequency over the whole periods inside one window
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two rising edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    hertz = (len(inside) - 1) / (inside[-1] - inside[0])
    # A transient run has no noise, so the periods scatter only by the error of each edge's
    # time, and the window's mean, set by its first and last edges, carries that error once.
    periods = np.diff(inside)
    if len(periods) > 1:
        spread = float(np.std(periods, ddof=1) / len(periods) / np.mean(periods))
        if spread > RESOLUTION_LIMIT:
            raise MeasureError(f"periods in the window from {start * 1e9:.1f} ns scatter by "
                               f"{spread * 100:.3f}% on their mean")
    return hertz, inside


def trim_code(waves, at, half):
    code = 0
    for name in TRIM_BITS:
        code = 2 * code + int(sample(waves["time"], waves[name], at) > half)
    return code


def vco_table(waves, slots):
    # Frequency at every slot's code and control voltage, restart delay and divider delay
    time = waves["time"]
    vdd = 2 * float(np.median(waves["v(vmid)"]))
    half = vdd / 2
    if time[-1] < slots[-1].end - 1e-9:
        raise MeasureError(f"VCO record ends at {time[-1] * 1e6:.2f} us, short of {len(slots)} slots")
    vco_rise = crossings(time, waves["v(vco_out)"], half, "rise")
    tap_rise = crossings(time, waves["v(tap)"], half, "rise")
    enable_rise = crossings(time, waves["v(vco_en)"], half, "rise")
    carrier = np.sort(np.concatenate((crossings(time, waves["v(carrier_out)"], half, "rise"),
                                      crossings(time, waves["v(carrier_out)"], half, "fall"))))
    table = {}
    starts = {}
    taps = {}
    divider = []
    vmid = []
    for number, slot in enumerate(slots):
        code = trim_code(waves, slot.window_start(0), half)
        if code != slot.code:
            raise MeasureError(f"slot {number} holds trim code {code}, expected {slot.code}")

        # Restart delay from the enable edge of this slot
        if slot.restart:
            enables = enable_rise[(enable_rise > slot.origin) & (enable_rise < slot.window_start(0))]
            if len(enables) != 1:
                raise MeasureError(f"{len(enables)} vco_en rising edges in slot {number}")
            after = vco_rise[vco_rise > enables[0]]
            if not len(after) or after[0] > slot.window_start(0):
                raise MeasureError(f"no VCO edge after the restart in slot {number}")
            starts[code] = float(after[0] - enables[0])

        points = []
        for index, offset in enumerate(slot.offsets):
            begin = slot.window_start(index)
            # Stop short of the window's end, where the next code or vctrl step begins
            stop = begin + WINDOW - EDGE_GUARD
            mask = (time >= begin) & (time <= stop)
            level = waves["v(vctrl)"][mask]
            if not len(level) or np.ptp(level) > FLAT_TOLERANCE * 10:
                raise MeasureError(f"vctrl not steady in slot {number}, window {index}")
            if abs(float(np.mean(level)) - half - offset) > FLAT_TOLERANCE * 10:
                raise MeasureError(f"vctrl in slot {number}, window {index} is not vdd/2 {offset * 1e3:+.0f} mV")
            hertz, edges = window_frequency(vco_rise, begin, stop)
            points.append((float(np.mean(level)), hertz))
            vmid.append(float(np.mean(waves["v(vmid)"][mask])))

            # Tap phase and divider delay at the middle point
            if index == 0:
                phases = []
                for first, second in zip(edges[:-1], edges[1:]):
                    between = tap_rise[(tap_rise > first) & (tap_rise <= second)]
                    if len(between) != 1:
                        raise MeasureError(f"{len(between)} tap edges in one period of slot {number}")
                    phases.append((between[0] - first) / (second - first))
                taps[code] = float(np.mean(phases))
                for first, second in zip(edges[:-1], edges[1:]):
                    toggles = carrier[(carrier > first) & (carrier <= second)]
                    if len(toggles) != 1:
                        raise MeasureError(f"divider makes {len(toggles)} edges in one VCO period "
                                           f"of slot {number}")
                    divider.append(float(toggles[0] - first))
        points.sort()
        table[code] = points
    return {
        "table": table,
        "start": starts,
        "tap": taps,
        "divider_delay": float(np.median(divider)),
        "vmid": float(np.mean(vmid)),
        "vdd": vdd,
    }


def gain_codes(middle):
    # The code nearest 27.12 MHz at vmid and its neighbours, where the gain is measured
    nearest = min(middle, key=lambda code: abs(middle[code] - TARGET_HZ))
    return [code for code in (nearest - 1, nearest, nearest + 1) if code in middle]


def full_table(middle, gains):
    # Give every code three points: its frequency at vmid, shaped by the nearest measured gain
    # middle maps code to (vctrl, hertz) at vmid, gains maps a measured code to its points.
    if not gains:
        raise MeasureError("no code has a measured gain")
    table = {}
    for code, (level, hertz) in middle.items():
        source = min(gains, key=lambda measured: (abs(measured - code), measured))
        points = gains[source]
        volts = [v for v, _ in points]
        if not volts[0] < level < volts[-1]:
            raise MeasureError(f"vmid {level:.4f} V lies outside the gain run of code {source}")
        anchor = float(np.interp(level, volts, [f for _, f in points]))
        table[code] = [(v, hertz * f / anchor) for v, f in points]
    return table


# Doubler run
DOUBLER_VECTORS = ("v(car)", "v(data)", "v(carrier_in)", "v(ref2x)", "v(xdbl.rc)", "v(xdbl.sch)")
FLIP_OFFSETS = (0.0, 1e-9, 20e-9, 30e-9)
EDGES_BEFORE = 150e-9
EDGES_AFTER = 250e-9
CLEAN_START = 100e-9
FIT_MARGIN = 0.05


def both_edges(time, value, level):
    return np.sort(np.concatenate((crossings(time, value, level, "rise"),
                                   crossings(time, value, level, "fall"))))


def fit_rail_tau(time, value, target):
    # Fit v = target + (v0 - target) exp(-t / tau) by a straight line through log |v - target|
    distance = np.abs(value - target)
    if len(time) < 4 or np.any(distance <= 0):
        raise MeasureError("too few samples or a sample on the rail in an RC segment")
    slope, _ = np.polyfit(time, np.log(distance), 1)
    if slope >= 0:
        raise MeasureError("the RC node moves away from its rail")
    return -1.0 / slope


def doubler_figures(waves, vdd, flips):
    # Time constant, thresholds and delay on the clean carrier, edges around each flip
    time = waves["time"]
    level = vdd / 2
    if len(flips) != len(FLIP_OFFSETS):
        raise MeasureError(f"{len(flips)} flip times, expected {len(FLIP_OFFSETS)}")
    stop = flips[0] - 20e-9
    carrier = both_edges(time, waves["v(carrier_in)"], level)
    source = both_edges(time, waves["v(car)"], level)
    rises_in = crossings(time, waves["v(carrier_in)"], level, "rise")
    ref_rise = crossings(time, waves["v(ref2x)"], level, "rise")
    sch_rise = crossings(time, waves["v(xdbl.sch)"], level, "rise")
    sch_fall = crossings(time, waves["v(xdbl.sch)"], level, "fall")
    clean = carrier[(carrier > CLEAN_START) & (carrier < stop)]
    if len(clean) < 6:
        raise MeasureError(f"only {len(clean)} clean carrier edges")

    # Remaining delay, input edge to the ref2x rise that it makes
    delays = []
    for edge in clean:
        later = ref_rise[ref_rise > edge]
        if not len(later) or later[0] - edge > 5e-9:
            raise MeasureError(f"no ref2x rise within 5 ns of the carrier edge at {edge * 1e9:.2f} ns")
        delays.append(later[0] - edge)

    # RC node from each clean edge until the Schmitt output switches
    taus = []
    high = []
    low = []
    rc = waves["v(xdbl.rc)"]
    for edge in clean:
        rising_input = np.any(np.isclose(rises_in, edge))
        switch = sch_rise if rising_input else sch_fall
        later = switch[switch > edge]
        if not len(later):
            raise MeasureError(f"the Schmitt output never follows the edge at {edge * 1e9:.2f} ns")
        crossing = later[0]
        voltage = float(np.interp(crossing, time, rc))
        # The RC node is driven inverted, so the model's node is the supply less this one
        if rising_input:
            high.append(vdd - voltage)
        else:
            low.append(vdd - voltage)
        target = 0.0 if rising_input else vdd
        mask = (time > edge + 1e-9) & (time < crossing)
        segment = rc[mask]
        keep = np.abs(segment - target) > FIT_MARGIN * vdd
        taus.append(fit_rail_tau(time[mask][keep], segment[keep], target))
    if not high or not low:
        raise MeasureError("the clean carrier gives no edge of one direction")

    # Kit cell delay from the source carrier to carrier_in
    kit = []
    for edge in clean:
        before = source[source < edge]
        kit.append(edge - before[-1])
    kit_delay = float(np.median(kit))

    edges = {}
    for offset, flip in zip(FLIP_OFFSETS, flips):
        origin = flip + kit_delay
        near = ref_rise[(ref_rise > origin - EDGES_BEFORE) & (ref_rise < origin + EDGES_AFTER)]
        if origin + EDGES_AFTER > time[-1]:
            raise MeasureError("the doubler record ends inside the last flip's window")
        edges[offset] = list(near - origin)
    return {
        "tau": float(np.mean(taus)),
        "vth_high": float(np.median(high)),
        "vth_low": float(np.median(low)),
        "delay": float(np.median(delays)),
        "kit_delay": kit_delay,
        "edges": edges,
    }


def read_edge_list(path):
    # Read lines of FLIP_OFFSET_S EDGE_TIME_S into lists by offset
    if not os.path.isfile(path):
        raise MeasureError(f"missing edge list {path}")
    edges = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            fields = text.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                offset, edge = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
            if not (math.isfinite(offset) and math.isfinite(edge)):
                raise MeasureError(f"{path}:{number}: non-finite value")
            key = next((known for known in FLIP_OFFSETS if abs(known - offset) < 0.1e-9), None)
            if key is None:
                raise MeasureError(f"{path}:{number}: flip offset {offset:g} s is not one of the four")
            edges.setdefault(key, []).append(edge)
    return edges


def edge_difference(model_edges, transistor_edges, before=EDGES_BEFORE, after=EDGES_AFTER):
    # Largest distance from an edge of either list to the nearest edge of the other
    margin = 5e-9
    worst = 0.0
    for offset in FLIP_OFFSETS:
        if not model_edges.get(offset) or not transistor_edges.get(offset):
            raise MeasureError(f"no edges for the flip {offset * 1e9:g} ns after a carrier edge")
        ours = np.array(sorted(model_edges[offset]))
        theirs = np.array(sorted(transistor_edges[offset]))
        for first, second in ((ours, theirs), (theirs, ours)):
            inside = first[(first > -before + margin) & (first < after - margin)]
            for edge in inside:
                worst = max(worst, float(np.min(np.abs(second - edge))))
    return worst


# PFD run
PFD_VECTORS = ("v(hold)", "v(refa)", "v(vcoa)", "v(upa)", "v(dna)", "v(refc)", "v(vcoc)",
               "v(tapc)", "v(upc)", "v(dnc)")
PFD_PERIOD = 36.87e-9


def clock_to_output(clock, outputs, limit=5e-9):
    # Delay from each output rise back to the clock rise before it
    delays = []
    for rise, _ in outputs:
        before = clock[clock <= rise]
        if len(before) and rise - before[-1] < limit:
            delays.append(rise - before[-1])
    if not delays:
        raise MeasureError("no output pulse follows its clock")
    return float(np.median(delays))


def pfd_figures(waves, vdd, tap_phase):
    time = waves["time"]
    level = vdd / 2
    falls = crossings(time, waves["v(hold)"], level, "fall")
    if len(falls) != 1:
        raise MeasureError(f"hold falls {len(falls)} times, expected once")
    release = falls[0]

    # Locked part, VCO leading by 1 ns
    up = [p for p in pulses(time, waves["v(upa)"], level) if p[0] > release]
    dn = [p for p in pulses(time, waves["v(dna)"], level) if p[0] > release]
    both = [p for p in pulses(time, np.minimum(waves["v(upa)"], waves["v(dna)"]), level) if p[0] > release]
    if len(up) < 3 or len(dn) < 3 or len(both) < 3:
        raise MeasureError("too few PFD pulses after hold release")
    up_delay = clock_to_output(crossings(time, waves["v(refa)"], level, "rise"), up)
    dn_delay = clock_to_output(crossings(time, waves["v(vcoa)"], level, "rise"), dn)
    reset = float(np.median([stop - start for start, stop in both]))

    # Missing reference edge, the DN pulse that the tap ends
    vco = crossings(time, waves["v(vcoc)"], level, "rise")
    taps = crossings(time, waves["v(tapc)"], level, "rise")
    dn_c = [p for p in pulses(time, waves["v(dnc)"], level) if p[0] > release]
    if len(dn_c) < 3:
        raise MeasureError("too few DN pulses in the missing-edge part")
    start, stop = max(dn_c, key=lambda p: p[1] - p[0])
    if stop - start < PFD_PERIOD / 2:
        raise MeasureError("no DN pulse is ended by the time-out")
    fired = taps[taps < stop]
    began = vco[vco <= start]
    if not len(fired) or not len(began):
        raise MeasureError("no tap or VCO edge before the time-out")
    tap_to_reset = stop - fired[-1]
    return {
        "delay": 0.5 * (up_delay + dn_delay),
        "up_delay": up_delay,
        "dn_delay": dn_delay,
        "reset": reset,
        "tap_to_reset": float(tap_to_reset),
        "bench_timeout_t": float((stop - began[-1]) / PFD_PERIOD),
        "timeout_t": float(tap_phase + tap_to_reset / PFD_PERIOD),
    }


# Printed figures
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    # Take name = number lines, every named figure exactly once and finite
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasureError(f"{match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unparsed value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return found


# Loop
def kv_at(points, vmid):
    # Slope of the table at one code, between its nearest points either side of vmid
    below = [point for point in points if point[0] < vmid]
    above = [point for point in points if point[0] > vmid]
    if not below or not above:
        raise MeasureError("vmid lies outside the table's control range")
    (v_low, f_low), (v_high, f_high) = below[-1], above[0]
    return (f_high - f_low) / (v_high - v_low)


def phase_margin(kv_hz_per_v, pump_a, r1, c1, c2):
    # Open loop of the charge pump and filter with a divide-by-1 loop, |G| = 1 by bisection
    if min(kv_hz_per_v, pump_a, r1, c1, c2) <= 0:
        raise MeasureError("Kv, pump current and filter must all be positive")
    series = c1 * c2 / (c1 + c2)

    def gain(omega):
        impedance = (1 + 1j * omega * r1 * c1) / (1j * omega * (c1 + c2) * (1 + 1j * omega * r1 * series))
        return pump_a * kv_hz_per_v * impedance / (1j * omega)

    low, high = 1e2, 1e10
    if abs(gain(low)) < 1 or abs(gain(high)) > 1:
        raise MeasureError("the open loop does not cross unity between 100 rad/s and 10 Grad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    return 180.0 + math.degrees(np.angle(gain(crossover))), crossover / (2 * math.pi)


# Parameter file
def write_params(path, values, table):
    # Write the model's parameter file, one item a line in SI units
    order = ("vdd", "vmid", "doubler_tau_s", "doubler_vth_high_v", "doubler_vth_low_v",
             "doubler_delay_s", "pfd_delay_s", "pfd_reset_s", "pfd_timeout_t", "pump_up_a",
             "pump_dn_a", "filter_r1_ohm", "filter_c1_f", "filter_c2_f", "vco_start_delay_s",
             "divider_delay_s", "data_tau_s", "data_slicer_high_v", "data_slicer_low_v",
             "data_delay_s")
    missing = [name for name in order if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    if sorted(table) != list(range(CODES)) or any(len(table[code]) < 3 for code in table):
        raise MeasureError("the VCO table needs every code at three or more control voltages")
    with open(path, "w") as handle:
        handle.write("# Parameters from the block runs of the model bench\n")
        for name in order:
            value = values[name]
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            handle.write(f"{name} {value:.9g}\n")
        for code in range(CODES):
            for vctrl, hertz in table[code]:
                handle.write(f"vco {code} {vctrl:.6f} {hertz:.9g}\n")


# Block runs
TRAJECTORY = ("phase_c1_ns", "phase_c8_ns", "phase_c16_ns", "phase_c32_ns", "phase_c64_ns", "phase_c128_ns",
              "phase_c256_ns", "phase_peak_ns")
MODEL_FIGURES = ("lock_time_us", "prbs_errors", "trim_code", "close_error_pct", "first_phase_error_ns") + TRAJECTORY
DATA_FIGURES = ("delay_rise_ns", "delay_fall_ns", "tau_ns", "slicer_high_v", "slicer_low_v", "xor_delay_ns")
LOOP_FIGURES = ("vmid_open_v", "vctrl_held_v", "vmid_held_v", "pump_idle_current_a",
                "pump_up_current_a", "pump_dn_current_a", "filter_r1_a_ohm", "filter_r1_b_ohm",
                "filter_c1_f", "filter_c2_f")
JOBS = (
    ("vco_low", "model_vco.sp", sweep_slots(0)),
    ("vco_high", "model_vco.sp", sweep_slots(1)),
    ("doubler", "model_doubler.sp", None),
    ("pfd", "model_pfd.sp", None),
    ("data_path", "data_path.sp", None),
    ("loop", "model_loop.sp", None),
)
PARALLEL = 2


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def prepare_deck(source, target, header, netlist):
    # Copy a deck with the corner's header and cells after its title line
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{source} has no title line")
    body = lines[1:]
    with open(target, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")


def run_decks(folder, header, netlist, vdd, jobs=JOBS):
    # Run block decks, two ngspice processes at a time, each in its own folder
    waiting = list(jobs)
    running = {}
    cpu = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            name, deck, slots = waiting.pop(0)
            place = os.path.join(folder, name)
            os.makedirs(place, exist_ok=True)
            prepare_deck(os.path.join(BENCHES, deck), os.path.join(place, "run.sp"), header, netlist)
            if slots is not None:
                write_schedule(os.path.join(place, "schedule.inc"), slots, vdd)
            log = open(os.path.join(place, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[process.pid] = (name, process, log)
            print(f"model: started {name} ({deck})", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process, log = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        with open(os.path.join(folder, name, "run.log")) as handle:
            text = handle.read()
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if process.returncode != 0 or errors:
            failed.append(name)
            print(f"model: {name} failed (exit {process.returncode}); "
                  f"{errors[0] if errors else 'see its run.log'}", flush=True)
        else:
            print(f"model: {name} done in {cpu[name]:.1f} s of CPU", flush=True)
    if failed:
        raise MeasureError(f"block runs failed: {', '.join(failed)}")
    return cpu


def log_text(folder, name):
    with open(os.path.join(folder, name, "run.log")) as handle:
        return handle.read()


def middle_table(folder):
    # Read both halves of the sweep at vmid
    halves = [vco_table(read_wrdata(os.path.join(folder, name, "model_vco.txt"), VCO_VECTORS), sweep_slots(half))
              for half, name in enumerate(("vco_low", "vco_high"))]
    points = {**halves[0]["table"], **halves[1]["table"]}
    return halves, {code: points[code][0] for code in points}


def gain_jobs(codes):
    return [(f"vco_gain_{code}", "model_vco.sp", gain_slots(code)) for code in codes]


def collect(folder, vdd, codes):
    # Turn the block runs into the model's parameters
    halves, at_middle = middle_table(folder)
    runs = [vco_table(read_wrdata(os.path.join(folder, f"vco_gain_{code}", "model_vco.txt"), VCO_VECTORS),
                      gain_slots(code))
            for code in codes]
    table = full_table(at_middle, {code: run["table"][code] for code, run in zip(codes, runs)})
    starts = {code: run["start"][code] for code, run in zip(codes, runs)}
    taps = {**halves[0]["tap"], **halves[1]["tap"]}
    vmid = 0.5 * (halves[0]["vmid"] + halves[1]["vmid"])
    middle = {code: float(np.interp(vmid, [v for v, _ in table[code]], [f for _, f in table[code]]))
              for code in table}
    nearest = min(middle, key=lambda code: abs(middle[code] - TARGET_HZ))
    print(f"model: VCO {middle[0] / 1e6:.3f} to {middle[31] / 1e6:.3f} MHz at vmid, "
          f"code {nearest} nearest 27.12 MHz at {middle[nearest] / 1e6:.4f} MHz", flush=True)
    if nearest not in starts:
        raise MeasureError(f"code {nearest} is nearest 27.12 MHz but has no gain run")
    print(f"model: restart delay {min(starts.values()) * 1e9:.2f} to {max(starts.values()) * 1e9:.2f} ns "
          f"at codes {', '.join(str(code) for code in codes)}, {starts[nearest] * 1e9:.2f} ns at code {nearest}",
          flush=True)

    with open(os.path.join(folder, "doubler", "run.log")) as handle:
        match = re.search(r"flip_times = (\S+) (\S+) (\S+) (\S+)", handle.read())
    if not match:
        raise MeasureError("the doubler run does not print its flip times")
    flips = [float(value) for value in match.groups()]
    doubler = doubler_figures(read_wrdata(os.path.join(folder, "doubler", "model_doubler.txt"),
                                          DOUBLER_VECTORS), vdd, flips)
    pfd = pfd_figures(read_wrdata(os.path.join(folder, "pfd", "model_pfd.txt"), PFD_VECTORS), vdd,
                      taps[nearest])
    import data_path_post
    data = data_path_post.measure_waves(read_wrdata(os.path.join(folder, "data_path", "data_path.txt"),
                                                    data_path_post.VECTORS))
    loop = read_figures(log_text(folder, "loop"), LOOP_FIGURES)

    pump_up = loop["pump_up_current_a"] - loop["pump_idle_current_a"]
    pump_dn = loop["pump_idle_current_a"] - loop["pump_dn_current_a"]
    if pump_up <= 0 or pump_dn <= 0:
        raise MeasureError(f"pump currents of the wrong sign: up {pump_up:g} A, down {pump_dn:g} A")
    if abs(loop["filter_r1_a_ohm"] / loop["filter_r1_b_ohm"] - 1) > 0.01:
        raise MeasureError("the two filter runs disagree on R1")
    print(f"model: hold switches keep vctrl at {loop['vctrl_held_v']:.4f} V, open divider gives vmid "
          f"{loop['vmid_open_v']:.4f} V", flush=True)
    close_offset = loop["vmid_held_v"] - loop["vctrl_held_v"]
    values = {
        "vdd": vdd,
        "vmid": vmid,
        "doubler_tau_s": doubler["tau"],
        "doubler_vth_high_v": doubler["vth_high"],
        "doubler_vth_low_v": doubler["vth_low"],
        "doubler_delay_s": doubler["delay"],
        "pfd_delay_s": pfd["delay"],
        "pfd_reset_s": pfd["reset"],
        "pfd_timeout_t": pfd["timeout_t"],
        "pump_up_a": pump_up,
        "pump_dn_a": pump_dn,
        "filter_r1_ohm": loop["filter_r1_a_ohm"],
        "filter_c1_f": loop["filter_c1_f"],
        "filter_c2_f": loop["filter_c2_f"],
        "vco_start_delay_s": starts[nearest],
        "divider_delay_s": 0.5 * (halves[0]["divider_delay"] + halves[1]["divider_delay"]),
        "data_tau_s": data["tau_ns"] * 1e-9,
        "data_slicer_high_v": data["slicer_high_v"],
        "data_slicer_low_v": data["slicer_low_v"],
        "data_delay_s": data["xor_delay_ns"] * 1e-9,
    }
    for name in ("delay_rise_ns", "delay_fall_ns"):
        print(f"model: data path {name} {data[name]:.2f}", flush=True)
    return values, table, doubler["edges"], close_offset


def run_model(params, folder):
    # Run the model on the parameter file and read its figures
    runner = os.path.join(ROOT, "model", "run.py")
    if not os.path.isfile(runner):
        raise MeasureError("model/run.py is missing")
    result = subprocess.run([sys.executable, runner, params, "--out", folder], cwd=ROOT,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # Echo the runner's progress, leaving its figures to be printed once below
    for line in result.stdout.splitlines():
        if " = " not in line:
            print(f"model run: {line}", flush=True)
    if result.returncode != 0:
        raise MeasureError(f"model/run.py exits {result.returncode}: {result.stderr.strip()[-300:]}")
    return read_figures(result.stdout, MODEL_FIGURES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", action="store_true", help="stop after the parameter file")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the block runs already in SIGNOFF_DIR without simulating")
    options = parser.parse_args()
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        print(f"model: block runs at {environment('SIGNOFF_CORNER')}, {vdd} V, "
              f"{environment('SIGNOFF_TEMP')} C, two ngspice processes at a time:", flush=True)
        print("model:   VCO with the core's bias, mid-rail divider and loads, codes 0 to 31 at "
              "vdd/2 (two runs of 8 us), then the code nearest 27.12 MHz and its neighbours at vdd/2 "
              "and 25 mV and 100 mV either side, with the restart after vco_en (three runs of 1.9 us)", flush=True)
        print("model:   input buffer and doubler, clean carrier and flips at 0, 1, 20 and 30 ns (2.1 us)", flush=True)
        print("model:   PFD locked and with a missing reference edge (0.4 us)", flush=True)
        print("model:   data path with a flip each way (12.7 us)", flush=True)
        print("model:   pump currents at vmid, loop filter at 150 kHz, mid-rail (operating points)", flush=True)
        started = time.time()
        cpu = {} if options.measure_only else run_decks(folder, header, netlist, vdd)
        _, at_middle = middle_table(folder)
        codes = gain_codes({code: hertz for code, (_, hertz) in at_middle.items()})
        print(f"model: gain runs at codes {', '.join(str(code) for code in codes)}", flush=True)
        if not options.measure_only:
            cpu.update(run_decks(folder, header, netlist, vdd, gain_jobs(codes)))
            print(f"model: block runs took {sum(cpu.values()):.0f} s of CPU, "
                  f"{time.time() - started:.0f} s of wall time", flush=True)

        values, table, transistor_edges, close_offset = collect(folder, vdd, codes)
        params = os.path.join(folder, "model_params.txt")
        write_params(params, values, table)
        print(f"model: wrote {params}", flush=True)
        if options.params_only:
            return

        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        figures = run_model(params, model_folder)
        model_edges = read_edge_list(os.path.join(model_folder, "model_doubler_edges.txt"))

        code = int(round(figures["trim_code"]))
        if code not in codes:
            raise MeasureError(f"the model keeps trim code {code}, whose gain was not measured")
        kv = kv_at(table[code], values["vmid"])
        pump = 0.5 * (values["pump_up_a"] + values["pump_dn_a"])
        margin, crossover = phase_margin(kv, pump, values["filter_r1_ohm"], values["filter_c1_f"],
                                         values["filter_c2_f"])
        print(f"model: Kv {kv / 1e6:.2f} MHz/V at code {code}, crossover {crossover / 1e3:.0f} kHz", flush=True)

        for name in MODEL_FIGURES:
            print(f"{name} = {figures[name]:.6g}", flush=True)
        print(f"phase_margin_deg = {margin:.4g}", flush=True)
        print(f"close_offset_mv = {close_offset * 1e3:.4g}", flush=True)
        print(f"doubler_edge_diff_ns = {edge_difference(model_edges, transistor_edges) * 1e9:.4g}", flush=True)
    except MeasureError as error:
        print(f"model failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
