#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# calibration.py : top-node swing of calibration mode with its dither
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from dewsar import arrays, channel, measure, model

LEVELS = [-1.6, -1.45, -0.41, 0.0, 0.41, 1.45, 1.6]
FRAMES_PER_LEVEL = 2
FRAME = 2e-6
WARM_UP = 1
TOPS = ("topp", "topn")


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder
    levels = [level for level in LEVELS for _ in range(FRAMES_PER_LEVEL)]
    schedule, stop = channel.level_schedule(levels, FRAME, WARM_UP)
    start = channel.FIRST_FRAME + WARM_UP * FRAME - channel.SETTLE
    window = f"from={start:.6g} to={stop:.6g}"
    measures = "\n".join([f".meas tran {node}_{extreme} {extreme} v(xchan.{node}) {window}"
                          for node in TOPS for extreme in ("min", "max")] +
                         [f".meas tran vdda_v avg v(vdda) {window}"])
    stimulus = channel.pins(mode=1) + "\n" + channel.dc_inputs(schedule)
    run = channel.Transient(folder / "channel", "calibration", channel.deck(
        environment, "Dewsar calibration mode, top-node swing", stimulus, stop, measures,
        saves="v(xchan.topp) v(xchan.topn) v(vdda)"))
    log = run.wait()

    # ---- top-node extremes against the window
    extremes = {f"{node}_{extreme}": channel.measured(log, f"{node}_{extreme}")
                for node in TOPS for extreme in ("min", "max")}
    vdda = channel.measured(log, "vdda_v")
    high = min(vdda + arrays.WINDOW_ABOVE_VDDA_V, arrays.WINDOW_HIGH_V)
    lowest = min(extremes["topp_min"], extremes["topn_min"])
    highest = max(extremes["topp_max"], extremes["topn_max"])

    # ---- the dither each frame carried, from its direct word
    # Nominal weights are close enough at typical to read a shift of 30 to
    # 365 units. The shift is the direct code less the input's code, so a
    # positive input must show a negative shift and the reverse.
    steps = model.NOMINAL_UNITS * model.UNIT_V * 1e3
    zero = model.zero_code(model.NOMINAL_UNITS)
    shifts = {level: [] for level in LEVELS}
    for time, direction, word in run.words():
        level, instant = channel.sampled_level(schedule, time, 1, direction)
        if direction == 0 and instant > start + channel.SETTLE:
            code = measure.decode([word], steps)[0]
            shifts[level].append(code - zero - level / measure.LSB_V)
    missing = [level for level, found in shifts.items() if len(found) < FRAMES_PER_LEVEL]
    if missing:
        raise channel.SimulationError(f"too few calibration frames converted the levels {missing}")
    outward = sum(1 for level, found in shifts.items() for shift in found if level and shift * level > 0)

    for name, value in extremes.items():
        print(f"{name}_v = {value:.4f}")
    print(f"top_window_high_v = {high:.4f}")
    print(f"top_window_margin_v = {min(lowest - arrays.WINDOW_LOW_V, high - highest):.4f}")
    for level, found in shifts.items():
        print(f"shift_{channel.level_name(level)}_min_lsb = {min(found):.2f}")
        print(f"shift_{channel.level_name(level)}_max_lsb = {max(found):.2f}")
    print(f"outward_frames = {outward}")
    print(f"cpu_s = {run.cpu_seconds:.1f}")


if __name__ == "__main__":
    channel.run_bench("calibration", main)
