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
SMALL_AMPLITUDE_V = 2 * REFERENCE_V / 2 * 10 ** (-20 / 20)
SOURCES = ("sine", "random", "sine20", "zero")

# Dither of calibration mode
DITHER_SEED = 0xACE1
DITHER_STEPS = 16
DITHER_BITS = 10
STROBE_LEAD_S = 1.5 / 16e6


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

    def convert(self, held_v, reverse, rng, held_state=0, zero_v=None):
        """Decisions (bit 11 first) of conversions in order, one held voltage each.

        zero_v is the weight sum in V of the code that each conversion sampled
        against (a dither code in calibration mode); without it, the sampling
        code's. The comparator decides 1 where the top-node difference is
        above its trip point. A decision within UNRESOLVED_V of it reads as
        the latch's held state, which is the previous decision, and for the
        first bit of a conversion the last decision of the one before.
        """
        held_v = np.atleast_1d(np.asarray(held_v, dtype=float))
        reverse = np.broadcast_to(np.asarray(reverse, dtype=bool), held_v.shape)
        zero = np.broadcast_to(self.thresholds()[2] if zero_v is None else np.asarray(zero_v, dtype=float),
                               held_v.shape)
        noise = rng.normal(0.0, 1.0, (held_v.size, BITS)) * self.noise_mv * 1e-3
        decisions, unresolved_first = self._search(held_v, reverse, zero, noise, np.full(held_v.shape, held_state))

        # a rare unresolved first decision takes the previous conversion's last
        for index in np.flatnonzero(unresolved_first):
            previous = decisions[index - 1, -1] if index else held_state
            window = slice(index, index + 1)
            decisions[index], _ = self._search(held_v[window], reverse[window], zero[window], noise[window],
                                               np.array([previous]))
        return decisions

    def _search(self, held_v, reverse, zero, noise, held_first):
        weights, below, _ = self.thresholds()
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

    # -------------------------------------------------------------------------
    # Calibration mode
    # -------------------------------------------------------------------------

    def code_level(self, codes, terminations):
        """Weight sum in V of DAC codes (bit 11 first) with C0A set where terminations is 1."""
        codes = np.asarray(codes, dtype=float)
        return codes @ (self.weights_mv * 1e-3) + np.asarray(terminations, dtype=float) * self.termination_mv * 1e-3

    def strobe(self, levels_v, slopes_v_per_s, rng):
        """Sign strobe of each calibration frame, 1.5 clocks before its sampling instant.

        Returns the decisions (1 for a positive input) and where they did not
        resolve; an unresolved strobe reads the latch's held state, which the
        caller supplies.
        """
        levels = np.asarray(levels_v, dtype=float)
        early = levels - np.asarray(slopes_v_per_s, dtype=float) * STROBE_LEAD_S
        difference = early - self.offset_mv * 1e-3 + rng.normal(0.0, 1.0, levels.shape) * self.noise_mv * 1e-3
        return (difference > 0).astype(int), np.abs(difference) < UNRESOLVED_V


# -----------------------------------------------------------------------------
# Dither of calibration mode
# -----------------------------------------------------------------------------

def lfsr_step(state):
    """One step of the 16-bit Fibonacci LFSR, x^16 + x^14 + x^13 + x^11 + 1."""
    feedback = (state >> 15 ^ state >> 13 ^ state >> 12 ^ state >> 10) & 1
    return (state << 1 & 0xFFFF) | feedback


def dither_draws(count):
    """r' of calibration frames 0 to count - 1 after ENA rises: L[9:0] after 16 steps a frame,
    with bit 8 forced high where bit 9 is low, and bit 5 always high so that C5
    never moves against C11 at the first step of either search."""
    draws = np.empty(count, dtype=int)
    state = DITHER_SEED
    for frame in range(count):
        draws[frame] = state & 0x3FF
        for _ in range(DITHER_STEPS):
            state = lfsr_step(state)
    return draws | (~draws >> 1 & 0x100) | 0x020


def dither_codes(draws, signs):
    """DAC codes (bit 11 first) and C0A of each frame's dither, folded towards the centre.

    A positive input (sign 1) takes {0, 1, ~r'} with C0A set, a negative one
    {1, 0, r'} with C0A clear.
    """
    draws = np.asarray(draws, dtype=int)
    signs = np.asarray(signs, dtype=int)
    if draws.shape != signs.shape or np.any((draws < 0) | (draws > 0x3FF)) or np.any((signs != 0) & (signs != 1)):
        raise ModelError("dither codes need one 10-bit draw and one sign of 0 or 1 per frame")
    low = draws[:, None] >> np.arange(DITHER_BITS - 1, -1, -1) & 1
    codes = np.column_stack([1 - signs, signs, np.where(signs[:, None] == 1, 1 - low, low)])
    return codes, signs.copy()


@dataclasses.dataclass
class Frames:
    """Calibration frames: both words, the dither code that both sampled against, and the sign strobe."""

    direct: np.ndarray
    reverse: np.ndarray
    codes: np.ndarray
    terminations: np.ndarray
    signs: np.ndarray

    @property
    def overranged(self):
        """Frames whose two words are both end codes (all zeros or all ones)."""
        return end_code(self.direct) & end_code(self.reverse)


def end_code(words):
    words = np.asarray(words)
    return np.all(words == 0, axis=1) | np.all(words == 1, axis=1)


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
    learned constant. Bit 11 is held as the scale. A frame whose two words are
    both end codes is left out but still counts towards the checkpoints.
    Returns the final weights in units, the constant, the weights at every
    checkpoint and the number of frames left out.
    """
    direct = np.asarray(direct, dtype=float)
    reverse = np.asarray(reverse, dtype=float)
    if direct.shape != reverse.shape or direct.ndim != 2 or direct.shape[1] != BITS:
        raise ModelError("learn needs as many direct as reverse words of 12 decisions")
    if math.log2(step) != round(math.log2(step)):
        raise ModelError(f"the step {step} is not a power of two")
    if not np.all((direct == 0) | (direct == 1)) or not np.all((reverse == 0) | (reverse == 1)):
        raise ModelError("learn needs words of decisions 0 and 1")
    weights = np.array(NOMINAL_UNITS if start is None else start, dtype=float)
    constant = 0.0
    history = []
    skip = end_code(direct) & end_code(reverse)
    for frame, (difference, skipped) in enumerate(zip(direct - reverse, skip), start=1):
        if not skipped:
            error = difference @ weights - constant
            weights[1:] -= step * error * difference[1:]
            constant += step * error
        if frame % checkpoint == 0:
            history.append(weights.copy())
    return weights, constant, history, int(skip.sum())


def settled_frames(sndr_history, target_db, checkpoint=CHECKPOINT, within_db=SETTLED_DB):
    """Frames after which every checkpoint's SNDR stays at or above target_db less within_db.

    The LMS may end above the target (the bit-0 bias). A history whose last
    checkpoint is still below never settled, and gives its length plus one
    checkpoint, which is more than the frames run.
    """
    history = np.asarray(sndr_history, dtype=float)
    if history.ndim != 1 or history.size == 0 or not np.all(np.isfinite(history)):
        raise ModelError("the SNDR history is empty or not finite")
    if isinstance(target_db, bool) or not isinstance(target_db, (int, float)) or not math.isfinite(target_db):
        raise ModelError(f"the target SNDR is not a number: {target_db!r}")
    below = np.flatnonzero(history < target_db - within_db)
    return int((below[-1] + 2 if below.size else 1) * checkpoint)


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

def calibration_frames(channel, levels, slopes, rng):
    """Calibration frames in order, from ENA rising: the sign strobe, the held
    sample, and its direct and reverse words against the frame's dither code."""
    levels = np.asarray(levels, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    draws = dither_draws(levels.size)
    signs, unresolved = channel.strobe(levels, slopes, rng)
    held = channel.sample(levels, slopes, rng)
    noise = rng.normal(0.0, 1.0, (2, levels.size, BITS)) * channel.noise_mv * 1e-3

    def convert(window, window_signs):
        codes, terminations = dither_codes(draws[window], window_signs)
        zero = channel.code_level(codes, terminations)
        count = zero.size
        direct, _ = channel._search(held[window], np.zeros(count, bool), zero, noise[0, window], window_signs)
        reverse, _ = channel._search(held[window], np.ones(count, bool), zero, noise[1, window], direct[:, -1])
        return codes, terminations, direct, reverse

    # The latch holds the sign through the first direct decision and the last
    # direct decision through the first reverse one, so an unresolved first
    # decision reads those. An unresolved strobe reads the previous frame's
    # last reverse decision, which takes these rare frames one at a time.
    codes, terminations, direct, reverse = convert(slice(None), signs)
    for frame in np.flatnonzero(unresolved):
        signs[frame] = reverse[frame - 1, -1] if frame else 0
        window = slice(frame, frame + 1)
        codes[window], terminations[window], direct[window], reverse[window] = convert(window, signs[window])
    return Frames(direct, reverse, codes, terminations, signs)


def record_words(channel, rng, points=RECORD_POINTS):
    """Normal-mode words of the coherent -1 dBFS sine record."""
    levels, slopes = sine(points, RATE)
    return channel.convert(channel.sample(levels, slopes, rng), False, rng)


def spectrum(words, weights_units):
    codes = code(words, weights_units)
    return measure.spectrum(codes, SIGNAL_BIN), codes


def true_units(channel):
    """The array's own weights in units, as the receiver would need them."""
    return channel.weights_mv / (UNIT_V * 1e3)


def calibration_input(source, frames, rng):
    if source == "sine":
        return sine(frames, CALIBRATION_RATE)
    if source == "random":
        return band_limited(frames, CALIBRATION_RATE, rng)
    if source == "sine20":
        return sine(frames, CALIBRATION_RATE, amplitude=SMALL_AMPLITUDE_V)
    if source == "zero":
        return np.zeros(frames), np.zeros(frames)
    raise ModelError(f"unknown calibration input {source!r}")


@dataclasses.dataclass
class Learned:
    """One LMS run: final weights and constant, the record's SNDR at each
    checkpoint, frames to settle against the true weights' SNDR, frames left out."""

    weights: np.ndarray
    constant: float
    curve: list
    frames: int
    skipped: int
    target_db: float

    @property
    def settled(self):
        return self.frames <= len(self.curve) * CHECKPOINT


def calibrate(channel, source, rng, frames=CALIBRATION_FRAMES, record=None):
    """LMS over frames of one calibration input with the dither of calibration mode."""
    levels, slopes = calibration_input(source, frames, rng)
    run = calibration_frames(channel, levels, slopes, rng)
    weights, constant, history, skipped = learn(run.direct, run.reverse)
    record = record_words(channel, rng) if record is None else record
    target = spectrum(record, true_units(channel))[0]["sndr_db"]
    curve = [spectrum(record, snapshot)[0]["sndr_db"] for snapshot in history]
    return Learned(weights, constant, curve, settled_frames(curve, target), skipped, target)


def worst(figures, sources):
    """Worst SNDR and SFDR and the most frames to settle over the given inputs."""
    try:
        return {"sndr_db": min(figures[f"sndr_{source}_db"] for source in sources),
                "sfdr_db": min(figures[f"sfdr_{source}_db"] for source in sources),
                "lms_frames_worst": max(figures[f"lms_frames_{source}"] for source in sources)}
    except (KeyError, ValueError) as error:
        raise ModelError(f"no figures of every calibration input: {error}") from None


def evaluate(channel, seed, sources=SOURCES):
    """Calibration on each input and the calibrated record's figures.

    The record and each input take their own generator from the seed, so a
    run of fewer inputs learns the same weights. offset_lsb and the constant
    are those of the -1 dBFS sine.
    """
    if "sine" not in sources or not set(sources) <= set(SOURCES):
        raise ModelError(f"calibration inputs must include the sine and be among {SOURCES}: {sources}")
    record = record_words(channel, np.random.default_rng(seed))
    learned = {source: calibrate(channel, source, np.random.default_rng([seed, SOURCES.index(source)]), record=record)
               for source in sources}
    figures = {"sndr_true_db": spectrum(record, true_units(channel))[0]["sndr_db"],
               "sndr_nominal_db": spectrum(record, NOMINAL_UNITS)[0]["sndr_db"]}
    for source, run in learned.items():
        result = spectrum(record, run.weights)[0]
        figures[f"sndr_{source}_db"] = result["sndr_db"]
        figures[f"sfdr_{source}_db"] = result["sfdr_db"]
        figures[f"lms_frames_{source}"] = run.frames
        figures[f"lms_skipped_{source}"] = run.skipped
    figures.update(worst(figures, sources))
    figures["lms_unsettled"] = sum(not run.settled for run in learned.values())
    _, codes = spectrum(record, learned["sine"].weights)
    figures["offset_lsb"] = float(codes.mean()) - zero_code(learned["sine"].weights)
    figures["lms_constant"] = learned["sine"].constant
    return figures, learned


def weights_mv(weights_units):
    """Learned weights as positive mV steps for decoding transistor words."""
    return np.asarray(weights_units, dtype=float) * UNIT_V * 1e3
