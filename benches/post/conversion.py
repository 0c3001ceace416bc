"""Codes, endpoint error and edge-time errors of the conversion bench's second row."""

import math
import re
import sys

COLUMNS = 4
ROW = 2                      # the first row starts from the operating point, so the second is judged
PERIOD = 10e-9               # counter clock, 100 MHz
SYNCHRONISER = 2             # counts between a comparator edge and the counters seeing it
RESET_COUNTS = 64
SIGNAL_COUNTS = 256 + 192
SEGMENT2_GAIN = 4
BIN_CENTRE = 2               # the knee_fine that reads a segment-2 crossing at its bin's middle
FULL_SCALE = 1023

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BadLog(Exception):
    pass


def read_values(text):
    """{name: value} of the 'name = number' lines. A name given two different values is an error."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            if word.lower() == "failed":
                continue
            raise BadLog(f"{name} has no number: {line.strip()}") from None
        if name in values and values[name] != value:
            raise BadLog(f"{name} is given twice, as {values[name]} and {value}")
        values[name] = value
    return values


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BadLog(f"the log has no value for {name}")
    return values[name]


def ramp_counts(position, knee):
    """Ramp depth in LSB after 'position' counts of the signal ramp, with the knee 'knee' counts in."""
    return position if position <= knee else knee + SEGMENT2_GAIN * (position - knee)


def edge_code(signal_position, reset_position, knee, fine):
    """The code that a crossing's edges give, with knee_fine's segment-2 offset from the bin's middle."""
    depth = ramp_counts(signal_position, knee) - reset_position
    return depth + (fine - BIN_CENTRE if signal_position > knee else 0)


def position(edge, start, delay):
    """Counts from a ramp's clock edge to a comparator edge, less the lag that knee_dly is set for."""
    return (edge - start) / PERIOD - (delay - SYNCHRONISER)


def endpoint_errors(levels, codes):
    """Each code's error, in LSB, from the line through the lowest and highest input levels."""
    low = min(range(len(levels)), key=lambda index: levels[index])
    high = max(range(len(levels)), key=lambda index: levels[index])
    if levels[high] == levels[low]:
        raise BadLog("the endpoint fit needs two different input levels")
    slope = (codes[high] - codes[low]) / (levels[high] - levels[low])
    return [code - (codes[low] + slope * (level - levels[low])) for level, code in zip(levels, codes)]


def worst(errors):
    return max(errors, key=abs)


def figures(values):
    """The bench's figures, as (name, value) pairs in print order."""
    delay = need(values, "knee_dly")
    fine = need(values, "knee_fine")
    reset_start = need(values, "reset_ramp_start")
    signal_start = need(values, "signal_ramp_start")
    knee = (need(values, "knee_start") - signal_start) / PERIOD

    found, converted = [], 0
    for column in range(COLUMNS):
        code = need(values, f"code_row{ROW}_col{column}")
        missing_reset = need(values, f"no_reset_row{ROW}_col{column}")
        level = need(values, f"vin_mv_col{column}")
        reset_edge = values.get(f"reset_edge_col{column}")
        signal_edge = values.get(f"signal_edge_col{column}")
        reset_position = None if reset_edge is None else position(reset_edge, reset_start, delay)
        signal_position = None if signal_edge is None else position(signal_edge, signal_start, delay)
        inside = (reset_position is not None and 0 <= reset_position < RESET_COUNTS
                  and signal_position is not None and 0 <= signal_position < SIGNAL_COUNTS)
        ok = inside and missing_reset == 0 and code < FULL_SCALE
        converted += ok
        found.append((column, code, level, reset_position, signal_position, ok))

    pairs = [("columns_converted", converted)]
    usable = [entry for entry in found if entry[5]]
    if len(usable) == COLUMNS:
        errors = endpoint_errors([entry[2] for entry in usable], [entry[1] for entry in usable])
        pairs.append(("endpoint_error_lsb", worst(errors)))
        pairs += [(f"endpoint_error_lsb_col{entry[0]}", error) for entry, error in zip(usable, errors)]
    for column, code, level, reset_position, signal_position, ok in found:
        pairs.append((f"code_col{column}", code))
        if reset_position is not None and signal_position is not None:
            from_edges = edge_code(signal_position, reset_position, knee, fine)
            pairs.append((f"edge_error_lsb_col{column}", code - from_edges))
        if f"ramp_cross_col{column}" in values and f"signal_edge_col{column}" in values:
            lag = values[f"signal_edge_col{column}"] - values[f"ramp_cross_col{column}"]
            pairs.append((f"lag_ns_col{column}", lag * 1e9))
    return pairs


def main(argv):
    if len(argv) != 2:
        print("usage: conversion.py RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1], errors="replace") as stream:
            pairs = figures(read_values(stream.read()))
    except (OSError, BadLog) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
