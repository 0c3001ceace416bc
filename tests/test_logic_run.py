import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "benches/logic/run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)

PLAN = "logic_bench: planned 15616 checks\n"
RESET_PLAN = "logic_reset: planned 4812 clock edges\n"


# LOGIC BENCH SUMMARY
def test_bench_figures_known_answer():
    text = PLAN + "logic_bench: 15616 checks, 7 failures, 2 near a clock edge\n$finish called\n"
    assert logic_run.bench_figures(text) == {"failures": 7, "checks": 15616}


def test_bench_figures_keep_their_places():
    text = PLAN + "logic_bench: 15700 checks, 12 failures, 0 near a clock edge\n"
    figures = logic_run.bench_figures(text)
    assert figures["checks"] == 15700 and figures["failures"] == 12


def test_bench_fewer_checks_than_planned_fail():
    with pytest.raises(logic_run.BenchError, match="15615 checks ran of 15616"):
        logic_run.bench_figures(PLAN + "logic_bench: 15615 checks, 0 failures, 0 near a clock edge\n")


@pytest.mark.parametrize("text", [
    "",
    PLAN,
    "logic_bench: 15616 checks, 0 failures, 0 near a clock edge\n",
    PLAN + "logic_bench: 15616 checks, no failures, 0 near a clock edge\n",
    PLAN + "logic_bench: 15616 checks, 0 failures\n",
    PLAN + "logic_bench: 15616 checks, 0 failures, 0 near a clock edge\n" * 2,
    PLAN + "logic_bench: 15616 checks, 15617 failures, 0 near a clock edge\n",
])
def test_bench_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.bench_figures(text)


# RESET TEST SUMMARY
def test_reset_figures_known_answer():
    text = RESET_PLAN + "logic_reset: 4814 clock edges checked, 4 output bits unknown\n"
    assert logic_run.reset_figures(text) == {"unknown_outputs": 4}


@pytest.mark.parametrize("text", [
    "",
    RESET_PLAN,
    RESET_PLAN + "logic_reset: 4811 clock edges checked, 0 output bits unknown\n",
    RESET_PLAN + "logic_reset: 4814 clock edges checked, x output bits unknown\n",
    "logic_reset: 4814 clock edges checked, 0 output bits unknown\n",
])
def test_reset_missing_short_or_garbled_summary_fails(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.reset_figures(text)


# RESET TEST ON THE RTL
def run_reset(tmp_path, rtl):
    return subprocess.run([sys.executable, str(ROOT / "benches/logic/run.py"), "logic_reset", "--rtl", str(rtl),
                           "--out", str(tmp_path / "run")], capture_output=True, text=True, timeout=120)


def test_reset_of_the_rtl_leaves_nothing_unknown(tmp_path):
    result = run_reset(tmp_path, ROOT / "rtl/column_ctrl.sv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "unknown_outputs = 0"


def test_reset_test_counts_flags_left_out_of_reset(tmp_path):
    copy = tmp_path / "column_ctrl.sv"
    shutil.copy(ROOT / "rtl/column_ctrl.sv", copy)
    patch = ROOT / "tests/cases/reset_flags_left_out.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    subprocess.run(["patch", "-s", str(copy), str(patch)], check=True, timeout=30)
    result = run_reset(tmp_path, copy)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "unknown_outputs = 4"
    assert "unknown after reset: no_reset[3]" in (tmp_path / "run/logic_reset.log").read_text()


def test_reset_test_with_missing_rtl_fails(tmp_path):
    result = run_reset(tmp_path, tmp_path / "missing.sv")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


# LISTED MISSES
# A column whose comparator is already high when its signal window opens counts to the end and
# latches 1023, so an input more than VOFS - VRST below black reads full scale, not 0.
# The model's comparator schedules each edge with its own delay (up to 20 ns rising at a low slope,
# 12 ns falling), so a short fire and release during the return to VOFS can leave comp high.
def model_case(tmp_path_factory, top):
    """The output of tests/cases/TOP.sv run in Icarus around the RTL and the model."""
    image = tmp_path_factory.mktemp(top) / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                    str(ROOT / "rtl/column_ctrl.sv"), str(ROOT / "model/sevlin_model.sv"),
                    str(HERE / f"cases/{top}.sv")], check=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120, check=True).stdout


@pytest.fixture(scope="module")
def negative_inputs(tmp_path_factory):
    text = model_case(tmp_path_factory, "negative_inputs_tb")
    codes = {float(level): int(code) for level, code in re.findall(r"^column \d input (\S+) code (\d+)$",
                                                                   text, re.MULTILINE)}
    comparator = re.findall(r"^comparator column 3 before the signal ramp: ([01])$", text, re.MULTILINE)
    assert len(codes) == 4 and len(comparator) == 1, text
    return codes, comparator[0]


def test_dark_control_reads_zero(negative_inputs):
    codes, _ = negative_inputs
    assert codes[0.0] == 0


def test_inputs_below_black_read_zero(negative_inputs):
    codes, _ = negative_inputs
    assert codes[-20.0] == 0 and codes[-40.0] == 0


def test_model_comparator_is_low_before_the_signal_ramp(negative_inputs):
    codes, comparator = negative_inputs
    assert comparator == "0" and codes[-10.0] == 0


# THE MODEL'S DELAYED ACTIONS
# A reset 5 ns after the knee's enable edge, then one 5 ns after the reset ramp's, each inside the model's
# 20 ns delays: neither delayed action may come once the enables have fallen, and the row after the resets
# converts as the first row did (a knee left over would run its reset ramp at slope 2).
@pytest.fixture(scope="module")
def enable_changes(tmp_path_factory):
    return model_case(tmp_path_factory, "logic_enable_change_tb")


def action_after_fall(text, action):
    found = re.findall(rf"^{action} after the enables fell: ([01])$", text, re.MULTILINE)
    assert len(found) == 1, text
    return found[0]


def row_codes(text, name):
    found = re.findall(rf"^{name} column (\d) input \S+ code (\d+) no_reset ([01])$", text, re.MULTILINE)
    assert [int(column) for column, _, _ in found] == [0, 1, 2, 3], text
    return [(int(code), int(flag)) for _, code, flag in found]


def test_knee_is_not_taken_after_the_enables_fell(enable_changes):
    assert action_after_fall(enable_changes, "knee") == "0"


def test_start_is_not_taken_after_the_enables_fell(enable_changes):
    assert action_after_fall(enable_changes, "start") == "0"


def test_row_after_the_resets_converts_as_the_first(enable_changes):
    first = row_codes(enable_changes, "first row")
    assert [code for code, _ in first[:3]] == [0, 51, 151] and not any(flag for _, flag in first)
    assert row_codes(enable_changes, "row after the resets") == first
