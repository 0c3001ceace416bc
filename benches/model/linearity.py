FULL_SCALE = 1023            # code of a column that never fired
KNEE_LSB = 240               # input at the knee: 256 counts less the 16-LSB reset offset
KNEE_WINDOW = 16             # LSB around the knee left out of the INL
END_SPAN = 16.0              # LSB averaged at each end, four whole segment-2 bins
COARSEST = 0.125             # LSB, the widest step a sweep may take, so segment 2's bins stay in the figure


class BadTransfer(Exception):
    pass


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise BadTransfer("nothing to take the worst of")
    return max(values, key=abs)


def converted(levels, codes):
    """The sweep's levels (LSB) and codes up to the last level that fired. Above it the ramp ends before the
    crossing (full scale 1023, never fired); a level below it that reads 1023 stays in and counts as an error."""
    if len(levels) != len(codes) or len(levels) < 2:
        raise BadTransfer(f"{len(levels)} levels and {len(codes)} codes are too few for a transfer curve")
    if any(not isinstance(code, int) or isinstance(code, bool) for code in codes):
        raise BadTransfer("every code must be a whole number")
    if any(not later > earlier for earlier, later in zip(levels, levels[1:])):
        raise BadTransfer("the levels must rise")
    coarsest = max(later - earlier for earlier, later in zip(levels, levels[1:]))
    if coarsest > COARSEST * (1 + 1e-6):
        raise BadTransfer(f"the sweep steps {coarsest:.4g} LSB, coarser than {COARSEST} LSB")
    last = max((index for index, code in enumerate(codes) if code < FULL_SCALE), default=None)
    if last is None or levels[last] - levels[0] < 2 * END_SPAN:
        raise BadTransfer("too few levels fired")
    return levels[:last + 1], codes[:last + 1]


def end_fit(levels, values):
    """The line through the mean of (level, value) over the lowest and the highest END_SPAN LSB of levels."""
    low = [index for index, level in enumerate(levels) if level < levels[0] + END_SPAN]
    high = [index for index, level in enumerate(levels) if level > levels[-1] - END_SPAN]
    if not low or not high or low[-1] >= high[0]:
        raise BadTransfer("the two end spans overlap")
    low_level = sum(levels[index] for index in low) / len(low)
    high_level = sum(levels[index] for index in high) / len(high)
    low_value = sum(values[index] for index in low) / len(low)
    high_value = sum(values[index] for index in high) / len(high)
    tilt = (high_value - low_value) / (high_level - low_level)
    return lambda level: low_value + tilt * (level - low_level)


def inl(levels, codes):
    """Endpoint-fit INL in LSB at each level (levels in LSB): code minus input, less the line through the
    mean error over END_SPAN LSB at each end, so that a 4-LSB bin's quantisation does not tilt the line."""
    errors = [code - level for level, code in zip(levels, codes)]
    line = end_fit(levels, errors)
    return [error - line(level) for level, error in zip(levels, errors)]


def transitions(levels, codes):
    """(level, code) of each code transition: the level halfway between the two sweep points around it,
    and the mean of the codes either side (the centre of the step in a straight transfer)."""
    found = [((low + high) / 2, (before + after) / 2)
             for low, high, before, after in zip(levels, levels[1:], codes, codes[1:]) if after != before]
    if len(found) < 2:
        raise BadTransfer("the transfer has fewer than two transitions")
    return found


def transition_inl(levels, codes):
    """Transition-level INL in LSB, the field's usual definition, signed as code minus input: each step's
    centre code less the endpoint line through the steps in END_SPAN LSB at each end, at its level."""
    found = transitions(levels, codes)
    places = [level for level, _ in found]
    centres = [centre for _, centre in found]
    line = end_fit(places, [centre - level for level, centre in found])
    return places, [centre - level - line(level) for level, centre in zip(places, centres)]


def near_knee(level):
    return abs(level - KNEE_LSB) < KNEE_WINDOW / 2


def column_figures(levels, codes):
    """One column's figures: INL outside the knee window, the error inside it, and the transition INL."""
    levels, codes = converted(levels, codes)
    errors = inl(levels, codes)
    places, steps = transition_inl(levels, codes)
    return {"inl_lsb": worst([error for level, error in zip(levels, errors) if not near_knee(level)]),
            "knee_error_lsb": worst([error for level, error in zip(levels, errors) if near_knee(level)]),
            "transition_inl_lsb": worst([step for level, step in zip(places, steps) if not near_knee(level)]),
            "full_scale_lsb": levels[-1]}


def figures(columns):
    """Each column's figures from its own sweep ({column: (levels, codes)}), then the worst of every column,
    each with its sign, under the plain name."""
    if not columns:
        raise BadTransfer("no column was swept")
    found = {}
    per_column = {column: column_figures(*sweep) for column, sweep in sorted(columns.items())}
    for name in ("inl_lsb", "knee_error_lsb", "transition_inl_lsb"):
        found[name] = worst([entry[name] for entry in per_column.values()])
    found["full_scale_lsb"] = min(entry["full_scale_lsb"] for entry in per_column.values())
    for column, entry in per_column.items():
        for name, value in entry.items():
            found[f"{name.removesuffix('_lsb')}_col{column}_lsb"] = value
    return found
