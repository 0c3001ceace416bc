import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/post"))

from conversion import BadLog, need, read_values  # noqa: E402

PERIOD_NS = 10.0
MODEL_SOURCES = ["model/sevlin_model.sv", "benches/model/model_rows.sv", "rtl/column_ctrl.sv"]

# ngspice lines that void a run; a failed measure is caught where its figure is missing
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                         r"no such command|unable to open input file|undefined parameter|too (few|many) parameters", re.I)


# ngspice can lose one of the last parameters that are defined twice (vdd, vlogic) unless others follow
SPARE = ".param " + " ".join(f"spare{number}=0" for number in range(100))


class RunFailed(Exception):
    pass


# DECKS

def deck_body(path, cells, seen=()):
    """A deck's lines with its own includes written in, less the title, the models and the listed cells'
    schematics, which $SIGNOFF_HEADER and $SIGNOFF_NETLIST give."""
    path = Path(path).resolve()
    if path in seen:
        raise BadLog(f"{path} includes itself")
    lines = path.read_text().splitlines()
    if not seen:
        lines = lines[1:]
    body = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".end":
            break
        if keyword == ".include":
            if len(words) != 2:
                raise BadLog(f"{path.name}: can't read '{line.strip()}'")
            included = (path.parent / words[1].strip("\"'")).resolve()
            if included.parent == ROOT / "circuits" and included.stem in cells:
                continue
            if not included.is_file():
                raise BadLog(f"{path.name} includes {words[1]}, which does not exist")
            body += deck_body(included, cells, (*seen, path))
            continue
        body.append(line)
    return body


def write_deck(deck, folder, name):
    """The deck at this run's corner and sample: signoff's header and cells, then the bench, then the corner's
    supplies, which override the deck's defaults for hand runs."""
    cells = cell_names(os.environ["SIGNOFF_NETLIST"])
    body = "\n".join(deck_body(deck, cells))
    if "$ROOT" in body:
        # ngspice lowers the case of a path in sim_args, so d_cosim's library is linked into the run folder
        link = folder / "cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build/cosim/logic_cosim.vvp")
        body = body.replace("$ROOT/build/cosim/logic_cosim.vvp", "./cosim.vvp")
    supplies = " ".join(f"{name.lower()}={value}" for name, value in corner_parameters().items())
    text = (f"* {name} at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{body}\n.param {supplies}\n{SPARE}\n.end\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def cell_names(netlist):
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def corner_parameters():
    """vdd and the corner's own parameters (vlogic), as signoff sets them for this run."""
    skip = {"SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT",
            "SIGNOFF_SEED", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"}
    found = {name[len("SIGNOFF_"):]: value for name, value in os.environ.items()
             if name.startswith("SIGNOFF_") and name not in skip}
    if "VDD" not in found:
        raise BadLog("SIGNOFF_VDD is not set: run this through signoff")
    return found


def spice(deck, folder, name, minutes=10):
    """Run one deck in ngspice; its log's figures, or RunFailed."""
    path = write_deck(deck, folder, name)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"ngspice ran {name} for more than {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise RunFailed(f"ngspice failed on {name}: {(errors or ['exit code %d' % done.returncode])[0]}; see {log}")
    return read_values(text)


# MODEL

def model_parameters(blocks, line_delay_ns):
    """The model's parameters from the block runs' figures."""
    parameters = {"LINE_DELAY": line_delay_ns}
    for suffix in ("1v024", "0v512"):
        upper = suffix.upper()
        parameters[f"SLOPE1_{upper}"] = need(blocks, f"slope1_{suffix}")
        parameters[f"SLOPE2_{upper}"] = need(blocks, f"slope2_{suffix}")
        parameters[f"OFFSET_{upper}"] = need(blocks, f"offset_{suffix}_mv") * 1e-3
        parameters[f"START_DELAY_{upper}"] = need(blocks, f"start_delay_{suffix}_ns")
        parameters[f"RESET_OFFSET_{upper}"] = need(blocks, f"reset_offset_{suffix}_mv") * 1e-3
        parameters[f"RESET_START_DELAY_{upper}"] = need(blocks, f"reset_start_delay_{suffix}_ns")
        parameters[f"KNEE_DELAY_{upper}"] = need(blocks, f"knee_delay_{suffix}_ns")
    parameters["TAU"] = need(blocks, "tau_ns")
    parameters["DELAY_SEG1"] = need(blocks, "delay_seg1_ns")
    parameters["DELAY_SEG2"] = need(blocks, "delay_seg2_ns")
    for name, value in parameters.items():
        if name != "LINE_DELAY" and not value > 0:
            raise BadLog(f"the block runs give the model {name} = {value}, which must be positive")
    return parameters


ROW_LINE = re.compile(r"^row (\d+) column (\d+) level (\S+) code (\d+) no_reset (\d) reset_start (\S+) "
                      r"signal_start (\S+) knee_start (\S+) reset_edge (\S+) signal_edge (\S+)$")


def model_rows(parameters, folder, name, **settings):
    """Run the model's rows in Icarus; one dict a column and row, times in ns (an edge not seen is None)."""
    build = folder / f"{name}.vvp"
    overrides = [f"-Pmodel_rows.{key}={value!r}" for key, value in {**parameters, **settings}.items()]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(build), *overrides,
                                  *(str(ROOT / source) for source in MODEL_SOURCES)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RunFailed(f"iverilog failed: {compile_run.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(build), "-none"], capture_output=True, text=True, timeout=300)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunFailed(f"vvp failed on {name}: {done.stderr.strip()[:300]}")
    return read_rows(done.stdout)


def read_rows(text):
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line.strip())
        if not match:
            raise BadLog(f"can't read the model's line '{line.strip()}'")
        numbers = [float(word) for word in match.groups()[5:]]
        rows.append({"row": int(match[1]), "column": int(match[2]), "level": float(match[3]),
                     "code": int(match[4]), "no_reset": int(match[5]),
                     "reset_start": numbers[0], "signal_start": numbers[1], "knee_start": numbers[2],
                     "reset_edge": numbers[3] if numbers[3] >= 0 else None,
                     "signal_edge": numbers[4] if numbers[4] >= 0 else None})
    if not rows:
        raise BadLog("the model printed no rows")
    return rows


def folder():
    if "SIGNOFF_DIR" not in os.environ:
        raise BadLog("SIGNOFF_DIR is not set: run this through signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def fail(bench, error):
    print(f"{bench}: {error}", file=sys.stderr)
    return 1
