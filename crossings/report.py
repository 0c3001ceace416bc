"""Writes doc/crossings.md from the runs that `make crossings` leaves in its run folder."""

import argparse
import datetime
import pathlib
import re
import sys
import tomllib

# Figures shown for each bench, in order; every other figure is in the run's log
KEY_FIGURES = {
    "array_ratio": ["ratio", "seg1_current_ua", "seg1_current_error_pct"],
    "ramp_ratio": ["ratio_1v024", "ratio_0v512", "slope1_trim3", "slope1_trim0", "slope1_trim7", "knee_counts_1v024",
                   "buffer_pair_margin_mv", "buffer_output_margin_mv"],
    "buffer_loop": ["phase_margin_deg", "ugf_mhz", "tau_ns", "return_ns", "dc_gain_db", "ibuf_ua"],
    "comparator_az": ["phase_margin_deg", "pair_margin_mv", "delay_seg1_ns", "delay_seg2_ns", "icomp_ua",
                      "az_fall_delay_ns", "az_rise_delay_ns", "az_edge_ns"],
}

BLOCKS = {
    "array_ratio": "bias_mirror, sink_array",
    "ramp_ratio": "ramp_core, ramp_gen",
    "buffer_loop": "ramp_buffer",
    "comparator_az": "comparator, ls_1v8_3v3",
}

LOCKED = ("tt", "ss_cold", "ff_hot")
TAU_BUDGET_NS = 10.0         # the buffer's lag budget at the slow corner
COUNT_NS = 10.0              # one count of the 100 MHz counter clock

ROW = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<text>.*)$")
NETLISTS = re.compile(r"^Not a sign-off\. (?P<netlists>.*?); runs in ")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


class BadRun(Exception):
    pass


def read_run(text, bench, corner):
    """Figures, rows and netlists of one `signoff sim` log. Raises BadRun when the log holds no figures."""
    lead = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(lead)]
    if len(lines) != 1:
        raise BadRun(f"{len(lines)} lines of figures for {bench} at {corner}")
    words = re.sub(r" and \d+ more$", "", lines[0][len(lead):]).split(", ")
    figures = {}
    for word in words:
        match = FIGURE.match(word)
        if not match:
            raise BadRun(f"{bench} at {corner} did not run: {lines[0][len(lead):]}")
        figures[match["name"]] = match["value"]

    rows = [match.groupdict() for match in map(ROW.match, text.splitlines()) if match]
    netlists = [match["netlists"] for match in map(NETLISTS.match, text.splitlines()) if match]
    if len(netlists) != 1:
        raise BadRun(f"the log of {bench} at {corner} does not say which netlists ran")
    return {"figures": figures, "rows": rows, "netlists": netlists[0]}


def netlist_kinds(folder):
    """Each block's netlist in a run: signoff writes CELL.schematic.spice for a schematic, CELL.spice for a layout."""
    paths = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not paths:
        raise BadRun(f"{folder} holds no netlists")
    kinds = {}
    for path in paths:
        cell, _, kind = path.name.removesuffix(".spice").partition(".")
        kinds[cell] = "schematic" if kind == "schematic" else "extracted layout" if not kind else kind
    return kinds


def verdict(status):
    """met, missed or not measured, from signoff's row status."""
    for word in ("not measured", "missed", "met"):
        if status.startswith(word):
            return word
    raise BadRun(f"unknown row status: {status}")


def row_value(text):
    """The value and unit of a judged row, as signoff printed it."""
    return text.split(" (", 1)[0]


def number(run, name):
    try:
        return float(run["figures"][name])
    except (KeyError, ValueError, TypeError):
        return None


def load_corners(path, root):
    """Every [[corner]] of a configuration and the files that it includes, by name."""
    data = tomllib.loads((root / path).read_text())
    corners = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        corners |= load_corners(included, root)
    return corners | {corner["name"]: corner for corner in data.get("corner", [])}


def describe(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    vlogic = corner.get("params", {}).get("vlogic")
    return [corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}", passives,
            f"{vlogic:.2f}" if vlogic is not None else "none"]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def write(args):
    root = pathlib.Path(args.root)
    runs_folder = pathlib.Path(args.runs)
    benches, corners = args.benches.split(), args.corners.split()
    known = load_corners(args.config, root)
    if unknown := [name for name in corners if name not in known]:
        raise BadRun(f"no corner {', '.join(unknown)} in {args.config}")

    # READ EVERY RUN
    runs, failures = {}, []
    for bench in benches:
        for corner in corners:
            log = runs_folder / f"{bench}.{corner}.log"
            status = runs_folder / f"{bench}.{corner}.status"
            try:
                if not log.exists() or not status.exists():
                    raise BadRun(f"{bench} at {corner} was not run")
                run = read_run(log.read_text(), bench, corner)
                run["netlists"] = netlist_kinds(runs_folder / f"{bench}.{corner}" / "netlists")
                exit_status = int(status.read_text())
                run["verdicts"] = [(row["name"], verdict(row["status"]), row["text"]) for row in run["rows"]]
                if any(word == "not measured" for _, word, _ in run["verdicts"]):
                    raise BadRun(f"{bench} at {corner} left a row not measured: "
                                 + "; ".join(text for _, word, text in run["verdicts"] if word == "not measured"))
                if exit_status and not any(word == "missed" for _, word, _ in run["verdicts"]):
                    raise BadRun(f"signoff exited {exit_status} for {bench} at {corner} with no row missed")
                runs[bench, corner] = run
            except BadRun as error:
                failures.append(str(error))

    stamp = (runs_folder / "revision").read_text().strip()
    if not stamp:
        raise BadRun("the run folder does not say which revision ran")
    revision = stamp.removesuffix("-dirty") + " with uncommitted changes" * stamp.endswith("-dirty")
    started = int((runs_folder / "started").read_text())
    finished = int((runs_folder / "finished").read_text())
    missed = [(bench, corner, name, text) for (bench, corner), run in runs.items()
              for name, word, text in run["verdicts"] if word == "missed"]

    # HEADER
    when = datetime.datetime.fromtimestamp(started, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Crossings of the specification's ranges",
        "",
        f"Generated by crossings/report.py from the runs of `make crossings` started {when}, on revision "
        f"{revision}, with the configuration {args.config}. {len(benches) * len(corners)} runs took "
        f"{finished - started} s in all. Every figure below is from a transistor-level simulation without mismatch, "
        "and each bench's heading says which blocks ran from their schematics and which from an extracted layout.",
        "",
        "Each block's shortest bench runs once at every crossing of the specification's ranges, and at the three "
        "locked corners for comparison. The runs are `signoff sim` with `--samples 0`, so every row that has "
        "mismatch samples is left out, and the configuration holds the same figure to the same limit without "
        "mismatch in a row named ..._nominal. These runs are outside CI and gate nothing.",
        "",
        "The level shifter has no bench of its own, so it runs in comparator_az, the shortest bench that switches "
        "one in a transient. AZ and AZ2 fall through two ls_1v8_3v3 at 180 and 200 ns, auto-zero releases only "
        "through them, and both comparator delays are measured after that release, with the output inverter on "
        "VLOGIC. Each shifter drives a group's load (24 columns' inputs and 500 um of wire), and AZ rises again "
        "at 1060 ns, so both of its edges are timed (az_edge_ns: to 10 % from the far rail). ramp_ratio drives "
        "23 lines through shifters too, but takes several times as long.",
        "",
    ]

    # CORNERS
    lines += ["## Corners", ""]
    lines += table(["Corner", "Process", "AVDD (V)", "Temperature (C)", "Passives", "VLOGIC (V)", "Kind"],
                   [[name, *describe(known[name]), "locked corner" if name in LOCKED else "crossing"]
                    for name in corners])
    lines.append("")

    # RESULTS
    lines += ["## Results", ""]
    for bench in benches:
        names = KEY_FIGURES.get(bench, [])
        lines += [f"### {bench} ({BLOCKS.get(bench, 'no block named')})", ""]
        shown = sorted({", ".join(f"{cell} ({kind})" for cell, kind in runs[bench, corner]["netlists"].items())
                        for corner in corners if (bench, corner) in runs})
        lines += [f"Netlists: {'; '.join(shown) or 'no run gave figures'}.", ""]
        lines += table(["Corner", *names],
                       [[corner, *(runs[bench, corner]["figures"].get(name, "not printed") if (bench, corner) in runs
                                   else "failed" for name in names)] for corner in corners])
        lines.append("")
        judged = {}
        for corner in corners:
            for name, word, text in runs.get((bench, corner), {}).get("verdicts", []):
                judged.setdefault(name, {"limit": re.search(r"\(([^)]*)\)", text)[1], "met": [], "missed": []})
                judged[name][word].append(corner if word == "met" else f"{corner} ({row_value(text)})")
        lines += table(["Row", "Limit", "Met at", "Missed at"],
                       [[name, row["limit"], ", ".join(row["met"]) or "none", ", ".join(row["missed"]) or "none"]
                        for name, row in judged.items()])
        lines.append("")

    # BUFFER LAG
    lines += ["## Buffer lag", "",
              f"The buffer's lag tau is 1/(2 pi UGF) from buffer_loop, against {TAU_BUDGET_NS:g} ns at the slow corner. "
              "knee_dly keeps its typical setting at every corner, so the drift from tt is what counts: the lag "
              "terms measured here (tau and the comparator's segment-2 delay) and the knee's position on the bus "
              "from ramp_ratio, which adds the level shifters and the sinks' turn-on. One count is 10 ns.", ""]
    def figure(bench, corner, name):
        return number(runs[bench, corner], name) if (bench, corner) in runs else None

    def signed(value):
        return f"{value:+.2f}" if value is not None else "none"

    tau_tt, delay_tt, knee_tt = (figure("buffer_loop", "tt", "tau_ns"), figure("comparator_az", "tt", "delay_seg2_ns"),
                                 figure("ramp_ratio", "tt", "knee_counts_1v024"))
    lag_rows = []
    for corner in corners:
        tau, delay, knee = (figure("buffer_loop", corner, "tau_ns"), figure("comparator_az", corner, "delay_seg2_ns"),
                            figure("ramp_ratio", corner, "knee_counts_1v024"))
        complete = None not in (tau, tau_tt, delay, delay_tt)
        lag_rows.append([
            corner,
            f"{tau:.2f}" if tau is not None else "none",
            ("within" if tau <= TAU_BUDGET_NS else "over") if tau is not None else "none",
            signed(tau - tau_tt if None not in (tau, tau_tt) else None),
            f"{delay:.2f}" if delay is not None else "none",
            signed((tau - tau_tt + delay - delay_tt) / COUNT_NS if complete else None),
            signed(knee - knee_tt if None not in (knee, knee_tt) else None),
        ])
    lines += table(["Corner", "tau (ns)", f"against {TAU_BUDGET_NS:g} ns", "tau less tt (ns)",
                    "comparator delay, segment 2 (ns)", "tau and delay less tt (counts)", "knee on the bus less tt (counts)"],
                   lag_rows)
    lines.append("")

    # MISSES AND FAILURES
    lines += ["## Rows missed", ""]
    lines += [f"- {name} at {corner} ({bench}): {text.removesuffix(f' at {corner}')}"
              for bench, corner, name, text in missed] or ["None."]
    lines += ["", "## Runs that failed", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    lines.append("")
    return "\n".join(lines), failures, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        text, failures, missed = write(args)
    except (BadRun, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text)
    print(f"crossings: {len(missed)} rows missed, {len(failures)} runs failed; written to {args.output}")
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
