#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# calibration.py : top-node swing of calibration mode with its dither
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dewsar import arrays, channel, measure, model

# The channel deck keeps the sine bench's trapezoidal steps with xtrtol 7.
# Against the reference settings (gear, reltol 1e-4, trtol 1) on commit
# 0445c9d, its top-node extremes read up to 6.9 mV wider, so the window's
# room reads 3.3 mV smaller, and every dither shift agrees within 0.7 LSB.
# Only the first 0 V frame's sign strobe flips, an input on the trip point
# picking either family, and no frame points outwards under either setting.
LEVELS = [-1.6, -1.45, -0.41, 0.0, 0.41, 1.45, 1.6]
FRAMES_PER_LEVEL = 2
FRAME = 2e-6
WARM_UP = 1
TOPS = ("topp", "topn")


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder
    inputs = [level for level in LEVELS for _ in range(FRAMES_PER_LEVEL)]
    schedule, stop = channel.level_schedule(inputs, FRAME, WARM_UP)
    start = channel.FIRST_FRAME + WARM_UP * FRAME - channel.SETTLE
    span = f"from={start:.6g} to={stop:.6g}"
    measures = "\n".join([f".meas tran {node}_{extreme} {extreme} v(xchan.{node}) {span}"
                          for node in TOPS for extreme in ("min", "max")] +
                         [f".meas tran vdda_v avg v(vdda) {span}"])
    stimulus = channel.pins(mode=1) + "\n" + channel.dc_inputs(schedule)
    run = channel.Transient(folder / "channel", "calibration", channel.deck(
        environment, "Dewsar calibration mode, top-node swing", stimulus, stop, measures,
        saves="v(xchan.topp) v(xchan.topn) v(vdda)"))
    log = run.wait()

    # ---- top-node extremes against the window
    extremes = {f"{node}_{extreme}": channel.measured(log, f"{node}_{extreme}")
                for node in TOPS for extreme in ("min", "max")}
    lowest = min(extremes["topp_min"], extremes["topn_min"])
    highest = max(extremes["topp_max"], extremes["topn_max"])
    high, margin = arrays.window(lowest, highest, channel.measured(log, "vdda_v"))

    # ---- the dither each frame carried, from its direct word
    # Nominal weights are close enough at typical to read a shift of 49 to
    # 365 units. A positive input must show a negative shift and the reverse.
    levels, words = [], []
    for time, direction, word in run.words():
        level, instant = channel.sampled_level(schedule, time, 1, direction)
        if direction == 0 and instant > start + channel.SETTLE:
            levels.append(level)
            words.append(word)
    missing = [level for level in LEVELS if levels.count(level) < FRAMES_PER_LEVEL]
    if missing:
        raise channel.SimulationError(f"too few calibration frames converted the levels {missing}")
    found = measure.shifts(words, levels, model.NOMINAL_UNITS * model.UNIT_V * 1e3,
                           model.zero_code(model.NOMINAL_UNITS))

    for name, value in extremes.items():
        print(f"{name}_v = {value:.4f}")
    print(f"top_window_high_v = {high:.4f}")
    print(f"top_window_margin_v = {margin:.4f}")
    for level in LEVELS:
        mine = [shift for shift, own in zip(found, levels) if own == level]
        print(f"shift_{channel.level_name(level)}_min_lsb = {min(mine):.2f}")
        print(f"shift_{channel.level_name(level)}_max_lsb = {max(mine):.2f}")
    print(f"outward_frames = {measure.outward(levels, found)}")
    print(f"cpu_s = {run.cpu_seconds:.1f}")


if __name__ == "__main__":
    channel.run_bench("calibration", main)
