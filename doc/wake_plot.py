"""Draws the wake waveform of a wake bench run (its wake_waveform.txt) into a small PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_waveform(path):
    """Columns time, pd, time, ready, time, vm, time, code as ngspice's wrdata writes them."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise ValueError(f"{path}: expected 8 columns, found {data.shape}")
    time = data[:, 0] * 1e6
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def main():
    if len(sys.argv) != 4:
        print("usage: wake_plot.py WAKE_WAVEFORM CORNER OUT.png", file=sys.stderr)
        return 1
    time, pd, ready, vm, code = read_waveform(sys.argv[1])
    settled = np.median(vm[time > time[0] + 0.75 * (time[-1] - time[0])])

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 4.6), dpi=90)
    top.plot(time, pd, label="PD")
    top.plot(time, ready, label="READY")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    middle.plot(time, (vm - settled) / (2 / 1024))
    middle.set_ylabel("VM error (LSB)")
    middle.set_ylim(-2, 2)
    bottom.step(time, code, where="post")
    bottom.set_ylabel("DOUT")
    bottom.set_xlabel("time (us)")
    top.set_title(f"wake after power-down, whole circuit on transistors, {sys.argv[2]}", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())
