#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sine.py : whole-channel sine record at -1 dBFS, normal mode
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from dewsar import channel, measure

RATE = 1e6
POINTS = 64
SKIPPED = 2
FREQUENCY = 31 / POINTS * RATE
AMPLITUDE = 1.6 * 10 ** (-1 / 20) / 2


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder
    signal_bin = measure.coherent_bin(FREQUENCY, RATE, POINTS)
    stop = channel.ENABLE_AT + 1.2e-6 + (POINTS + SKIPPED) / RATE

    # ---- whole channel first, block simulations and model beside it
    stimulus = "\n".join([
        channel.pins(mode=0),
        f"Vinp vinp_src 0 sin(0.8 {AMPLITUDE:.6f} {FREQUENCY:.6g} 0 0 20)",
        "Rinp vinp_src vinp 50",
        f"Vinn vinn_src 0 sin(0.8 {-AMPLITUDE:.6f} {FREQUENCY:.6g} 0 0 20)",
        "Rinn vinn_src vinn 50",
    ])
    window = f"from={channel.ENABLE_AT + 3e-6:.6g} to={stop:.6g}"
    measures = "\n".join([
        f".meas tran iavdd avg i(vdda) {window}",
        f".meas tran iref avg i(vrefp) {window}",
        f".meas tran iddd avg i(vddd) {window}",
    ])
    run = channel.Transient(folder / "channel", "sine", channel.deck(
        environment, "Dewsar sine record", stimulus, stop, measures, saves="vdda#branch vrefp#branch vddd#branch"))
    calibration = channel.calibrate(environment, folder / "model")
    log = run.wait()

    # ---- record
    found = run.words()
    if len(found) < POINTS + SKIPPED:
        raise channel.SimulationError(f"only {len(found)} words arrived, {POINTS + SKIPPED} needed")
    record = found[SKIPPED:SKIPPED + POINTS]
    codes = measure.decode([word for _, _, word in record], calibration.weights_mv)
    figures = measure.spectrum(codes, signal_bin)
    np.savetxt(folder / "codes.txt", codes, fmt="%.4f", header="sine record, LSB of 3.125 mV, four fractional bits")

    clocks = stop / channel.CLOCK_PERIOD
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob_bits = {(figures['sndr_db'] - 1.76) / 6.02:.3f}")
    print(f"iavdd_ua = {abs(channel.measured(log, 'iavdd')) * 1e6:.4f}")
    print(f"iref_ua = {abs(channel.measured(log, 'iref')) * 1e6:.4f}")
    print(f"iddd_ua = {abs(channel.measured(log, 'iddd')) * 1e6:.4f}")
    print(f"eta = {calibration.parameters.eta:.4f}")
    print(f"cpu_ms_per_clock = {run.cpu_seconds * 1e3 / clocks:.3f}")
    print(f"cpu_s = {run.cpu_seconds:.1f}")


if __name__ == "__main__":
    channel.run_bench("sine", main)
