import math
import sys

import agreement
import model
import runs
from conversion import COLUMNS, PERIOD, ROW, need, position, ramp_counts, worst

BENCH = "model_columns"
TIMES = 5                    # a column's ramp starts and edges, in crossing_lsb's order


def edge_levels(reset_start, signal_start, knee_start, reset_edge, signal_edge, knee_dly):
    """The levels in LSB that a column's two edges read each alone: the reset edge's position in counts of
    slope 1, and the signal ramp's depth at the signal edge (times in seconds). Their difference is the
    crossing that agreement.crossing_lsb reads."""
    knee = (knee_start - signal_start) / PERIOD
    return (position(reset_edge, reset_start, knee_dly),
            ramp_counts(position(signal_edge, signal_start, knee_dly), knee))


def edge_errors(modelled, measured, knee_dly):
    """Each column's reset and signal edge levels, model minus transistors, from each run's times a column,
    and the worst of them with its sign."""
    if len(modelled) != COLUMNS or len(measured) != COLUMNS:
        raise runs.BadLog(f"edge times for {len(modelled)} and {len(measured)} columns, not {COLUMNS}")
    found = {}
    for column, pair in enumerate(zip(modelled, measured)):
        for times in pair:
            if len(times) != TIMES or not all(isinstance(time, (int, float)) and math.isfinite(time)
                                              for time in times):
                raise runs.BadLog(f"column {column} has no whole set of edge times: {times}")
        model_levels, transistor_levels = (edge_levels(*times, knee_dly) for times in pair)
        for edge, level, reference in zip(("reset", "signal"), model_levels, transistor_levels):
            found[f"{edge}_edge_error_lsb_col{column}"] = level - reference
    return {"max_edge_error_lsb": worst(found.values()), **found}


def main():
    folder = runs.folder()
    values = runs.spice(model.BLOCKS, folder, "blocks", settings={"agreement_row": 1})

    # The model's lines follow its clock as the deck's control lines follow their counts
    line_delay = need(values, "row_line_delay_ns")
    parameters = runs.model_parameters(values, line_delay, float(runs.corner_parameters()["VLOGIC"]), ranges=("1v024",))
    levels = {f"level{column}": need(values, f"vin_mv_col{column}") * 1e-3 for column in range(COLUMNS)}
    rows = runs.model_rows(parameters, folder, "rows", range=0, knee_dly=model.KNEE_DLY, knee_fine=model.KNEE_FINE,
                           rows=ROW, **levels)

    measured = agreement.transistor_times(values)
    modelled = agreement.model_times(rows, ROW - 1)
    crossings = [[agreement.crossing_lsb(*times, model.KNEE_DLY) for times in run] for run in (modelled, measured)]
    errors = [model_crossing - crossing for model_crossing, crossing in zip(*crossings)]
    edges = edge_errors(modelled, measured, model.KNEE_DLY)

    print(f"max_error_lsb = {worst(errors):.6g}")
    print(f"max_edge_error_lsb = {edges['max_edge_error_lsb']:.6g}")
    for column in range(COLUMNS):
        own, offset = model.comparator_fit(parameters, column)
        print(f"error_lsb_col{column} = {errors[column]:.6g}")
        for edge in ("reset", "signal"):
            print(f"{edge}_edge_error_lsb_col{column} = {edges[f'{edge}_edge_error_lsb_col{column}']:.6g}")
        print(f"crossing_lsb_col{column} = {crossings[1][column]:.6g}")
        print(f"model_crossing_lsb_col{column} = {crossings[0][column]:.6g}")
        print(f"vin_mv_col{column} = {levels[f'level{column}'] * 1e3:.6g}")
        print(f"delay_seg1_col{column}_ns = {parameters[f'delay_seg1_col{column}']:.6g}")
        print(f"delay_seg2_col{column}_ns = {parameters[f'delay_seg2_col{column}']:.6g}")
        print(f"comparator_delay_col{column}_ns = {own:.6g}")
        print(f"comparator_offset_col{column}_mv = {offset:.6g}")
    print(f"line_delay_ns = {line_delay:.6g}")
    print(f"knee_dly = {model.KNEE_DLY}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.BadLog, runs.RunFailed, OSError) as error:
        sys.exit(runs.fail(BENCH, error))
