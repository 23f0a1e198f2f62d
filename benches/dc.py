#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# dc.py : eight DC levels on the whole channel, normal mode
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from dewsar import arrays, channel, measure

LEVELS = np.linspace(-1.4, 1.4, 8)
FRAME = 1e-6
FIRST_FRAME = 0.25e-6
ENABLE_AT = 50e-9
SETTLE = 20e-9
WARM_UP = 2


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder

    # ---- levels change in the reset before a sampling, never while a sample is held
    schedule = [(0, float(LEVELS[0]))]
    for index, level in enumerate(LEVELS[1:], start=1):
        schedule.append((FIRST_FRAME + (WARM_UP + index) * FRAME - SETTLE, float(level)))
    stop = FIRST_FRAME + (WARM_UP + len(LEVELS)) * FRAME + 0.2e-6
    stimulus = "\n".join([
        channel.clock_source(),
        channel.dc_inputs(schedule),
        f"Ven en 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 1e-9:.6g} {{vddd}})",
        "Vmode mode 0 0",
    ])
    run = channel.Transient(folder / "channel", "dc", channel.deck(environment, "Dewsar DC levels", stimulus, stop))
    steps = channel.bit_weights(arrays.simulate(environment.header, environment.netlist, folder / "arrays"))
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

    # A zero input balances the arrays at the sampling code, so the offset is
    # taken against that code's weight and not against mid-scale.
    zero = sum(steps[11 - bit] for bit in (11, 7, 5)) / (measure.LSB_V * 1e3)
    for level, value in zip(LEVELS, values):
        print(f"code_{'m' if level < 0 else 'p'}{abs(level) * 1000:04.0f}mv = {value:.2f}")
    print(f"max_fit_error_lsb = {error:.3f}")
    print(f"gain_lsb_per_v = {slope:.3f}")
    print(f"offset_lsb = {intercept - zero:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (channel.SimulationError, measure.MeasureError, arrays.ArrayError) as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
