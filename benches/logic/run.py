import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl/column_ctrl.sv"

# BENCHES
# Sources after the control logic, and the time a run may take
BENCHES = {
    "logic_bench": (["model/sevlin_model.sv", "benches/logic/logic_bench.sv"], 300),
    "logic_reset": (["benches/logic/logic_reset.sv"], 60),
}

# The logic bench's typical lane takes the model's figures from the block runs at tt (benches/logic/typical.py)
TYPICAL = ROOT / "benches/logic/typical_figures.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one {what} line, found {len(found)}")
    return found[0]


def bench_figures(text):
    planned = int(one(r"^logic_bench: planned (\d+) checks$", text, "plan"))
    checks, failures, _ = one(r"^logic_bench: (\d+) checks, (\d+) failures, (\d+) near a clock edge$", text, "summary")
    checks, failures = int(checks), int(failures)
    if checks < planned:
        raise BenchError(f"{checks} checks ran of {planned} planned")
    if failures > checks:
        raise BenchError(f"{failures} failures in {checks} checks")
    return {"failures": failures, "checks": checks}


def reset_figures(text):
    planned = int(one(r"^logic_reset: planned (\d+) clock edges$", text, "plan"))
    edges, unknown = map(int, one(r"^logic_reset: (\d+) clock edges checked, (\d+) output bits unknown$",
                                  text, "summary"))
    if edges < planned:
        raise BenchError(f"{edges} clock edges checked of {planned} planned")
    return {"unknown_outputs": unknown}


FIGURES = {"logic_bench": bench_figures, "logic_reset": reset_figures}


def typical_arguments(path=TYPICAL):
    """Plusargs +typical_NAME=VALUE from the typical figures' file."""
    arguments = []
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError(f"can't read '{line.strip()}' in {path}")
        try:
            float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} has no number in {path}") from None
        arguments.append(f"+typical_{match[1]}={match[2]}")
    if not arguments:
        raise BenchError(f"{path} holds no figures")
    return arguments


def run(bench, out, rtl=RTL):
    sources, timeout = BENCHES[bench]
    files = [pathlib.Path(rtl)] + [ROOT / source for source in sources]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{bench}.vvp"

    # Icarus's messages go to files; stdout carries only figures
    with open(out / f"{bench}.compile.log", "w") as log:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(image)] + [str(path) for path in files],
                                  stdout=log, stderr=subprocess.STDOUT, timeout=120)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed, see {out / (bench + '.compile.log')}")

    try:
        arguments = typical_arguments() if bench == "logic_bench" else []
        simulated = subprocess.run(["vvp", "-n", str(image), f"+log={out / (bench + '.log')}", *arguments],
                                   capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {timeout} s")
    (out / f"{bench}.out").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}, see {out / (bench + '.out')}")
    return FIGURES[bench](simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.out:
        print(f"{arguments.bench}: no SIGNOFF_DIR and no --out", file=sys.stderr)
        return 1
    try:
        figures = run(arguments.bench, pathlib.Path(arguments.out), arguments.rtl)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
