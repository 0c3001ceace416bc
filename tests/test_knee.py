import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches/model"))
sys.path.insert(0, str(HERE.parent / "benches/post"))

import knee  # noqa: E402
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
