"""Tests of the model bench's reading of the core's trip sweeps (benches/model.py, trip_range)."""

from model import trip_range


def test_trip_is_the_first_high_code_when_every_point_is_true():
    assert trip_range([0, 0, 1.8, 1.8], [True] * 4, 1.8) == (2, 2)


def test_false_points_before_the_first_true_high_one_widen_the_range():
    assert trip_range([0, 0, 0, 1.8], [True, False, False, True], 1.8) == (1, 3)


def test_a_false_high_point_does_not_decide():
    assert trip_range([0, 1.8, 0, 1.8], [True, False, True, True], 1.8) == (3, 3)


def test_no_true_high_point_is_no_trip():
    assert trip_range([0, 0, 0, 0], [True] * 4, 1.8) is None
    assert trip_range([0, 1.8], [True, False], 1.8) is None
