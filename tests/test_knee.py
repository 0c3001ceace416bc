import math
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches/model"))
sys.path.insert(0, str(HERE.parent / "benches/post"))

import knee  # noqa: E402
import linearity  # noqa: E402
import runs  # noqa: E402


def parameters(delay_ns=9.9, start_ns=15.1, tau_ns=8.2, line_ns=0.4):
    found = {"line_delay": line_ns, "reset_start_delay_1v024": start_ns, "tau": tau_ns}
    for column in range(runs.MEASURED):
        found[f"delay_seg1_col{column}"] = delay_ns
    return found


# LAG

def test_lag_adds_line_start_buffer_and_comparator_in_counts():
    assert knee.lag_counts(parameters()) == pytest.approx(3.36)


def test_lag_takes_the_columns_mean_delay():
    found = parameters(delay_ns=0.0)
    found["delay_seg1_col0"] = 40.0
    assert knee.lag_counts(found) == pytest.approx((0.4 + 15.1 + 8.2 + 10.0) / 10)


def test_lag_needs_every_column():
    found = parameters()
    del found["delay_seg1_col3"]
    with pytest.raises(KeyError):
        knee.lag_counts(found)


# CHOICE

TIED = [(-2.465, 5, 0), (-2.465, 6, 3), (3.039, 5, 2), (-3.217, 6, 2)]


def test_tied_pairs_keep_the_knee_dly_nearest_two_plus_lag():
    best, tied, kept = knee.choose(TIED, 3.37)
    assert best == pytest.approx(2.465)
    assert tied == [(5, 0), (6, 3)]
    assert kept == (5, 0)
    assert knee.choose(TIED, 3.7)[2] == (6, 3)


def test_choice_does_not_depend_on_the_sweep_order():
    assert knee.choose(list(reversed(TIED)), 3.37) == knee.choose(TIED, 3.37)
    assert knee.choose(list(reversed(TIED)), 3.7)[2] == (6, 3)


def test_smallest_worst_inl_wins_over_the_lag_and_sign_does_not_count():
    found = [(-2.465, 5, 0), (2.305, 5, 1), (-2.465, 6, 3)]
    best, tied, kept = knee.choose(found, 3.37)
    assert (best, tied, kept) == (pytest.approx(2.305), [(5, 1)], (5, 1))
    assert knee.choose([(2.4, 4, 0), (-2.3, 7, 3)], 2.0)[2] == (7, 3)


def test_equal_knee_dly_distance_keeps_the_smaller_knee_fine():
    assert knee.choose([(1.0, 5, 3), (1.0, 5, 1)], 3.0)[2] == (5, 1)


def test_nothing_swept_fails():
    with pytest.raises(runs.BadLog):
        knee.choose([], 3.37)


# FOUR LEVELS

STEP = 0.125
LEVELS = [(index + 0.5) * STEP for index in range(8000)]      # 0 to 1000 LSB, 1/8 LSB apart


def rounded(level):
    return math.floor(level + 0.5)


def test_round_to_nearest_reads_two_half_bins():
    # Outer levels at the tops of their bins (-7/16 each) and a level at a bottom (+7/16): 7/8 LSB
    found = knee.four_level_error(LEVELS, [rounded(level) for level in LEVELS])
    assert abs(found) == pytest.approx(7 / 8)


def test_an_error_reads_its_size_and_sign():
    codes = [rounded(level) + (3 if 500 <= level < 501 else 0) for level in LEVELS]
    assert knee.four_level_error(LEVELS, codes) == pytest.approx(3 + 7 / 8)
    codes = [rounded(level) - (3 if 500 <= level < 501 else 0) for level in LEVELS]
    assert knee.four_level_error(LEVELS, codes) == pytest.approx(-(3 + 7 / 8))


def test_worst_is_found_in_either_order():
    def codes(first, second):
        return [rounded(level) + (first if 300 <= level < 301 else second if 700 <= level < 701 else 0)
                for level in LEVELS]
    # +2 at 300 LSB reads 2 7/16 at its bin's bottom, against a line from the top of code 0 to the top of
    # the -3 bin at 700 7/16 LSB, which has fallen 3 x 300.125 / 700 LSB there
    assert knee.four_level_error(LEVELS, codes(2, -3)) == pytest.approx(2.4375 + 0.4375 + 3 * 300.125 / 700)
    # -5 at 700 LSB reads -5 7/16 at its bin's top, against a line through two bottoms (+7/16)
    assert knee.four_level_error(LEVELS, codes(2, -5)) == pytest.approx(-(5 + 7 / 8))


def test_a_level_inside_the_knee_window_counts_but_not_as_an_end():
    codes = [rounded(level) + (3 if 236 <= level < 237 else 0) for level in LEVELS]
    assert knee.four_level_error(LEVELS, codes) == pytest.approx(3 + 7 / 8)


def test_wide_bins_past_the_knee_read_their_span():
    # 4-LSB bins from the knee read their centre code: with the top level at a bin's top (-2 less 1/16) and a
    # level just past the knee window at a bin's bottom (+2 less 1/16) only a few bins below it, the line from
    # a bottom level far away passes close to the top level's error, so the figure nears the bin's span of 4.
    def code(level):
        return rounded(level) if level < 240 else 242 + 4 * int((level - 240) // 4)
    found = knee.four_level_error(LEVELS, [code(level) for level in LEVELS])
    assert 3.5 < abs(found) < 4.0


def test_a_sweep_with_no_level_past_the_knee_window_fails():
    levels = [level for level in LEVELS if level < 247]
    with pytest.raises(linearity.BadTransfer):
        knee.four_level_error(levels, [rounded(level) for level in levels])


def test_garbled_sweep_fails():
    with pytest.raises(linearity.BadTransfer):
        knee.four_level_error(LEVELS, [rounded(level) for level in LEVELS][:-1])
