FULL_SCALE = 1023            # code of a column that never fired
KNEE_LSB = 240               # input at the knee: 256 counts less the 16-LSB reset offset
KNEE_WINDOW = 16             # LSB around the knee left out of the INL
END_SPAN = 16                # levels averaged at each end, four whole segment-2 bins


class BadTransfer(Exception):
    pass


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise BadTransfer("nothing to take the worst of")
    return max(values, key=abs)


def converted(levels, codes):
    """The sweep's levels and codes up to the last level that fired. Above it the ramp ends before the
    crossing (full scale 1023, never fired); a level below it that reads 1023 stays in and counts as an error."""
    if len(levels) != len(codes) or len(levels) < 2 * END_SPAN:
        raise BadTransfer(f"{len(levels)} levels and {len(codes)} codes are too few for a transfer curve")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BadTransfer("the levels must rise")
    last = max((index for index, code in enumerate(codes) if code < FULL_SCALE), default=None)
    if last is None or last < 2 * END_SPAN:
        raise BadTransfer("too few levels fired")
    return levels[:last + 1], codes[:last + 1]


def inl(levels, codes):
    """Endpoint-fit INL in LSB of each level (levels in LSB). The end points are the mean transfer error over
    the lowest and the highest END_SPAN levels, so that a 4-LSB bin's quantisation does not tilt the line."""
    errors = [code - level for level, code in zip(levels, codes)]
    low_level = sum(levels[:END_SPAN]) / END_SPAN
    high_level = sum(levels[-END_SPAN:]) / END_SPAN
    low_error = sum(errors[:END_SPAN]) / END_SPAN
    high_error = sum(errors[-END_SPAN:]) / END_SPAN
    tilt = (high_error - low_error) / (high_level - low_level)
    return [error - (low_error + tilt * (level - low_level)) for level, error in zip(levels, errors)]


def figures(levels, codes):
    """inl_lsb outside the knee window and knee_error_lsb inside it, each the worst with its sign."""
    levels, codes = converted(levels, codes)
    errors = inl(levels, codes)
    inside = [abs(level - KNEE_LSB) < KNEE_WINDOW / 2 for level in levels]
    return {"inl_lsb": worst([error for error, near in zip(errors, inside) if not near]),
            "knee_error_lsb": worst([error for error, near in zip(errors, inside) if near]),
            "converted_levels": len(levels),
            "full_scale_lsb": levels[-1]}
