import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "column_ctrl.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
DESIGN = "column_ctrl"
PLATFORM = "sky130hd"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
# Power at the typical Liberty too, beside the flow's two corners
POWER_CORNERS = {"tt": "tt_025C_1v80", **CORNERS}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
TOOL_MESSAGE = re.compile(r"^(\[(WARNING|ERROR|CRITICAL)\b|Error:|Warning:)", re.IGNORECASE)
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_UNIT = re.compile(r"^Power\s+Power\s+Power\s+Power\s+\(Watts\)$")
# The rows add up to within the rounding of -digits 6 (seven figures)
POWER_TOLERANCE = 1e-5


class FlowError(Exception):
    pass


def read_slack(text):
    """(setup, hold) worst slack in ns from the log of slack.tcl. Any tool warning or error fails."""
    found = {}
    for line in text.splitlines():
        if TOOL_MESSAGE.match(line.strip()):
            raise FlowError(f"the timing run reported: {line.strip()}")
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, word = match.groups()
        if kind in found:
            raise FlowError(f"worst {kind} slack is reported twice")
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {word}") from None
        # Unconstrained paths read as INF or 1e30: nothing was timed.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst {kind} slack is {word}: no path was timed")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the timing run has no worst {kind} slack")
    return found["max"], found["min"]


def read_route_violations(text):
    """Spacing, short and antenna violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the router's metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the router's metrics are not a table")
    total = 0
    for key in ROUTE_COUNTS:
        if key not in metrics:
            raise FlowError(f"the router's metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{key} is not a count: {value!r}")
        total += value
    return total


def read_power(text):
    """Total power in uW from OpenROAD's report_power. Any tool warning or error fails, and so does a report
    that is not in watts, lacks a group or the total, or whose rows do not add up."""
    rows = {}
    unit = False
    for line in text.splitlines():
        line = line.strip()
        if TOOL_MESSAGE.match(line):
            raise FlowError(f"the power run reported: {line}")
        if POWER_UNIT.match(line):
            unit = True
            continue
        words = line.split()
        if not words or words[0] not in POWER_GROUPS + ("Total",):
            continue
        name = words[0]
        if name in rows:
            raise FlowError(f"the power report has two {name} rows")
        # internal, switching, leakage, total and the share of the whole in per cent
        if len(words) != 6 or not words[5].endswith("%"):
            raise FlowError(f"the power report's {name} row is not read: {line}")
        try:
            values = [float(word) for word in words[1:5]]
        except ValueError:
            raise FlowError(f"the power report's {name} row is not numbers: {line}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise FlowError(f"the power report's {name} row is not a power: {line}")
        rows[name] = values
    if not unit:
        raise FlowError("the power report does not give its unit as watts")
    for name in POWER_GROUPS + ("Total",):
        if name not in rows:
            raise FlowError(f"the power report has no {name} row")
    total = rows["Total"][3]
    if total <= 0:
        raise FlowError("the power report's total is zero: nothing was powered")
    for name, values in rows.items():
        if abs(sum(values[:3]) - values[3]) > POWER_TOLERANCE * total:
            raise FlowError(f"the power report's {name} row does not add up")
    for column in range(4):
        parts = sum(rows[name][column] for name in POWER_GROUPS)
        if abs(parts - rows["Total"][column]) > POWER_TOLERANCE * total:
            raise FlowError("the power report's groups do not add up to its total")
    return total * 1e6


def run(command, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    # nproc follows OMP_NUM_THREADS, so the flow keeps to the cores that signoff gives the bench.
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()

    # FLOW
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={cores}", "finish"], work / "flow.log", cwd=work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    route_metrics = logs / "5_2_route.json"
    if not route_metrics.is_file():
        raise FlowError(f"the flow left no {route_metrics}")
    figures = {"route_violations": read_route_violations(route_metrics.read_text())}

    # SLACK
    # One corner's Liberty a session, on the final database and its extracted parasitics
    liberty = pathlib.Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    def session(script, corner, log):
        environment = dict(os.environ, LOGIC_LIBERTY=str(liberty / f"sky130_fd_sc_hd__{corner}.lib"),
                           LOGIC_ODB=str(results / "6_final.odb"), LOGIC_SPEF=str(results / "6_final.spef"),
                           LOGIC_SDC=str(SDC))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, cwd=work, env=environment)
        return log.read_text()

    for name, corner in CORNERS.items():
        setup, hold = read_slack(session(SLACK_SCRIPT, corner, work / f"slack_{name}.log"))
        figures[f"setup_slack_{name}_ns"] = setup
        figures[f"hold_slack_{name}_ns"] = hold

    # POWER
    # The total at each corner's Liberty, at the activity stated in power.tcl
    for name, corner in POWER_CORNERS.items():
        power = read_power(session(POWER_SCRIPT, corner, work / f"power_{name}.log"))
        figures[f"logic_power_{name}_uw"] = round(power, 3)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
