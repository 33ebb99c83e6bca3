"""VCO period jitter estimate from a .noise run"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


def period_jitter(frequency, density, kv, f0, lowest=0.0):
    # Integrate the frequency noise above lowest over one period's sinc window
    period = 1 / f0
    if kv <= 0 or f0 <= 0:
        raise waveform.MeasureError("Kv and the VCO frequency must be positive")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise waveform.MeasureError("the noise spectrum must rise in frequency")
    band = frequency >= lowest
    if np.count_nonzero(band) < 2:
        raise waveform.MeasureError(f"no spectrum above {lowest:g} Hz")
    window = np.sinc(frequency[band] * period) ** 2
    spectrum = (kv * density[band]) ** 2 * window
    variance = float(np.sum((spectrum[1:] + spectrum[:-1]) / 2 * np.diff(frequency[band])))
    return period * np.sqrt(variance) / f0


def read_spectrum(path):
    # Read the noise at the starvers' gate and refer it to vctrl by the low-frequency gain
    if not os.path.isfile(path):
        raise waveform.MeasureError(f"missing noise file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["frequency", "inoise_spectrum", "onoise_spectrum"]:
            raise waveform.MeasureError(f"{path}: header is not frequency inoise_spectrum onoise_spectrum")
        try:
            data = np.array([[float(field) for field in line.split()] for line in handle if line.strip()])
        except ValueError:
            raise waveform.MeasureError(f"{path}: unparsed line") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise waveform.MeasureError(f"{path}: no usable spectrum")
    if np.any(data[:, 1] <= 0):
        raise waveform.MeasureError(f"{path}: input-referred noise is not positive")
    gain = data[0, 2] / data[0, 1]
    return data[:, 0], data[:, 2] / gain


def read_post(path, names):
    # Read figures from a post log of the VCO bench
    figures = {}
    with open(path) as handle:
        for line in handle:
            if " = " in line:
                name, value = line.split(" = ", 1)
                figures[name.strip()] = value.strip()
    missing = [name for name in names if name not in figures]
    if missing:
        raise waveform.MeasureError(f"{path} has no {', '.join(missing)}")
    return [float(figures[name]) for name in names]


def measure(noise_path, vco_log, code, loop_hz):
    # Estimate the period jitter of the control path at one code
    frequency, density = read_spectrum(noise_path)
    kv_mhz, = read_post(vco_log, ("kv_mhz_per_v",))
    f0 = 27.12e6
    print(f"code {code}, Kv {kv_mhz:.2f} MHz/V, control-path noise from {frequency[0]:g} Hz")
    free = period_jitter(frequency, density, kv_mhz * 1e6, f0)
    locked = period_jitter(frequency, density, kv_mhz * 1e6, f0, loop_hz)
    waveform.emit("free_running_jitter_ps", free * 1e12)
    waveform.emit("locked_jitter_ps", locked * 1e12)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("noise")
    parser.add_argument("vco_log")
    parser.add_argument("--code", type=int, default=10)
    parser.add_argument("--loop-hz", type=float, default=150e3)
    arguments = parser.parse_args()
    try:
        measure(arguments.noise, arguments.vco_log, arguments.code, arguments.loop_hz)
    except (waveform.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
