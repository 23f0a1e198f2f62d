#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# calpair.py : direct and reverse words of held levels, calibration mode
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dewsar import channel, measure

LEVELS = [-1.45, -0.45, 0.15, 0.7, 1.45]
FRAME = 2e-6
WARM_UP = 1


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder
    schedule, stop = channel.level_schedule(LEVELS, FRAME, WARM_UP)
    stimulus = channel.pins(mode=1) + "\n" + channel.dc_inputs(schedule)
    run = channel.Transient(folder / "channel", "calpair", channel.deck(environment, "Dewsar calibration pairs", stimulus, stop))
    steps = channel.calibrate(environment, folder / "model").weights_mv
    run.wait()

    # ---- pair each reverse word with the direct word of the same sample
    # A pair of end codes agrees whatever the weights, so it tests nothing.
    pairs, direct, ends = {}, None, []
    for time, direction, word in run.words():
        level, instant = channel.sampled_level(schedule, time, 1, direction)
        code = measure.decode([word], steps)[0]
        if direction == 0:
            direct = (round(instant * 1e9), level, code, len(set(word)) == 1)
        elif direct and direct[0] == round(instant * 1e9):
            pairs[level] = (direct[2], code)
            if direct[3] and len(set(word)) == 1:
                ends.append(level)
    missing = [level for level in LEVELS if level not in pairs]
    if missing:
        raise channel.SimulationError(f"no direct and reverse pair converted the levels {missing}")
    if overranged := [level for level in LEVELS if level in ends]:
        raise channel.SimulationError(f"the levels {overranged} gave end codes in both words")

    worst = 0.0
    for level in LEVELS:
        difference = pairs[level][0] - pairs[level][1]
        worst = max(worst, abs(difference))
        print(f"dir_rev_{channel.level_name(level)} = {difference:.4f}")
    print(f"max_dir_rev_lsb = {worst:.3f}")


if __name__ == "__main__":
    channel.run_bench("calpair", main)
