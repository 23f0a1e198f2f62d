# -----------------------------------------------------------------------------
# model.py : channel model with LMS weight calibration
# -----------------------------------------------------------------------------
"""The Dewsar channel as equations, with the receiver's LMS update of the bit weights."""

import dataclasses
import math

import numpy as np

from . import measure

BITS = 12
RADIX = 1.8
SAMPLING_BITS = (11, 7, 5)
REFERENCE_V = 1.6
LSB_V = 2 * REFERENCE_V / 1024

# Nominal weights in units of the smallest capacitor, bits 11 to 0, and C0A
NOMINAL_UNITS = RADIX ** np.arange(BITS - 1, -1, -1, dtype=float)
TERMINATION_UNITS = 1.0
TOTAL_UNITS = NOMINAL_UNITS.sum() + TERMINATION_UNITS
UNIT_V = 2 * REFERENCE_V / TOTAL_UNITS
UNIT_LSB = UNIT_V / LSB_V

BOLTZMANN = 1.380649e-23
JITTER_S = 10e-12

# The array's drawn top-node capacitance, 1445.7 units of 1 fF. Only kT/C
# uses it, and a 10 % error moves that 0.08 mV term by 5 %.
TOP_CAPACITANCE_F = 1.45e-12

# A decision within 1 uV of the trip point is left to the SR latch's held
# state: the metastability run at slow_cold resolved 1 uV but not 0.
UNRESOLVED_V = 1e-6

# LMS and the noise draws
SEED = 1
STEP = 2.0 ** -7
CHECKPOINT = 64
CALIBRATION_FRAMES = 16384
SETTLED_DB = 0.5

# Records
RATE = 1e6
CALIBRATION_RATE = RATE / 2
RECORD_POINTS = 4096
SIGNAL_BIN = 2007
AMPLITUDE_V = 2 * REFERENCE_V / 2 * 10 ** (-1 / 20)
RANDOM_RMS_V = 0.4
RANDOM_LIMIT_V = 1.45
RANDOM_BAND_HZ = 490e3


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Sampling:
    """Transfer of the sampling network from the input to the held top voltage.

    A static cubic in the level x plus a sampling delay that is quadratic in
    it: held = offset + gain x + square x^2 + cube x^3 + x' (delay + delay_per_v x
    + delay_per_v2 x^2), with x' the input's slope. The delay terms carry the
    harmonics in quadrature with the static ones, such as those of an
    on-resistance that moves with the level.
    """

    gain: float = 1.0
    offset_v: float = 0.0
    square_per_v: float = 0.0
    cube_per_v2: float = 0.0
    delay_s: float = 0.0
    delay_per_v_s: float = 0.0
    delay_per_v2_s: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"sampling {field.name} is not a number: {value!r}")
            setattr(self, field.name, float(value))
        if not 0.5 < self.gain < 1.5:
            raise ModelError(f"sampling gain {self.gain} is outside (0.5, 1.5)")

    def apply(self, levels_v, slopes_v_per_s):
        levels = np.asarray(levels_v, dtype=float)
        slopes = np.asarray(slopes_v_per_s, dtype=float)
        static = self.offset_v + levels * (self.gain + levels * (self.square_per_v + levels * self.cube_per_v2))
        delay = self.delay_s + levels * (self.delay_per_v_s + levels * self.delay_per_v2_s)
        return static + slopes * delay


@dataclasses.dataclass
class Channel:
    """One channel at one corner and mismatch sample.

    weights_mv are bits 11 to 0 as positive steps of the converted input and
    termination_mv is C0A's; offset_mv is the comparator's trip point and
    noise_mv its rms noise per decision, both referred to its input.
    sampling, when given, is the sampling network's gain and distortion;
    without it the input is sampled ideally.
    """

    weights_mv: np.ndarray
    termination_mv: float
    offset_mv: float = 0.0
    noise_mv: float = 0.0
    temperature_c: float = 27.0
    jitter_s: float = JITTER_S
    capacitance_f: float = TOP_CAPACITANCE_F
    sampling: Sampling = None

    def __post_init__(self):
        self.weights_mv = np.asarray(self.weights_mv, dtype=float)
        if self.weights_mv.shape != (BITS,) or not np.all(np.isfinite(self.weights_mv)) or np.any(self.weights_mv <= 0):
            raise ModelError(f"the channel needs {BITS} positive finite weights")
        for name in ("termination_mv", "offset_mv", "noise_mv", "temperature_c", "jitter_s", "capacitance_f"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or (math.isinf(value) and name != "capacitance_f"):
                raise ModelError(f"{name} is not a number: {value!r}")
        if self.termination_mv <= 0 or self.noise_mv < 0 or self.jitter_s < 0 or self.capacitance_f <= 0:
            raise ModelError("termination and capacitance must be positive, noise and jitter not negative")
        if self.sampling is not None and not isinstance(self.sampling, Sampling):
            raise ModelError(f"sampling must be a Sampling, not {type(self.sampling).__name__}")

    @classmethod
    def ideal(cls, **settings):
        """Exact radix-1.8 capacitors and eta of 1, with no offset, noise, jitter or kT/C."""
        settings = {"jitter_s": 0.0, "capacitance_f": math.inf, **settings}
        return cls(NOMINAL_UNITS * UNIT_V * 1e3, UNIT_V * 1e3, **settings)

    @classmethod
    def from_parameters(cls, parameters, temperature_c):
        return cls(parameters.weights_mv, parameters.termination_mv, parameters.offset_mv,
                   parameters.noise_mv, float(temperature_c), sampling=parameters.sampling)

    # -------------------------------------------------------------------------
    # Sampling
    # -------------------------------------------------------------------------

    def sample(self, levels_v, slopes_v_per_s, rng):
        """The differential voltage held on the top plates: input at a jittered
        instant through the sampling network's transfer, plus the kT/C noise
        of both sides."""
        levels = np.asarray(levels_v, dtype=float)
        jitter = rng.normal(0.0, 1.0, levels.shape) * self.jitter_s * np.asarray(slopes_v_per_s, dtype=float)
        thermal = math.sqrt(2 * BOLTZMANN * (self.temperature_c + 273.15) / self.capacitance_f)
        sampled = levels + jitter
        if self.sampling is not None:
            sampled = self.sampling.apply(sampled, slopes_v_per_s)
        return sampled + rng.normal(0.0, 1.0, levels.shape) * thermal

    # -------------------------------------------------------------------------
    # Search
    # -------------------------------------------------------------------------

    def thresholds(self):
        """Test levels in V of each bit, against the sampling code.

        Direct: the bit under test set, lower bits and C0A clear, so the test
        adds w_k to the decided bits. Reverse: the bit under test clear, the
        lower bits and C0A set, so it adds the sum below bit k and C0A.
        """
        weights = self.weights_mv * 1e-3
        below = np.array([weights[index + 1:].sum() for index in range(BITS)]) + self.termination_mv * 1e-3
        zero = sum(weights[BITS - 1 - bit] for bit in SAMPLING_BITS)
        return weights, below, zero

    def convert(self, held_v, reverse, rng, held_state=0):
        """Decisions (bit 11 first) of conversions in order, one held voltage each.

        The comparator decides 1 where the top-node difference is above its
        trip point. A decision within UNRESOLVED_V of it reads as the latch's
        held state, which is the previous decision, and for the first bit of a
        conversion the last decision of the one before.
        """
        held_v = np.atleast_1d(np.asarray(held_v, dtype=float))
        reverse = np.broadcast_to(np.asarray(reverse, dtype=bool), held_v.shape)
        noise = rng.normal(0.0, 1.0, (held_v.size, BITS)) * self.noise_mv * 1e-3
        decisions, unresolved_first = self._search(held_v, reverse, noise, np.full(held_v.shape, held_state))

        # a rare unresolved first decision takes the previous conversion's last
        for index in np.flatnonzero(unresolved_first):
            previous = decisions[index - 1, -1] if index else held_state
            decisions[index], _ = self._search(held_v[index:index + 1], reverse[index:index + 1],
                                               noise[index:index + 1], np.array([previous]))
        return decisions

    def _search(self, held_v, reverse, noise, held_first):
        weights, below, zero = self.thresholds()
        decided = np.zeros(held_v.shape)
        decisions = np.zeros((held_v.size, BITS), dtype=int)
        latch = held_first.astype(int)
        unresolved_first = np.zeros(held_v.shape, dtype=bool)
        for index in range(BITS):
            test = decided + np.where(reverse, below[index], weights[index])
            difference = held_v - (test - zero) - self.offset_mv * 1e-3 + noise[:, index]
            unresolved = np.abs(difference) < UNRESOLVED_V
            latch = np.where(unresolved, latch, difference > 0).astype(int)
            if index == 0:
                unresolved_first = unresolved
            decisions[:, index] = latch
            decided = decided + latch * weights[index]
        return decisions, unresolved_first


# -----------------------------------------------------------------------------
# Receiver: code and LMS
# -----------------------------------------------------------------------------

def code(decisions, weights_units):
    """The calibrated code in LSB of 3.125 mV with four fractional bits, never rounded to 10 bits."""
    weights = np.asarray(weights_units, dtype=float)
    if weights.shape != (BITS,):
        raise ModelError(f"a code needs {BITS} weights")
    return measure.fractional(np.asarray(decisions, dtype=float) @ weights * UNIT_LSB)


def zero_code(weights_units):
    """The code of the sampling code, which a zero input gives."""
    return float(sum(weights_units[BITS - 1 - bit] for bit in SAMPLING_BITS) * UNIT_LSB)


def learn(direct, reverse, step=STEP, start=None, checkpoint=CHECKPOINT):
    """LMS on the direct-minus-reverse difference of each calibration frame.

    The error of a frame is the weighted difference of its two words less a
    learned constant. Bit 11 is held as the scale. Returns the final weights
    in units, the constant, and the weights at every checkpoint.
    """
    direct = np.asarray(direct, dtype=float)
    reverse = np.asarray(reverse, dtype=float)
    if direct.shape != reverse.shape or direct.ndim != 2 or direct.shape[1] != BITS:
        raise ModelError("learn needs as many direct as reverse words of 12 decisions")
    if math.log2(step) != round(math.log2(step)):
        raise ModelError(f"the step {step} is not a power of two")
    weights = np.array(NOMINAL_UNITS if start is None else start, dtype=float)
    constant = 0.0
    history = []
    for frame, difference in enumerate(direct - reverse, start=1):
        error = difference @ weights - constant
        weights[1:] -= step * error * difference[1:]
        constant += step * error
        if frame % checkpoint == 0:
            history.append(weights.copy())
    return weights, constant, history


def settled_frames(sndr_history, checkpoint=CHECKPOINT, within_db=SETTLED_DB):
    """Frames after which every checkpoint's SNDR stays within within_db of the last."""
    history = np.asarray(sndr_history, dtype=float)
    if history.ndim != 1 or history.size == 0 or not np.all(np.isfinite(history)):
        raise ModelError("the SNDR history is empty or not finite")
    outside = np.flatnonzero(np.abs(history - history[-1]) > within_db)
    return int((outside[-1] + 2 if outside.size else 1) * checkpoint)


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def sine(count, rate, frequency=SIGNAL_BIN / RECORD_POINTS * RATE, amplitude=AMPLITUDE_V):
    """Levels and slopes of a differential sine at count sampling instants."""
    times = np.arange(count) / rate
    phase = 2 * math.pi * frequency * times
    return amplitude * np.sin(phase), amplitude * 2 * math.pi * frequency * np.cos(phase)


def band_limited(count, rate, rng, band=RANDOM_BAND_HZ, rms=RANDOM_RMS_V, limit=RANDOM_LIMIT_V):
    """Gaussian noise flat to band, at count instants of rate, clipped to +/-limit.

    It is made on a grid four times finer than the samples, so its slope for
    the jitter term is the band-limited signal's own.
    """
    fine = 4
    spectrum = np.fft.rfft(rng.normal(0.0, 1.0, count * fine))
    frequencies = np.fft.rfftfreq(count * fine, 1 / (rate * fine))
    spectrum[frequencies > band] = 0
    signal = np.fft.irfft(spectrum, count * fine)
    signal *= rms / signal.std()
    slope = np.gradient(signal, 1 / (rate * fine))
    return np.clip(signal[::fine], -limit, limit), slope[::fine]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def calibration_words(channel, levels, slopes, rng):
    """Direct and reverse words of each held sample, in the order of calibration mode."""
    held = channel.sample(levels, slopes, rng)
    order = np.repeat(held, 2)
    reverse = np.tile([False, True], held.size)
    decisions = channel.convert(order, reverse, rng)
    return decisions[0::2], decisions[1::2]


def record_words(channel, rng, points=RECORD_POINTS):
    """Normal-mode words of the coherent -1 dBFS sine record."""
    levels, slopes = sine(points, RATE)
    return channel.convert(channel.sample(levels, slopes, rng), False, rng)


def spectrum(words, weights_units):
    codes = code(words, weights_units)
    return measure.spectrum(codes, SIGNAL_BIN), codes


def calibrate(channel, source, rng, frames=CALIBRATION_FRAMES, record=None):
    """LMS over frames of one calibration input; returns the weights, constant,
    frames to settle, and the record's SNDR at each checkpoint."""
    if source == "sine":
        levels, slopes = sine(frames, CALIBRATION_RATE)
    elif source == "random":
        levels, slopes = band_limited(frames, CALIBRATION_RATE, rng)
    else:
        raise ModelError(f"unknown calibration input {source!r}")
    direct, reverse = calibration_words(channel, levels, slopes, rng)
    weights, constant, history = learn(direct, reverse)
    record = record_words(channel, rng) if record is None else record
    curve = [spectrum(record, snapshot)[0]["sndr_db"] for snapshot in history]
    return weights, constant, settled_frames(curve), curve


def evaluate(channel, seed):
    """Both calibrations and the calibrated record's figures, from one seed."""
    rng = np.random.default_rng(seed)
    record = record_words(channel, rng)
    figures = {}
    learned = {}
    for source in ("sine", "random"):
        weights, constant, frames, curve = calibrate(channel, source, rng, record=record)
        learned[source] = (weights, constant, curve)
        figures[f"lms_frames_{source}"] = frames
    weights = learned["sine"][0]
    result, codes = spectrum(record, weights)
    figures["sndr_db"] = result["sndr_db"]
    figures["sfdr_db"] = result["sfdr_db"]
    figures["offset_lsb"] = float(codes.mean()) - zero_code(weights)
    figures["sndr_random_db"] = spectrum(record, learned["random"][0])[0]["sndr_db"]
    figures["sndr_nominal_db"] = spectrum(record, NOMINAL_UNITS)[0]["sndr_db"]
    figures["lms_constant"] = learned["sine"][1]
    return figures, learned


def weights_mv(weights_units):
    """Learned weights as positive mV steps for decoding transistor words."""
    return np.asarray(weights_units, dtype=float) * UNIT_V * 1e3
