# -----------------------------------------------------------------------------
# arrays.py : block simulation of the two capacitive arrays
# -----------------------------------------------------------------------------
"""Bit steps, eta, bridge scale, settling and held-node excursions of both cdac instances."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

RADIX = 1.8
BITS = 12
LSB_V = 3.2 / 1024
SAMPLING_BITS = (11, 7, 5)
TERM = "t"
CAPACITORS = (*range(BITS - 1, -1, -1), TERM)

# Timing in ns. The bridge output is the PWL edge at a kit buffer input, and
# the whole 5 ns logic allowance is spent after it, so the strobe is taken
# 5 + 18 ns after that edge.
EDGE_NS = 0.3
INPUT_EDGE_NS = 1.0
RESET_NS = 150
PARAMETER_RESET_NS = 300
CYCLE_NS = 62.5
STROBE_NS = 23.0
SETTLED_HOLD_NS = 200
STEP_HOLD_NS = 100
ETA_HOLD_NS = 40
PROBE_BEFORE_NS = 1.0
MAX_STEP_NS = 2

# Estimated loads of the routes between blocks, as in the channel netlist
JOIN_LOADS = {"TOPP": "4f", "TOPN": "4f", "LSBP": "2f", "LSBN": "2f", "OUTP": "3f", "OUTN": "3f"}

SOURCE_OHMS = 50
REFERENCE_OHMS = 2
VCM = 0.8

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
DRIVER = "sky130_fd_sc_hd__inv_1"
# Controls that the channel drives through other cells than BUFFER
CONTROL_CELLS = {"SAMPLE": "sky130_fd_sc_hd__buf_4", "HOLDLSB": "sky130_fd_sc_hd__dlygate4sd3_1",
                 "CMPCLK": "sky130_fd_sc_hd__clkbuf_4"}

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"Timestep too small|Unable to open input file|^Undefined parameter|"
                     r"^Too (few|many) parameters for subcircuit|no such command", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class ArrayError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def nominal_weights():
    """Unit weights by capacitor: 1.8^i for bit i, 1 for the termination."""
    weights = {bit: RADIX ** bit for bit in range(BITS)}
    weights[TERM] = 1.0
    return weights


def code(bits=(), term=0):
    """A P-side code: the set of bits at logic 1 and the termination state."""
    for bit in bits:
        if not 0 <= bit < BITS:
            raise ArrayError(f"bit {bit} is outside 0 to {BITS - 1}")
    return (frozenset(bits), int(bool(term)))


SAMPLING_CODE = code(SAMPLING_BITS)


def level(state, capacitor):
    bits, term = state
    return term if capacitor == TERM else int(capacitor in bits)


def units(state, weights=None):
    weights = weights or nominal_weights()
    return sum(weights[capacitor] * level(state, capacitor) for capacitor in CAPACITORS)


def direct_tests(reset_state, weights=None):
    """The 12 test codes of an ideal direct conversion of the level set by a reset code.

    Resetting both top nodes to VCM under reset_state and then moving to the
    sampling code is an input of (reset - sampling) units, so a test code is
    kept where its sum does not exceed the reset code's. A number in place of
    the code is taken as the target in units.
    """
    target = reset_state if isinstance(reset_state, (int, float)) else units(reset_state, weights)
    decided, tests = set(), []
    for bit in range(BITS - 1, -1, -1):
        test = code(decided | {bit})
        tests.append(test)
        if units(test, weights) <= target:
            decided.add(bit)
    return tests


def reverse_tests(reset_state, weights=None):
    """The 12 test codes of an ideal reverse conversion of the level set by a reset code.

    The bit under test is low, the untested bits and the termination high, and
    a decided bit keeps its decision. Bit i is decided 1 where the test code's
    sum does not exceed the reset code's, as in the direct search.
    """
    target = reset_state if isinstance(reset_state, (int, float)) else units(reset_state, weights)
    decided, tests = set(), []
    for bit in range(BITS - 1, -1, -1):
        test = code(decided | set(range(bit)), term=1)
        tests.append(test)
        if units(test, weights) <= target:
            decided.add(bit)
    return tests


# Bits 11 and 7 off and 10 and 8 on, so the first decision is 0 and bit 11 moves
RESET_CODE = code((10, 8, 5))

# Held inputs in V differential, each sampled through the bootstraps. The
# largest reaches the ends of the range, which no reset under a held code can.
HELD_LEVELS = (-1.6, -1.45, 1.45, 1.6)

# Calibration mode samples against a dither code whose family follows the
# input's sign, so the held level moves towards the centre by 49 to 365
# units. Each range end is held at both extremes of its family. A sine of
# -1 dBFS at 490 kHz moves 0.41 V between the sign strobe and the sampling
# edge, so a level that small may take the outward family, at its far end.
DITHER_NEAR = 0
DITHER_FAR = 0x3FF
WRONG_SIGN_V = 0.41
SAMPLE_NS = 4 * CYCLE_NS
SAMPLE_TO_TEST_NS = CYCLE_NS / 2
DITHER_BEFORE_NS = 1.5 * CYCLE_NS
HOLD_BEFORE_NS = 2 * CYCLE_NS
RESET_WINDOW_NS = 100
HELD_NODES = {"top": ("topp", "topn"), "lsb": ("lsbp", "lsbn")}
ETA_PLAN = 0.97
REFERENCE_V = 1.6
WINDOW_LOW_V = -0.3
WINDOW_ABOVE_VDDA_V = 0.3
WINDOW_HIGH_V = 1.98


def dither_code(sign, draw):
    """The dither code of a calibration frame from the comparator's sign and 10 drawn bits.

    Bit 8 is forced where bits 9 and 8 are both clear, so the code always
    points towards the centre. Bit 5 is forced too, so that C5 never moves
    against C11 at the first step of either search. A positive input (sign
    1) takes bit 10 and the complement of the bits, with C0A high; a
    negative one takes bit 11 and the bits as drawn.
    """
    if not 0 <= draw < 1 << 10:
        raise ArrayError(f"dither draw {draw} is not 10 bits")
    if not draw & 0x300:
        draw |= 0x100
    draw |= 0x020
    if sign:
        return code([10, *(bit for bit in range(10) if not draw >> bit & 1)], 1)
    return code([11, *(bit for bit in range(10) if draw >> bit & 1)], 0)


def held_cases():
    """(name, differential level in V, sampling code) of each held conversion pair."""
    cases = [(level_name(held), held, SAMPLING_CODE) for held in HELD_LEVELS]
    for held in HELD_LEVELS:
        for tag, draw in (("near", DITHER_NEAR), ("far", DITHER_FAR)):
            cases.append((f"{level_name(held)}_{tag}", held, dither_code(held > 0, draw)))
    for held in (-WRONG_SIGN_V, WRONG_SIGN_V):
        cases.append((f"{level_name(held)}_wrong", held, dither_code(held < 0, DITHER_FAR)))
    return cases


def restore_steps(state, sampled, positive):
    """The two codes of a restore from a search's last test code to the sampling code.

    Plates that move the top node away from its held input go first and the
    rest a clock later, so no plate lags against the others and the top
    reaches its held input from the centre without overshoot. For a positive
    input the plates that fall go first, the bits set in the sampling code;
    for a negative one the bits clear in it. C0A takes its sampled state at
    once.
    """
    bits, _ = state
    target, term = sampled
    first = bits | target if positive else bits & target
    return [(frozenset(first), term), sampled]


def level_name(held):
    """A figure name for a differential level in V: m1600mv, p1450mv."""
    return f"{'m' if held < 0 else 'p'}{abs(held) * 1000:04.0f}mv"


def held_target(held, eta=ETA_PLAN, sampled=SAMPLING_CODE):
    """The P-side units that balance a differential level sampled under a code.

    A P-side 1 pulls its plate to VREFN and lowers TOPP, and its complement on
    the N side raises TOPN, so the tops meet where each has moved by half the
    input. Beyond the range the target lies outside 0 to the full array.
    """
    return units(sampled) + held * sum(nominal_weights().values()) / (2 * REFERENCE_V * eta)


# -----------------------------------------------------------------------------
# Stimulus plan
# -----------------------------------------------------------------------------

def plan():
    """Code changes, resets, probe times, samplings and input levels in ns.

    Returns (changes, resets, probes, stop, tests, windows, samplings, inputs):
    changes is a list of (time, code), resets a list of (start, end) of
    RSTTOP, probes maps a probe name to its time, tests are the direct test
    codes, windows maps a held level's name to the (start, end) of its
    sampling and conversions, samplings is a list of (start, end, hold) of
    SAMPLE with the time at which HOLDLSB falls,
    and inputs a list of (time, differential level in V).
    """
    changes, resets, probes = [(0.0, RESET_CODE)], [(0.0, RESET_NS)], {}
    time = RESET_NS + 50
    changes.append((time, SAMPLING_CODE))
    time += SETTLED_HOLD_NS

    # Settling of one direct conversion, then the same codes held
    tests = direct_tests(RESET_CODE)
    for index, test in enumerate(tests):
        changes.append((time, test))
        probes[f"fast{index}"] = time + STROBE_NS
        time += CYCLE_NS
    changes.append((time, SAMPLING_CODE))
    time += SETTLED_HOLD_NS
    for index, test in enumerate(tests):
        changes.append((time, test))
        time += SETTLED_HOLD_NS
        probes[f"slow{index}"] = time - PROBE_BEFORE_NS
    changes.append((time, SAMPLING_CODE))

    # A second reset under the sampling code centres both tops on VCM for the
    # weight probes.
    resets.append((time + 20, time + 20 + RESET_NS))
    time = weight_probes(changes, probes, time + RESET_NS + 70)

    # Each level is sampled as in calibration mode and converted direct, then
    # reverse, with its sampling code restored between and after. A dither
    # code is taken 1.5 clocks before SAMPLE falls, as the controller does.
    # The fixed code returns in two steps as the next reset starts, as after
    # a reverse search, and each window runs on past that. The input moves
    # later in the reset, never while a sample is held.
    windows, samplings, inputs = {}, [], [(0.0, 0.0)]
    changes.append((time, SAMPLING_CODE))
    previous, positive = None, False
    for name, held, sampled in [*held_cases(), (None, None, None)]:
        reset = time + 20
        if changes[-1][1] != SAMPLING_CODE:
            for index, step in enumerate(restore_steps(changes[-1][1], SAMPLING_CODE, positive)):
                changes.append((reset + index * CYCLE_NS, step))
        resets.append((reset, reset + RESET_NS))
        if previous:
            windows[previous] = (windows[previous][0], reset + RESET_WINDOW_NS)
        if name is None:
            time = reset + RESET_NS
            break
        inputs.append((reset + RESET_WINDOW_NS + 10, held))
        start = reset + RESET_NS + 30

        # A dither code reaches the LSB node only through the bridge: the LSB
        # node is let go half a clock before the code changes, while the tops
        # still track, so it swings no further than under the fixed code.
        if sampled != SAMPLING_CODE:
            samplings.append((start, start + SAMPLE_NS, start + SAMPLE_NS - HOLD_BEFORE_NS))
            changes.append((start + SAMPLE_NS - DITHER_BEFORE_NS, sampled))
        else:
            samplings.append((start, start + SAMPLE_NS, start + SAMPLE_NS))
        time = start + SAMPLE_NS + SAMPLE_TO_TEST_NS
        probes[f"{name}_before"] = time - PROBE_BEFORE_NS
        target = held_target(held, sampled=sampled)
        for search in (direct_tests, reverse_tests):
            for test in search(target):
                changes.append((time, test))
                time += CYCLE_NS
            for step in restore_steps(changes[-1][1], sampled, held > 0):
                changes.append((time, step))
                time += CYCLE_NS
        time += STEP_HOLD_NS - 2 * CYCLE_NS
        probes[f"{name}_after"] = time - PROBE_BEFORE_NS
        windows[name] = (start, time - PROBE_BEFORE_NS)
        previous, positive = name, held > 0
    return changes, resets, probes, time, tests, windows, samplings, inputs


def weight_probes(changes, probes, time):
    """Each capacitor stepped alone from the sampling code, then the eta swings; returns the end."""
    for capacitor in CAPACITORS:
        low, high = stepped(SAMPLING_CODE, capacitor)
        for name, state in (("lo", low), ("hi", high)):
            changes.append((time, state))
            time += STEP_HOLD_NS
            probes[f"{name}{capacitor}"] = time - PROBE_BEFORE_NS

    # Eta is the mean of a falling and a rising swing, so that the leakage of
    # whichever top node sits near 0 V spoils one of each side's two swings.
    for name, state in (("alla", code()), ("allb", code(range(BITS), 1)), ("allc", code())):
        changes.append((time, state))
        time += ETA_HOLD_NS
        probes[name] = time - PROBE_BEFORE_NS
    return time


def parameter_plan():
    """The short parameter deck: one reset under the sampling code and the weight probes.

    Returns the same items as plan(), with no settling tests, no samplings and
    no held inputs. VCMSTART is high through the whole reset, which is longer
    than a channel reset so that VCM has reached 0.8 V when the tops are let go.
    """
    changes, resets, probes = [(0.0, SAMPLING_CODE)], [(0.0, PARAMETER_RESET_NS)], {}
    stop = weight_probes(changes, probes, PARAMETER_RESET_NS + 70)
    return changes, resets, probes, stop, [], {}, [], [(0.0, 0.0)]


def stepped(state, capacitor):
    """The reference code with one capacitor at 0, then at 1."""
    bits, term = state
    if capacitor == TERM:
        return (bits, 0), (bits, 1)
    return (bits - {capacitor}, term), (bits | {capacitor}, term)


def pwl(events, high):
    """PWL text of a logic signal from (time ns, level) changes; the first sets the start."""
    if not events:
        raise ArrayError("a PWL needs at least one level")
    points, current = [(0.0, events[0][1])], events[0][1]
    for time, value in events[1:]:
        if value == current:
            continue
        if time <= points[-1][0]:
            raise ArrayError(f"PWL change at {time} ns is not after {points[-1][0]} ns")
        points += [(time, current), (time + EDGE_NS, value)]
        current = value
    text = " ".join(f"{time:.4f}n {'{' + high + '}' if value else '0'}" for time, value in points)
    return f"PWL({text})"


def analog_pwl(levels, share):
    """PWL text of an input pin: VCM plus share of each (time ns, differential V) level."""
    points, current = [(0.0, VCM + share * levels[0][1])], levels[0][1]
    for time, value in levels[1:]:
        if time <= points[-1][0]:
            raise ArrayError(f"input change at {time} ns is not after {points[-1][0]} ns")
        points += [(time, VCM + share * current), (time + INPUT_EDGE_NS, VCM + share * value)]
        current = value
    return "PWL(" + " ".join(f"{time:.4f}n {value:.6f}" for time, value in points) + ")"


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def kit_cells(names, source):
    """The kit's subcircuits named, as text."""
    text = Path(source).read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise ArrayError(f"{source} holds no subcircuit {name}")
        found.append(match[0])
    return "\n".join(found) + "\n"


def deck(header, netlist, cells, short=False):
    changes, resets, probes, stop, _, windows, samplings, inputs = parameter_plan() if short else plan()
    lines = [f"* dewsar array {'parameter deck' if short else 'block simulation'}",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{cells}"', "",
             "* The smallest step is 2 mV and settling is judged to 0.3 mV, so the",
             "* default tolerance of 1e-3 (0.7 LSB of noise here) is too coarse.",
             ".option reltol=1e-5 klu", ""]

    lines += ["* supplies and references",
              "VDDA VDDA 0 {vdd}", "VSSA VSSA 0 0", "VDDD VDDD 0 {vddd}", "VSSD VSSD 0 0",
              "VREFPS REFPS 0 {vrefp}", f"RREFP REFPS VREFP {REFERENCE_OHMS}",
              "VREFNS REFNS 0 0", f"RREFN REFNS VREFN {REFERENCE_OHMS}",
              f"VINPS INPS 0 {analog_pwl(inputs, 0.5)}", f"RINP INPS VINP {SOURCE_OHMS}",
              f"VINNS INNS 0 {analog_pwl(inputs, -0.5)}", f"RINN INNS VINN {SOURCE_OHMS}", ""]

    lines += ["* arrays and their neighbours",
              "Xbp VINP TOPP SAMPLE ENA VDDA VSSA bootstrap",
              "Xbn VINN TOPN SAMPLE ENA VDDA VSSA bootstrap",
              "Xrst TOPP TOPN LSBP LSBN RSTTOP HOLDLSB ENA VCMSTART VCM VREFP VREFN VDDA VSSA tp_reset",
              "Xcmp TOPP TOPN CMPCLK OUTP OUTN VDDA VSSA comparator",
              f"XBOUTP OUTP VSSD VSSD VDDD VDDD OUTP_L {BUFFER}",
              f"XBOUTN OUTN VSSD VSSD VDDD VDDD OUTN_L {BUFFER}",
              "Xdacp TOPP LSBP " + " ".join(f"DP{bit}" for bit in range(BITS - 1, -1, -1)) + " TERMP VREFP VREFN cdac",
              "Xdacn TOPN LSBN " + " ".join(f"DN{bit}" for bit in range(BITS - 1, -1, -1)) + " TERMN VREFP VREFN cdac", "",
              "* joins between blocks, as in the channel",
              *(f"CW{node} {node} VSSA {load}" for node, load in JOIN_LOADS.items()), ""]

    controls = {"ENA": [(0.0, 1)], "SAMPLE": [(0.0, 0)], "CMPCLK": [(0.0, 0)],
                "RSTTOP": [], "HOLDLSB": [], "VCMSTART": [(0.0, 1), (resets[0][1] + 20, 0)]}
    # HOLDLSB stays high through a sampling that follows a reset and falls
    # with SAMPLE, behind the delay gate, as in the channel.
    for start, end in resets:
        controls["RSTTOP"] += [(start, 1), (end, 0)]
        following = [hold for begin, _, hold in samplings if end <= begin <= end + CYCLE_NS]
        controls["HOLDLSB"] += [(start, 1), (following[0] if following else end + 10, 0)]
    for start, end, _ in samplings:
        controls["SAMPLE"] += [(start, 1), (end, 0)]
    for capacitor in CAPACITORS:
        positive, negative = ("TERMP", "TERMN") if capacitor == TERM else (f"DP{capacitor}", f"DN{capacitor}")
        controls[positive] = [(time, level(state, capacitor)) for time, state in changes]
        controls[negative] = [(time, 1 - level(state, capacitor)) for time, state in changes]

    # Each DAC bit goes through one kit inverter, as in the channel, and then
    # the array's predriver and driver, so a source at logic 1 pulls its plate
    # to VREFN.
    lines.append("* logic through kit cells")
    for name, events in controls.items():
        lines.append(f"V{name}L {name}_L 0 {pwl(events, 'vddd')}")
        cell = DRIVER if name.startswith(("DP", "DN", "TERM")) else CONTROL_CELLS.get(name, BUFFER)
        lines.append(f"XB{name} {name}_L VSSD VSSD VDDD VDDD {name} {cell}")
    lines.append("")

    lines += ["* probes", f".tran {MAX_STEP_NS}n {stop:.4f}n",
              ".save v(topp) v(topn) v(lsbp) v(lsbn) v(vrefp) v(vrefn) v(vdda)"]
    for name, time in probes.items():
        for side, node in (("p", "topp"), ("n", "topn")):
            lines.append(f".meas tran {name}{side} find v({node}) at={time:.4f}n")
        if name.startswith("all"):
            for side, node in (("r", "vrefp"), ("z", "vrefn")):
                lines.append(f".meas tran {name}{side} find v({node}) at={time:.4f}n")
    for name, (start, end) in windows.items():
        for node in (node for pair in HELD_NODES.values() for node in pair):
            for extreme in ("min", "max"):
                lines.append(f".meas tran {name}_{node}_{extreme} {extreme} v({node}) "
                             f"from={start:.4f}n to={end:.4f}n")
    if windows:
        lines.append(f".meas tran vdda_v find v(vdda) at={stop / 2:.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", measure_names(probes, windows)


def measure_names(probes, windows=()):
    names = [name + side for name in probes for side in ("pnrz" if name.startswith("all") else "pn")]
    names += [f"{name}_{node}_{extreme}" for name in windows for pair in HELD_NODES.values()
              for node in pair for extreme in ("min", "max")]
    if windows:
        names.append("vdda_v")
    return names


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def parse(log, names):
    """{name: value} of the measures asked for; any error, failure or absence raises."""
    if found := FAILURE.search(log):
        raise ArrayError(f"ngspice reported: {found[0].strip()}")
    values = {}
    for name, text in VALUE.findall(log):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            values[name.lower()] = math.nan
    missing = [name for name in names if not math.isfinite(values.get(name, math.nan))]
    if missing:
        raise ArrayError(f"measures missing or failed: {', '.join(missing[:6])}")
    return {name: values[name] for name in names}


def difference(values, probe):
    return values[probe + "p"] - values[probe + "n"]


def parameter_figures(values):
    """Steps in mV with sign, eta, bridge scale and redundancy margins from the weight probes."""
    _, _, probes, _, _, _, _, _ = parameter_plan()
    if missing := [name for name in measure_names(probes) if name not in values]:
        raise ArrayError(f"measures missing: {', '.join(missing[:6])}")
    result = {}
    for capacitor in CAPACITORS:
        result[f"w{capacitor}" if capacitor != TERM else "wterm"] = \
            1e3 * (difference(values, f"hi{capacitor}") - difference(values, f"lo{capacitor}"))

    reference = values["allbr"] - values["allbz"]
    if not reference > 0.5:
        raise ArrayError(f"VREFP - VREFN is {reference} V at the array")
    for side, sign in (("p", 1), ("n", -1)):
        swings = values[f"alla{side}"] - values[f"allb{side}"], values[f"allc{side}"] - values[f"allb{side}"]
        result[f"eta_{side}"] = sign * sum(swings) / 2 / reference

    weights = nominal_weights()
    lsb = sum(result[f"w{bit}"] for bit in range(BITS // 2)) + result["wterm"]
    msb = sum(result[f"w{bit}"] for bit in range(BITS // 2, BITS))
    if msb == 0:
        raise ArrayError("the MSB section gives no step")
    nominal = (sum(weights[bit] for bit in range(BITS // 2)) + weights[TERM]) / \
        sum(weights[bit] for bit in range(BITS // 2, BITS))
    result["lsb_scale"] = lsb / msb / nominal

    # Redundancy margin of bit i: the lower bits and the termination less the
    # bit itself. Bit 0 has only the termination below it, so its margin is
    # C0A less C0, zero by design, and is not held positive.
    steps = {capacitor: abs(result[f"w{capacitor}" if capacitor != TERM else "wterm"]) for capacitor in CAPACITORS}
    for bit in range(1, BITS):
        lower = sum(steps[below] for below in range(bit)) + steps[TERM]
        result[f"margin{bit}_lsb"] = (lower - steps[bit]) / (LSB_V * 1e3)
    result["margin_min_lsb"] = min(result[f"margin{bit}_lsb"] for bit in range(1, BITS))
    return result


def window(lowest, highest, vdda):
    """The top-node window's upper bound at a VDDA and the least room inside it, in V."""
    if not 1.0 < vdda < 2.5:
        raise ArrayError(f"VDDA reads {vdda} V")
    high = min(vdda + WINDOW_ABOVE_VDDA_V, WINDOW_HIGH_V)
    return high, min(lowest - WINDOW_LOW_V, high - highest)


def figures(values):
    """Figures from the measures: those of parameter_figures, settling in LSB, held-node
    extremes and the top-node window margin in V, and the drift of each held
    level over its conversions in LSB."""
    _, _, probes, _, _, windows, _, _ = plan()
    if missing := [name for name in measure_names(probes, windows) if name not in values]:
        raise ArrayError(f"measures missing: {', '.join(missing[:6])}")
    result = parameter_figures(values)

    errors = [(difference(values, f"fast{index}") - difference(values, f"slow{index}")) / LSB_V for index in range(BITS)]
    for index, error in enumerate(errors):
        result[f"strobe{index}_err_lsb"] = error
    result["settle_err_lsb"] = max(map(abs, errors))

    # Extremes are the raw node voltages, with no input-dependent part removed
    for group, nodes in HELD_NODES.items():
        for extreme, pick in (("min", min), ("max", max)):
            for node in nodes:
                result[f"{node}_{extreme}_v"] = pick(values[f"{name}_{node}_{extreme}"] for name in windows)
            result[f"{group}_{extreme}_v"] = pick(result[f"{node}_{extreme}_v"] for node in nodes)

    result["top_window_high_v"], result["top_window_margin_v"] = window(
        result["top_min_v"], result["top_max_v"], values["vdda_v"])

    drifts = {name: (difference(values, f"{name}_after") - difference(values, f"{name}_before")) / LSB_V
              for name in windows}
    for name, drift in drifts.items():
        result[f"hold_{name}_drift_lsb"] = drift
    result["hold_drift_lsb"] = max(map(abs, drifts.values()))
    return result


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def simulate(header, netlist, folder, short=False):
    """Write the deck in folder, run ngspice on one thread, and return the figures.

    short runs the parameter deck alone and returns its parameter_figures.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ArrayError(f"{path} is not a file")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ArrayError("PDK_ROOT is not set, so the kit buffers can't be read")
    cells = folder / "arrays_kit.spice"
    cells.write_text(kit_cells([BUFFER, DRIVER, *CONTROL_CELLS.values()], Path(root, KIT_CELLS)))

    text, names = deck(Path(header).resolve(), Path(netlist).resolve(), cells.resolve(), short)
    path = folder / "arrays.sp"
    path.write_text(text)

    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "arrays.log").write_text(log)
    if done.returncode != 0:
        raise ArrayError(f"ngspice exited with {done.returncode}; see {folder / 'arrays.log'}")
    return (parameter_figures if short else figures)(parse(log, names))


ORDER = ("eta_p", "eta_n", *(f"w{bit}" for bit in range(BITS)), "wterm", "lsb_scale",
         *(f"margin{bit}_lsb" for bit in range(1, BITS)), "margin_min_lsb", "settle_err_lsb",
         *(f"{node}_{extreme}_v" for pair in HELD_NODES.values() for node in pair for extreme in ("min", "max")),
         "top_min_v", "top_max_v", "lsb_min_v", "lsb_max_v", "top_window_high_v", "top_window_margin_v",
         "hold_drift_lsb", *(f"hold_{name}_drift_lsb" for name, _, _ in held_cases()))


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        if missing := [name for name in names if not os.environ.get(name)]:
            raise ArrayError(f"{', '.join(missing)} not set")
        result = simulate(*(os.environ[name] for name in names[:2]), Path(os.environ["SIGNOFF_DIR"]) / "arrays")
    except (ArrayError, OSError, subprocess.SubprocessError) as error:
        print(f"arrays: {error}", file=sys.stderr)
        return 1
    for name in ORDER + tuple(f"strobe{index}_err_lsb" for index in range(BITS)):
        print(f"{name} = {result[name]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
