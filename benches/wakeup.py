#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wakeup.py : first code after enable, from power-down with VCM at 0 V
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from dewsar import channel, measure, vcd

LEVEL = 1.0
ENABLE_AT = 0.2e-6
HELD_AFTER = 2e-6
STOP = 6.5e-6
SETTLED_WORDS = 2


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder

    # ---- power-down start: every held node at 0 V
    stimulus = channel.pins(mode=0, enable_at=ENABLE_AT) + "\n" + channel.dc_inputs([(0, LEVEL)])
    # A long power-down leaves VCM, and the top and LSB nodes tied to it, at
    # 0 V. A kit NMOS of the bench pulls VCM down until 150 ns, before EN.
    initial = "\n".join([
        "Vdischarge discharge 0 pwl(0 {vddd} 150n {vddd} 151n 0)",
        "Xdischarge vcm discharge 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ])
    measures = "\n".join([
        f".meas tran lsbp_min min v(xchan.lsbp) from={ENABLE_AT:.6g} to={STOP:.6g}",
        f".meas tran lsbn_min min v(xchan.lsbn) from={ENABLE_AT:.6g} to={STOP:.6g}",
    ])
    run = channel.Transient(folder / "channel", "wakeup", channel.deck(
        environment, "Dewsar wake-up", stimulus, STOP, measures, initial=initial,
        saves="v(vcm) v(xchan.lsbp) v(xchan.lsbn)", events=("d_sample",), tables=(("vcm", "v(vcm)"),)))
    calibration = channel.calibrate(environment, folder / "model")
    log = run.wait()

    # ---- held code at 2 us against the settled code
    found = run.words()
    if not found:
        raise channel.SimulationError("no word arrived")
    held = [word for time, _, word in found if time <= ENABLE_AT + HELD_AFTER]
    if not held:
        raise channel.SimulationError(f"no word arrived within {HELD_AFTER * 1e6:g} us of enable")
    if len(found) < len(held) + SETTLED_WORDS:
        raise channel.SimulationError("too few words to know the settled code")
    bit_weights = calibration.weights_mv
    held_code = measure.decode([held[-1]], bit_weights)[0]
    settled = float(np.mean(measure.decode([word for _, _, word in found[-SETTLED_WORDS:]], bit_weights)))

    # ---- VCM at the end of the first sampling
    changes = vcd.read((run.folder / "words.vcd").read_text())
    sampling_ends = [time for time, value in changes["d_sample"] if value == 0 and time > ENABLE_AT]
    if not sampling_ends:
        raise channel.SimulationError("SAMPLE never fell")
    vcm = channel.probe(run.folder, "vcm", sampling_ends[0])

    print(f"code_error_lsb = {abs(held_code - settled):.3f}")
    print(f"held_code_lsb = {held_code:.4f}")
    print(f"settled_code_lsb = {settled:.4f}")
    print(f"first_word_us = {(found[0][0] - ENABLE_AT) * 1e6:.4f}")
    print(f"vcm_first_sample_v = {vcm:.4f}")
    print(f"lsb_min_v = {min(channel.measured(log, 'lsbp_min'), channel.measured(log, 'lsbn_min')):.4f}")


if __name__ == "__main__":
    channel.run_bench("wakeup", main)
