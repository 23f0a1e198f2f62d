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

LMS_FRAMES_WANTED = 4096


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
    modelled = cpu_seconds()
    figures, learned = model.evaluate(chip, model.SEED)
    modelled = cpu_seconds() - modelled
    sine = learned["sine"]
    checkpoints = np.arange(1, len(sine.curve) + 1) * model.CHECKPOINT
    columns = [checkpoints, *(learned[source].curve for source in model.SOURCES),
               np.full(checkpoints.size, figures["sndr_true_db"])]
    np.savetxt(folder / "learning.txt", np.column_stack(columns), fmt="%.4f",
               header="frames, record SNDR in dB after LMS on a -1 dBFS sine, band-limited noise, a -20 dBFS sine "
                      "and 0 V, and with the true weights")
    parameters_file = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                       for name, value in dataclasses.asdict(found).items()}
    parameters_file.update(temperature_c=environment.temperature, learned_units=sine.weights.tolist(),
                           constant_units=sine.constant)
    (folder / "parameters.json").write_text(json.dumps(parameters_file, indent=1) + "\n")

    # ---- block figures
    print(f"eta = {found.eta:.5f}")
    print(f"lsb_scale = {found.lsb_scale:.5f}")
    print(f"margin_min_lsb = {found.margin_min_lsb:.4f}")
    print(f"comparator_offset_mv = {found.offset_mv:.4f}")
    print(f"comparator_noise_mv = {found.noise_mv:.4f}")
    print(f"sampling_gain = {found.sampling_gain:.6f}")

    # ---- calibrated record, worst of the four inputs
    for name in ("sndr_db", "sfdr_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"hd2_db = {found.hd2_db:.2f}")
    print(f"hd3_db = {found.hd3_db:.2f}")
    for name in ("sndr_true_db", "sndr_nominal_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"offset_lsb = {figures['offset_lsb']:.4f}")

    # ---- each calibration input
    # lms_frames is the run length plus one checkpoint where the SNDR never
    # came within 0.5 dB of sndr_true_db, and lms_unsettled counts those inputs.
    for source in model.SOURCES:
        print(f"sndr_{source}_db = {figures[f'sndr_{source}_db']:.3f}")
        print(f"sfdr_{source}_db = {figures[f'sfdr_{source}_db']:.3f}")
        print(f"lms_frames_{source} = {figures[f'lms_frames_{source}']}")
        print(f"lms_skipped_{source} = {figures[f'lms_skipped_{source}']}")
    print(f"lms_frames_worst = {figures['lms_frames_worst']}")
    print(f"lms_unsettled = {figures['lms_unsettled']}")
    late = [source for source in model.SOURCES if figures[f"lms_frames_{source}"] > LMS_FRAMES_WANTED]
    if late:
        print(f"model: the LMS took more than {LMS_FRAMES_WANTED} frames to come within {model.SETTLED_DB} dB of "
              f"the true weights' SNDR on: {', '.join(late)}", file=sys.stderr)

    # ---- weights learned on the -1 dBFS sine
    print(f"lms_constant_units = {sine.constant:.4f}")
    for bit, value in zip(range(model.BITS - 1, -1, -1), sine.weights):
        print(f"learned_w{bit}_units = {value:.4f}")
    print(f"block_cpu_s = {simulated:.1f}")
    print(f"model_cpu_s = {modelled:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    channel.run_bench("model", main)
