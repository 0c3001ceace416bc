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
DESIGN = "column_ctrl"
PLATFORM = "sky130hd"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
TOOL_MESSAGE = re.compile(r"^(\[(WARNING|ERROR|CRITICAL)\b|Error:|Warning:)", re.IGNORECASE)
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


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
    for name, corner in CORNERS.items():
        environment = dict(os.environ, LOGIC_LIBERTY=str(liberty / f"sky130_fd_sc_hd__{corner}.lib"),
                           LOGIC_ODB=str(results / "6_final.odb"), LOGIC_SPEF=str(results / "6_final.spef"),
                           LOGIC_SDC=str(SDC))
        log = work / f"slack_{name}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)], log, cwd=work, env=environment)
        setup, hold = read_slack(log.read_text())
        figures[f"setup_slack_{name}_ns"] = setup
        figures[f"hold_slack_{name}_ns"] = hold

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
