# -----------------------------------------------------------------------------
# parameters.py : block simulations that feed the model
# -----------------------------------------------------------------------------
"""Array weights, comparator offset and noise at one corner and mismatch sample."""

import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import arrays, model, sampling

ROOT = Path(__file__).resolve().parent.parent
KIT_NEEDED = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4")
OWN_INCLUDE = re.compile(r"^\.include\s+\S*analog/comparator\.spice\s*$", re.M | re.I)
TIMEOUT_S = 1200


class ParameterError(RuntimeError):
    pass


@dataclasses.dataclass
class Parameters:
    """What the model takes from the block simulations.

    weights_mv holds bits 11 to 0 as positive steps of the converted input;
    the comparator figures are its trip point and its rms noise estimate.
    The sampling network's gain and harmonics come from its transient, and
    sampling is the transfer that the model applies; without it the model
    samples ideally.
    """

    weights_mv: np.ndarray
    termination_mv: float
    eta: float
    lsb_scale: float
    margin_min_lsb: float
    offset_mv: float
    noise_mv: float
    sampling_gain: float = 1.0
    hd2_db: float = -math.inf
    hd3_db: float = -math.inf
    sampling: model.Sampling = None

    def __post_init__(self):
        self.weights_mv = np.asarray(self.weights_mv, dtype=float)
        if self.weights_mv.shape != (arrays.BITS,) or not np.all(self.weights_mv > 0):
            raise ParameterError(f"weights need {arrays.BITS} positive steps, got {self.weights_mv}")
        figures = {"termination_mv": self.termination_mv, "eta": self.eta, "lsb_scale": self.lsb_scale,
                   "margin_min_lsb": self.margin_min_lsb, "offset_mv": self.offset_mv, "noise_mv": self.noise_mv}
        for name, value in figures.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} is not a number: {value!r}")
        if self.termination_mv <= 0 or self.noise_mv < 0:
            raise ParameterError("the termination step must be positive and the noise not negative")
        if not 0.5 < self.eta <= 1:
            raise ParameterError(f"eta {self.eta} is outside (0.5, 1]")
        if self.sampling is not None and not isinstance(self.sampling, model.Sampling):
            raise ParameterError(f"sampling must be a model.Sampling, not {type(self.sampling).__name__}")
        for name in ("sampling_gain", "hd2_db", "hd3_db"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or value == math.inf:
                raise ParameterError(f"{name} is not a number: {value!r}")
        if not 0.5 < self.sampling_gain < 1.5:
            raise ParameterError(f"sampling gain {self.sampling_gain} is outside (0.5, 1.5)")

    @classmethod
    def from_figures(cls, array, offset_mv, noise_mv, fit=None):
        """From the figures of the array parameter deck, the two comparator runs
        and the fit of the sampling transient, if given."""
        try:
            steps = [array[f"w{bit}"] for bit in range(arrays.BITS - 1, -1, -1)]
            termination = array["wterm"]
            eta, scale, margin = array["eta_p"], array["lsb_scale"], array["margin_min_lsb"]
        except KeyError as missing:
            raise ParameterError(f"the array figures lack {missing}") from None
        if not (all(step < 0 for step in [*steps, termination]) or all(step > 0 for step in [*steps, termination])):
            raise ParameterError(f"the array steps have mixed signs: {steps}, {termination}")
        found = cls(np.abs(steps), abs(termination), eta, scale, margin, offset_mv, noise_mv)
        if fit is not None:
            if not isinstance(fit, sampling.Fit):
                raise ParameterError(f"the sampling fit is a {type(fit).__name__}, not a sampling.Fit")
            found = dataclasses.replace(found, sampling_gain=fit.gain, hd2_db=fit.hd2_db, hd3_db=fit.hd3_db,
                                        sampling=fit.distortion)
        return found


# -----------------------------------------------------------------------------
# Comparator decks
# -----------------------------------------------------------------------------

def comparator_deck(bench, header, netlist, kit):
    """A comparator bench deck with the corner's models and cells in place of its own include."""
    text = Path(bench).read_text()
    if len(OWN_INCLUDE.findall(text)) != 1:
        raise ParameterError(f"{bench} does not include the comparator exactly once")
    includes = "\n".join(f'.include "{Path(path).resolve()}"' for path in (header, netlist, kit) if path)
    return OWN_INCLUDE.sub(lambda _: includes, text)


def missing_kit_cells(netlist, folder):
    """The kit cells that the comparator decks need and the netlist lacks, as a file, or None."""
    text = Path(netlist).read_text()
    wanted = [name for name in KIT_NEEDED if not re.search(rf"^\.subckt\s+{name}\s", text, re.M | re.I)]
    if not wanted:
        return None
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("PDK_ROOT is not set, so the kit cells can't be read")
    path = Path(folder) / "comparator_kit.spice"
    path.write_text(arrays.kit_cells(wanted, Path(root, arrays.KIT_CELLS)))
    return path


def run_deck(folder, name, text):
    """Runs one deck on one thread in folder and returns its log; a failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ParameterError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    if bad := arrays.FAILURE.search(log):
        raise ParameterError(f"{name}: ngspice reported {bad[0].strip()!r}")
    return log


def printed(log, name):
    """The last value printed as 'name = number'; absent or unreadable raises."""
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise ParameterError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise ParameterError(f"{name} is unreadable: {found[-1]!r}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    return value


# -----------------------------------------------------------------------------
# All four
# -----------------------------------------------------------------------------

def simulate(header, netlist, folder):
    """Parameter deck of the arrays, sampling transient, offset search and
    cmpnoise, side by side, one thread each."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = missing_kit_cells(netlist, folder)
    decks = {name: comparator_deck(ROOT / "benches" / f"{name}.sp", header, netlist, kit) for name in ("offset", "cmpnoise")}
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        array = pool.submit(arrays.simulate, header, netlist, folder / "arrays", True)
        network = pool.submit(sampling.simulate, header, netlist, folder / "sampling")
        logs = {name: pool.submit(run_deck, folder / name, name, text) for name, text in decks.items()}
        try:
            figures = array.result()
        except arrays.ArrayError as error:
            raise ParameterError(f"array parameter deck: {error}") from None
        try:
            fit = network.result()
        except sampling.SamplingError as error:
            raise ParameterError(f"sampling transient: {error}") from None
        offset = printed(logs["offset"].result(), "offset_mv")
        noise = printed(logs["cmpnoise"].result(), "vn_mv")
    return Parameters.from_figures(figures, offset, noise, fit)
