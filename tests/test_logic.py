# -----------------------------------------------------------------------------
# test_logic.py : figures that the logic bench reads from the simulators
# -----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
specification = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)

BENCH_OUTPUT = """\
mismatch at 2437.501 ns: DOUT is 000000000001, model 000000000000 (enabled 1, calibration 0, clock 14, clk 0)
episodes = 300
checks = 150679
words_checked = 3513
direct_words = 2523
reverse_words = 990
strobes = 43480
failures = 7
sar_ctrl_tb.sv:650: $finish called at 3985843750 (1ps)
"""

RESET_OUTPUT = """\
unknown at 1.001 ns, EN low from time zero: instance 2, 1 bits, outputs 011x0010
reset_checks = 341
reset_unknowns = 6
"""


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# ---- known output

def test_bench_figures_of_a_known_output():
    found = logic.bench_figures(BENCH_OUTPUT)
    assert found == {"failures": 7, "checks": 150679, "words_checked": 3513,
                     "direct_words": 2523, "reverse_words": 990}


def test_reset_figures_of_a_known_output():
    assert logic.reset_figures(RESET_OUTPUT) == {"reset_checks": 341, "reset_unknowns": 6}


# ---- missing or garbled lines

@pytest.mark.parametrize("line", ["failures = 7\n", "reverse_words = 990\n"])
def test_missing_bench_line_fails(line):
    with pytest.raises(logic.LogicError, match="no figure line"):
        logic.bench_figures(replaced(BENCH_OUTPUT, line, ""))


def test_missing_reset_line_fails():
    with pytest.raises(logic.LogicError, match="reset_unknowns"):
        logic.reset_figures(replaced(RESET_OUTPUT, "reset_unknowns = 6\n", ""))


@pytest.mark.parametrize("garbled", ["failures = ", "failures = 7x", "failures = -7",
                                     "failures = 7.0", "failures = 7 8", "failures=7"])
def test_garbled_bench_line_fails(garbled):
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.bench_figures(replaced(BENCH_OUTPUT, "failures = 7", garbled))


def test_garbled_reset_line_fails():
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.reset_figures(replaced(RESET_OUTPUT, "reset_unknowns = 6", "reset_unknowns = x"))


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.bench_figures(BENCH_OUTPUT + "failures = 0\n")


# ---- checks that ran

def test_bench_that_checked_no_word_fails():
    with pytest.raises(logic.LogicError, match="checked nothing"):
        logic.bench_figures(replaced(replaced(replaced(BENCH_OUTPUT, "words_checked = 3513", "words_checked = 0"),
                                              "direct_words = 2523", "direct_words = 0"),
                                     "reverse_words = 990", "reverse_words = 0"))


def test_words_that_do_not_add_up_fail():
    with pytest.raises(logic.LogicError, match="add up"):
        logic.bench_figures(replaced(BENCH_OUTPUT, "reverse_words = 990", "reverse_words = 989"))


def test_reset_test_that_checked_nothing_fails():
    with pytest.raises(logic.LogicError, match="checked nothing"):
        logic.reset_figures(replaced(RESET_OUTPUT, "reset_checks = 341", "reset_checks = 0"))


# ---- tools

def test_missing_simulator_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="not on PATH"):
        logic.run(["no-such-simulator-here"], tmp_path, "run.log", 5)


def test_crashed_simulator_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"], tmp_path, "run.log", 5)


def test_simulator_past_its_time_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="ran past"):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, "run.log", 0.5)


# ---- summary

@pytest.mark.parametrize("icarus, verilator", [(0, 5), (5, 0), (3, 4)])
def test_failures_of_both_simulators_add(icarus, verilator):
    by_icarus = dict(logic.bench_figures(BENCH_OUTPUT), failures=icarus)
    by_verilator = dict(logic.bench_figures(BENCH_OUTPUT), failures=verilator)
    lines = logic.summary(by_icarus, by_verilator, logic.reset_figures(RESET_OUTPUT))
    assert logic.figures("\n".join(lines), ("failures", "icarus_failures", "verilator_failures",
                                            "reset_unknowns")) == {
        "failures": icarus + verilator, "icarus_failures": icarus,
        "verilator_failures": verilator, "reset_unknowns": 6}


# ---- planted faults of the controller

FAULTS = sorted((BENCH.parent.parent / "tests" / "faults").glob("sar_ctrl_*.patch"))


def test_controller_faults_are_there():
    assert [fault.name for fault in FAULTS] == ["sar_ctrl_restore_fixed_code.patch",
                                                "sar_ctrl_word_before_last_decision.patch"]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.stem)
def test_controller_fault_applies_to_the_rtl(fault, tmp_path):
    assert fault.read_text().startswith("Deliberate test bug:")
    (tmp_path / "rtl").mkdir()
    shutil.copy(BENCH.parent.parent / "rtl" / "sar_ctrl.sv", tmp_path / "rtl")
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(fault)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout
    assert (tmp_path / "rtl" / "sar_ctrl.sv").read_text() != (BENCH.parent.parent / "rtl" / "sar_ctrl.sv").read_text()
