#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py : calibrated model of the channel at one corner and sample
# -----------------------------------------------------------------------------

import dataclasses
import json
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from dewsar import channel, model, parameters


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder
    found = parameters.simulate(environment.header, environment.netlist, folder / "blocks")
    simulated = cpu_seconds()

    chip = model.Channel.from_parameters(found, environment.temperature)
    figures, learned = model.evaluate(chip, model.SEED)
    weights, constant, curve = learned["sine"]
    np.savetxt(folder / "learning.txt", np.column_stack([np.arange(1, len(curve) + 1) * model.CHECKPOINT, curve,
                                                         learned["random"][2]]),
               fmt="%.4f", header="frames, record SNDR in dB after LMS on a sine, after LMS on band-limited noise")
    parameters_file = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                       for name, value in dataclasses.asdict(found).items()}
    parameters_file.update(temperature_c=environment.temperature, learned_units=weights.tolist(), constant_units=constant)
    (folder / "parameters.json").write_text(json.dumps(parameters_file, indent=1) + "\n")

    # ---- block figures
    print(f"eta = {found.eta:.5f}")
    print(f"lsb_scale = {found.lsb_scale:.5f}")
    print(f"margin_min_lsb = {found.margin_min_lsb:.4f}")
    print(f"comparator_offset_mv = {found.offset_mv:.4f}")
    print(f"comparator_noise_mv = {found.noise_mv:.4f}")
    print(f"sampling_gain = {found.sampling_gain:.6f}")

    # ---- calibrated record, beside the sampling network's harmonics
    for name in ("sndr_db", "sfdr_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"hd2_db = {found.hd2_db:.2f}")
    print(f"hd3_db = {found.hd3_db:.2f}")
    for name in ("sndr_random_db", "sndr_nominal_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"offset_lsb = {figures['offset_lsb']:.4f}")
    print(f"lms_frames_sine = {figures['lms_frames_sine']}")
    print(f"lms_frames_random = {figures['lms_frames_random']}")
    print(f"lms_constant_units = {constant:.4f}")
    for bit, value in zip(range(model.BITS - 1, -1, -1), weights):
        print(f"learned_w{bit}_units = {value:.4f}")
    print(f"block_cpu_s = {simulated:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    channel.run_bench("model", main)
