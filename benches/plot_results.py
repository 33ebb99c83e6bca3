"""Datasheet plots from a sign-off run"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lock_post  # noqa: E402
import vco_post  # noqa: E402
import waveform  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
SUPPLY = {"ss_cold": 1.71, "tt": 1.8, "ff_hot": 1.89}
SIZE = (6.0, 3.4)
DPI = 90


def record(runs, bench, corner, name):
    # Return the path of one record, which must be there
    path = os.path.join(runs, bench, corner, name)
    if not os.path.isfile(path):
        raise waveform.MeasureError(f"no record {path}")
    return path


def plot_vco(runs, out):
    # Plot fvco against code at the three corners
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        waves = waveform.read_wrdata(record(runs, "vco", corner, "sweep.txt"), vco_post.VECTORS)
        table = vco_post.measure_sweep(waves)
        codes = np.arange(32)
        axes.plot(codes, [table[code][0] / 1e6 for code in codes], marker=".", label=corner)
    axes.axhline(27.12, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("fvco at vctrl = vmid (MHz)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "fvco_code.png"), dpi=DPI)
    print("wrote fvco_code.png")


def plot_lock(runs, out):
    # Plot the phase error at each reference edge after calibration, tt
    waves = waveform.read_wrdata(record(runs, "lock", "tt", "lock.txt"),
                                 ("v(cal_done)", "v(xcore.ref2x)", "v(xcore.vco_out)"))
    half = SUPPLY["tt"] / 2
    time = waves["time"]
    done = waveform.crossings(time, waves["v(cal_done)"], half, "rise")
    if len(done) == 0:
        raise waveform.MeasureError("cal_done never rises")
    reference = waveform.crossings(time, waves["v(xcore.ref2x)"], half, "rise")
    vco = waveform.crossings(time, waves["v(xcore.vco_out)"], half, "rise")
    reference = reference[reference > done[0]]
    errors = lock_post.phase_errors(reference, vco[vco > done[0]])
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot((reference - done[0]) * 1e6, errors * 1e9, marker=".", linewidth=0.8)
    for limit in (-2, 2):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time from cal_done (us)")
    axes.set_ylabel("VCO to ref2x phase error (ns)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "lock_tt.png"), dpi=DPI)
    print("wrote lock_tt.png")


def plot_decode(runs, out):
    # Plot the data, data_out and vctrl of the decode run, tt
    waves = waveform.read_wrdata(record(runs, "decode", "tt", "decode.txt"),
                                 ("v(data)", "v(data_out)", "v(xcore.vctrl)"))
    time = waves["time"] * 1e6
    shown = time > 38
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.0, 4.2))
    top.plot(time[shown], waves["v(data)"][shown], label="data (bench)")
    top.plot(time[shown], waves["v(data_out)"][shown], label="data_out")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time[shown], waves["v(xcore.vctrl)"][shown] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "decode_tt.png"), dpi=DPI)
    print("wrote decode_tt.png")


def main():
    if len(sys.argv) != 3:
        print("usage: plot_results.py RUNS OUT", file=sys.stderr)
        return 2
    runs, out = sys.argv[1:]
    try:
        plot_vco(runs, out)
        plot_lock(runs, out)
        plot_decode(runs, out)
    except waveform.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
