# -----------------------------------------------------------------------------
# measure.py : spectrum, linearity and word decoding
# -----------------------------------------------------------------------------
"""Figures taken from converted records: SNDR and SFDR, fit error, codes."""

import math

import numpy as np

from . import vcd

LSB_V = 3.2 / 1024
BITS = 12
FRACTIONAL_BITS = 4


class MeasureError(ValueError):
    pass


def _finite(values, what, least):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{what} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return array


# -----------------------------------------------------------------------------
# Coherent spectrum
# -----------------------------------------------------------------------------

def spectrum(codes, signal_bin):
    """SNDR and SFDR in dB of a coherent record with a rectangular window.

    The signal is the one bin given; DC is left out, and every other bin up to
    Nyquist counts as noise and distortion.
    """
    record = _finite(codes, "spectrum", 8)
    count = record.size
    if not 0 < signal_bin < count / 2:
        raise MeasureError(f"signal bin {signal_bin} is not between DC and Nyquist of {count} points")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal <= 0 or others.size == 0:
        raise MeasureError("the record holds no signal at its bin")
    noise = others.sum()
    spur = others.max()
    sndr = math.inf if noise == 0 else 10 * math.log10(signal / noise)
    sfdr = math.inf if spur == 0 else 10 * math.log10(signal / spur)
    return {"sndr_db": sndr, "sfdr_db": sfdr}


def coherent_bin(frequency, rate, count):
    """The bin of a coherent tone, which must be an odd whole number of cycles."""
    cycles = frequency / rate * count
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) % 2 == 0:
        raise MeasureError(f"{frequency} Hz is not an odd number of cycles in {count} samples at {rate} Hz")
    return int(round(cycles))


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

def fit_error(levels, codes):
    """Largest distance of a code from the least-squares line through all."""
    x = _finite(levels, "fit_error levels", 3)
    y = _finite(codes, "fit_error codes", 3)
    if x.size != y.size:
        raise MeasureError("fit_error needs as many levels as codes")
    if np.ptp(x) == 0:
        raise MeasureError("fit_error needs at least two different levels")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return float(np.max(np.abs(residual))), float(slope), float(intercept)


# -----------------------------------------------------------------------------
# Words and codes
# -----------------------------------------------------------------------------

def fractional(value):
    """A code with four fractional bits of the 10-bit LSB, never rounded further."""
    steps = 2 ** FRACTIONAL_BITS
    return np.round(np.asarray(value, dtype=float) * steps) / steps


def decode(words, weights_mv):
    """Codes in LSB of 3.125 mV from 12-bit words and the bit weights in mV.

    words holds one row of 12 decisions a conversion, bit 11 first; the
    weights are given for bits 11 down to 0, each as the positive step that
    the bit adds to the converted input.
    """
    bits = np.asarray(words, dtype=float)
    weights = _finite(weights_mv, "weights", BITS)
    if bits.ndim != 2 or bits.shape[1] != BITS:
        raise MeasureError(f"words need {BITS} decisions each")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    if weights.size != BITS or np.any(weights <= 0):
        raise MeasureError("weights need 12 positive values")
    return fractional(bits @ weights / (LSB_V * 1e3))


def shifts(words, levels, weights_mv, zero_lsb):
    """Code of each word less the code of its input under the fixed sampling code, in LSB.

    In calibration mode this is the dither that the word's frame carried.
    zero_lsb is the code of a zero input under the fixed code.
    """
    inputs = _finite(levels, "shifts levels", 1)
    codes = decode(words, weights_mv)
    if codes.size != inputs.size:
        raise MeasureError("shifts needs as many levels as words")
    return codes - zero_lsb - inputs / LSB_V


def outward(levels, shifts_lsb):
    """Frames of a nonzero input whose dither moved it further from zero."""
    inputs = _finite(levels, "outward levels", 1)
    moved = _finite(shifts_lsb, "outward shifts", 1)
    if inputs.size != moved.size:
        raise MeasureError("outward needs as many levels as shifts")
    return int(np.count_nonzero(inputs * moved > 0))


def words(changes):
    """(time, dir, [bit 11 .. bit 0]) at each rising edge of VALID in a dump."""
    needed = ["valid", "dir", *(f"dout{bit}" for bit in range(BITS - 1, -1, -1))]
    if missing := [name for name in needed if name not in changes]:
        raise MeasureError(f"the dump lacks {', '.join(missing)}")
    found = []
    for time in vcd.rising_edges(changes["valid"]):
        values = [vcd.value_at(changes[name], time) for name in needed[1:]]
        if None in values:
            raise MeasureError(f"an unknown output at {time:.4g} s")
        found.append((time, values[0], values[1:]))
    return found
