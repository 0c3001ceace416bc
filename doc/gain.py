import argparse
import re
import sys
from pathlib import Path

REFERENCE = (3.3, 27.0)                  # AVDD in V, temperature in C
SUPPLIES = (3.0, 3.6)
TEMPERATURES = (-40.0, 125.0)
NOMINAL_SLOPE = 0.1                      # V/us, code gain 1
FIGURE = "slope1_trim3"
SWEEPS = ("tt", "vdd", "temp")

HEADER = re.compile(r"^\* run at (\S+), ")
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
MISMATCH_LINE = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(rf"^{FIGURE}\s*=\s*(\S+)\s*$")


class GainError(Exception):
    pass


def number(word, what):
    try:
        return float(word)
    except ValueError:
        raise GainError(f"{what} is not a number: {word}") from None


def agreed(pattern, lines, what):
    """The value of a deck's line. signoff writes its parameters twice, ahead of the bench and after .endc,
    so every copy must hold the same value."""
    found = {number(match.group(1), what) for match in map(pattern.match, lines) if match}
    if len(found) != 1:
        raise GainError(f"{what} is set to {sorted(found) or 'nothing'}, not one value")
    return found.pop()


def one(pattern, lines, what):
    found = [match.group(1) for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise GainError(f"{what} appears {len(found)} times, not once")
    return found[0]


def read_deck(text, where):
    """(AVDD, temperature) that signoff wrote into a run's deck, which must be tt and the nominal sample."""
    lines = [line.strip() for line in text.splitlines()]
    if not lines or not HEADER.match(lines[0]):
        raise GainError(f"{where}: the deck has no header line of its run")
    corner = HEADER.match(lines[0]).group(1)
    if corner != "tt":
        raise GainError(f"{where}: the run is at {corner}, not tt")
    if agreed(MISMATCH_LINE, lines, f"{where}: MC_MM_SWITCH") != 0:
        raise GainError(f"{where}: the run has mismatch on, not the nominal sample")
    vdd = agreed(VDD_LINE, lines, f"{where}: vdd")
    temp = agreed(TEMP_LINE, lines, f"{where}: .temp")
    return vdd, temp


def read_slope(text, where):
    """The segment-1 slope at TRIM 3 in V/us from a run's log."""
    lines = [line.strip() for line in text.splitlines()]
    slope = number(one(FIGURE_LINE, lines, f"{where}: {FIGURE}"), FIGURE)
    # A slope off by ten or more from 0.1 V/us is a unit or a measure gone wrong.
    if not 0.01 < slope < 1.0:
        raise GainError(f"{where}: {FIGURE} = {slope} V/us is not a ramp slope")
    return slope


def read_runs(folder):
    """{(AVDD, temperature): slope} from every ramp_ratio run under the folder."""
    slopes = {}
    # Each of these is a signoff --out, which signoff empties before its runs
    decks = sorted(deck for sweep in SWEEPS for deck in (folder / sweep).glob("spec/ramp_ratio/*/run.sp"))
    for deck in decks:
        where = str(deck.parent)
        condition = read_deck(deck.read_text(), where)
        log = deck.parent / "run.log"
        if not log.is_file():
            raise GainError(f"{where}: the run left no log")
        if condition in slopes:
            raise GainError(f"{where}: a second run at {condition[0]} V and {condition[1]} C")
        slopes[condition] = read_slope(log.read_text(), where)
    wanted = [REFERENCE] + [(vdd, REFERENCE[1]) for vdd in SUPPLIES] + [(REFERENCE[0], temp) for temp in TEMPERATURES]
    for condition in wanted:
        if condition not in slopes:
            raise GainError(f"no run at {condition[0]} V and {condition[1]:g} C under {folder}")
    return {condition: slopes[condition] for condition in wanted}


def coefficients(slopes):
    """Code gain's coefficients, each the end points' difference over the reference gain: % per V of AVDD
    and ppm per K. The code gain is the nominal slope over the slope."""
    gain = {condition: NOMINAL_SLOPE / slope for condition, slope in slopes.items()}
    reference = gain[REFERENCE]
    low, high = ((vdd, REFERENCE[1]) for vdd in SUPPLIES)
    supply = (gain[high] - gain[low]) / (SUPPLIES[1] - SUPPLIES[0]) / reference * 100
    cold, hot = ((REFERENCE[0], temp) for temp in TEMPERATURES)
    temperature = (gain[hot] - gain[cold]) / (TEMPERATURES[1] - TEMPERATURES[0]) / reference * 1e6
    return gain, supply, temperature


def main(argv=None):
    parser = argparse.ArgumentParser(description="the code gain's supply and temperature coefficients at tt")
    parser.add_argument("runs", type=Path, help="folder of the ramp_ratio runs, with the subfolders tt, vdd and temp")
    arguments = parser.parse_args(argv)
    slopes = read_runs(arguments.runs)
    gain, supply, temperature = coefficients(slopes)
    for (vdd, temp), slope in slopes.items():
        print(f"tt {vdd:.1f} V {temp:g} C: slope1_trim3 = {slope:.6g} V/us, code gain {gain[(vdd, temp)]:.5f}")
    print(f"gain_supply_pct_per_v = {supply:.4g}")
    print(f"gain_temperature_ppm_per_k = {temperature:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (GainError, OSError) as error:
        print(f"gain: {error}", file=sys.stderr)
        sys.exit(1)
