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
PHASE_DEG = 20

# The record is simulated as four pieces side by side, so its transient is
# not the long pole of CI. Each piece wakes the channel from EN, drops its
# first words as the whole record did, and starts its sine that many samples
# on, so the pieces' sampling instants are those of one 64-point record.
PIECES = 4
PIECE_POINTS = POINTS // PIECES


def stimulus(piece):
    phase = channel.sine_phase_deg(PHASE_DEG, FREQUENCY, RATE, piece * PIECE_POINTS)
    return "\n".join([
        channel.pins(mode=0),
        f"Vinp vinp_src 0 sin(0.8 {AMPLITUDE:.6f} {FREQUENCY:.6g} 0 0 {phase:.4f})",
        "Rinp vinp_src vinp 50",
        f"Vinn vinn_src 0 sin(0.8 {-AMPLITUDE:.6f} {FREQUENCY:.6g} 0 0 {phase:.4f})",
        "Rinn vinn_src vinn 50",
    ])


def main():
    environment = channel.Environment.from_signoff()
    folder = environment.folder
    signal_bin = measure.coherent_bin(FREQUENCY, RATE, POINTS)
    stop = channel.ENABLE_AT + 1.2e-6 + (PIECE_POINTS + SKIPPED) / RATE

    # ---- whole channel first, block simulations and model beside it
    window = f"from={channel.ENABLE_AT + 3e-6:.6g} to={stop:.6g}"
    measures = "\n".join([
        f".meas tran iavdd avg i(vdda) {window}",
        f".meas tran iref avg i(vrefp) {window}",
        f".meas tran iddd avg i(vddd) {window}",
    ])
    runs = [channel.Transient(folder / f"channel{piece}", f"sine{piece}", channel.deck(
        environment, f"Dewsar sine record, piece {piece}", stimulus(piece), stop, measures,
        saves="vdda#branch vrefp#branch vddd#branch")) for piece in range(PIECES)]
    calibration = channel.calibrate(environment, folder / "model")
    logs = [run.wait() for run in runs]

    # ---- record
    record = []
    for run in runs:
        found = run.words()
        if len(found) < PIECE_POINTS + SKIPPED:
            raise channel.SimulationError(f"{run.name}: only {len(found)} words arrived, "
                                          f"{PIECE_POINTS + SKIPPED} needed")
        record += found[SKIPPED:SKIPPED + PIECE_POINTS]
    codes = measure.decode([word for _, _, word in record], calibration.weights_mv)
    figures = measure.spectrum(codes, signal_bin)
    np.savetxt(folder / "codes.txt", codes, fmt="%.4f", header="sine record, LSB of 3.125 mV, four fractional bits")

    # ---- currents, the mean of equal windows
    currents = {name: np.mean([abs(channel.measured(log, name)) for log in logs]) * 1e6
                for name in ("iavdd", "iref", "iddd")}

    cpu = sum(run.cpu_seconds for run in runs)
    clocks = PIECES * stop / channel.CLOCK_PERIOD
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob_bits = {(figures['sndr_db'] - 1.76) / 6.02:.3f}")
    print(f"iavdd_ua = {currents['iavdd']:.4f}")
    print(f"iref_ua = {currents['iref']:.4f}")
    print(f"iddd_ua = {currents['iddd']:.4f}")
    print(f"eta = {calibration.parameters.eta:.4f}")
    print(f"cpu_ms_per_clock = {cpu * 1e3 / clocks:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_longest_piece_s = {max(run.cpu_seconds for run in runs):.1f}")


if __name__ == "__main__":
    channel.run_bench("sine", main)
