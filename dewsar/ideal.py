# -----------------------------------------------------------------------------
# ideal.py : ideal direct and reverse search of the split array
# -----------------------------------------------------------------------------
"""The search of sar_ctrl on an array with exact capacitors and no noise."""

import numpy as np

RADIX = 1.8
BITS = 12
TERMINATION = 1.0
SAMPLING_BITS = (11, 7, 5)


def nominal_weights():
    """Bits 11 to 0 in units of the smallest capacitor."""
    return RADIX ** np.arange(BITS - 1, -1, -1, dtype=float)


def total(weights):
    return float(np.sum(weights)) + TERMINATION


def sampling_level(weights):
    """The P-side sum of the sampling code, where the converted input is zero."""
    return float(sum(weights[BITS - 1 - bit] for bit in SAMPLING_BITS))


def convert(level, weights, reverse=False, switch_termination=True):
    """Decisions, bit 11 first, for inputs given as P-side DAC levels in units.

    Direct: the bit under test is set, the untested bits and C0A are clear.
    Reverse: the bit under test is clear, the untested bits and C0A are set.
    A decision is 1 where the input lies above the level under test.
    switch_termination=False leaves C0A clear in reverse too, as an array
    without C0A would.
    """
    termination = TERMINATION if switch_termination else 0.0
    inputs = np.atleast_1d(np.asarray(level, dtype=float))
    weights = np.asarray(weights, dtype=float)
    decided = np.zeros(inputs.shape)
    decisions = np.zeros((inputs.size, BITS), dtype=int)
    for index in range(BITS):
        below = weights[index + 1:].sum() + termination
        test = decided + (below if reverse else weights[index])
        bit = inputs > test
        decisions[:, index] = bit
        decided = decided + bit * weights[index]
    return decisions


def differential_to_level(volts, weights, eta, reference=1.6):
    """The DAC level in units at which the top nodes balance for an input."""
    unit = 2 * eta * reference / total(weights)
    return sampling_level(weights) + np.asarray(volts, dtype=float) / unit, unit
