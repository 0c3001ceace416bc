import math
import pathlib
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches/model"))

import agreement  # noqa: E402
import columns  # noqa: E402
import linearity  # noqa: E402
import runs  # noqa: E402

STEP = 0.125
LEVELS = [(index + 0.5) * STEP for index in range(8000)]      # 0 to 1000 LSB, 1/8 LSB apart


def rounded(level):
    return math.floor(level + 0.5)


def figures(codes, levels=LEVELS):
    return linearity.figures({0: (levels, codes)})


# LINEARITY ON A DENSE SWEEP

def test_ideal_converter_reads_only_its_quantisation():
    # Round-to-nearest codes: error within 7/16 LSB on a 1/16-offset grid, both ends' means zero
    found = figures([rounded(level) for level in LEVELS])
    assert abs(found["inl_lsb"]) == pytest.approx(7 / 16)
    assert abs(found["knee_error_lsb"]) == pytest.approx(7 / 16)
    assert found["full_scale_lsb"] == pytest.approx(LEVELS[-1])


def test_truncating_converter_has_its_offset_fitted_out():
    # Floor codes sit half an LSB low on average; the end fit takes it out, leaving the same 7/16
    assert abs(figures([math.floor(level) for level in LEVELS])["inl_lsb"]) == pytest.approx(7 / 16)


def test_an_error_reads_its_size_and_sign():
    codes = [rounded(level) + (3 if 500 <= level < 501 else 0) for level in LEVELS]
    assert figures(codes)["inl_lsb"] == pytest.approx(3 + 7 / 16)
    codes = [rounded(level) - (3 if 500 <= level < 501 else 0) for level in LEVELS]
    assert figures(codes)["inl_lsb"] == pytest.approx(-(3 + 7 / 16))


def test_worst_is_found_in_either_order():
    def codes(first, second):
        return [rounded(level) + (first if 300 <= level < 301 else second if 700 <= level < 701 else 0)
                for level in LEVELS]
    assert figures(codes(2, -3))["inl_lsb"] == pytest.approx(-(3 + 7 / 16))
    assert figures(codes(4, -3))["inl_lsb"] == pytest.approx(4 + 7 / 16)


def bins_of(width, bins):
    """Segment 1 rounds to whole LSB, segment 2 reads the centre code of 'bins' bins 'width' LSB wide from the
    knee at 240 LSB, and the ramp ends at the top of the last one."""
    top = 240.0 + bins * width
    def code(level):
        if level < 240.0:
            return rounded(level)
        if level >= top:
            return linearity.FULL_SCALE
        return 242 + 4 * int((level - 240.0) // width)
    return code


def sweep(code, step, top):
    levels = [(index + 0.5) * step for index in range(int(top / step))]
    return levels, [code(level) for level in levels]


def test_bins_narrower_than_four_lsb_read_their_worst_on_a_dense_sweep():
    # Forty 3.99-LSB bins: across a bin the error runs from +2 to -1.99 LSB, 0.01 LSB more each bin, and the
    # end fit tilts by the drift. The worst lies at the top of the first bin past the knee window (the third),
    # -1.99 + 0.02 less the line there, -2.21 LSB. The 1/8-LSB sweep finds it within its step; one level at
    # each code's centre, the old grid, never comes near a bin's edge and misses half an LSB of it.
    code = bins_of(3.99, 40)
    truth = linearity.figures({0: sweep(code, 1 / 1024, 420)})["inl_lsb"]
    assert truth == pytest.approx(-2.21, abs=0.01)
    assert figures(*reversed(sweep(code, STEP, 420)))["inl_lsb"] == pytest.approx(truth, abs=STEP)
    coarse = [index + 0.5 for index in range(400)]
    errors = linearity.inl(coarse, [code(level) for level in coarse])
    missed = max((error for level, error in zip(coarse, errors) if abs(level - 240) >= 8), key=abs)
    assert abs(truth) - abs(missed) > 0.4


def test_end_span_is_counted_in_lsb(monkeypatch):
    # Whole 4-LSB bins from the knee to the top, read at their centres: 16 LSB at the top hold four whole
    # bins, whose mean error is zero, so the line stays flat and the worst is the bin's half width less half
    # a step. Sixteen levels (2 LSB) hold only the upper half of the last bin and tilt the line by 1 LSB.
    levels, codes = sweep(bins_of(4.0, 190), STEP, 1000)
    assert abs(figures(codes, levels)["inl_lsb"]) == pytest.approx(2 - STEP / 2)
    monkeypatch.setattr(linearity, "END_SPAN", 16 * STEP)
    assert abs(figures(codes, levels)["inl_lsb"]) > 2.5


def test_knee_window_is_kept_apart():
    codes = [rounded(level) + (5 if 240 <= level < 241 else 0) for level in LEVELS]
    found = figures(codes)
    assert found["knee_error_lsb"] == pytest.approx(5 + 7 / 16)
    assert abs(found["inl_lsb"]) == pytest.approx(7 / 16)
    codes = [rounded(level) + (5 if 250 <= level < 251 else 0) for level in LEVELS]
    found = figures(codes)
    assert found["inl_lsb"] == pytest.approx(5 + 7 / 16)
    assert abs(found["knee_error_lsb"]) == pytest.approx(7 / 16)


def test_levels_past_the_ramp_are_left_out_but_a_gap_is_not():
    codes = [rounded(level) if level < 990 else linearity.FULL_SCALE for level in LEVELS]
    found = figures(codes)
    assert found["full_scale_lsb"] == pytest.approx(max(level for level in LEVELS if level < 990))
    codes = [linearity.FULL_SCALE if 400 <= level < 401 else code for level, code in zip(LEVELS, codes)]
    assert figures(codes)["inl_lsb"] > 600


def test_garbled_sweeps_fail():
    codes = [rounded(level) for level in LEVELS]
    with pytest.raises(linearity.BadTransfer):
        figures(codes[:-1])                                        # one code short
    with pytest.raises(linearity.BadTransfer):
        figures(codes, list(reversed(LEVELS)))                     # falling levels
    with pytest.raises(linearity.BadTransfer):
        figures(codes[::9], LEVELS[::9])                           # 9/8 LSB apart: too coarse
    with pytest.raises(linearity.BadTransfer):
        figures([float(code) + 0.5 for code in codes])             # codes that are not whole
    with pytest.raises(linearity.BadTransfer):
        figures([linearity.FULL_SCALE] * len(LEVELS))              # nothing fired
    with pytest.raises(linearity.BadTransfer):
        figures(codes[:100], LEVELS[:100])                         # 12.5 LSB: no room for two end spans
    with pytest.raises(linearity.BadTransfer):
        linearity.figures({})


def test_each_column_has_its_own_figures_and_the_worst_is_kept_in_either_order():
    clean = [rounded(level) for level in LEVELS]
    high = [code + (2 if 300 <= level < 301 else 0) for level, code in zip(LEVELS, clean)]
    low = [code - (3 if 700 <= level < 701 else 0) for level, code in zip(LEVELS, clean)]
    for columns in ({0: (LEVELS, high), 1: (LEVELS, low)}, {0: (LEVELS, low), 1: (LEVELS, high)}):
        found = linearity.figures(columns)
        assert found["inl_lsb"] == pytest.approx(-(3 + 7 / 16))
    found = linearity.figures({0: (LEVELS, high), 1: (LEVELS, low)})
    assert found["inl_col0_lsb"] == pytest.approx(2 + 7 / 16)
    assert found["inl_col1_lsb"] == pytest.approx(-(3 + 7 / 16))


def test_transition_inl_of_an_ideal_converter_is_zero():
    found = figures([math.floor(level) for level in LEVELS])
    assert found["transition_inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_a_late_transition_reads_low():
    # The step into code 500 comes half an LSB late: that transition's code-referred INL is -0.5
    codes = [math.floor(level) - (1 if 500 <= level < 500.5 else 0) for level in LEVELS]
    assert figures(codes)["transition_inl_lsb"] == pytest.approx(-0.5)
    codes = [math.floor(level) + (1 if 499.5 <= level < 500 else 0) for level in LEVELS]
    assert figures(codes)["transition_inl_lsb"] == pytest.approx(0.5)


# MODEL PARAMETERS

BLOCKS = {"slope1_1v024": 0.0979, "slope2_1v024": 0.3915, "offset_1v024_mv": 16.2, "start_delay_1v024_ns": 21.0,
          "knee_delay_1v024_ns": 25.0, "slope1_0v512": 0.049, "slope2_0v512": 0.196, "offset_0v512_mv": 8.1,
          "start_delay_0v512_ns": 22.0, "reset_offset_1v024_mv": 16.0, "reset_offset_0v512_mv": 8.0,
          "reset_start_delay_1v024_ns": 24.0, "reset_start_delay_0v512_ns": 25.0, "knee_delay_0v512_ns": 26.0,
          "tau_ns": 7.1}
for _column, (_first, _second, _output) in enumerate([(12.5, 9.5, 0.01), (11.0, 8.0, 1.79), (13.0, 9.0, 0.95),
                                                      (12.0, 9.9, 0.85)]):
    BLOCKS[f"delay_seg1_col{_column}_ns"] = _first
    BLOCKS[f"delay_seg2_col{_column}_ns"] = _second
    BLOCKS[f"az_out_col{_column}_v"] = _output


def test_parameters_take_their_units():
    parameters = runs.model_parameters(BLOCKS, 5.25, 1.8)
    assert parameters["offset_1v024"] == pytest.approx(0.0162)
    assert parameters["slope2_0v512"] == pytest.approx(0.196)
    assert parameters["delay_seg2_col1"] == pytest.approx(8.0)
    assert parameters["delay_seg1_col2"] == pytest.approx(13.0)
    assert parameters["line_delay"] == pytest.approx(5.25)


def test_auto_zero_output_is_judged_against_half_the_rail():
    parameters = runs.model_parameters(BLOCKS, 5.25, 1.8)
    assert [parameters[f"az_high_col{column}"] for column in range(4)] == [0, 1, 1, 0]
    parameters = runs.model_parameters(BLOCKS | {"az_out_col1_v": 1.6}, 5.25, 1.62)
    assert [parameters[f"az_high_col{column}"] for column in range(4)] == [0, 1, 1, 1]


def test_missing_or_unphysical_block_figure_fails():
    with pytest.raises(runs.BadLog):
        runs.model_parameters({key: value for key, value in BLOCKS.items() if key != "tau_ns"}, 5.25, 1.8)
    with pytest.raises(runs.BadLog):
        runs.model_parameters({key: value for key, value in BLOCKS.items() if key != "delay_seg2_col3_ns"}, 5.25, 1.8)
    with pytest.raises(runs.BadLog):
        runs.model_parameters(BLOCKS | {"tau_ns": -7.1}, 5.25, 1.8)
    with pytest.raises(runs.BadLog):
        runs.model_parameters(BLOCKS | {"slope1_1v024": math.nan}, 5.25, 1.8)
    with pytest.raises(runs.BadLog):
        runs.model_parameters(BLOCKS | {"az_out_col2_v": 3.3}, 5.25, 1.8)


def test_delay_outside_0_to_30_ns_is_refused_with_its_column_and_slope():
    with pytest.raises(runs.BadLog, match=r"column 2 .*-2\.0 ns .*segment 1"):
        runs.model_parameters(BLOCKS | {"delay_seg1_col2_ns": -2.0}, 5.25, 1.8)
    with pytest.raises(runs.BadLog, match=r"column 1 .*37\.6 ns .*segment 2"):
        runs.model_parameters(BLOCKS | {"delay_seg2_col1_ns": 37.6}, 5.25, 1.8)
    # Both at once, in either order of the columns: the first column's is named
    with pytest.raises(runs.BadLog, match=r"column 0 .*segment 2"):
        runs.model_parameters(BLOCKS | {"delay_seg2_col0_ns": -24.8, "delay_seg1_col3_ns": 30.5}, 5.25, 1.8)
    with pytest.raises(runs.BadLog, match=r"column 0 .*segment 1"):
        runs.model_parameters(BLOCKS | {"delay_seg1_col0_ns": 30.5, "delay_seg2_col3_ns": -24.8}, 5.25, 1.8)
    with pytest.raises(runs.BadLog, match=r"delay_seg1_col3_ns"):
        runs.model_parameters(BLOCKS | {"delay_seg1_col3_ns": math.nan}, 5.25, 1.8)
    inside = runs.model_parameters(BLOCKS | {"delay_seg1_col2_ns": 29.99, "delay_seg2_col2_ns": 0.01}, 5.25, 1.8)
    assert (inside["delay_seg1_col2"], inside["delay_seg2_col2"]) == (29.99, 0.01)


def test_each_copy_of_a_measured_column_takes_its_figures():
    arguments = runs.plusargs({"tau": 7.1, "delay_seg1_col1": 11.0}, {"knee_fine": 3})
    assert "+tau=7.1" in arguments and "+knee_fine=3" in arguments
    copies = [argument for argument in arguments if argument.startswith("+delay_seg1_col")]
    assert sorted(copies) == sorted(f"+delay_seg1_col{1 + 4 * copy}=11.0" for copy in range(runs.COPIES))
    with pytest.raises(runs.BadLog):
        runs.plusargs({"delay_seg1_col4": 11.0}, {})


# MODEL ROWS AND SWEEPS

ROW = ("row 1 column 2 level 0.300000000 code 300 no_reset 0 reset_start 5815.0000 signal_start 6535.0000 "
       "knee_start 9095.0000 reset_edge 6019.2500 signal_edge -1.0000")


def test_model_rows_are_read():
    rows = runs.read_rows("VCD info\n" + ROW + "\n")
    assert rows == [{"row": 1, "column": 2, "level": 0.3, "code": 300, "no_reset": 0, "reset_start": 5815.0,
                     "signal_start": 6535.0, "knee_start": 9095.0, "reset_edge": 6019.25, "signal_edge": None}]


def test_garbled_model_rows_fail():
    with pytest.raises(runs.BadLog):
        runs.read_rows(ROW.replace("code 300", "code x") + "\n")
    with pytest.raises(runs.BadLog):
        runs.read_rows("nothing here\n")


def test_sweep_is_read_per_column_with_levels_rising():
    text = "".join(f"sweep {row} {column} {(4 * row + copy + 0.5) * 1e-4:.12e} {row + copy} 0\n"
                   for row in (1, 0) for copy in (1, 0) for column in range(4))
    sweep = runs.read_sweep(text)
    assert sorted(sweep) == [0, 1, 2, 3]
    levels, codes = sweep[2]
    assert levels == pytest.approx([0.5e-4, 1.5e-4, 4.5e-4, 5.5e-4]) and codes == [0, 1, 1, 2]


def test_garbled_or_partial_sweep_fails():
    line = "sweep 0 1 5.000000000000e-05 0 0\n"
    with pytest.raises(runs.BadLog):
        runs.read_sweep(line.replace(" 0 0", " x 0"))
    with pytest.raises(runs.BadLog):
        runs.read_sweep(line)                                      # columns 0, 2 and 3 missing
    with pytest.raises(runs.BadLog):
        runs.read_sweep("")


def test_model_built_from_other_sources_is_refused(tmp_path, monkeypatch):
    digest = tmp_path / "sources.sha256"
    binary = tmp_path / "Vmodel_rows"
    binary.write_text("")
    monkeypatch.setattr(runs, "MODEL", binary)
    monkeypatch.setattr(runs, "MODEL_DIGEST", digest)
    with pytest.raises(runs.RunFailed):
        runs.model_binary()                                        # no digest
    digest.write_text("0" * 64 + "  -\n")
    with pytest.raises(runs.RunFailed):
        runs.model_binary()
    digest.write_text(runs.sources_digest() + "  -\n")
    assert runs.model_binary() == binary


# THE MODEL IN BOTH SIMULATORS
# The sweep runs in Verilator; Icarus, whose scheduling the model was first written for, must give the same
# lines for the same figures: per-column delays, a column high in auto-zero, both sides of the knee.

FIGURES = {"tau": 8.2, "line_delay": 0.38, "slope1_1v024": 0.0981, "slope2_1v024": 0.3916,
           "delay_seg1_col0": 9.9, "delay_seg2_col0": 7.9, "delay_seg1_col1": 10.6, "delay_seg2_col1": 8.3,
           "delay_seg1_col2": 9.4, "delay_seg2_col2": 7.6, "delay_seg1_col3": 10.1, "delay_seg2_col3": 8.0,
           "az_high_col1": 1, "az_high_col3": 1}


def model_lines(command):
    done = subprocess.run(command, capture_output=True, text=True, timeout=120, check=True)
    return [line for line in done.stdout.splitlines() if line.startswith(("row ", "sweep "))]


@pytest.mark.parametrize("settings", [
    {"knee_dly": 6, "knee_fine": 3, "rows": 3, "level0": 0.05, "level1": 0.2, "level2": 0.3, "level3": 0.83},
    {"knee_dly": 5, "knee_fine": 1, "sweep_step": 0.125, "sweep_top": 12.0},
])
def test_verilator_and_icarus_agree(tmp_path, settings):
    arguments = runs.plusargs(FIGURES, settings)
    image = tmp_path / "model_rows.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(runs.ROOT / source) for source in runs.MODEL_SOURCES)],
                   check=True, timeout=120)
    icarus = model_lines(["vvp", "-n", str(image), *arguments])
    verilator = model_lines([str(runs.model_binary()), *arguments])
    assert len(icarus) > 8 and icarus == verilator


# DECKS

def test_deck_body_drops_models_and_listed_cells(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(f".include {runs.ROOT}/circuits/comparator.sp\n.include {runs.ROOT}/circuits/ramp_gen.sp\nR1 a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.lib /somewhere/models.lib tt\n.include fixture.sp\nV1 a 0 1\n.end\nafter end\n")
    body = runs.deck_body(deck, {"comparator"})
    assert body[0] == ".subckt ramp_gen AVDD AVSS IREF VRST VOFS VDMP TRIM2 TRIM1 TRIM0 RST OFS EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 RAMP VBN VBP VBT"
    assert "R1 a b 1k" in body and "V1 a 0 1" in body
    assert not any("title" in line or ".lib" in line or "comparator" in line.lower() or "after" in line for line in body)


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.sp\n")
    with pytest.raises(runs.BadLog):
        runs.deck_body(deck, set())


# CROSSINGS FROM EDGE TIMES

def test_crossing_reads_segment_one_depth():
    # Reset edge 16 counts in, signal edge 116 in, both seen knee_dly - 2 counts late: 100 LSB.
    period, lead = 10e-9, 4
    crossing = agreement.crossing_lsb(0.0, 1e-6, 1e-6 + 256 * period, (16 + lead) * period,
                                      1e-6 + (116 + lead) * period, 6)
    assert crossing == pytest.approx(100)


def test_crossing_past_the_knee_counts_four():
    period, lead = 10e-9, 4
    crossing = agreement.crossing_lsb(0.0, 1e-6, 1e-6 + 256 * period, (16 + lead) * period,
                                      1e-6 + (266 + lead) * period, 6)
    assert crossing == pytest.approx(256 + 40 - 16)
    later = agreement.crossing_lsb(0.0, 1e-6, 1e-6 + 256 * period, (16 + lead) * period,
                                   1e-6 + (266 + lead) * period + 1e-9, 6)
    assert later - crossing == pytest.approx(0.4)


# EACH EDGE ALONE

PERIOD, LEAD = 10e-9, 4      # edges seen knee_dly - 2 counts late at knee_dly 6


def column_times(reset_counts, signal_counts):
    """A column's ramp starts and edges (s) with its reset edge and signal edge the given counts into their ramps."""
    return (0.0, 1e-6, 1e-6 + 256 * PERIOD, (reset_counts + LEAD) * PERIOD, 1e-6 + (signal_counts + LEAD) * PERIOD)


def test_edge_levels_read_each_edge_and_their_difference_is_the_crossing():
    times = column_times(16, 266)
    assert columns.edge_levels(*times, 6) == pytest.approx((16, 256 + 40))
    reset, signal = columns.edge_levels(*times, 6)
    assert signal - reset == pytest.approx(agreement.crossing_lsb(*times, 6))


def test_edge_errors_are_model_minus_transistors():
    # Model edges: column 2's reset edge 2 ns late (+0.2 LSB) and column 3's segment-2 signal edge 1 ns early
    # (-0.4 LSB: four LSB a count); the CDS crossing of column 0, both edges 3 ns late, moves by nothing.
    measured = [column_times(16, 66), column_times(17, 130), column_times(15, 200), column_times(16, 300)]
    modelled = [column_times(16.3, 66.3), column_times(17, 130), column_times(15.2, 200), column_times(16, 299.9)]
    found = columns.edge_errors(modelled, measured, 6)
    assert found["reset_edge_error_lsb_col2"] == pytest.approx(0.2)
    assert found["signal_edge_error_lsb_col3"] == pytest.approx(-0.4)
    assert found["reset_edge_error_lsb_col0"] == pytest.approx(0.3)
    assert found["signal_edge_error_lsb_col0"] == pytest.approx(0.3)
    assert found["signal_edge_error_lsb_col1"] == pytest.approx(0)
    assert found["max_edge_error_lsb"] == pytest.approx(-0.4)
    swapped = columns.edge_errors(measured, modelled, 6)
    assert swapped["max_edge_error_lsb"] == pytest.approx(0.4)


def test_worst_edge_error_is_found_in_either_order():
    # +0.5 LSB on a reset edge and -0.7 LSB on a signal edge, in two columns either way about; then -0.8 on
    # a reset edge against +0.6 on a signal edge, and +0.8 on a reset edge against -0.6 on a signal edge
    measured = [column_times(16, 100)] * 4
    high, low = column_times(16.5, 100), column_times(16, 99.3)
    for first, second in ((high, low), (low, high)):
        assert columns.edge_errors([first, second, *measured[2:]], measured, 6)["max_edge_error_lsb"] == \
            pytest.approx(-0.7)
    for times, expected in ((column_times(15.2, 100.6), -0.8), (column_times(16.8, 99.4), 0.8)):
        assert columns.edge_errors([*measured[:3], times], measured, 6)["max_edge_error_lsb"] == \
            pytest.approx(expected)


def test_garbled_edge_times_fail():
    measured = [column_times(16, 100)] * 4
    with pytest.raises(runs.BadLog):
        columns.edge_errors(measured[:3], measured, 6)                      # a column short
    with pytest.raises(runs.BadLog):
        columns.edge_errors(measured, [measured[0][:4]] + measured[1:], 6)  # an edge short
    with pytest.raises(runs.BadLog):
        columns.edge_errors([measured[0][:4] + (None,)] + measured[1:], measured, 6)   # an edge not seen
    with pytest.raises(runs.BadLog):
        columns.edge_errors(measured, [measured[0][:3] + (math.nan, measured[0][4])] + measured[1:], 6)


def test_model_and_transistor_times_are_read_per_column():
    values = {"reset_ramp_start": 3e-7, "signal_ramp_start": 1.02e-6, "knee_start": 3.58e-6}
    values |= {f"reset_edge_col{column}": 5e-7 + column * 1e-9 for column in range(4)}
    values |= {f"signal_edge_col{column}": 2e-6 + column * 1e-9 for column in range(4)}
    assert agreement.transistor_times(values)[2] == pytest.approx((3e-7, 1.02e-6, 3.58e-6, 5.02e-7, 2.002e-6))
    with pytest.raises(runs.BadLog):
        agreement.transistor_times({key: value for key, value in values.items() if key != "signal_edge_col3"})
    rows = runs.read_rows("".join(ROW.replace("column 2", f"column {column}").replace("signal_edge -1.0000",
                                                                                     "signal_edge 7000.0000") + "\n"
                                  for column in range(4)))
    assert agreement.model_times(rows, 1)[2] == pytest.approx((5.815e-6, 6.535e-6, 9.095e-6, 6.01925e-6, 7e-6))
    with pytest.raises(runs.BadLog):
        agreement.model_times(runs.read_rows(ROW + "\n"), 1)               # columns 0, 1 and 3 missing, no edge
