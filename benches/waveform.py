"""Waveform reading and edge finding for the bench post scripts"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, required=()):
    # Read ngspice wrdata written with wr_singlescale and wr_vecnames
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no 'time' header line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {name.lower(): data[:, column] for column, name in enumerate(header)}
    for name in required:
        if name.lower() not in waves:
            raise MeasureError(f"{path}: no vector {name}")
    return waves


def crossings(time, value, level, edge="rise"):
    # Return the interpolated times at which value crosses level
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(time, value, start, stop):
    # Return the time average of value over [start, stop]
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"average window {start:g} to {stop:g} outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def emit(name, value):
    # Print one figure in the form the sign-off reads
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def run_dir():
    # Return the run folder that the sign-off gives the post script
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def main(measure):
    # Run a post script's measure and exit non-zero on any failure
    try:
        measure(run_dir())
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
