#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# calpair.py : direct and reverse words of held levels, calibration mode
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dewsar import arrays, channel, measure

LEVELS = [-1.2, -0.45, 0.15, 0.7, 1.3]
FRAME = 2e-6
FIRST_FRAME = 0.25e-6
ENABLE_AT = 50e-9
SETTLE = 20e-9
WARM_UP = 1


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder

    # ---- levels change in the reset before a sampling, never while a sample is held
    schedule = [(0, LEVELS[0])]
    for index, level in enumerate(LEVELS[1:], start=1):
        schedule.append((FIRST_FRAME + (WARM_UP + index) * FRAME - SETTLE, level))
    stop = FIRST_FRAME + (WARM_UP + len(LEVELS)) * FRAME + 0.2e-6
    stimulus = "\n".join([
        channel.clock_source(),
        channel.dc_inputs(schedule),
        f"Ven en 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 1e-9:.6g} {{vddd}})",
        "Vmode mode 0 {vddd}",
    ])
    run = channel.Transient(folder / "channel", "calpair", channel.deck(environment, "Dewsar calibration pairs", stimulus, stop))
    weights = arrays.simulate(environment.header, environment.netlist, folder / "arrays")
    run.wait()

    # ---- pair each reverse word with the direct word of the same sample
    pairs, direct = {}, None
    for time, direction, word in run.words():
        level, instant = channel.sampled_level(schedule, time, 1, direction)
        code = measure.decode([word], channel.bit_weights(weights))[0]
        if direction == 0:
            direct = (round(instant * 1e9), level, code)
        elif direct and direct[0] == round(instant * 1e9):
            pairs[level] = (direct[2], code)
    missing = [level for level in LEVELS if level not in pairs]
    if missing:
        raise channel.SimulationError(f"no direct and reverse pair converted the levels {missing}")
    worst = 0.0
    for level in LEVELS:
        difference = pairs[level][0] - pairs[level][1]
        worst = max(worst, abs(difference))
        print(f"dir_rev_{'m' if level < 0 else 'p'}{abs(level) * 1000:04.0f}mv = {difference:.2f}")
    print(f"max_dir_rev_lsb = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (channel.SimulationError, measure.MeasureError, arrays.ArrayError) as error:
        print(f"calpair: {error}", file=sys.stderr)
        sys.exit(1)
