#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# dc.py : eight DC levels on the whole channel, normal mode
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from dewsar import channel, measure, model

LEVELS = np.linspace(-1.45, 1.45, 8)
FRAME = 1e-6
WARM_UP = 2


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder
    schedule, stop = channel.level_schedule(LEVELS, FRAME, WARM_UP)
    stimulus = channel.pins(mode=0) + "\n" + channel.dc_inputs(schedule)
    run = channel.Transient(folder / "channel", "dc", channel.deck(environment, "Dewsar DC levels", stimulus, stop))
    calibration = channel.calibrate(environment, folder / "model")
    steps = calibration.weights_mv
    run.wait()

    # ---- one code a level, from the last word that sampled it
    codes = {}
    for time, direction, word in run.words():
        level, _ = channel.sampled_level(schedule, time, 0, direction)
        codes[level] = measure.decode([word], steps)[0]
    missing = [level for level in LEVELS if float(level) not in codes]
    if missing:
        raise channel.SimulationError(f"no word converted the levels {missing}")
    values = [codes[float(level)] for level in LEVELS]
    error, slope, intercept = measure.fit_error(LEVELS, values)

    # ---- the model on the same levels, with the same weights
    generator = np.random.default_rng(model.SEED)
    held = calibration.channel.sample(LEVELS, np.zeros(LEVELS.size), generator)
    predicted = model.code(calibration.channel.convert(held, False, generator), calibration.weights_units)
    differences = np.abs(predicted - np.asarray(values))

    # A zero input balances the arrays at the sampling code, so the offset is
    # taken against that code's weight and not against mid-scale.
    zero = sum(steps[11 - bit] for bit in (11, 7, 5)) / (measure.LSB_V * 1e3)
    for level, value in zip(LEVELS, values):
        print(f"code_{channel.level_name(level)} = {value:.4f}")
    for level, value in zip(LEVELS, predicted):
        print(f"model_{channel.level_name(level)} = {value:.4f}")
    print(f"max_fit_error_lsb = {error:.3f}")
    print(f"max_model_diff_lsb = {differences.max():.3f}")
    print(f"gain_lsb_per_v = {slope:.3f}")
    print(f"offset_lsb = {intercept - zero:.3f}")


if __name__ == "__main__":
    channel.run_bench("dc", main)
