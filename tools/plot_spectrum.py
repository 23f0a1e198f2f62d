#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_spectrum.py : spectrum PNG of a converted sine record
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target, title):
    codes = np.loadtxt(source)
    if codes.ndim != 1 or codes.size < 8 or not np.all(np.isfinite(codes)):
        sys.exit(f"{source}: not a record of codes")
    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    decibels = 10 * np.log10(np.maximum(power, 1e-30) / power.max())
    frequency = np.arange(power.size) / count * 1e3

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[1:], decibels[1:], marker="o", markersize=2, linewidth=0.8)
    axes.set_xlabel("frequency (kHz) at 1 MS/s")
    axes.set_ylabel("power (dB below the tone)")
    axes.set_ylim(-110, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"{title}, {count}-point coherent record", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_spectrum.py CODES.txt OUT.png TITLE")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
