#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run.py : OpenROAD flow of sar_ctrl and its routed figures
# -----------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
THREADS = 3
FRAMES = 64

# Words in FRAMES frames of each mode, and the activity run of each
MODES = {"normal": (0, 1), "calibration": (1, 2)}

# Each timing corner gets the extraction rules that sign-off pairs with it.
RC_RULES = {"slow": "max", "fast": "min", "typical": "nom"}


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report parsers
# -----------------------------------------------------------------------------

def make_variables(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_]+): (.*)$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow's make printed no value for {', '.join(missing)}")
    return found


def one_number(text, pattern, what):
    values = re.findall(pattern, text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one line of {what}, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{what} is not a number: {values[0]!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} is {values[0]}, so no path was timed")
    return value


def worst_slack(text, check):
    """Worst setup (check = "max") or hold ("min") slack in ns from report_worst_slack."""
    return one_number(text, rf"^worst slack {check} (\S+)\s*$", f"worst {check} slack")


def drc_violations(text):
    """Violations in a detailed-router DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif line.strip() and not re.match(r"^\s+(srcs:|bbox = )", line):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def antenna_violations(text):
    return int(one_number(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net violations"))


def unrouted_nets(text):
    return int(one_number(text, r"^unrouted nets = (\d+)\s*$", "unrouted nets"))


def annotated_pins(text):
    count = int(one_number(text, r"^Annotated (\d+) pin activities\.", "annotated pin activities"))
    if count == 0:
        raise FlowError("the activity file annotated no pin")
    return count


def total_power_uw(text):
    """Total power in uW from report_power, which prints watts."""
    if not re.search(r"Power \(Watts\)", text):
        raise FlowError("power report has no column in watts")
    number = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
    pattern = rf"^Total\s+{number}\s+{number}\s+{number}\s+({number})\s+[\d.]+%\s*$"
    return one_number(text, pattern, "total power") * 1e6


def words_counted(text):
    return int(one_number(text, r"^words = (\d+)\s*$", "words in the activity window"))


def clock_gates(text):
    """Kit clock-gate cells in a synthesised netlist; none is a failure."""
    count = len(re.findall(r"^\s*sky130_fd_sc_hd__dlclkp_\d+\s+\S+\s*\(", text, re.MULTILINE))
    if count == 0:
        raise FlowError("the synthesised netlist holds no dlclkp clock gate")
    return count


def worst(values):
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def run(command, log, folder=None, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                cwd=folder, env=environment)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-25:])
        raise FlowError(f"{command[0]} exited with {result.returncode} ({log}):\n{tail}")
    return text


def tool_paths():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"{', '.join(missing)} not set")
    for tool in ("make", "openroad", "yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    return Path(os.environ["FLOW_HOME"]), Path(os.environ["PDK_ROOT"])


def figures(task, corner, liberty, folder, odb, pdk, extra=None, label=None):
    environment = dict(os.environ)
    environment.update({
        "FIGURES_TASK":     task,
        "FIGURES_CORNER":   corner,
        "FIGURES_LIBERTY":  liberty,
        "FIGURES_ODB":      str(odb),
        "FIGURES_SDC":      str(FLOW / "sar_ctrl.sdc"),
        "FIGURES_RC_RULES": str(pdk / "sky130A/libs.tech/openlane"
                                / f"rules.openrcx.sky130A.{RC_RULES[corner]}.calibre"),
        "FIGURES_DIR":      str(folder),
    })
    environment.update(extra or {})
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
               str(FLOW / "figures.tcl")]
    text = run(command, folder / f"{label or task}_{corner}.log", environment=environment)
    if "figures complete" not in text:
        raise FlowError(f"figures.tcl stopped early at {corner} ({task})")
    return text


def main():
    start = time.monotonic()
    flow_home, pdk = tool_paths()

    # ---- output outside the sources
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    out = base / "flow"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out / 'orfs'}"]

    # ---- stock flow, synthesis to final report
    run(make + ["finish"], out / "orfs.log")
    names = ["RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYPICAL_LIB_FILES"]
    variables = make_variables(run(make + ["-s"] + [f"print-{name}" for name in names],
                                   out / "variables.log"), names)
    results = Path(variables["RESULTS_DIR"])
    odb = results / "6_final.odb"
    netlist = results / "6_final.v"
    synthesised = results / "1_2_yosys.v"
    for path in (odb, netlist, synthesised):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")
    gates = clock_gates(synthesised.read_text())

    # ---- slack at each corner, one session each
    setup, hold = {}, {}
    for corner in ("slow", "fast"):
        text = figures("timing", corner, variables[f"{corner.upper()}_LIB_FILES"], out, odb, pdk)
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")

    # ---- routing DRC, antennas, unrouted nets
    text = figures("layout", "typical", variables["TYPICAL_LIB_FILES"], out, odb, pdk)
    drc = drc_violations((out / "drc.rpt").read_text())
    antennas = antenna_violations(text)
    unrouted = unrouted_nets(text)

    # ---- activity of the routed netlist and power at the typical corner, in each mode
    models = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    power = {}
    for name, (mode, words_per_frame) in MODES.items():
        activity = out / f"activity_{name}"
        activity.mkdir()
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-DFRAMES={FRAMES}", f"-DMODE={mode}",
             "-o", str(activity / "activity.vvp"), str(FLOW / "activity_tb.v"), str(netlist),
             str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
            activity / "iverilog.log")
        words = words_counted(run(["vvp", "-n", "activity.vvp"], activity / "vvp.log", folder=activity))
        if words != FRAMES * words_per_frame:
            raise FlowError(f"the routed netlist gave {words} words in {FRAMES} {name} frames")
        text = figures("power", "typical", variables["TYPICAL_LIB_FILES"], out, odb, pdk, {
            "FIGURES_VCD":       str(activity / "activity.vcd"),
            "FIGURES_VCD_SCOPE": "activity_tb/dut",
        }, label=f"power_{name}")
        annotated_pins(text)
        power[name] = total_power_uw(text)

    # ---- figures
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = [
        ("setup_slack_slow_ns", setup["slow"]),
        ("setup_slack_fast_ns", setup["fast"]),
        ("hold_slack_slow_ns",  hold["slow"]),
        ("hold_slack_fast_ns",  hold["fast"]),
        ("setup_slack_ns",      worst(list(setup.values()))),
        ("hold_slack_ns",       worst(list(hold.values()))),
        ("drc_violations",      drc),
        ("antenna_violations",  antennas),
        ("unrouted_nets",       unrouted),
        ("violations",          drc + antennas + unrouted),
        ("clock_gates",         gates),
        ("power_uw",            power["normal"]),
        ("power_calibration_uw", power["calibration"]),
        ("wall_s",              time.monotonic() - start),
        ("cpu_s",               usage.ru_utime + usage.ru_stime),
    ]
    for name, value in lines:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
