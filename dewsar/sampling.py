# -----------------------------------------------------------------------------
# sampling.py : sampling-network transient and its distortion fit
# -----------------------------------------------------------------------------
"""Gain and harmonics of the bootstraps, arrays, reset switches and comparator input."""

import dataclasses
import math
import os
import re
import signal
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from . import arrays, model

# Record. Three cycles over 16 packed samples put every sample on a phase of
# its own, as 7 cycles in 16 samples at 1 MS/s would. The packed period sets
# the sine to 489.9 kHz, so each sampling instant sees the slope of the real
# input.
POINTS = 16
CYCLES = 3
VCM = 0.8
AMPLITUDE_V = 1.6 * 10 ** (-1 / 20)
HARMONICS = 5

# Timing in ns from the start of each packed sample, as the controller runs a
# normal-mode frame: RSTTOP for one clock with the array at the sampling code,
# HOLDLSB half a clock after it, SAMPLE for two clocks half a clock after the
# reset ends, and HOLDLSB opening on the SAMPLE edge through the delay gate.
# The array would leave the sampling code half a clock after SAMPLE falls, so
# the held value is read just before that.
CLOCK_NS = 62.5
HOLD_RISE_NS = CLOCK_NS / 2
RESET_END_NS = CLOCK_NS
SAMPLE_RISE_NS = 1.5 * CLOCK_NS
SAMPLE_FALL_NS = SAMPLE_RISE_NS + 2 * CLOCK_NS
READ_NS = SAMPLE_FALL_NS + CLOCK_NS / 2 - arrays.PROBE_BEFORE_NS
PERIOD_NS = 382.7
FREQUENCY_HZ = CYCLES / (POINTS * PERIOD_NS * 1e-9)

# VCMSTART is high from ENA to the end of the first sampling, as in the
# channel. The first reset is long enough for the start-up string to bring VCM
# to 0.8 V.
START_NS = 300.0

MAX_STEP_NS = 10
TIMEOUT_S = 600

BUFFERS = {"SAMPLE": "sky130_fd_sc_hd__buf_4", "RSTTOP": arrays.BUFFER, "HOLDLSB": "sky130_fd_sc_hd__dlygate4sd3_1",
           "CMPCLK": "sky130_fd_sc_hd__clkbuf_4", "ENA": arrays.BUFFER, "VCMSTART": arrays.BUFFER}


class SamplingError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

def starts():
    """Start of each packed sample in ns."""
    return [START_NS - RESET_END_NS + index * PERIOD_NS for index in range(POINTS)]


def phases():
    """Phase in rad of the sine at the nominal sampling instant of each sample."""
    return 2 * math.pi * CYCLES * np.arange(POINTS) / POINTS


def source_phase_deg():
    """Phase of the SIN sources at time zero that puts the first sample at phase 0."""
    instant = (starts()[0] + SAMPLE_FALL_NS) * 1e-9
    return math.degrees(-2 * math.pi * FREQUENCY_HZ * instant) % 360


def controls():
    """(time ns, level) changes of each control at its kit buffer input."""
    begins = starts()
    events = {"ENA": [(0.0, 1)], "CMPCLK": [(0.0, 0)], "SAMPLE": [(0.0, 0)],
              "RSTTOP": [(0.0, 1)], "HOLDLSB": [(0.0, 1)],
              "VCMSTART": [(0.0, 1), (begins[0] + SAMPLE_FALL_NS, 0)]}
    for index, begin in enumerate(begins):
        if index:
            events["RSTTOP"].append((begin, 1))
            events["HOLDLSB"].append((begin + HOLD_RISE_NS, 1))
        events["RSTTOP"].append((begin + RESET_END_NS, 0))
        events["SAMPLE"] += [(begin + SAMPLE_RISE_NS, 1), (begin + SAMPLE_FALL_NS, 0)]
        events["HOLDLSB"].append((begin + SAMPLE_FALL_NS, 0))
    return events


def read_times():
    return [begin + READ_NS for begin in starts()]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def missing_cells(names, netlist):
    """The kit cells named that the netlist does not define."""
    text = Path(netlist).read_text()
    return [name for name in names if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I)]


def held_code(side):
    """The array's D and TERM pin nets of one side at the sampling code.

    Each pin sits behind a kit inverter, so it is the complement of the
    controller's bit, and the N side's bits are the complement of the P side's.
    """
    flip = side == "P"
    return " ".join(f"D{side}{arrays.level(arrays.SAMPLING_CODE, capacitor) ^ flip}" for capacitor in arrays.CAPACITORS)


def deck(header, netlist, cells):
    stop = starts()[-1] + PERIOD_NS
    half = AMPLITUDE_V / 2
    phase = source_phase_deg()
    lines = ["* dewsar sampling network transient",
             f'.include "{header}"', f'.include "{netlist}"']
    if cells:
        lines.append(f'.include "{cells}"')
    lines += ["",
              "* At this tolerance every harmonic lies within 6 uV (-108 dBc) of a run",
              "* at 1e-6, while the default 1e-3 moved single held values by 140 uV.",
              "* Bypass moved no held value by more than 3 uV, and KLU none at all.",
              ".option reltol=1e-4 bypass=1 klu", ""]

    lines += ["* supplies, references and the input",
              "VDDA VDDA 0 {vdd}", "VSSA VSSA 0 0", "VDDD VDDD 0 {vddd}", "VSSD VSSD 0 0",
              "VREFPS REFPS 0 {vrefp}", f"RREFP REFPS VREFP {arrays.REFERENCE_OHMS}",
              "VREFNS REFNS 0 0", f"RREFN REFNS VREFN {arrays.REFERENCE_OHMS}",
              f"VINPS INPS 0 SIN({VCM} {half:.6f} {FREQUENCY_HZ:.6f} 0 0 {phase:.6f})",
              f"RINP INPS VINP {arrays.SOURCE_OHMS}",
              f"VINNS INNS 0 SIN({VCM} {-half:.6f} {FREQUENCY_HZ:.6f} 0 0 {phase:.6f})",
              f"RINN INNS VINN {arrays.SOURCE_OHMS}", ""]

    lines += ["* sampling network",
              "Xbp VINP TOPP SAMPLE ENA VDDA VSSA bootstrap",
              "Xbn VINN TOPN SAMPLE ENA VDDA VSSA bootstrap",
              "Xrst TOPP TOPN LSBP LSBN RSTTOP HOLDLSB ENA VCMSTART VCM VREFP VREFN VDDA VSSA tp_reset",
              "Xcmp TOPP TOPN CMPCLK OUTP OUTN VDDA VSSA comparator",
              f"XBOUTP OUTP VSSD VSSD VDDD VDDD OUTP_L {arrays.BUFFER}",
              f"XBOUTN OUTN VSSD VSSD VDDD VDDD OUTN_L {arrays.BUFFER}",
              f"Xdacp TOPP LSBP {held_code('P')} VREFP VREFN cdac",
              f"Xdacn TOPN LSBN {held_code('N')} VREFP VREFN cdac", "",
              "* joins between blocks, as in the channel",
              *(f"CW{node} {node} VSSA {load}" for node, load in arrays.JOIN_LOADS.items()), ""]

    # The code is static, so the inputs of one side at one level share a kit
    # inverter instead of one each, which leaves 44 transistors out of every
    # Newton iteration.
    lines.append("* array held at the sampling code")
    for side in "PN":
        for value in (0, 1):
            lines.append(f"VD{side}{value}L D{side}{value}_L 0 {'{vddd}' if not value else 0}")
            lines.append(f"XBD{side}{value} D{side}{value}_L VSSD VSSD VDDD VDDD D{side}{value} {arrays.DRIVER}")
    lines.append("")

    lines.append("* controls through kit cells, as in the channel")
    for name, events in controls().items():
        lines.append(f"V{name}L {name}_L 0 {arrays.pwl(events, 'vddd')}")
        lines.append(f"XB{name} {name}_L VSSD VSSD VDDD VDDD {name} {BUFFERS[name]}")
    lines.append("")

    lines += ["* held values", f".tran {MAX_STEP_NS}n {stop:.4f}n", ".save v(topp) v(topn)"]
    for index, time in enumerate(read_times()):
        for side, node in (("p", "topp"), ("n", "topn")):
            lines.append(f".meas tran held{index}{side} find v({node}) at={time:.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", measure_names()


def measure_names():
    return [f"held{index}{side}" for index in range(POINTS) for side in "pn"]


def held_values(values):
    """Differential held voltages from the measures."""
    if missing := [name for name in measure_names() if name not in values]:
        raise SamplingError(f"measures missing: {', '.join(missing[:6])}")
    return np.array([values[f"held{index}p"] - values[f"held{index}n"] for index in range(POINTS)])


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Fit:
    """Gain, harmonics and model terms of a held record.

    harmonics_v holds the amplitude of harmonics 1 to HARMONICS, instant_s is
    how late the fundamental is sampled against the phases given, and
    distortion is the model's static polynomial and level-dependent delay
    that give the same first three harmonics.
    """

    gain: float
    hd2_db: float
    hd3_db: float
    worst_db: float
    harmonics_v: np.ndarray
    residual_v: float
    instant_s: float
    distortion: model.Sampling
    cpu_s: float = None


def fit(held_v, phase_rad, amplitude_v, frequency_hz, harmonics=HARMONICS):
    """Least-squares sine fit with harmonics of a coherent held record.

    The input at sample k is amplitude_v * sin(phase_rad[k]). The harmonics
    are taken against the fundamental's own phase, so that the delay of the
    sampling instant is not read as distortion. Up to the third harmonic the
    record maps one to one onto a static cubic and a delay that is quadratic
    in the level, which is the form the model applies.
    """
    held = np.asarray(held_v, dtype=float)
    phase = np.asarray(phase_rad, dtype=float)
    if held.ndim != 1 or held.shape != phase.shape:
        raise SamplingError("the fit needs one phase for each held value")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(phase))):
        raise SamplingError("a held value or phase is not finite")
    if not (isinstance(harmonics, int) and harmonics >= 3):
        raise SamplingError(f"the fit needs at least three harmonics, not {harmonics!r}")
    if held.size < 2 * harmonics + 3:
        raise SamplingError(f"{held.size} points can't resolve {harmonics} harmonics")
    for name, value in (("amplitude", amplitude_v), ("frequency", frequency_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SamplingError(f"the {name} must be a positive number, not {value!r}")

    orders = np.arange(1, harmonics + 1)
    basis = np.column_stack([np.ones_like(phase), np.cos(np.outer(phase, orders)), np.sin(np.outer(phase, orders))])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise SamplingError("the phases do not resolve the harmonics")
    solution, _, _, _ = np.linalg.lstsq(basis, held, rcond=None)
    residual = held - basis @ solution
    constant, cosines, sines = solution[0], solution[1:harmonics + 1], solution[harmonics + 1:]

    # Harmonic h against the fundamental's phase: rotate by h times its angle.
    amplitudes = np.hypot(cosines, sines)
    if amplitudes[0] <= 0:
        raise SamplingError("the record holds no fundamental")
    lag = math.atan2(cosines[0], sines[0])
    angles = np.arctan2(cosines, sines) - orders * lag
    sine_part = amplitudes * np.cos(angles)
    cosine_part = amplitudes * np.sin(angles)

    # y = c + g x + p2 x^2 + p3 x^3 + x' (d0 + d1 x + d2 x^2) with x = A sin,
    # x' = A w cos, expanded into the first three harmonics and inverted
    a, w = amplitude_v, 2 * math.pi * frequency_hz
    square = -2 * cosine_part[1] / a ** 2
    cube = -4 * sine_part[2] / a ** 3
    delay_square = -4 * cosine_part[2] / (w * a ** 3)
    distortion = model.Sampling(
        gain=(sine_part[0] + 3 * sine_part[2]) / a,
        offset_v=constant + cosine_part[1],
        square_per_v=square,
        cube_per_v2=cube,
        delay_s=(cosine_part[0] + cosine_part[2]) / (w * a),
        delay_per_v_s=2 * sine_part[1] / (w * a ** 2),
        delay_per_v2_s=delay_square)

    relative = 20 * np.log10(np.maximum(amplitudes[1:], 1e-300) / amplitudes[0])
    return Fit(gain=float(amplitudes[0] / a), hd2_db=float(relative[0]), hd3_db=float(relative[1]),
               worst_db=float(relative.max()), harmonics_v=amplitudes,
               residual_v=float(np.sqrt(np.mean(residual ** 2))), instant_s=lag / w, distortion=distortion)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def simulate(header, netlist, folder):
    """Write the deck in folder, run ngspice on one thread, and return the fit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SamplingError(f"{path} is not a file")
    wanted = missing_cells(sorted({arrays.DRIVER, *BUFFERS.values()}), netlist)
    cells = None
    if wanted:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SamplingError("PDK_ROOT is not set, so the kit cells can't be read")
        cells = folder / "sampling_kit.spice"
        try:
            cells.write_text(arrays.kit_cells(wanted, Path(root, arrays.KIT_CELLS)))
        except arrays.ArrayError as error:
            raise SamplingError(str(error)) from None

    text, names = deck(Path(header).resolve(), Path(netlist).resolve(), cells and cells.resolve())
    path = folder / "sampling.sp"
    path.write_text(text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    log, status, cpu = run_ngspice(folder, path.name, environment)
    if status != 0:
        raise SamplingError(f"ngspice exited with {status}; see {folder / 'sampling.log'}")
    try:
        values = arrays.parse(log, names)
    except arrays.ArrayError as error:
        raise SamplingError(str(error)) from None
    held = held_values(values)
    np.savetxt(folder / "held.txt", np.column_stack([phases(), held]), fmt="%.9f",
               header="phase in rad at the nominal instant, held differential top voltage in V")
    return dataclasses.replace(fit(held, phases(), AMPLITUDE_V, FREQUENCY_HZ), cpu_s=cpu)


def run_ngspice(folder, name, environment):
    """Runs ngspice in batch on one deck and returns its log, exit status and CPU seconds.

    The CPU is the child's own, so the runs beside it in other threads are
    not counted in it.
    """
    path = Path(folder) / (Path(name).stem + ".log")
    with open(path, "w+") as output:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=environment,
                                   stdout=output, stderr=subprocess.STDOUT)
        timer = threading.Timer(TIMEOUT_S, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    if process.returncode == -signal.SIGKILL:
        raise SamplingError(f"ngspice ran past {TIMEOUT_S} s or was killed")
    return log, process.returncode, usage.ru_utime + usage.ru_stime


def report(result):
    """The figures as printed lines."""
    terms = result.distortion
    return [f"sampling_gain = {result.gain:.6f}",
            f"hd2_db = {result.hd2_db:.2f}",
            f"hd3_db = {result.hd3_db:.2f}",
            f"hd_worst_db = {result.worst_db:.2f}",
            f"fit_residual_uv = {result.residual_v * 1e6:.2f}",
            f"instant_delay_ps = {result.instant_s * 1e12:.1f}",
            f"held_offset_mv = {terms.offset_v * 1e3:.4f}",
            f"square_per_v = {terms.square_per_v:.6g}",
            f"cube_per_v2 = {terms.cube_per_v2:.6g}",
            f"delay_ps = {terms.delay_s * 1e12:.4f}",
            f"delay_per_v_ps = {terms.delay_per_v_s * 1e12:.4f}",
            f"delay_per_v2_ps = {terms.delay_per_v2_s * 1e12:.4f}",
            *([f"cpu_s = {result.cpu_s:.1f}"] if result.cpu_s is not None else [])]


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        if missing := [name for name in names if not os.environ.get(name)]:
            raise SamplingError(f"{', '.join(missing)} not set")
        result = simulate(*(os.environ[name] for name in names[:2]), Path(os.environ["SIGNOFF_DIR"]) / "sampling")
    except (SamplingError, OSError, subprocess.SubprocessError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
