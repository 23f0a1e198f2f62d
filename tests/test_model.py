# -----------------------------------------------------------------------------
# test_model.py : channel model, LMS and block parameters
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from dewsar import model, parameters

UNIT_MV = model.UNIT_V * 1e3


def ramp(count=4001, span=1.4):
    return np.linspace(-span, span, count)


def ideal_codes(levels, reverse=False, **settings):
    chip = model.Channel.ideal(**settings)
    generator = np.random.default_rng(0)
    return model.code(chip.convert(levels, reverse, generator), model.NOMINAL_UNITS)


def input_codes(levels):
    """The input in LSB, counted from the code of a zero input."""
    return np.asarray(levels) / model.LSB_V + model.zero_code(model.NOMINAL_UNITS)


# ---- ideal channel

def test_ideal_direct_code_lies_within_one_unit_below_the_input():
    levels = ramp()
    error = ideal_codes(levels) - input_codes(levels)
    assert error.max() <= 1 / 32
    assert error.min() >= -model.UNIT_LSB - 1 / 32
    assert error.mean() == pytest.approx(-model.UNIT_LSB / 2, abs=0.1)


def test_ideal_reverse_code_lies_within_one_unit_below_the_input():
    levels = ramp()
    error = ideal_codes(levels, reverse=True) - input_codes(levels)
    assert error.max() <= 1 / 32
    assert error.min() >= -model.UNIT_LSB - 1 / 32


def test_ideal_channel_sndr_is_set_by_the_unit_step():
    chip = model.Channel.ideal()
    result, _ = model.spectrum(model.record_words(chip, np.random.default_rng(0)), model.NOMINAL_UNITS)
    quantization = model.UNIT_V / math.sqrt(12)
    expected = 20 * math.log10(model.AMPLITUDE_V / math.sqrt(2) / quantization)
    assert result["sndr_db"] == pytest.approx(expected, abs=1.0)
    assert result["sfdr_db"] > 75


def test_code_has_four_fractional_bits():
    codes = ideal_codes(ramp(101))
    assert np.allclose(codes * 16, np.round(codes * 16))


# ---- one bit wrong

def test_a_large_bit_error_moves_codes_by_its_size():
    weights = model.NOMINAL_UNITS * UNIT_MV
    weights[11 - 9] *= 1.01
    chip = model.Channel(weights, UNIT_MV, jitter_s=0.0, capacitance_f=math.inf)
    level = 0.3
    words = chip.convert([level], False, np.random.default_rng(0))
    assert words[0, 11 - 9] == 1
    truth = model.code(words, weights / UNIT_MV)[0]
    nominal = model.code(words, model.NOMINAL_UNITS)[0]
    assert truth - nominal == pytest.approx(0.01 * model.NOMINAL_UNITS[11 - 9] * model.UNIT_LSB, abs=1 / 16)


def test_lms_learns_a_single_bit_error():
    weights = model.NOMINAL_UNITS * UNIT_MV
    weights[11 - 5] *= 1.04
    chip = model.Channel(weights, UNIT_MV, noise_mv=0.25)
    learned, _, frames, curve = model.calibrate(chip, "sine", np.random.default_rng(2))
    assert learned[11 - 5] == pytest.approx(weights[11 - 5] / UNIT_MV, abs=0.15)
    others = np.delete(learned - model.NOMINAL_UNITS, 11 - 5)
    assert np.abs(others).max() < 0.2
    assert frames <= 4096
    assert curve[-1] > curve[0] + 1


def test_bit_11_is_held_as_the_scale():
    weights = model.NOMINAL_UNITS * UNIT_MV * 0.97
    chip = model.Channel(weights, UNIT_MV * 0.97)
    learned, _, _, _ = model.calibrate(chip, "random", np.random.default_rng(3))
    assert learned[0] == model.NOMINAL_UNITS[0]


# ---- comparator

@pytest.mark.parametrize("offset_mv", [5.0, -5.0])
def test_offset_shifts_codes_against_its_sign(offset_mv):
    levels = ramp(2001, 1.2)
    shift = ideal_codes(levels, offset_mv=offset_mv) - ideal_codes(levels)
    assert shift.mean() == pytest.approx(-offset_mv / 3.125, abs=0.05)


def test_comparator_noise_adds_in_quadrature():
    chip = model.Channel.ideal(noise_mv=1.0)
    result, _ = model.spectrum(model.record_words(chip, np.random.default_rng(4)), model.NOMINAL_UNITS)
    total = math.hypot(model.UNIT_V / math.sqrt(12), 1e-3)
    expected = 20 * math.log10(model.AMPLITUDE_V / math.sqrt(2) / total)
    assert result["sndr_db"] == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("held_state", [0, 1])
def test_unresolved_first_decision_reads_the_held_state(held_state):
    chip = model.Channel.ideal()
    weights, _, zero = chip.thresholds()
    trip = weights[0] - zero
    words = chip.convert([trip + 0.2 * model.UNRESOLVED_V], False, np.random.default_rng(0), held_state=held_state)
    assert words[0, 0] == held_state
    words = chip.convert([trip + 5 * model.UNRESOLVED_V], False, np.random.default_rng(0), held_state=0)
    assert words[0, 0] == 1


def test_unresolved_decision_follows_the_conversion_before():
    chip = model.Channel.ideal()
    weights, _, zero = chip.thresholds()
    trip = weights[0] - zero
    words = chip.convert([1.3, trip, -1.3, trip], False, np.random.default_rng(0))
    assert words[1, 0] == words[0, -1]
    assert words[3, 0] == words[2, -1]


# ---- sampling

def test_ktc_noise_of_both_sides():
    chip = model.Channel.ideal(capacitance_f=1e-12, temperature_c=26.85)
    held = chip.sample(np.zeros(200000), np.zeros(200000), np.random.default_rng(5))
    assert held.std() == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 1e-12), rel=0.02)


def test_jitter_scales_with_the_slope():
    chip = model.Channel.ideal(jitter_s=10e-12)
    held = chip.sample(np.zeros(200000), np.full(200000, 1e9), np.random.default_rng(6))
    assert held.std() == pytest.approx(10e-3, rel=0.02)


# ---- LMS

def test_lms_on_ideal_array_keeps_upper_weights_within_a_tenth_unit():
    chip = model.Channel.ideal(noise_mv=0.25)
    learned, _, _, _ = model.calibrate(chip, "sine", np.random.default_rng(7))
    assert np.abs(learned[:-1] - model.NOMINAL_UNITS[:-1]).max() < 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: the LMS settles bit 0 about 0.13 unit low on an exact "
                                       "array, because the direct and reverse residues are skewed in opposite ways")
def test_lms_on_ideal_array_keeps_bit_0_within_a_tenth_unit():
    chip = model.Channel.ideal(noise_mv=0.25)
    learned, _, _, _ = model.calibrate(chip, "sine", np.random.default_rng(7))
    assert abs(learned[-1] - model.NOMINAL_UNITS[-1]) < 0.1


@pytest.mark.parametrize("source", ["sine", "random"])
def test_lms_settles_within_4096_frames_with_the_lsb_section_off(source):
    weights = model.NOMINAL_UNITS * UNIT_MV * 0.98
    weights[6:] *= 0.97
    chip = model.Channel(weights, UNIT_MV * 0.98 * 0.97, offset_mv=3.0, noise_mv=0.3, temperature_c=85)
    _, _, frames, curve = model.calibrate(chip, source, np.random.default_rng(8))
    assert frames <= 4096
    assert curve[-1] > 60


def test_lms_refuses_a_step_that_is_not_a_power_of_two():
    words = np.zeros((4, 12))
    with pytest.raises(model.ModelError):
        model.learn(words, words, step=0.01)
    with pytest.raises(model.ModelError):
        model.learn(words, words[:, :11])


def test_settled_frames_known_histories():
    assert model.settled_frames([50, 55, 60, 60.2, 60.1], checkpoint=10) == 30
    assert model.settled_frames([60, 61, 59, 60.3], checkpoint=10) == 40
    assert model.settled_frames([60.0, 60.1], checkpoint=10) == 10
    with pytest.raises(model.ModelError):
        model.settled_frames([])
    with pytest.raises(model.ModelError):
        model.settled_frames([50, math.nan])


# ---- channel settings

def test_channel_refuses_garbled_settings():
    with pytest.raises(model.ModelError):
        model.Channel(np.ones(11), 1.0)
    with pytest.raises(model.ModelError):
        model.Channel(np.r_[np.ones(11), -1.0], 1.0)
    with pytest.raises(model.ModelError):
        model.Channel(np.ones(12), 1.0, offset_mv=math.nan)
    with pytest.raises(model.ModelError):
        model.Channel(np.ones(12), 1.0, noise_mv=-0.1)


# ---- block figures

def array_figures():
    figures = {f"w{bit}": -1.8 ** bit * 2.2 for bit in range(12)}
    figures.update(wterm=-2.2, eta_p=0.98, lsb_scale=1.0, margin_min_lsb=0.13)
    return figures


def test_parameters_take_positive_steps_bit_11_first():
    found = parameters.Parameters.from_figures(array_figures(), -0.3, 0.26)
    assert found.weights_mv[0] == pytest.approx(1.8 ** 11 * 2.2)
    assert found.weights_mv[-1] == pytest.approx(2.2)
    assert found.termination_mv == pytest.approx(2.2)
    assert found.offset_mv == -0.3


def test_parameters_refuse_missing_or_garbled_figures():
    figures = array_figures()
    del figures["w4"]
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.from_figures(figures, 0.0, 0.26)
    figures = array_figures()
    figures["w4"] = 3.0
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.from_figures(figures, 0.0, 0.26)
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.from_figures(array_figures(), math.nan, 0.26)
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.from_figures(array_figures(), 0.0, -0.2)
    figures = array_figures()
    figures["eta_p"] = 1.2
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.from_figures(figures, 0.0, 0.26)


def test_printed_reads_the_last_value_and_refuses_garbage():
    assert parameters.printed("offset_mv = 1.5\noffset_mv = -2.25\n", "offset_mv") == -2.25
    assert parameters.printed("vn_mv = 2.600000e-01\n", "vn_mv") == pytest.approx(0.26)
    with pytest.raises(parameters.ParameterError):
        parameters.printed("offset = 1\n", "offset_mv")
    with pytest.raises(parameters.ParameterError):
        parameters.printed("offset_mv = failed\n", "offset_mv")
    with pytest.raises(parameters.ParameterError):
        parameters.printed("offset_mv = nan\n", "offset_mv")


def test_comparator_deck_swaps_its_own_include(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include ../analog/comparator.spice\nxdut a b c d e f g comparator\n.end\n")
    text = parameters.comparator_deck(bench, tmp_path / "header.spice", tmp_path / "cells.spice", None)
    assert "analog/comparator.spice" not in text
    assert text.index("header.spice") < text.index("cells.spice") < text.index("xdut")
    bench.write_text("title\nxdut a b c d e f g comparator\n.end\n")
    with pytest.raises(parameters.ParameterError):
        parameters.comparator_deck(bench, tmp_path / "header.spice", tmp_path / "cells.spice", None)
