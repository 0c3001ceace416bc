import importlib.util
import json
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
SPEC = importlib.util.spec_from_file_location("logic_flow", HERE.parent / "flow/logic_flow.py")
logic_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_flow)

SLOW = (CASES / "logic_flow_slack_slow.log").read_text()
FAST = (CASES / "logic_flow_slack_fast.log").read_text()
ROUTE = (CASES / "logic_flow_route.json").read_text()
POWER = (CASES / "logic_flow_power_tt.log").read_text()


# SLACK

def test_slow_corner_reads_its_negative_setup_slack():
    setup, hold = logic_flow.read_slack(SLOW)
    assert setup == pytest.approx(-0.3803, abs=1e-6)
    assert hold == pytest.approx(0.1834, abs=1e-6)


def test_fast_corner_reads_setup_and_hold_apart():
    setup, hold = logic_flow.read_slack(FAST)
    assert setup == pytest.approx(6.3704, abs=1e-6)
    assert hold == pytest.approx(0.1472, abs=1e-6)


def test_order_of_lines_does_not_swap_setup_and_hold():
    text = "worst slack min -0.05\nworst slack max 2.5\n"
    assert logic_flow.read_slack(text) == (pytest.approx(2.5), pytest.approx(-0.05))
    text = "worst slack max -0.05\nworst slack min 2.5\n"
    assert logic_flow.read_slack(text) == (pytest.approx(-0.05), pytest.approx(2.5))


def test_path_slacks_are_not_taken_for_the_worst():
    # A path's own slack line must not stand in for the timer's worst slack.
    paths_only = "\n".join(line for line in SLOW.splitlines() if not line.startswith("worst slack"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slack(paths_only)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max -0.38\n",
    "worst slack min 0.18\n",
    "worst slack max INF\nworst slack min 0.18\n",
    "worst slack max 1.0e+30\nworst slack min 0.18\n",
    "worst slack max -0.38ns\nworst slack min 0.18\n",
    "worst slack max -0.38\nworst slack max -0.40\nworst slack min 0.18\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slack(text)


@pytest.mark.parametrize("message", [
    "[WARNING STA-0366] port 'knee_delay' not found.",
    "[ERROR ORD-0001] cannot read file 6_final.odb",
    "Error: slack.tcl, 3 cannot read file column_ctrl.sdc.",
])
def test_a_tool_message_fails_the_run(message):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_slack(message + "\n" + SLOW)


# ROUTE

def test_route_violations_are_the_final_count():
    assert logic_flow.read_route_violations(ROUTE) == 0


def test_route_violations_add_drc_and_antenna_counts():
    metrics = json.loads(ROUTE)
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert logic_flow.read_route_violations(json.dumps(metrics)) == 5


@pytest.mark.parametrize("change", [
    lambda metrics: metrics.pop("detailedroute__route__drc_errors"),
    lambda metrics: metrics.pop("detailedroute__antenna__violating__nets"),
    lambda metrics: metrics.update({"detailedroute__route__drc_errors": "ERR"}),
    lambda metrics: metrics.update({"detailedroute__route__drc_errors": -1}),
    lambda metrics: metrics.update({"detailedroute__route__drc_errors": 1.5}),
])
def test_missing_or_garbled_route_count_fails(change):
    metrics = json.loads(ROUTE)
    change(metrics)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_route_violations(json.dumps(metrics))


@pytest.mark.parametrize("text", ["", ROUTE[: len(ROUTE) // 2], "[0, 1]"])
def test_unreadable_route_metrics_fail(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_route_violations(text)


# POWER

def test_power_is_the_total_in_microwatts():
    # Total 1.982144e-03 W, against 6.8e-04 W for the largest group
    assert logic_flow.read_power(POWER) == pytest.approx(1982.144, abs=1e-3)


def test_power_reads_the_total_column_of_the_total_row():
    # A report whose groups and total are all halved reads half
    halved = POWER
    for word in set(POWER.split()):
        if "e-" in word:
            halved = halved.replace(word, f"{float(word) / 2:.6e}")
    assert logic_flow.read_power(halved) == pytest.approx(991.072, abs=1e-3)


def lines_without(name):
    return "\n".join(line for line in POWER.splitlines() if not line.startswith(name))


@pytest.mark.parametrize("text", [
    "",
    lines_without("Total"),
    lines_without("Clock"),
    POWER.replace("Power (Watts)", "Power (mW)"),
    POWER.replace("1.982144e-03 100.0%", "nan 100.0%"),
    POWER.replace("1.982144e-03 100.0%", "1.982144e-03W 100.0%"),
    POWER.replace("1.982144e-03 100.0%", "100.0%"),
    POWER.replace("1.205819e-03 7.763202e-04 4.867892e-09 1.982144e-03",
                  "-1.205819e-03 -7.763202e-04 -4.867892e-09 -1.982144e-03"),
    POWER.replace("1.982144e-03 100.0%", "1.962144e-03 100.0%"),
    POWER.replace("6.172977e-04  31.1%", "6.272977e-04  31.1%").replace("3.631597e-04", "3.731597e-04"),
    POWER + POWER,
])
def test_missing_or_garbled_power_report_fails(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_power(text)


def test_a_report_of_no_power_fails():
    zero = "\n".join(line if not line.split() or line.split()[0] not in logic_flow.POWER_GROUPS + ("Total",)
                     else f"{line.split()[0]:<20} 0 0 0 0 0.0%" for line in POWER.splitlines())
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_power(zero)


def test_a_tool_message_fails_the_power_run():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_power("[WARNING STA-1554] no liberty for cell sky130_fd_sc_hd__dfrtp_1.\n" + POWER)
