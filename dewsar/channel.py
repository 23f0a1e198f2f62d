# -----------------------------------------------------------------------------
# channel.py : whole-channel transients for the command benches
# -----------------------------------------------------------------------------
"""Writes and runs the channel deck around the co-simulation harness."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, parameters, vcd

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 62.5e-9
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|could not find a valid modelname|no such vector", re.M)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Environment:
    """What signoff gives a command bench: models header, cells, run folder."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    temperature: float

    @classmethod
    def from_signoff(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise SimulationError(f"SIGNOFF_TEMP is missing or unreadable: {os.environ.get('SIGNOFF_TEMP')!r}") from None
        found = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", ""), temperature)
        for path in (found.header, found.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        return found


def harness():
    """The co-simulation harness with the project's root filled in."""
    library = ROOT / "build" / "cosim" / "sar_cosim.so"
    if not library.is_file():
        raise SimulationError(f"{library} is missing: run make cosim")
    text = (ROOT / "benches" / "harness.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


def clock_source(start=0.0):
    """16 MHz, 50 % duty at the half-swing points, 1 ns edges, through 50 ohm."""
    return (f"Vclk clk_src 0 pulse(0 {{vddd}} {start:.6g} 1n 1n 30.25n 62.5n)\n"
            "Rclk clk_src clkin 50\n")


def supplies():
    return ("Vdda vdda 0 {vdd}\n"
            "Vddd vddd 0 {vddd}\n"
            "Vrefp vrefp_src 0 {vrefp}\n"
            "Rrefp vrefp_src vrefp 2\n"
            "Rrefn vrefn 0 2\n")


def deck(environment, title, stimulus, stop, measures="", saves="", initial="", events=(), tables=()):
    """A channel transient that dumps the controller's words to words.vcd."""
    outputs = " ".join([*(f"dout{bit}" for bit in range(11, -1, -1)), "dir", "valid", *events])
    return "\n".join([
        f"* {title}",
        f'.include "{environment.header}"',
        f'.include "{environment.netlist}"',
        f'.include "{ROOT / "analog" / "channel.spice"}"',
        harness(),
        supplies(),
        stimulus,
        initial,
        measures,
        # XSPICE devices make ngspice cut trtol to 1, which doubles the
        # timepoints of this mostly analog circuit; xtrtol restores the default.
        # KLU solves the same equations about a fifth faster than Sparse here.
        ".option xtrtol=7 klu",
        ".control",
        f"save {saves or 'vdda#branch'}",
        f"tran 0.1n {stop:.6g} 0 2n",
        f"eprvcd {outputs} > words.vcd",
        *(f"wrdata {name}.txt {vector}" for name, vector in tables),
        "quit",
        ".endc",
        ".end",
        "",
    ])


class Transient:
    """One ngspice run in the background, in its own folder."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        (self.folder / f"{name}.sp").write_text(text)
        self.log = self.folder / f"{name}.log"
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=stream,
                                            stderr=subprocess.STDOUT)

    def wait(self):
        """The log text; raises if ngspice failed. Keeps the run's CPU seconds."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = code = os.waitstatus_to_exitcode(status)
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        text = self.log.read_text(errors="replace")
        if code != 0 or (bad := NGSPICE_ERROR.search(text)):
            line = bad[0] if code == 0 else f"exit code {code}"
            raise SimulationError(f"{self.name}: ngspice failed ({line.strip()}); see {self.log}")
        return text

    def words(self):
        path = self.folder / "words.vcd"
        if not path.is_file():
            raise SimulationError(f"{self.name}: no words.vcd was written")
        return measure.words(vcd.read(path.read_text()))


def probe(folder, name, time):
    """A saved waveform's value at one time, from the table that wrdata wrote."""
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise SimulationError(f"no table {path.name} was written")
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) == 2:
            try:
                rows.append((float(words[0]), float(words[1])))
            except ValueError:
                raise SimulationError(f"{path.name}: unreadable line {line!r}") from None
        elif words:
            raise SimulationError(f"{path.name}: unreadable line {line!r}")
    if not rows or not rows[0][0] <= time <= rows[-1][0]:
        raise SimulationError(f"{path.name} does not reach {time:.4g} s")
    times, values = zip(*rows)
    return float(np.interp(time, times, values))


def measured(text, name):
    """The value of one .meas in a log; a failed or absent measure raises."""
    found = re.findall(rf"(?im)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise SimulationError(f"the measure {name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"the measure {name} failed: {found[-1]}") from None
    if re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{name}\b.*failed|^error: measure\s+{name}\b", text):
        raise SimulationError(f"the measure {name} failed")
    return value


def sine_phase_deg(phase_deg, frequency, rate, points_before):
    """Start phase of a sine source whose first sample is sample points_before of a record.

    A record split into pieces that run side by side keeps its sampling
    instants when each piece's source starts that many sample periods on.
    """
    if points_before < 0 or rate <= 0:
        raise SimulationError("a piece starts at a sample of the record, at a positive rate")
    return (phase_deg + 360.0 * frequency * points_before / rate) % 360.0


# -----------------------------------------------------------------------------
# DC levels
# -----------------------------------------------------------------------------

# Clocks from the sampling edge (SAMPLE falling) to the VALID of each word.
SAMPLE_TO_VALID = {(0, 0): 12.5, (1, 0): 12.5, (1, 1): 26.5}


def dc_inputs(schedule, edge=2e-9):
    """Differential PWL inputs around 0.8 V through 50 ohm.

    schedule holds (start time, differential volts); each level holds until
    the next start, and moves with the given edge.
    """
    if not schedule or schedule[0][0] != 0:
        raise SimulationError("a DC schedule starts at time 0")
    points = {"p": [], "n": []}
    for index, (start, level) in enumerate(schedule):
        if index and start <= schedule[index - 1][0] + edge:
            raise SimulationError("DC schedule times must rise by more than one edge")
        for side, sign in (("p", 1), ("n", -1)):
            if index:
                points[side].append(f"{start:.6g} {0.8 + sign * schedule[index - 1][1] / 2:.6f}")
            points[side].append(f"{start + edge * bool(index):.6g} {0.8 + sign * level / 2:.6f}")
    return "\n".join(f"Vin{side} vin{side}_src 0 pwl({' '.join(points[side])})\nRin{side} vin{side}_src vin{side} 50"
                     for side in ("p", "n"))


def level_at(schedule, time):
    level = None
    for start, value in schedule:
        if start <= time:
            level = value
    return level


def sampled_level(schedule, word_time, mode, direction):
    """The input level that a word converted, from the time of its VALID."""
    instant = word_time - SAMPLE_TO_VALID[(mode, direction)] * CLOCK_PERIOD
    return level_at(schedule, instant), instant


@dataclasses.dataclass
class Calibration:
    """The model at a bench's own corner and the weights that its LMS learned."""

    parameters: parameters.Parameters
    channel: model.Channel
    figures: dict
    weights_units: np.ndarray

    @property
    def weights_mv(self):
        return model.weights_mv(self.weights_units)


def calibrate(environment, folder):
    """Block simulations at the bench's corner, then the model and its LMS on a
    -1 dBFS sine, which learns the same weights as in the model bench."""
    found = parameters.simulate(environment.header, environment.netlist, folder)
    channel = model.Channel.from_parameters(found, environment.temperature)
    figures, learned = model.evaluate(channel, model.SEED, sources=("sine",))
    return Calibration(found, channel, figures, learned["sine"].weights)


# -----------------------------------------------------------------------------
# Bench scaffolding
# -----------------------------------------------------------------------------

FIRST_FRAME = 0.25e-6
ENABLE_AT = 50e-9
SETTLE = 20e-9


def pins(mode, enable_at=ENABLE_AT):
    """Clock, EN rising once, and MODE held."""
    return "\n".join([
        clock_source(),
        f"Ven en 0 pwl(0 0 {enable_at:.6g} 0 {enable_at + 1e-9:.6g} {{vddd}})",
        f"Vmode mode 0 {'{vddd}' if mode else '0'}",
    ])


def level_schedule(levels, frame, warm_up):
    """One level a frame after the warm-up frames, and the stop time.

    Levels change 20 ns before a sampling starts, in the reset, and never
    while a sample is held, since an input step couples through the off
    sampling switch into the held top node.
    """
    schedule = [(0, float(levels[0]))]
    for index, level in enumerate(levels[1:], start=1):
        schedule.append((FIRST_FRAME + (warm_up + index) * frame - SETTLE, float(level)))
    return schedule, FIRST_FRAME + (warm_up + len(levels)) * frame + 0.2e-6


def level_name(level):
    """A figure name for a differential level in volts: m1200mv, p0150mv."""
    return f"{'m' if level < 0 else 'p'}{abs(level) * 1000:04.0f}mv"


def run_bench(name, main):
    """Runs a bench's main; a failed simulation or measure exits non-zero."""
    from . import arrays
    try:
        main()
    except (SimulationError, measure.MeasureError, arrays.ArrayError, parameters.ParameterError,
            model.ModelError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
