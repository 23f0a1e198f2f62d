# -----------------------------------------------------------------------------
# test_sampling.py : sampling-network deck, distortion fit and its use
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from dewsar import model, parameters, sampling
from dewsar.sampling import SamplingError

AMPLITUDE = sampling.AMPLITUDE_V
FREQUENCY = sampling.FREQUENCY_HZ
OMEGA = 2 * math.pi * FREQUENCY
ROOT = Path(__file__).resolve().parent.parent


def record(gain=1.0, square=0.0, cube=0.0, delay_per_v=0.0, delay_per_v2=0.0, lag=0.0, points=sampling.POINTS):
    """Held values of a known transfer at the bench's phases, sampled lag rad late."""
    phase = 2 * math.pi * sampling.CYCLES * np.arange(points) / points
    level = AMPLITUDE * np.sin(phase + lag)
    slope = AMPLITUDE * OMEGA * np.cos(phase + lag)
    held = gain * level + square * level ** 2 + cube * level ** 3 + slope * (delay_per_v * level + delay_per_v2 * level ** 2)
    return held, phase


def cubic_for(hd2_db, hd3_db, gain=0.998):
    """Square and cube terms that give these harmonics against a gain of gain."""
    fundamental = gain * AMPLITUDE
    return (2 * fundamental * 10 ** (hd2_db / 20) / AMPLITUDE ** 2,
            4 * fundamental * 10 ** (hd3_db / 20) / AMPLITUDE ** 3)


# ---- fit of known records

def test_fit_reads_gain_and_static_harmonics():
    square, cube = cubic_for(-80.0, -70.0)
    held, phase = record(0.998 + 0.75 * cube * AMPLITUDE ** 2, square, -cube)
    found = sampling.fit(held, phase, AMPLITUDE, FREQUENCY)
    assert found.gain == pytest.approx(0.998, abs=1e-9)
    assert found.hd2_db == pytest.approx(-80.0, abs=0.01)
    assert found.hd3_db == pytest.approx(-70.0, abs=0.01)
    assert found.distortion.square_per_v == pytest.approx(square, rel=1e-6)
    assert found.distortion.cube_per_v2 == pytest.approx(-cube, rel=1e-6)
    assert found.residual_v < 1e-12


def test_fit_keeps_the_sign_of_each_term():
    square, cube = cubic_for(-75.0, -72.0)
    found = sampling.fit(*record(1.0, -square, cube), AMPLITUDE, FREQUENCY)
    assert found.distortion.square_per_v == pytest.approx(-square, rel=1e-6)
    assert found.distortion.cube_per_v2 == pytest.approx(cube, rel=1e-6)


def test_a_level_dependent_delay_is_read_as_a_delay():
    found = sampling.fit(*record(delay_per_v=20e-12), AMPLITUDE, FREQUENCY)
    expected = 20 * math.log10(OMEGA * 20e-12 * AMPLITUDE / 2)
    assert found.hd2_db == pytest.approx(expected, abs=0.01)
    assert found.distortion.delay_per_v_s == pytest.approx(20e-12, rel=1e-6)
    assert abs(found.distortion.square_per_v) < 1e-9


def test_a_late_sampling_instant_is_no_distortion():
    square, cube = cubic_for(-80.0, -90.0)
    late = sampling.fit(*record(0.999, square, cube, lag=0.02), AMPLITUDE, FREQUENCY)
    on_time = sampling.fit(*record(0.999, square, cube), AMPLITUDE, FREQUENCY)
    assert late.gain == pytest.approx(on_time.gain, abs=1e-12)
    assert late.instant_s == pytest.approx(0.02 / OMEGA, rel=1e-6)
    assert abs(on_time.instant_s) < 1e-15
    assert late.hd2_db == pytest.approx(-80.0, abs=0.05)
    assert late.distortion.square_per_v == pytest.approx(square, rel=1e-6)
    assert late.distortion.cube_per_v2 == pytest.approx(cube, rel=1e-6)


def test_model_transfer_fits_back_to_itself():
    terms = model.Sampling(gain=0.9985, offset_v=2e-4, square_per_v=-3e-4, cube_per_v2=2e-4,
                           delay_per_v_s=5e-12, delay_per_v2_s=-8e-12)
    terms = model.Sampling(**{**vars(terms), "delay_s": -terms.delay_per_v2_s * AMPLITUDE ** 2 / 4})
    phase = sampling.phases()
    held = terms.apply(AMPLITUDE * np.sin(phase), AMPLITUDE * OMEGA * np.cos(phase))
    found = sampling.fit(held, phase, AMPLITUDE, FREQUENCY).distortion
    for name, value in vars(terms).items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-6, abs=1e-15), name


@pytest.mark.parametrize("hd2_db, hd3_db", [(-70.0, -85.0), (-85.0, -70.0)])
def test_worst_harmonic_is_the_larger_in_either_order(hd2_db, hd3_db):
    square, cube = cubic_for(hd2_db, hd3_db, gain=1.0)
    found = sampling.fit(*record(1.0 + 0.75 * cube * AMPLITUDE ** 2, square, -cube), AMPLITUDE, FREQUENCY)
    assert found.hd2_db == pytest.approx(hd2_db, abs=0.01)
    assert found.hd3_db == pytest.approx(hd3_db, abs=0.01)
    assert found.worst_db == pytest.approx(-70.0, abs=0.01)


def test_fit_refuses_missing_or_garbled_records():
    held, phase = record(0.998)
    with pytest.raises(SamplingError):
        sampling.fit(held[:-1], phase, AMPLITUDE, FREQUENCY)
    with pytest.raises(SamplingError):
        sampling.fit(np.r_[held[:-1], math.nan], phase, AMPLITUDE, FREQUENCY)
    with pytest.raises(SamplingError):
        sampling.fit(held[:8], phase[:8], AMPLITUDE, FREQUENCY)
    with pytest.raises(SamplingError):
        sampling.fit(held, np.zeros_like(phase), AMPLITUDE, FREQUENCY)
    with pytest.raises(SamplingError):
        sampling.fit(np.zeros_like(held), phase, AMPLITUDE, FREQUENCY)
    with pytest.raises(SamplingError):
        sampling.fit(held, phase, 0.0, FREQUENCY)
    with pytest.raises(SamplingError):
        sampling.fit(held, phase, AMPLITUDE, math.nan)
    with pytest.raises(SamplingError):
        sampling.fit(held, phase, AMPLITUDE, FREQUENCY, harmonics=2)


# ---- deck and measures

def test_held_values_need_every_measure():
    values = {name: 0.8 for name in sampling.measure_names()}
    values["held3p"] = 0.9
    assert sampling.held_values(values)[3] == pytest.approx(0.1)
    del values["held5n"]
    with pytest.raises(SamplingError):
        sampling.held_values(values)


def test_simulate_refuses_missing_netlists(tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n")
    with pytest.raises(SamplingError):
        sampling.simulate(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    with pytest.raises(SamplingError):
        sampling.simulate(tmp_path / "none.spice", tmp_path / "header.spice", tmp_path / "run")


def test_every_sample_sees_the_frame_of_normal_mode():
    events = sampling.controls()
    starts = sampling.starts()

    def level(name, time):
        value = 0
        for change, new in events[name]:
            if change <= time:
                value = new
        return value

    for start, read in zip(starts, sampling.read_times()):
        assert level("RSTTOP", start + 1) == 1 and level("RSTTOP", start + 62) == 1
        assert level("RSTTOP", start + 63) == 0
        assert level("HOLDLSB", start + 30) == (start == starts[0])
        assert level("HOLDLSB", start + 32) == 1
        assert level("SAMPLE", start + 93) == 0 and level("SAMPLE", start + 94) == 1
        assert level("SAMPLE", start + 218) == 1 and level("SAMPLE", start + 219) == 0
        assert level("HOLDLSB", start + 218) == 1 and level("HOLDLSB", start + 219) == 0
        assert start + 219 < read < start + 250
        assert level("SAMPLE", read) == 0 and level("RSTTOP", read) == 0
    assert np.diff(starts) == pytest.approx(sampling.PERIOD_NS)
    assert sampling.PERIOD_NS > sampling.READ_NS + 1
    assert all(value == 0 for _, value in events["CMPCLK"])


def test_record_is_coherent_near_490_khz():
    phases = np.mod(sampling.phases(), 2 * math.pi)
    assert len(np.unique(np.round(phases, 9))) == sampling.POINTS
    assert 16 <= sampling.POINTS <= 64
    assert sampling.FREQUENCY_HZ == pytest.approx(490e3, rel=0.005)
    instants = (np.array(sampling.starts()) + sampling.SAMPLE_FALL_NS) * 1e-9
    source = 2 * math.pi * sampling.FREQUENCY_HZ * instants + math.radians(sampling.source_phase_deg())
    assert np.allclose(np.angle(np.exp(1j * (source - sampling.phases()))), 0, atol=1e-9)


def test_deck_drives_both_sides_and_reads_every_sample(tmp_path):
    text, names = sampling.deck(tmp_path / "header.spice", tmp_path / "cells.spice", None)
    assert len(names) == 2 * sampling.POINTS
    for name in names:
        assert len(re.findall(rf"^\.meas tran {name} find", text, re.M)) == 1
    half = f"{AMPLITUDE / 2:.6f}"
    assert re.search(rf"^VINPS INPS 0 SIN\(0\.8 {half} ", text, re.M)
    assert re.search(rf"^VINNS INNS 0 SIN\(0\.8 -{half} ", text, re.M)
    assert f"Xdacp TOPP LSBP {sampling.held_code('P')} VREFP" in text
    assert sampling.held_code("P").split()[0] == "DP0" and sampling.held_code("N").split()[0] == "DN1"


def test_controls_go_through_the_channel_kit_cells():
    channel = (ROOT / "analog" / "channel.spice").read_text()
    for name, cell in sampling.BUFFERS.items():
        assert re.search(rf"^X\w+\s+{name}_L .* {name} {cell}\s*$", channel, re.M), name


# ---- the model's use

def test_identity_transfer_samples_as_without_one():
    levels, slopes = model.sine(4096, model.RATE)
    plain = model.Channel.ideal(jitter_s=10e-12, capacitance_f=1e-12)
    same = model.Channel.ideal(jitter_s=10e-12, capacitance_f=1e-12, sampling=model.Sampling())
    first = plain.sample(levels, slopes, np.random.default_rng(9))
    second = same.sample(levels, slopes, np.random.default_rng(9))
    assert np.array_equal(first, second)


def test_model_sfdr_shows_a_third_harmonic_of_the_sampling_network():
    square, cube = cubic_for(-100.0, -66.0, gain=1.0)
    chip = model.Channel.ideal(sampling=model.Sampling(gain=1.0 + 0.75 * cube * model.AMPLITUDE_V ** 2,
                                                       cube_per_v2=-cube))
    result, _ = model.spectrum(model.record_words(chip, np.random.default_rng(0)), model.NOMINAL_UNITS)
    assert result["sfdr_db"] == pytest.approx(66.0, abs=1.0)
    assert model.spectrum(model.record_words(model.Channel.ideal(), np.random.default_rng(0)),
                          model.NOMINAL_UNITS)[0]["sfdr_db"] > 75


def test_sampling_terms_refuse_garbage():
    with pytest.raises(model.ModelError):
        model.Sampling(gain=math.nan)
    with pytest.raises(model.ModelError):
        model.Sampling(gain=0.3)
    with pytest.raises(model.ModelError):
        model.Sampling(cube_per_v2="0.1")
    with pytest.raises(model.ModelError):
        model.Channel.ideal(sampling={"gain": 1.0})


def test_parameters_carry_the_fit():
    figures = {f"w{bit}": -1.8 ** bit * 2.2 for bit in range(12)}
    figures.update(wterm=-2.2, eta_p=0.98, lsb_scale=1.0, margin_min_lsb=0.13)
    square, cube = cubic_for(-90.0, -80.0)
    found = sampling.fit(*record(0.998, square, cube), AMPLITUDE, FREQUENCY)
    carried = parameters.Parameters.from_figures(figures, -0.3, 0.26, found)
    assert carried.hd3_db == pytest.approx(-80.0, abs=0.01)
    assert carried.sampling_gain == found.gain
    assert model.Channel.from_parameters(carried, 27).sampling is found.distortion
    assert model.Channel.from_parameters(parameters.Parameters.from_figures(figures, -0.3, 0.26), 27).sampling is None
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.from_figures(figures, -0.3, 0.26, {"gain": 0.998})
