#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_model.py : datasheet plots from one model bench run
# -----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from dewsar import model

RAMP_POINTS = 2 ** 18
RAMP_SPAN_V = 1.5


def channel_of(run):
    found = json.loads((run / "parameters.json").read_text())
    try:
        terms = found.get("sampling")
        chip = model.Channel(found["weights_mv"], found["termination_mv"], found["offset_mv"], found["noise_mv"],
                             found["temperature_c"], sampling=model.Sampling(**terms) if terms is not None else None)
        learned = np.asarray(found["learned_units"], dtype=float)
    except (KeyError, TypeError, model.ModelError) as error:
        sys.exit(f"{run}/parameters.json: {error}")
    return chip, learned


def spectrum(chip, learned, target, title):
    words = model.record_words(chip, np.random.default_rng(model.SEED))
    result, codes = model.spectrum(words, learned)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    decibels = 10 * np.log10(np.maximum(power, 1e-30) / power.max())
    frequency = np.arange(power.size) / codes.size * model.RATE / 1e3

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz) at 1 MS/s")
    axes.set_ylabel("power (dB below the tone)")
    axes.set_ylim(-130, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"{title}: SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    return result


LEARNING_LABELS = {"sine": "-1 dBFS sine", "random": "band-limited noise", "sine20": "-20 dBFS sine", "zero": "0 V"}


def learning(run, target, title):
    path = run / "learning.txt"
    if not path.read_text().strip():
        sys.exit(f"{path} is empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        sys.exit(f"{path}: {error}")
    if table.shape[1] != len(model.SOURCES) + 2 or table.shape[0] == 0 or not np.all(np.isfinite(table)):
        sys.exit(f"{path}: wanted frames, {len(model.SOURCES)} inputs and the true weights' SNDR in each row")

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for column, source in enumerate(model.SOURCES, start=1):
        axes.plot(table[:, 0], table[:, column], label=f"calibrated on {LEARNING_LABELS[source]}", linewidth=0.9)
    axes.plot(table[:, 0], table[:, -1], color="black", linewidth=0.7, label="true weights")
    axes.plot(table[:, 0], table[:, -1] - model.SETTLED_DB, color="black", linewidth=0.5, linestyle=":",
              label=f"true weights less {model.SETTLED_DB} dB")
    axes.axvline(4096, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xscale("log")
    axes.set_xlabel("calibration frames")
    axes.set_ylabel("record SNDR (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def linearity(chip, learned, target, title):
    """Code against a slow ramp, less the best-fit line, averaged over each LSB of input."""
    levels = np.linspace(-RAMP_SPAN_V, RAMP_SPAN_V, RAMP_POINTS)
    generator = np.random.default_rng(model.SEED)
    codes = model.code(chip.convert(chip.sample(levels, np.zeros(levels.size), generator), False, generator), learned)
    slope, intercept = np.polyfit(levels, codes, 1)
    error = codes - (slope * levels + intercept)
    bins = np.round((levels + RAMP_SPAN_V) / model.LSB_V).astype(int)
    counts = np.bincount(bins)
    inl = np.bincount(bins, error) / np.maximum(counts, 1)
    centres = np.arange(inl.size) * model.LSB_V - RAMP_SPAN_V

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(centres, inl, linewidth=0.6)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("INL (LSB)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"{title}: largest {np.abs(inl).max():.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    return float(np.abs(inl).max())


def main(run, folder, label):
    run, folder = Path(run), Path(folder)
    for name in ("parameters.json", "learning.txt"):
        if not (run / name).is_file():
            sys.exit(f"{run} holds no {name}: run the model bench first")
    folder.mkdir(parents=True, exist_ok=True)
    chip, learned = channel_of(run)
    result = spectrum(chip, learned, folder / "model_spectrum.png", f"Model at {label}")
    learning(run, folder / "model_learning.png", f"LMS learning at {label}, model")
    largest = linearity(chip, learned, folder / "model_inl.png", f"Model ramp at {label}, calibrated")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"inl_max_lsb = {largest:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py RUN_FOLDER PLOT_FOLDER LABEL")
    main(*sys.argv[1:])
