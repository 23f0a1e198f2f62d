# -----------------------------------------------------------------------------
# test_decoder.py : unrounded code of an ideal channel (design review R1)
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from dewsar import ideal, measure

ETA = 0.97
AMPLITUDE = 1.6 * 10 ** (-1 / 20)


def record(points, cycles, reverse=False, phase=0.4):
    weights = ideal.nominal_weights()
    volts = AMPLITUDE * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)
    level, unit = ideal.differential_to_level(volts, weights, ETA)
    words = ideal.convert(level, weights, reverse)
    return measure.decode(words, weights * unit * 1e3)


@pytest.mark.parametrize("points, cycles", [(64, 31), (4096, 2007)])
def test_ideal_channel_reaches_62_db(points, cycles):
    sndr = measure.spectrum(record(points, cycles), cycles)["sndr_db"]
    assert 62.0 <= sndr <= 66.0


def test_code_keeps_four_fractional_bits():
    codes = record(4096, 2007)
    assert np.all(codes * 16 == np.round(codes * 16))
    assert np.any(codes * 4 != np.round(codes * 4))


def test_two_fractional_bits_cost_more_than_four():
    codes = record(4096, 2007)
    quarters = np.round(codes * 4) / 4
    assert measure.spectrum(codes, 2007)["sndr_db"] > measure.spectrum(quarters, 2007)["sndr_db"]


def test_rounding_to_ten_bits_would_lose_the_margin():
    codes = np.round(record(4096, 2007))
    assert measure.spectrum(codes, 2007)["sndr_db"] < 62.0


def test_search_converges_on_its_own_level():
    weights = ideal.nominal_weights()
    level = np.linspace(2.0, ideal.total(weights) - 2.0, 997)
    for reverse in (False, True):
        codes = ideal.convert(level, weights, reverse) @ weights
        residue = level - codes
        assert residue.min() >= -1e-9 and residue.max() <= 1.0 + 1e-9


def test_switched_termination_nearly_cancels_the_mean_difference():
    weights = ideal.nominal_weights()
    level = np.linspace(50.0, 1390.0, 4001)
    direct = ideal.convert(level, weights) @ weights
    reverse = ideal.convert(level, weights, reverse=True) @ weights
    fixed = ideal.convert(level, weights, reverse=True, switch_termination=False) @ weights
    assert abs(np.mean(direct - reverse)) < 0.2
    assert np.mean(direct - fixed) == pytest.approx(-0.87, abs=0.15)
    assert np.any(direct != reverse)


def test_first_tests_lie_either_side_of_mid_scale():
    weights = ideal.nominal_weights()
    middle = ideal.total(weights) / 2
    assert ideal.convert(middle - 1, weights)[0, 0] == 1
    assert ideal.convert(middle - 81, weights)[0, 0] == 0
    assert ideal.convert(middle + 79, weights, reverse=True)[0, 0] == 0
    assert ideal.convert(middle + 81, weights, reverse=True)[0, 0] == 1
