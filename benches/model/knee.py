"""The knee settings from a run of the bench model at tt, nominal sample: the model's dense sweep at every
knee_dly and knee_fine around the lag, each pair's segment-2 offset (mean code less input over segment 2 less
that over segment 1) and its worst INL, and the pair with the smallest worst INL. The offset alone is not the
rule: a slope ratio under 4 bows segment 2 against the endpoint line, and the best pair splits that bow.
One knee_dly step moves a segment-2 code by 3 LSB and three knee_fine steps by as much, so pairs tie with
identical codes; of those the knee_dly nearest 2 + L (the synchroniser and the lag) is kept, then the smallest
knee_fine, which also keeps the most of the range's top.
Outside CI: python3 benches/model/knee.py build/signoff/sevlin.sim.model/spec/model/tt"""

import argparse
import sys
from pathlib import Path

import numpy

import linearity
import runs
from conversion import read_values

DELAYS = range(4, 8)
FINES = range(4)
SYNCHRONISER = 2             # counts
TIE = 1e-9                   # LSB; tied pairs give identical codes


def segment_offset(levels, codes):
    """Mean error over segment 2 less that over segment 1, outside the knee window, in LSB."""
    levels, codes = linearity.converted(levels, codes)
    first = [code - level for level, code in zip(levels, codes) if level < linearity.KNEE_LSB - linearity.KNEE_WINDOW / 2]
    second = [code - level for level, code in zip(levels, codes) if level > linearity.KNEE_LSB + linearity.KNEE_WINDOW / 2]
    return sum(second) / len(second) - sum(first) / len(first)


def four_level_error(levels, codes):
    """The specification's test over every choice of its four levels: the worst error, in LSB with its sign, of a
    level from the line through the lowest and highest, the lowest below the knee window and the highest above
    it. The line sits lowest with both outer levels at the tops of their codes' bins and highest at the
    bottoms, and a level reads most above it at the bottom of its bin and most below it at the top, so only
    those levels are tried."""
    levels, codes = linearity.converted(levels, codes)
    levels, codes = numpy.array(levels, dtype=float), numpy.array(codes, dtype=float)
    steps = numpy.nonzero(numpy.diff(codes))[0]
    tops = numpy.append(steps, len(levels) - 1)
    bottoms = numpy.insert(steps + 1, 0, 0)
    low_end = linearity.KNEE_LSB - linearity.KNEE_WINDOW / 2
    high_end = linearity.KNEE_LSB + linearity.KNEE_WINDOW / 2
    found = []
    for sign, ends, inner in ((1.0, tops, bottoms), (-1.0, bottoms, tops)):
        lows = ends[levels[ends] < low_end]
        highs = ends[levels[ends] > high_end]
        if not len(lows) or not len(highs):
            raise linearity.BadTransfer("the sweep has no level on one side of the knee window")
        places, values = levels[inner], codes[inner]
        for low in lows:
            slopes = (codes[highs] - codes[low]) / (levels[highs] - levels[low])
            errors = values[None, :] - codes[low] - slopes[:, None] * (places[None, :] - levels[low])
            between = (places[None, :] > levels[low]) & (places[None, :] < levels[highs][:, None])
            if between.any():
                found.append(sign * numpy.max(numpy.where(between, sign * errors, -numpy.inf)))
    return float(linearity.worst(found))


def lag_counts(parameters):
    """L in counts for a segment-1 crossing of the reset ramp: the lines' delay, the ramp's start delay, the
    buffer's lag and the columns' mean comparator delay at slope 1."""
    delays = [parameters[f"delay_seg1_col{column}"] for column in range(runs.MEASURED)]
    lag_ns = (parameters["line_delay"] + parameters["reset_start_delay_1v024"] + parameters["tau"]
              + sum(delays) / len(delays))
    return lag_ns / runs.PERIOD_NS


def choose(found, lag):
    """The pairs tied on the smallest worst INL, and the one kept: knee_dly nearest 2 + L, then the smallest
    knee_fine. found holds (worst INL, knee_dly, knee_fine)."""
    if not found:
        raise runs.BadLog("no knee pair was swept")
    best = min(abs(inl) for inl, _, _ in found)
    tied = sorted((knee_dly, knee_fine) for inl, knee_dly, knee_fine in found if abs(inl) - best <= TIE)
    kept = min(tied, key=lambda pair: (abs(pair[0] - (SYNCHRONISER + lag)), pair[1]))
    return best, tied, kept


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the folder of a model run at tt, nominal sample")
    parser.add_argument("--vlogic", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    blocks = read_values((arguments.run / "blocks.log").read_text())
    parameters = runs.model_parameters(blocks, float(read_values((arguments.run / "command.log").read_text())["line_delay"]),
                                       arguments.vlogic)
    lsb = parameters["slope1_1v024"] * 1e-3 * runs.PERIOD_NS
    work = arguments.run / "knee"
    work.mkdir(exist_ok=True)
    found = []
    for knee_dly in DELAYS:
        for knee_fine in FINES:
            sweep = runs.model_sweep(parameters, work, f"sweep_{knee_dly}_{knee_fine}", range=0, knee_dly=knee_dly,
                                     knee_fine=knee_fine, sweep_step=linearity.COARSEST)
            columns = {column: ([level / lsb for level in levels], codes) for column, (levels, codes) in sweep.items()}
            offsets = [segment_offset(*columns[column]) for column in sorted(columns)]
            figures = linearity.figures(columns)
            four_levels = linearity.worst([four_level_error(*columns[column]) for column in sorted(columns)])
            found.append((figures["inl_lsb"], knee_dly, knee_fine))
            print(f"knee_dly {knee_dly} knee_fine {knee_fine}: segment-2 offset "
                  f"{' '.join(f'{offset:+.3f}' for offset in offsets)} LSB, inl {figures['inl_lsb']:+.3f}, "
                  f"transition inl {figures['transition_inl_lsb']:+.3f}, knee {figures['knee_error_lsb']:+.3f}, "
                  f"four levels {four_levels:+.3f}")
    lag = lag_counts(parameters)
    best, tied, (knee_dly, knee_fine) = choose(found, lag)
    print(f"lag L {lag:.3f} counts, 2 + L = {SYNCHRONISER + lag:.3f}")
    print(f"tied on the smallest worst INL, {best:.3f} LSB: "
          + ", ".join(f"knee_dly {delay} knee_fine {fine}" for delay, fine in tied))
    print(f"kept, knee_dly nearest 2 + L, then the smallest knee_fine: knee_dly {knee_dly} knee_fine {knee_fine}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.BadLog, runs.RunFailed, linearity.BadTransfer, OSError, KeyError) as error:
        sys.exit(runs.fail("knee", error))
