# -----------------------------------------------------------------------------
# test_flow.py : report parsers of the OpenROAD flow script
# -----------------------------------------------------------------------------

# The cases are excerpts of the flow's own logs and reports. The broken layout
# ones come from a copy of the routed database with one inverter moved, two
# wires removed and the antenna ratios cut to 2.

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ---- make variables

def test_make_variables_from_print_targets():
    names = ["RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYPICAL_LIB_FILES"]
    found = flow.make_variables(case("flow_variables.log"), names)
    assert found["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert found["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    assert found["RESULTS_DIR"].endswith("results/sky130hd/sar_ctrl/base")


def test_missing_or_empty_make_variable_fails():
    with pytest.raises(flow.FlowError):
        flow.make_variables(case("flow_variables.log"), ["SLOW_LIB_FILES", "CORNERS"])
    with pytest.raises(flow.FlowError):
        flow.make_variables("SLOW_LIB_FILES: \n", ["SLOW_LIB_FILES"])


# ---- slack

def test_slack_of_each_corner():
    slow, fast = case("flow_timing_slow.log"), case("flow_timing_fast.log")
    assert flow.worst_slack(slow, "max") == pytest.approx(0.340, abs=1e-9)
    assert flow.worst_slack(slow, "min") == pytest.approx(0.547, abs=1e-9)
    assert flow.worst_slack(fast, "max") == pytest.approx(2.151, abs=1e-9)
    assert flow.worst_slack(fast, "min") == pytest.approx(0.139, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    text = case("flow_timing_slow.log").replace("max 0.340", "max -0.340")
    assert flow.worst_slack(text, "max") == pytest.approx(-0.340, abs=1e-9)


def test_worst_corner_in_either_order():
    slow, fast = case("flow_timing_slow.log"), case("flow_timing_fast.log")
    setup = [flow.worst_slack(slow, "max"), flow.worst_slack(fast, "max")]
    hold = [flow.worst_slack(slow, "min"), flow.worst_slack(fast, "min")]
    assert flow.worst(setup) == flow.worst(setup[::-1]) == pytest.approx(0.340, abs=1e-9)
    assert flow.worst(hold) == flow.worst(hold[::-1]) == pytest.approx(0.139, abs=1e-9)
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_missing_or_garbled_slack_fails():
    slow = case("flow_timing_slow.log")
    for text in (slow.replace("worst slack max 0.340\n", ""),
                 slow.replace("max 0.340", "max INF"),
                 slow.replace("max 0.340", "max 1e+30"),
                 slow.replace("max 0.340", "max 0.3.40"),
                 slow + "worst slack max 0.120\n"):
        with pytest.raises(flow.FlowError):
            flow.worst_slack(text, "max")


# ---- layout checks

def test_drc_report_counts_violations():
    assert flow.drc_violations(case("flow_drc_broken.rpt")) == 4
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("flow_drc_broken.rpt") + "Number of violations = 4\n")


def test_antenna_and_unrouted_counts():
    assert flow.antenna_violations(case("flow_layout.log")) == 0
    assert flow.unrouted_nets(case("flow_layout.log")) == 0
    broken = case("flow_layout_broken.log")
    assert flow.antenna_violations(broken) == 85
    assert flow.unrouted_nets(broken) == 2


def test_missing_layout_lines_fail():
    text = case("flow_layout.log")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""))
    with pytest.raises(flow.FlowError):
        flow.unrouted_nets(text.replace("unrouted nets = 0\n", ""))


# ---- power and activity

def test_total_power_in_microwatts():
    text = case("flow_power.log")
    assert flow.total_power_uw(text) == pytest.approx(79.286, rel=1e-4)
    assert flow.annotated_pins(text) == 995


def test_missing_or_garbled_power_fails():
    text = case("flow_power.log")
    for broken in (text.replace("Total  ", "Sum    "),
                   text.replace("(Watts)", "(mW)"),
                   text.replace("7.9286e-05", "7.9286e-0x")):
        with pytest.raises(flow.FlowError):
            flow.total_power_uw(broken)
    with pytest.raises(flow.FlowError):
        flow.annotated_pins(text.replace("Annotated 995", "Annotated 0"))
    with pytest.raises(flow.FlowError):
        flow.annotated_pins(text.replace("Annotated 995 pin activities.\n", ""))


def test_words_in_the_activity_window():
    assert flow.words_counted(case("flow_activity.log")) == 64
    with pytest.raises(flow.FlowError):
        flow.words_counted(case("flow_activity.log").replace("words = 64", "words ="))


# ---- clock gates

def test_clock_gates_in_the_synthesised_netlist():
    assert flow.clock_gates(case("flow_synth_netlist.v")) == 7


def test_netlist_without_clock_gates_fails():
    text = case("flow_synth_netlist.v").replace("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dfrtn_1")
    with pytest.raises(flow.FlowError, match="no dlclkp"):
        flow.clock_gates(text)
    with pytest.raises(flow.FlowError, match="no dlclkp"):
        flow.clock_gates("")


def test_mentions_of_the_gate_are_not_cells():
    text = case("flow_synth_netlist.v")
    one = text.count("sky130_fd_sc_hd__dlclkp_1")
    assert one == 7
    commented = text + "// sky130_fd_sc_hd__dlclkp_1 spare (\n(* cell = \"sky130_fd_sc_hd__dlclkp_1\" *)\n"
    assert flow.clock_gates(commented) == 7


# ---- activity runs

def test_each_mode_drives_its_own_level_and_word_count():
    assert flow.MODES == {"normal": (0, 1), "calibration": (1, 2)}
