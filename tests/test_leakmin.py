"""Tests of the leakage-minimum finder (benches/leakmin.py), on sweeps written here."""

import math

import numpy as np
import pytest

from leakmin import LeakSweepError, checked_sweep, settle_excess


def two_exponentials(a=1e-9, b=0.12, c=2e-13, d=0.25):
    """Subthreshold falling and a junction-like term rising with code: I(c) = a e^(-b c) + c0 e^(d c).
    Its minimum over a continuous code lies at c* = ln(a b / (c0 d)) / (b + d)."""
    codes = np.arange(32)
    values = a * np.exp(-b * codes) + c * np.exp(d * codes)
    return {int(code): float(value) for code, value in zip(codes, values)}, math.log(a * b / (c * d)) / (b + d)


def test_known_minimum_of_two_exponentials():
    leak, c_star = two_exponentials()
    # The integer minimum is one of the two codes around the continuous one.
    assert math.floor(c_star) <= settle_excess([0], leak).min_code <= math.ceil(c_star)
    best = settle_excess([0], leak).min_code
    result = settle_excess([best], leak)
    assert result.excess_pct == 0.0
    assert result.min_leak == leak[best]


def test_excess_at_a_code_away_from_the_minimum():
    leak, _ = two_exponentials()
    best = settle_excess([0], leak).min_code
    result = settle_excess([best + 3], leak)
    assert result.excess_pct == pytest.approx(100 * (leak[best + 3] / leak[best] - 1))
    assert result.ratio_zero_bias == pytest.approx(leak[best + 3] / leak[0])


def test_minimum_at_the_last_code_as_on_these_cards():
    leak = {code: 1e-9 * math.exp(-0.1 * code) for code in range(32)}
    result = settle_excess([31], leak)
    assert result.min_code == 31 and result.excess_pct == 0.0
    assert result.ratio_zero_bias == pytest.approx(math.exp(-3.1))


@pytest.mark.parametrize("order", [[20, 21], [21, 20]])
def test_toggling_pair_counts_the_worse_code_in_either_order(order):
    leak = {code: 1e-9 * math.exp(-0.1 * code) for code in range(32)}
    leak[21] = 3e-9  # the two toggled codes leak differently; the higher counts
    result = settle_excess(order, leak)
    assert result.settled_leak == 3e-9
    assert result.excess_pct == pytest.approx(100 * (3e-9 / leak[31] - 1))


@pytest.mark.parametrize("order", [[5, 6], [6, 5]])
def test_toggling_pair_with_the_lower_code_leaking_more(order):
    leak = {code: 1e-12 * (1 + (code - 12) ** 2) for code in range(32)}
    result = settle_excess(order, leak)
    assert result.settled_leak == leak[5] and result.min_code == 12


def test_a_missing_code_raises():
    leak, _ = two_exponentials()
    del leak[17]
    with pytest.raises(LeakSweepError, match="lacks codes \\[17\\]"):
        settle_excess([31], leak)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-12, 0.0, None, "1e-9"])
def test_a_value_that_is_not_a_finite_current_raises(bad):
    leak, _ = two_exponentials()
    leak[9] = bad
    with pytest.raises(LeakSweepError, match="code 9"):
        checked_sweep(leak)


def test_an_empty_sweep_raises():
    with pytest.raises(LeakSweepError):
        settle_excess([0], {})


def test_settled_codes_that_span_more_than_one_code_raise():
    leak, _ = two_exponentials()
    with pytest.raises(LeakSweepError, match="more than one code"):
        settle_excess([10, 12], leak)


@pytest.mark.parametrize("codes", [[], [32], [-1]])
def test_settled_codes_outside_the_range_raise(codes):
    leak, _ = two_exponentials()
    with pytest.raises(LeakSweepError):
        settle_excess(codes, leak)
