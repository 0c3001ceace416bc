import sys

import runs
from conversion import COLUMNS, PERIOD, ROW, need, position, ramp_counts

BENCH = "model_agreement"
BLOCKS = runs.ROOT / "benches/model_blocks.sp"
CONVERSION = runs.ROOT / "benches/conversion.sp"


def crossing_lsb(reset_start, signal_start, knee_start, reset_edge, signal_edge, knee_dly):
    """The input that a column's two comparator edges read, in LSB: the signal ramp's depth at its edge less
    the reset ramp's depth at its edge, both in counts from the ramps' clock edges (times in seconds)."""
    knee = (knee_start - signal_start) / PERIOD
    return (ramp_counts(position(signal_edge, signal_start, knee_dly), knee)
            - position(reset_edge, reset_start, knee_dly))


def transistor_times(values):
    """Each column's ramp starts and edges in seconds, in crossing_lsb's order, from a transistor run's log."""
    starts = [need(values, name) for name in ("reset_ramp_start", "signal_ramp_start", "knee_start")]
    return [(*starts, need(values, f"reset_edge_col{column}"), need(values, f"signal_edge_col{column}"))
            for column in range(COLUMNS)]


def model_times(rows, row):
    """The same from the model's rows (in ns there)."""
    found = []
    for column in range(COLUMNS):
        entry = next((entry for entry in rows if entry["row"] == row and entry["column"] == column), None)
        if entry is None or entry["reset_edge"] is None or entry["signal_edge"] is None:
            raise runs.BadLog(f"the model gives no edges for column {column} in row {row}")
        found.append(tuple(entry[name] * 1e-9
                           for name in ("reset_start", "signal_start", "knee_start", "reset_edge", "signal_edge")))
    return found


def transistor_crossings(values):
    knee_dly = need(values, "knee_dly")
    return [crossing_lsb(*times, knee_dly) for times in transistor_times(values)]


def model_crossings(rows, row, knee_dly):
    return [crossing_lsb(*times, knee_dly) for times in model_times(rows, row)]


def main():
    folder = runs.folder()
    # As long as the conversion bench's own time-out in signoff/sevlin.toml (minutes = 20): a run takes 10 to
    # 13 minutes beside the other runs of CI
    transistors = runs.spice(CONVERSION, folder, "conversion", minutes=20)
    blocks = runs.spice(BLOCKS, folder, "blocks")

    # The model's lines follow its clock as the transistor run's do: d_cosim's delay and the bridge's edge
    line_delay = (need(transistors, "row_line") - need(transistors, "row_start")) * 1e9
    knee_dly = int(need(transistors, "knee_dly"))
    knee_fine = int(need(transistors, "knee_fine"))
    levels = {f"level{column}": need(transistors, f"vin_mv_col{column}") * 1e-3 for column in range(COLUMNS)}
    parameters = runs.model_parameters(blocks, line_delay, float(runs.corner_parameters()["VLOGIC"]))
    rows = runs.model_rows(parameters, folder, "rows", range=0, knee_dly=knee_dly, knee_fine=knee_fine, rows=ROW,
                           **levels)

    measured = transistor_crossings(transistors)
    modelled = model_crossings(rows, ROW - 1, knee_dly)
    errors = [model - transistor for model, transistor in zip(modelled, measured)]
    print(f"max_error_lsb = {max(errors, key=abs):.6g}")
    for column in range(COLUMNS):
        print(f"crossing_lsb_col{column} = {measured[column]:.6g}")
        print(f"model_crossing_lsb_col{column} = {modelled[column]:.6g}")
        print(f"error_lsb_col{column} = {errors[column]:.6g}")
    print(f"line_delay_ns = {line_delay:.6g}")
    for name, value in parameters.items():
        if name != "line_delay":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.BadLog, runs.RunFailed, OSError) as error:
        sys.exit(runs.fail(BENCH, error))
