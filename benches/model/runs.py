import hashlib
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
                         r"no such command|unable to open input file|undefined parameter|too (few|many) parameters|"
                         r"mismatched XSPICE/co-simulator", re.I)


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


def write_deck(deck, folder, name, settings=None):
    """The deck at this run's corner and sample: signoff's header and cells, then the bench, then the corner's
    supplies and any settings of the bench's own parameters, which override the deck's defaults for hand runs."""
    cells = cell_names(os.environ["SIGNOFF_NETLIST"])
    body = "\n".join(deck_body(deck, cells))
    if "$ROOT" in body:
        # ngspice lowers the case of a path in sim_args, so d_cosim's library is linked into the run folder
        link = folder / "cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build/cosim/logic_cosim.vvp")
        body = body.replace("$ROOT/build/cosim/logic_cosim.vvp", "./cosim.vvp")
    values = {**corner_parameters(), **(settings or {})}
    supplies = " ".join(f"{name.lower()}={value}" for name, value in values.items())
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


def spice(deck, folder, name, minutes=10, settings=None):
    """Run one deck in ngspice; its log's figures, or RunFailed."""
    path = write_deck(deck, folder, name, settings)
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

MEASURED = 4                 # columns of the block runs
COPIES = 4                   # model columns that carry each measured one (benches/model/model_rows.sv)
MODEL = ROOT / "build/model/obj/Vmodel_rows"
MODEL_DIGEST = ROOT / "build/model/sources.sha256"
DELAY_RANGE_NS = (0.0, 30.0)   # comparator delays the model takes


def model_parameters(blocks, line_delay_ns, vlogic, ranges=("1v024", "0v512")):
    """The model's figures, under its own names, from the block runs' figures of the given ranges; a range left
    out keeps the model's own round figures and must not be converted."""
    parameters = {"line_delay": line_delay_ns}
    for suffix in ranges:
        parameters[f"slope1_{suffix}"] = need(blocks, f"slope1_{suffix}")
        parameters[f"slope2_{suffix}"] = need(blocks, f"slope2_{suffix}")
        parameters[f"offset_{suffix}"] = need(blocks, f"offset_{suffix}_mv") * 1e-3
        parameters[f"start_delay_{suffix}"] = need(blocks, f"start_delay_{suffix}_ns")
        parameters[f"reset_offset_{suffix}"] = need(blocks, f"reset_offset_{suffix}_mv") * 1e-3
        parameters[f"reset_start_delay_{suffix}"] = need(blocks, f"reset_start_delay_{suffix}_ns")
        parameters[f"knee_delay_{suffix}"] = need(blocks, f"knee_delay_{suffix}_ns")
    parameters["tau"] = need(blocks, "tau_ns")
    for name, value in parameters.items():
        if name != "line_delay" and not value > 0:
            raise BadLog(f"the block runs give the model {name} = {value}, which must be positive")
    # A solver too loose for the edges gave 38 ns at slope 1 and -25 ns at slope 2 (ngspice's default reltol)
    for column in range(MEASURED):
        for segment in (1, 2):
            delay = need(blocks, f"delay_seg{segment}_col{column}_ns")
            if not DELAY_RANGE_NS[0] <= delay <= DELAY_RANGE_NS[1]:
                raise BadLog(f"the block runs give column {column} a comparator delay of {delay} ns at the slope of "
                             f"segment {segment}, outside {DELAY_RANGE_NS[0]} to {DELAY_RANGE_NS[1]} ns")
            parameters[f"delay_seg{segment}_col{column}"] = delay
    for column in range(MEASURED):
        output = need(blocks, f"az_out_col{column}_v")
        if not -0.1 < output < vlogic + 0.1:
            raise BadLog(f"column {column}'s output sits at {output} V in auto-zero, off the {vlogic} V logic rail")
        parameters[f"az_high_col{column}"] = int(output > vlogic / 2)
    return parameters


def sources_digest():
    digest = hashlib.sha256()
    for source in MODEL_SOURCES:
        digest.update((ROOT / source).read_bytes())
    return digest.hexdigest()


def model_binary():
    """The model's Verilator build, which must be of the sources as they stand (make model)."""
    if not MODEL.is_file() or not MODEL_DIGEST.is_file():
        raise RunFailed(f"{MODEL} is not built: run make model")
    if MODEL_DIGEST.read_text().split()[0] != sources_digest():
        raise RunFailed(f"{MODEL} was built from other sources: run make model")
    return MODEL


def plusargs(parameters, settings):
    """The model's figures for every model column (each copy of a measured column takes its figures), and
    the harness's settings."""
    arguments = []
    for name, value in parameters.items():
        match = re.fullmatch(r"(\w+)_col(\d+)", name)
        if match:
            measured = int(match[2])
            if measured >= MEASURED:
                raise BadLog(f"{name} names no measured column")
            arguments += [f"+{match[1]}_col{measured + MEASURED * copy}={value!r}" for copy in range(COPIES)]
        else:
            arguments.append(f"+{name}={value!r}")
    return arguments + [f"+{name}={value!r}" for name, value in settings.items()]


def run_model(parameters, folder, name, settings, minutes=5):
    command = [str(model_binary()), *plusargs(parameters, settings)]
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"the model ran {name} for more than {minutes} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr:
        raise RunFailed(f"the model failed on {name} (exit code {done.returncode}); see {folder / (name + '.log')}")
    return done.stdout


ROW_LINE = re.compile(r"^row (\d+) column (\d+) level (\S+) code (\d+) no_reset (\d) reset_start (\S+) "
                      r"signal_start (\S+) knee_start (\S+) reset_edge (\S+) signal_edge (\S+)$")
SWEEP_LINE = re.compile(r"^sweep (\d+) (\d+) (\S+) (\d+) ([01])$")


def model_rows(parameters, folder, name, **settings):
    """The model's rows at fixed levels; one dict a column and row, times in ns (an edge not seen is None)."""
    return read_rows(run_model(parameters, folder, name, settings))


def model_sweep(parameters, folder, name, **settings):
    """The model's dense sweep: {measured column: (levels in V, codes)}, levels rising."""
    return read_sweep(run_model(parameters, folder, name, settings))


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


def read_sweep(text):
    points = {}
    for line in text.splitlines():
        if not line.startswith("sweep"):
            continue
        match = SWEEP_LINE.match(line.strip())
        if not match:
            raise BadLog(f"can't read the model's line '{line.strip()}'")
        points.setdefault(int(match[2]), []).append((float(match[3]), int(match[4])))
    if sorted(points) != list(range(MEASURED)):
        raise BadLog(f"the sweep covers columns {sorted(points)}, not all {MEASURED}")
    return {column: ([level for level, _ in sorted(found)], [code for _, code in sorted(found)])
            for column, found in points.items()}


def folder():
    if "SIGNOFF_DIR" not in os.environ:
        raise BadLog("SIGNOFF_DIR is not set: run this through signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def fail(bench, error):
    print(f"{bench}: {error}", file=sys.stderr)
    return 1
