"""Makes the datasheet's curves: doc/ramp_knee.png from the block runs' transient (extracted sink array, other
blocks schematic) and doc/model_transfer.png from the real-number model's sweep, both of one run of the bench
model at tt (signoff sim signoff/sevlin.toml model --corner tt --samples 0). Run from the project's root:
python3 doc/plots.py [--reuse]."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))

import linearity  # noqa: E402
import runs  # noqa: E402

RUN = ROOT / "build/signoff/sevlin.sim.model/spec/model/tt"
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown revision"


# Taken before the first plot is written, which would make the tree dirty for the second
REVISION = revision()


def model_run(reuse):
    if not (reuse and (RUN / "sweep.log").is_file()):
        subprocess.run(["signoff", "sim", "signoff/sevlin.toml", "model", "--corner", "tt", "--samples", "0", "-j", "1"],
                       cwd=ROOT, check=True)
    return RUN


def figures_of(run):
    values = {}
    for line in (run / "command.log").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                pass
    return values


def ramp_waveform(run):
    """The block runs' 1.024 V transient again, with the ramp and bus written out."""
    deck = (run / "blocks.sp").read_text()
    with tempfile.TemporaryDirectory() as folder:
        # the block runs' transient runs once a range, with the range's name in $range, and ends at $&stop;
        # the agreement row's transient before it does not run here
        lines, written = [], False
        for line in deck.splitlines():
            lines.append(line)
            if not written and line.strip().lower().startswith("tran ") and "$&stop" in line:
                lines.append(f"wrdata {folder}/ramp_{{$range}}.txt v(ramp) v(bus)")
                written = True
        if not written:
            raise SystemExit("plots: the block deck has no transient in its control block")
        (Path(folder) / "blocks.sp").write_text("\n".join(lines) + "\n")
        (Path(folder) / ".spiceinit").write_text(SPICE_INIT)
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        subprocess.run(["ngspice", "-b", "blocks.sp"], cwd=folder, check=True, capture_output=True, env=environment)
        rows = [line.split() for line in Path(folder, "ramp_1v024.txt").read_text().splitlines() if line.strip()]
    time = [float(row[0]) * 1e6 for row in rows]
    return time, [float(row[1]) for row in rows], [float(row[3]) for row in rows]


def plot_ramp(run, values):
    time, ramp, bus = ramp_waveform(run)
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(8, 3.2))
    whole.plot(time, ramp, label="ramp node")
    whole.plot(time, bus, label="bus", linestyle="--")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.set_title("One row, 1.024 V range")
    whole.legend()
    knee = 3.58 + values["knee_delay_1v024"] * 1e-3  # count 358 and the knee's delay, us
    near = [(t, r, b) for t, r, b in zip(time, ramp, bus) if abs(t - knee) < 0.1]
    zoom.plot([point[0] for point in near], [point[1] for point in near], label="ramp node")
    zoom.plot([point[0] for point in near], [point[2] for point in near], linestyle="--", label="bus")
    zoom.set_xlabel("time (us)")
    zoom.set_title("At the knee")
    figure.suptitle(f"Block runs of the bench model at tt, nominal sample, {REVISION} "
                    f"(extracted sink array, other blocks schematic); ratio {values['ratio_1v024']:.4f}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/ramp_knee.png", dpi=110)


def plot_transfer(run):
    sweep = runs.read_sweep((run / "sweep.log").read_text())
    values = figures_of(run)
    lsb = values["slope1_1v024"] * 1e-3 * runs.PERIOD_NS
    figure, (transfer, inl) = plt.subplots(1, 2, figsize=(8, 3.2))
    for column, (levels, codes) in sorted(sweep.items()):
        levels = [level / lsb for level in levels]
        if column == 0:
            transfer.plot(levels, codes)
        kept_levels, kept_codes = linearity.converted(levels, codes)
        inl.plot(kept_levels, linearity.inl(kept_levels, kept_codes), linewidth=0.4, label=f"column {column}")
    transfer.set_xlabel("input (LSB)")
    transfer.set_ylabel("code")
    transfer.set_title("Transfer, 1.024 V range, column 0")
    inl.axvspan(linearity.KNEE_LSB - linearity.KNEE_WINDOW / 2, linearity.KNEE_LSB + linearity.KNEE_WINDOW / 2,
                color="grey", alpha=0.3, label="knee window")
    inl.axhline(3.5, color="red", linewidth=0.7)
    inl.axhline(-3.5, color="red", linewidth=0.7)
    inl.set_xlabel("input (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_title(f"INL, 1/8-LSB sweep, worst {values['inl_lsb']:.2f} LSB")
    inl.legend(fontsize=6, ncol=2)
    figure.suptitle(f"Real-number model, parameters from the block runs of the bench model at tt, nominal sample, "
                    f"{REVISION}; knee_dly {values['knee_dly']:.0f}, knee_fine {values['knee_fine']:.0f}",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_transfer.png", dpi=110)
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="plot the last run of the bench model at tt")
    run = model_run(parser.parse_args().reuse)
    values = plot_transfer(run)
    plot_ramp(run, values)


if __name__ == "__main__":
    main()
