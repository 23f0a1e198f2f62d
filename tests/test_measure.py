# -----------------------------------------------------------------------------
# test_measure.py : spectrum, fit error, decoding and VCD words
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from dewsar import measure, model, vcd

CASES = Path(__file__).parent / "cases"


def tone(count, cycles, amplitude=1.0, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


# ---- spectrum

def test_third_harmonic_at_minus_60_db():
    record = tone(64, 31) + tone(64, 3 * 31 % 64, 1e-3)
    figures = measure.spectrum(record, 31)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_two_spurs_sum_in_sndr_but_not_sfdr():
    record = tone(4096, 1001) + tone(4096, 7, 1e-3) + tone(4096, 500, 1e-3)
    figures = measure.spectrum(record, 1001)
    assert figures["sndr_db"] == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_ideal_quantizer_gives_textbook_sndr():
    codes = np.round(tone(4096, 1001, 511.5))
    assert measure.spectrum(codes, 1001)["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_signal_bin_must_lie_inside():
    with pytest.raises(measure.MeasureError):
        measure.spectrum(tone(64, 31), 0)
    with pytest.raises(measure.MeasureError):
        measure.spectrum(tone(64, 31), 32)


def test_garbled_record_fails():
    record = tone(64, 31)
    record[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.spectrum(record, 31)
    with pytest.raises(measure.MeasureError):
        measure.spectrum([1.0, 2.0], 1)


def test_coherent_bin():
    assert measure.coherent_bin(484375.0, 1e6, 64) == 31
    with pytest.raises(measure.MeasureError):
        measure.coherent_bin(490e3, 1e6, 64)
    with pytest.raises(measure.MeasureError):
        measure.coherent_bin(500e3, 1e6, 64)


# ---- fit error

@pytest.mark.parametrize("errors, worst", [([0, 0, 0, 2, -3, 0, 0, 0], 3), ([0, 0, 0, -3, 2, 0, 0, 0], 3)])
def test_fit_error_picks_the_worst_in_either_order(errors, worst):
    levels = np.linspace(-1.4, 1.4, 8)
    codes = 320 * levels + 512 + np.array(errors, dtype=float)
    error, slope, _ = measure.fit_error(levels, codes)
    assert slope == pytest.approx(320, rel=0.01)
    assert worst - 0.5 < error <= worst


def test_fit_error_of_a_line_is_zero():
    levels = np.linspace(-1, 1, 8)
    assert measure.fit_error(levels, 2 * levels + 1)[0] == pytest.approx(0, abs=1e-9)


def test_fit_error_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.fit_error([1, 2, 3], [1, 2])
    with pytest.raises(measure.MeasureError):
        measure.fit_error([1, 1, 1], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.fit_error([1, 2, float("nan")], [1, 2, 3])


# ---- decoding

def test_decode_weights_bits_and_keeps_sixteenths():
    weights = [3.125 * 1.8 ** bit for bit in range(11, -1, -1)]
    word = [[1] + [0] * 11, [0] * 11 + [1], [0] * 12, [1] * 12]
    codes = measure.decode(word, weights)
    assert codes[0] == pytest.approx(1.8 ** 11, abs=1 / 32)
    assert codes[1] == 1.0
    assert codes[2] == 0.0
    assert codes[3] == pytest.approx(sum(1.8 ** bit for bit in range(12)), abs=1 / 32)
    assert all(code * 16 == round(code * 16) for code in codes)


def test_decode_keeps_a_sixteenth_and_not_a_quarter():
    weights = [3.125 * 0.0625] + [3.125 * 1000] * 11
    codes = measure.decode([[1] + [0] * 11, [0] * 12], weights)
    assert codes[0] == 0.0625
    assert codes[1] == 0.0


def test_decode_rejects_bad_words_and_weights():
    weights = [1.0] * 12
    with pytest.raises(measure.MeasureError):
        measure.decode([[2] + [0] * 11], weights)
    with pytest.raises(measure.MeasureError):
        measure.decode([[0] * 11], weights)
    with pytest.raises(measure.MeasureError):
        measure.decode([[0] * 12], [1.0] * 11)
    with pytest.raises(measure.MeasureError):
        measure.decode([[0] * 12], [-1.0] + [1.0] * 11)


# ---- VCD words

def test_words_from_a_dump():
    found = measure.words(vcd.read((CASES / "two_words_vcd.txt").read_text()))
    assert [round(time * 1e9) for time, _, _ in found] == [1000, 2000]
    assert [direction for _, direction, _ in found] == [0, 1]
    assert found[0][2] == [1] + [0] * 10 + [1]
    assert found[1][2] == [0, 1] + [0] * 9 + [1]


def test_words_need_every_output():
    changes = vcd.read((CASES / "two_words_vcd.txt").read_text())
    del changes["dout3"]
    with pytest.raises(measure.MeasureError):
        measure.words(changes)


def test_garbled_dump_fails():
    with pytest.raises(vcd.VcdError):
        vcd.read("not a dump")
    text = (CASES / "two_words_vcd.txt").read_text().replace("#2000000", "#2x00")
    with pytest.raises(vcd.VcdError):
        vcd.read(text)


# ---- DC schedule

def test_dc_inputs_step_both_sides_in_opposite_directions():
    from dewsar import channel
    text = channel.dc_inputs([(0, 0.0), (1e-6, 1.0)])
    assert "Vinp vinp_src 0 pwl(0 0.800000 1e-06 0.800000 1.002e-06 1.300000)" in text
    assert "Vinn vinn_src 0 pwl(0 0.800000 1e-06 0.800000 1.002e-06 0.300000)" in text


def test_sampled_level_looks_back_from_valid():
    from dewsar import channel
    schedule = [(0, -1.0), (1e-6, 0.5), (2e-6, 1.0)]
    level, instant = channel.sampled_level(schedule, 2.5e-6, 0, 0)
    assert instant == pytest.approx(2.5e-6 - 12.5 * 62.5e-9)
    assert level == 0.5
    assert channel.sampled_level(schedule, 3.0e-6, 1, 1)[0] == 0.5


def test_dc_schedule_must_start_at_zero_and_rise():
    from dewsar import channel
    with pytest.raises(channel.SimulationError):
        channel.dc_inputs([(1e-6, 0.0)])
    with pytest.raises(channel.SimulationError):
        channel.dc_inputs([(0, 0.0), (0, 1.0)])


def test_sine_pieces_keep_the_record_s_sampling_instants():
    from dewsar import channel
    frequency, rate, points, pieces = 31 / 64 * 1e6, 1e6, 64, 4
    start = np.arange(points // pieces) / rate
    whole = np.sin(2 * np.pi * frequency * np.arange(points) / rate + np.radians(20))
    joined = np.concatenate([
        np.sin(2 * np.pi * frequency * start + np.radians(channel.sine_phase_deg(20, frequency, rate, piece * 16)))
        for piece in range(pieces)])
    assert np.allclose(joined, whole, atol=1e-9)
    assert channel.sine_phase_deg(20, frequency, rate, 16) == pytest.approx(290)
    assert channel.sine_phase_deg(20, frequency, rate, 0) == pytest.approx(20)


def test_sine_piece_before_the_record_fails():
    from dewsar import channel
    with pytest.raises(channel.SimulationError):
        channel.sine_phase_deg(0, 1e5, 1e6, -1)
    with pytest.raises(channel.SimulationError):
        channel.sine_phase_deg(0, 1e5, 0, 3)


# ---- waveform tables

def test_probe_interpolates_and_refuses_outside(tmp_path):
    from dewsar import channel
    (tmp_path / "vcm.txt").write_text(" 0.0 0.0\n 1e-6 0.8\n")
    assert channel.probe(tmp_path, "vcm", 0.5e-6) == pytest.approx(0.4)
    with pytest.raises(channel.SimulationError):
        channel.probe(tmp_path, "vcm", 2e-6)
    (tmp_path / "bad.txt").write_text(" 0.0 x\n")
    with pytest.raises(channel.SimulationError):
        channel.probe(tmp_path, "bad", 0.0)
    with pytest.raises(channel.SimulationError):
        channel.probe(tmp_path, "absent", 0.0)


def test_measured_reads_a_value_and_refuses_a_failure():
    from dewsar import channel
    assert channel.measured("iavdd               =  -2.5e-05 from= 1e-06 to= 2e-06\n", "iavdd") == -2.5e-05
    with pytest.raises(channel.SimulationError):
        channel.measured("iavdd = failed\n", "iavdd")
    with pytest.raises(channel.SimulationError):
        channel.measured("", "iavdd")


# ---- bench scaffolding

def test_level_schedule_changes_before_each_sampling():
    from dewsar import channel
    schedule, stop = channel.level_schedule([-1.0, 0.5, 1.0], 2e-6, 1)
    assert schedule[0] == (0, -1.0)
    assert schedule[1][0] == pytest.approx(0.25e-6 + 2 * 2e-6 - 20e-9)
    assert schedule[2] == (pytest.approx(0.25e-6 + 3 * 2e-6 - 20e-9), 1.0)
    assert stop == pytest.approx(0.25e-6 + 4 * 2e-6 + 0.2e-6)


def test_level_names_keep_the_sign():
    from dewsar import channel
    assert channel.level_name(-1.2) == "m1200mv"
    assert channel.level_name(0.15) == "p0150mv"


def test_a_failing_bench_exits_non_zero():
    from dewsar import channel

    def broken():
        raise channel.SimulationError("no words")

    with pytest.raises(SystemExit) as stop:
        channel.run_bench("test", broken)
    assert stop.value.code == 1


# ---- dither of calibration mode, read back from direct words

def dithered_words(levels, shift_units):
    """Direct words of an ideal channel whose sampling code sits shift_units above the fixed one."""
    chip = model.Channel.ideal()
    zero = chip.thresholds()[2] + shift_units * model.UNIT_V
    return chip.convert(levels, False, np.random.default_rng(0), zero_v=zero)


def test_shifts_read_the_dither_in_lsb():
    levels = np.array([-0.9, 0.0, 0.4])
    weights = model.NOMINAL_UNITS * model.UNIT_V * 1e3
    zero = model.zero_code(model.NOMINAL_UNITS)
    for units in (100.0, -250.0):
        found = measure.shifts(dithered_words(levels, units), levels, weights, zero)
        # the direct code lies within one unit below the held level
        assert np.all(found <= units * model.UNIT_LSB + 1 / 16)
        assert np.all(found >= (units - 1) * model.UNIT_LSB - 1 / 16)


def test_outward_counts_shifts_away_from_zero_only():
    assert measure.outward([1.45, -1.45, 0.0, 0.4], [-40.0, 30.0, 50.0, 20.0]) == 1
    assert measure.outward([1.45, -1.45, 0.0, 0.4], [40.0, -30.0, -50.0, -20.0]) == 2
    assert measure.outward([0.0], [12.0]) == 0


def test_shifts_and_outward_refuse_garbled_inputs():
    weights = model.NOMINAL_UNITS * model.UNIT_V * 1e3
    with pytest.raises(measure.MeasureError):
        measure.shifts([[1] * 12, [0] * 12], [0.1], weights, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.shifts([[1] * 11], [0.1], weights, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.outward([0.1, float("nan")], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.outward([0.1], [1.0, 2.0])
