"""Synthetic waveforms for the measurement tests"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))


def square(time, edges, high=1.8, rise=50e-12, start_high=False):
    # Return a waveform that toggles at each edge time with linear ramps
    value = np.full_like(time, high if start_high else 0.0)
    level = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        value = np.where(time >= edge - rise / 2, high * ramp if not level else high * (1 - ramp), value)
        level = not level
        value = np.where(time >= edge + rise / 2, high if level else 0.0, value)
    return value


def pulses(time, rises, width, high=1.8, rise=50e-12):
    # Return a waveform with one pulse of width at each rise time
    edges = np.sort(np.concatenate((rises, np.asarray(rises) + width)))
    return square(time, edges, high, rise)


def write_wrdata(path, columns):
    # Write columns as ngspice wrdata with wr_singlescale and wr_vecnames
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
