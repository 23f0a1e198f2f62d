#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic.py : sar_ctrl testbench and reset test in RTL simulation
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "sar_ctrl.sv"
CLOCK_GATE = ROOT / "rtl" / "openroad_clkgate.v"
BENCH = ROOT / "tb" / "sar_ctrl_tb.sv"
RESET_TEST = ROOT / "tb" / "sar_ctrl_reset_tb.sv"

BUILD_SECONDS = 300
RUN_SECONDS = 300

BENCH_FIGURES = ("failures", "checks", "words_checked", "direct_words", "reverse_words")
RESET_FIGURES = ("reset_checks", "reset_unknowns")

FIGURE_LINE = re.compile(r"([a-z_]+) = (\d+)")


class LogicError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit model of the clock gate
# -----------------------------------------------------------------------------

# The clock gate is simulated with the kit's own dlclkp_1, read from the
# functional models with zero delay.
KIT_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=")


def kit_models():
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"missing kit model {model}")
    return models


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------

def figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name not in names:
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if match is None:
            raise LogicError(f"unreadable figure line: {line!r}")
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no figure line for {', '.join(missing)}")
    return found


def bench_figures(text):
    found = figures(text, BENCH_FIGURES)
    if found["checks"] == 0 or found["words_checked"] == 0:
        raise LogicError("the testbench checked nothing")
    if found["direct_words"] + found["reverse_words"] != found["words_checked"]:
        raise LogicError("direct and reverse words do not add up to the words checked")
    return found


def reset_figures(text):
    found = figures(text, RESET_FIGURES)
    if found["reset_checks"] == 0:
        raise LogicError("the reset test checked nothing")
    return found


def summary(by_icarus, by_verilator, reset):
    """Figure lines: failures of both simulators summed, then each its own."""
    lines = [f"failures = {by_icarus['failures'] + by_verilator['failures']}"]
    for simulator, found in (("icarus", by_icarus), ("verilator", by_verilator)):
        lines += [f"{simulator}_{name} = {found[name]}" for name in BENCH_FIGURES]
    lines += [f"{name} = {reset[name]}" for name in RESET_FIGURES]
    return lines


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

def run(command, folder, log, seconds):
    """Run one tool in folder, keep its output in log, and return stdout."""
    if shutil.which(command[0]) is None:
        raise LogicError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {seconds} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LogicError(f"{command[0]} exited with {result.returncode} (see {folder / log})\n{tail}")
    return result.stdout


def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def icarus(top, sources, folder):
    defines = [f"-D{define}" for define in KIT_DEFINES]
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", "simulation.vvp", *sources],
        folder, "build.log", BUILD_SECONDS)
    return run(["vvp", "-n", "simulation.vvp"], folder, "run.log", RUN_SECONDS)


# --x-initial-edge gives EN's low level at time zero the effect of a falling
# edge, as in the controller that the channel benches build for d_cosim.
def verilator(top, sources, folder):
    defines = [f"-D{define}" for define in KIT_DEFINES]
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--x-initial-edge", "-j", "2",
         "-Wno-TIMESCALEMOD", *defines, "--top-module", top, "-Mdir", "model", "-o", top, *sources],
        folder, "build.log", BUILD_SECONDS)
    return run([folder / "model" / top], folder, "run.log", RUN_SECONDS)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in (CONTROLLER, CLOCK_GATE, BENCH, RESET_TEST):
        if not source.is_file():
            raise LogicError(f"missing source {source}")
    design = [CONTROLLER, CLOCK_GATE, *kit_models()]

    by_icarus = bench_figures(icarus("sar_ctrl_tb", [BENCH, *design], fresh(folder / "icarus")))
    by_verilator = bench_figures(verilator("sar_ctrl_tb", [BENCH, *design], fresh(folder / "verilator")))
    reset = reset_figures(icarus("sar_ctrl_reset_tb", [RESET_TEST, *design], fresh(folder / "reset")))

    print("\n".join(summary(by_icarus, by_verilator, reset)))


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
