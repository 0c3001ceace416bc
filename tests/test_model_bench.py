import math
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches/model"))

import agreement  # noqa: E402
import linearity  # noqa: E402
import runs  # noqa: E402

LEVELS = [code + 0.5 for code in range(1000)]


def figures(codes, levels=LEVELS):
    return linearity.figures(levels, codes)


# LINEARITY

def test_ideal_converter_has_no_inl():
    found = figures([int(level) for level in LEVELS])
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["knee_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["converted_levels"] == 1000


def test_gain_and_offset_are_fitted_out():
    found = figures([2 * level + 7 for level in LEVELS])
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_one_code_off_reads_its_size_and_sign():
    codes = [int(level) for level in LEVELS]
    codes[500] += 3
    assert figures(codes)["inl_lsb"] == pytest.approx(3)
    codes[500] -= 6
    assert figures(codes)["inl_lsb"] == pytest.approx(-3)


def test_worst_is_found_in_either_order():
    codes = [int(level) for level in LEVELS]
    codes[300], codes[700] = codes[300] + 2, codes[700] - 3
    assert figures(codes)["inl_lsb"] == pytest.approx(-3)
    codes[300], codes[700] = codes[300] + 2, codes[700] + 4
    assert figures(codes)["inl_lsb"] == pytest.approx(4)


def test_segment_two_step_bows_the_line():
    # Codes above the knee read 3 LSB high; the line through the two ends' means leaves a known bow.
    codes = [int(level) + (3 if level > 240 else 0) for level in LEVELS]
    low, high = sum(LEVELS[:16]) / 16, sum(LEVELS[-16:]) / 16
    expected = -3 * (LEVELS[231] - low) / (high - low)
    found = linearity.inl(LEVELS, codes)
    assert found[231] == pytest.approx(expected)
    # The worst outside the window is the first level above it, 248.5
    assert figures(codes)["inl_lsb"] == pytest.approx(3 - 3 * (248.5 - low) / (high - low))


def test_knee_window_is_kept_apart():
    codes = [int(level) for level in LEVELS]
    codes[240] += 5
    found = figures(codes)
    assert found["knee_error_lsb"] == pytest.approx(5)
    assert abs(found["inl_lsb"]) < 1e-9
    codes[240] -= 5
    codes[250] += 5
    found = figures(codes)
    assert found["inl_lsb"] == pytest.approx(5)
    assert abs(found["knee_error_lsb"]) < 1e-9


def test_levels_past_the_ramp_are_left_out_but_a_gap_is_not():
    codes = [int(level) for level in LEVELS[:990]] + [1023] * 10
    found = figures(codes)
    assert found["converted_levels"] == 990
    assert found["full_scale_lsb"] == pytest.approx(989.5)
    codes[400] = 1023
    assert figures(codes)["inl_lsb"] > 600


def test_garbled_transfer_fails():
    with pytest.raises(linearity.BadTransfer):
        figures([1, 2, 3])
    with pytest.raises(linearity.BadTransfer):
        figures([int(level) for level in LEVELS][:-1])
    with pytest.raises(linearity.BadTransfer):
        figures([int(level) for level in LEVELS], list(reversed(LEVELS)))
    with pytest.raises(linearity.BadTransfer):
        figures([1023] * 1000)


# MODEL ROWS AND PARAMETERS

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


BLOCKS = {"slope1_1v024": 0.0979, "slope2_1v024": 0.3915, "offset_1v024_mv": 16.2, "start_delay_1v024_ns": 21.0,
          "knee_delay_1v024_ns": 25.0, "slope1_0v512": 0.049, "slope2_0v512": 0.196, "offset_0v512_mv": 8.1,
          "start_delay_0v512_ns": 22.0, "reset_offset_1v024_mv": 16.0,
          "reset_offset_0v512_mv": 8.0, "reset_start_delay_1v024_ns": 24.0, "reset_start_delay_0v512_ns": 25.0, "knee_delay_0v512_ns": 26.0, "tau_ns": 7.1, "delay_seg1_ns": 12.5,
          "delay_seg2_ns": 9.5}


def test_parameters_take_their_units():
    parameters = runs.model_parameters(BLOCKS, 5.25)
    assert parameters["OFFSET_1V024"] == pytest.approx(0.0162)
    assert parameters["SLOPE2_0V512"] == pytest.approx(0.196)
    assert parameters["DELAY_SEG2"] == pytest.approx(9.5)
    assert parameters["LINE_DELAY"] == pytest.approx(5.25)


def test_missing_or_unphysical_block_figure_fails():
    with pytest.raises(runs.BadLog):
        runs.model_parameters({key: value for key, value in BLOCKS.items() if key != "tau_ns"}, 5.25)
    with pytest.raises(runs.BadLog):
        runs.model_parameters(BLOCKS | {"tau_ns": -7.1}, 5.25)
    with pytest.raises(runs.BadLog):
        runs.model_parameters(BLOCKS | {"slope1_1v024": math.nan}, 5.25)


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
