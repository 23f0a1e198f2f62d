# -----------------------------------------------------------------------------
# test_model.py : channel model, LMS and block parameters
# -----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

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
    run = model.calibrate(chip, "sine", np.random.default_rng(2))
    assert run.weights[11 - 5] == pytest.approx(weights[11 - 5] / UNIT_MV, abs=0.15)
    others = np.delete(run.weights - model.NOMINAL_UNITS, 11 - 5)
    assert np.abs(others).max() < 0.2
    assert run.frames <= 4096
    assert run.curve[-1] > run.curve[0] + 1


def test_bit_11_is_held_as_the_scale():
    weights = model.NOMINAL_UNITS * UNIT_MV * 0.97
    chip = model.Channel(weights, UNIT_MV * 0.97)
    run = model.calibrate(chip, "random", np.random.default_rng(3))
    assert run.weights[0] == model.NOMINAL_UNITS[0]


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
    learned = model.calibrate(chip, "sine", np.random.default_rng(7)).weights
    assert np.abs(learned[:-1] - model.NOMINAL_UNITS[:-1]).max() < 0.1


def test_lms_on_ideal_array_keeps_bits_11_to_2_within_a_tenth_unit():
    chip = model.Channel.ideal(noise_mv=0.25)
    learned = model.calibrate(chip, "sine", np.random.default_rng(7)).weights
    assert np.abs(learned[:-2] - model.NOMINAL_UNITS[:-2]).max() < 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: the LMS settles bit 0 about 0.12 to 0.17 unit low on an exact "
                                       "array, because the direct and reverse residues are skewed in opposite ways")
def test_lms_on_ideal_array_keeps_bit_0_within_a_tenth_unit():
    chip = model.Channel.ideal(noise_mv=0.25)
    learned = model.calibrate(chip, "sine", np.random.default_rng(7)).weights
    assert abs(learned[-1] - model.NOMINAL_UNITS[-1]) < 0.1


def lsb_section_off():
    weights = model.NOMINAL_UNITS * UNIT_MV * 0.98
    weights[6:] *= 0.97
    return model.Channel(weights, UNIT_MV * 0.98 * 0.97, offset_mv=3.0, noise_mv=0.3, temperature_c=85)


@pytest.mark.parametrize("source", model.SOURCES)
def test_lms_settles_within_4096_frames_with_the_lsb_section_off(source):
    chip = lsb_section_off()
    run = model.calibrate(chip, source, np.random.default_rng(8))
    assert run.settled
    assert run.frames <= 4096
    assert run.curve[-1] >= run.target_db - model.SETTLED_DB
    assert run.target_db > 60
    assert run.skipped == 0


def test_lms_refuses_a_step_that_is_not_a_power_of_two():
    words = np.zeros((4, 12))
    with pytest.raises(model.ModelError):
        model.learn(words, words, step=0.01)
    with pytest.raises(model.ModelError):
        model.learn(words, words[:, :11])


def test_lms_refuses_words_that_are_not_decisions():
    words = np.zeros((4, 12))
    garbled = words.copy()
    garbled[1, 3] = 2
    with pytest.raises(model.ModelError):
        model.learn(garbled, words)
    with pytest.raises(model.ModelError):
        model.learn(words, garbled * np.nan)


def test_lms_leaves_out_frames_whose_words_are_both_end_codes():
    ones, zeros = np.ones(12, dtype=int), np.zeros(12, dtype=int)
    moved = zeros.copy()
    moved[11 - 3] = 1
    direct = np.array([ones, zeros, ones, moved])
    reverse = np.array([ones, zeros, zeros, zeros])
    weights, constant, history, skipped = model.learn(direct, reverse, checkpoint=1)
    assert skipped == 3
    assert len(history) == 4
    assert np.array_equal(history[2], model.NOMINAL_UNITS)
    assert constant == pytest.approx(model.NOMINAL_UNITS[11 - 3] * model.STEP)
    assert np.flatnonzero(weights != model.NOMINAL_UNITS).tolist() == [11 - 3]

    # one end word alone is an ordinary frame
    _, _, _, skipped = model.learn(np.array([ones, moved]), np.array([moved, zeros]))
    assert skipped == 0


def test_frames_beyond_the_range_are_overranged_and_left_out():
    chip = model.Channel.ideal(noise_mv=0.25)
    levels = np.r_[np.full(8, 2.6), np.full(8, -2.6), np.full(8, 0.3)]
    frames = model.calibration_frames(chip, levels, np.zeros(levels.size), np.random.default_rng(12))
    assert frames.overranged.tolist() == [True] * 16 + [False] * 8
    _, _, history, skipped = model.learn(frames.direct, frames.reverse, checkpoint=8)
    assert skipped == 16
    assert np.array_equal(history[1], model.NOMINAL_UNITS)
    assert not np.array_equal(history[2], model.NOMINAL_UNITS)


# ---- settling against the true weights' SNDR

def test_settled_frames_counts_from_the_last_checkpoint_below_the_target():
    assert model.settled_frames([50, 55, 60, 60.2, 60.1], 60.0, checkpoint=10) == 30
    assert model.settled_frames([50, 59.6, 59.4, 59.6], 60.0, checkpoint=10) == 40
    assert model.settled_frames([60.0, 60.1], 60.0, checkpoint=10) == 10


def test_settled_frames_takes_an_end_above_the_target_as_settled():
    assert model.settled_frames([50, 61, 62, 62], 60.0, checkpoint=10) == 20


def test_settled_frames_never_calls_a_run_below_the_target_settled():
    # settled on its own final value, but 2 dB short of the true weights' SNDR
    history = [50, 55, 58, 58.1, 58.0]
    assert model.settled_frames(history, 60.0, checkpoint=10) == 60
    assert model.settled_frames(history, 58.0, checkpoint=10) == 30


def test_settled_frames_orders_unequal_curves_by_the_target():
    rising = [54, 58, 59.7, 60]
    slower = [54, 56, 58, 60]
    assert model.settled_frames(rising, 60.0, checkpoint=10) < model.settled_frames(slower, 60.0, checkpoint=10)
    assert model.settled_frames(slower, 58.0, checkpoint=10) > model.settled_frames(rising, 58.0, checkpoint=10)


def test_settled_frames_refuses_missing_or_garbled_input():
    with pytest.raises(model.ModelError):
        model.settled_frames([], 60.0)
    with pytest.raises(model.ModelError):
        model.settled_frames([50, math.nan], 60.0)
    with pytest.raises(model.ModelError):
        model.settled_frames([50, 60], math.nan)
    with pytest.raises(model.ModelError):
        model.settled_frames([50, 60], None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_lowest_sndr_and_sfdr_and_the_most_frames(order):
    sources = ("sine", "zero")[::order]
    figures = {"sndr_sine_db": 63.0, "sfdr_sine_db": 80.0, "lms_frames_sine": 1024,
               "sndr_zero_db": 61.0, "sfdr_zero_db": 85.0, "lms_frames_zero": 2048}
    assert model.worst(figures, sources) == {"sndr_db": 61.0, "sfdr_db": 80.0, "lms_frames_worst": 2048}
    swapped = {"sndr_sine_db": 61.0, "sfdr_sine_db": 85.0, "lms_frames_sine": 2048,
               "sndr_zero_db": 63.0, "sfdr_zero_db": 80.0, "lms_frames_zero": 1024}
    assert model.worst(swapped, sources) == {"sndr_db": 61.0, "sfdr_db": 80.0, "lms_frames_worst": 2048}
    del figures["sfdr_zero_db"]
    with pytest.raises(model.ModelError):
        model.worst(figures, sources)


# ---- dither of calibration mode

def reference_lfsr(state, steps):
    """The LFSR as a list of bits, L[0] first."""
    bits = [state >> index & 1 for index in range(16)]
    for _ in range(steps):
        bits = [bits[15] ^ bits[13] ^ bits[12] ^ bits[10]] + bits[:15]
    return sum(bit << index for index, bit in enumerate(bits))


def test_lfsr_first_steps_from_the_seed():
    # 0xACE1 = 1010 1100 1110 0001: taps 15, 13, 12, 10 are 1, 1, 0, 1, so a 1 enters
    assert model.lfsr_step(0xACE1) == 0x59C3
    # 0101 1001 1100 0011: taps 0, 0, 1, 0
    assert model.lfsr_step(0x59C3) == 0xB387
    # 1011 0011 1000 0111: taps 1, 1, 1, 0
    assert model.lfsr_step(0xB387) == 0x670F


def test_lfsr_has_the_full_period():
    state, steps = model.DITHER_SEED, 0
    while True:
        state = model.lfsr_step(state)
        steps += 1
        if state == model.DITHER_SEED:
            break
    assert steps == 2 ** 16 - 1


def test_dither_draws_take_16_steps_a_frame_and_force_bits_8_and_5():
    # frame 0 is the seed's L[9:0] = 0x0E1, bits 9 and 8 low, so bit 8 is
    # forced, and bit 5 is forced in every frame
    draws = model.dither_draws(40)
    assert draws[0] == 0x1E1
    for frame in range(40):
        raw = reference_lfsr(0xACE1, 16 * frame) & 0x3FF
        forced = raw | (0 if raw & 0x200 else 0x100) | 0x020
        assert draws[frame] == forced
    assert np.all(draws & 0x300) and np.all(draws & 0x020)


def test_dither_codes_of_both_signs():
    codes, terminations = model.dither_codes(np.array([0x2A5, 0x2A5]), np.array([0, 1]))
    low = [1, 0, 1, 0, 1, 0, 0, 1, 0, 1]
    assert codes[0].tolist() == [1, 0, *low]
    assert codes[1].tolist() == [0, 1, *(1 - np.array(low))]
    assert terminations.tolist() == [0, 1]


def test_dither_weight_sums_at_the_extremes_of_r():
    # nominal units: 1.8^11 = 642.68, 1.8^10 = 357.05, bits 9 to 0 sum to 445.06,
    # C0A is 1, and the smallest r' is bits 8 and 5, 129.10
    chip = model.Channel.ideal()
    draws = np.array([0x120, 0x3FF, 0x120, 0x3FF])
    codes, terminations = model.dither_codes(draws, np.array([0, 0, 1, 1]))
    units = chip.code_level(codes, terminations) / model.UNIT_V
    assert units == pytest.approx([771.78, 1087.74, 674.01, 358.05], abs=0.01)
    sampling = chip.thresholds()[2] / model.UNIT_V
    assert sampling == pytest.approx(722.80, abs=0.01)


@pytest.mark.parametrize("level", [1.45, 0.2, -0.2, -1.45])
def test_dither_never_points_outwards(level):
    chip = model.Channel.ideal()
    count = 2048
    frames = model.calibration_frames(chip, np.full(count, level), np.zeros(count), np.random.default_rng(9))
    assert np.all(frames.signs == (level > 0))
    shift = chip.code_level(frames.codes, frames.terminations) - chip.thresholds()[2]
    # a higher weight sum moves the held level up against the thresholds
    inward = -np.sign(level) * shift
    assert inward.min() > 29.8 * model.UNIT_V
    assert inward.max() < 365.0 * model.UNIT_V
    assert not frames.overranged.any()


def test_dither_moves_the_held_level_by_its_weight_sum():
    chip = model.Channel.ideal()
    level = 0.1
    frames = model.calibration_frames(chip, np.full(64, level), np.zeros(64), np.random.default_rng(10))
    shift = chip.code_level(frames.codes, frames.terminations) - chip.thresholds()[2]
    direct = model.code(frames.direct, model.NOMINAL_UNITS)
    expected = input_codes(level + shift)
    assert np.all(direct <= expected + 1 / 32)
    assert np.all(direct >= expected - model.UNIT_LSB - 1 / 32)
    assert np.ptp(direct) > 100


@pytest.mark.parametrize("offset_mv", [5.0, -5.0])
def test_sign_strobe_decides_against_the_trip_point(offset_mv):
    chip = model.Channel.ideal(offset_mv=offset_mv)
    near = np.array([offset_mv - 2.0, offset_mv + 2.0]) * 1e-3
    signs, unresolved = chip.strobe(near, np.zeros(2), np.random.default_rng(0))
    assert signs.tolist() == [0, 1]
    assert not unresolved.any()


def test_sign_strobe_sees_the_input_1_5_clocks_early():
    chip = model.Channel.ideal()
    # 10 mV above the trip point at the sampling instant, 8.75 mV below it at the strobe
    slope = 0.01875 / 93.75e-9
    signs, _ = chip.strobe(np.array([0.01, -0.01]), np.array([slope, -slope]), np.random.default_rng(0))
    assert signs.tolist() == [0, 1]


def test_unresolved_strobe_reads_the_previous_frames_last_decision():
    chip = model.Channel.ideal()
    levels = np.array([1.0, 0.0, -1.0, 0.0])
    frames = model.calibration_frames(chip, levels, np.zeros(4), np.random.default_rng(0))
    assert frames.signs[1] == frames.reverse[0, -1]
    assert frames.signs[3] == frames.reverse[2, -1]
    codes, terminations = model.dither_codes(model.dither_draws(4), frames.signs)
    assert np.array_equal(frames.codes, codes)


def test_dither_codes_refuse_garbled_draws_or_signs():
    with pytest.raises(model.ModelError):
        model.dither_codes(np.array([0x400]), np.array([0]))
    with pytest.raises(model.ModelError):
        model.dither_codes(np.array([0x100]), np.array([2]))
    with pytest.raises(model.ModelError):
        model.dither_codes(np.array([0x100, 0x200]), np.array([1]))


# ---- evaluation over the four inputs

def test_evaluate_reports_the_worst_input_and_hands_on_the_sines_weights():
    chip = lsb_section_off()
    figures, learned = model.evaluate(chip, 11)
    assert figures["sndr_db"] == min(figures[f"sndr_{source}_db"] for source in model.SOURCES)
    assert figures["sfdr_db"] == min(figures[f"sfdr_{source}_db"] for source in model.SOURCES)
    assert figures["lms_frames_worst"] == max(figures[f"lms_frames_{source}"] for source in model.SOURCES)
    assert figures["sndr_db"] >= figures["sndr_true_db"] - model.SETTLED_DB
    assert figures["sndr_nominal_db"] < figures["sndr_true_db"] - 2
    assert figures["lms_unsettled"] == 0
    alone, _ = model.evaluate(chip, 11, sources=("sine",))
    assert alone["sndr_sine_db"] == figures["sndr_sine_db"]
    assert alone["offset_lsb"] == figures["offset_lsb"]


def test_evaluate_refuses_unknown_inputs():
    chip = model.Channel.ideal()
    with pytest.raises(model.ModelError):
        model.evaluate(chip, 1, sources=("random",))
    with pytest.raises(model.ModelError):
        model.evaluate(chip, 1, sources=("sine", "square"))
    with pytest.raises(model.ModelError):
        model.calibrate(chip, "square", np.random.default_rng(0))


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


# ---- learning plot

def plot_tool():
    path = Path(__file__).resolve().parent.parent / "tools" / "plot_model.py"
    specification = importlib.util.spec_from_file_location("plot_model", path)
    tool = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(tool)
    return tool


@pytest.mark.parametrize("table", ["64 60 61 62 63\n128 61 62 63 64\n", "64 60 61 62 63 64\n128 61 62 x 64 64\n", ""])
def test_learning_plot_refuses_a_missing_column_or_garbage(tmp_path, table):
    (tmp_path / "learning.txt").write_text(table)
    with pytest.raises(SystemExit):
        plot_tool().learning(tmp_path, tmp_path / "learning.png", "test")


def test_learning_plot_draws_four_inputs_and_the_true_line(tmp_path):
    (tmp_path / "learning.txt").write_text("64 60 61 62 63 64\n128 61 62 63 64 64\n")
    plot_tool().learning(tmp_path, tmp_path / "learning.png", "test")
    assert (tmp_path / "learning.png").stat().st_size > 1000
