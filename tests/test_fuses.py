import math

import numpy as np
import pytest
from scipy.optimize import brentq

from gwaith_cells import fuses


def bound(a, b):
    a, b = a / 100, b / 100
    return (a - b) * (1 - b) / (b * (1 - a) * (1 + b)) + 1


def covers(a, b, ratios):
    """Each level's window of inputs meets the next, and the ends reach ±a (Eqs. 4 and 5)."""
    a, b = a / 100, b / 100
    windows = [((1 - b) / k, (1 + b) / k) for k in ratios]
    ends = math.isclose(windows[0][1], 1 + a) and math.isclose(windows[-1][0], 1 - a)
    return ends and all(low <= high_next * (1 + 1e-12) for (low, _), (_, high_next) in zip(windows, windows[1:]))


def test_worked_case_18_levels():
    assert fuses.levels_needed(15, 1) == 18
    assert fuses.bits_needed(15, 1) == 5
    assert covers(15, 1, fuses.ratios(15, 1, 18))
    assert not covers(15, 1, fuses.ratios(15, 1, 17))


def test_worked_case_5_bits():
    assert fuses.best_accuracy(15, 5) == pytest.approx(0.543, abs=5e-4)
    assert fuses.best_accuracy(15, 5) == pytest.approx(0.542739, rel=1e-5)


def test_accuracy_agrees_with_the_level_bound():
    # second computation: the b at which Eq. 9's bound equals the level count
    for a, n in ((15, 32), (15, 18), (10, 2), (40, 7)):
        b = brentq(lambda b: bound(a, b) - n, 1e-6, a - 1e-9)
        assert fuses.accuracy_for_levels(a, n) == pytest.approx(b, rel=1e-9)


def test_just_past_the_18_level_boundary():
    edge = fuses.accuracy_for_levels(15, 18)
    assert 1.0 > edge
    assert fuses.levels_needed(15, edge * (1 + 1e-6)) == 18
    assert fuses.levels_needed(15, edge * (1 - 1e-6)) == 19


def test_just_past_the_bit_boundary():
    edge = fuses.best_accuracy(15, 4)
    assert fuses.bits_needed(15, edge * (1 + 1e-6)) == 4
    assert fuses.bits_needed(15, edge * (1 - 1e-6)) == 5


def test_few_levels_pick_the_root_below_a():
    # with two levels both roots of Eq. 10 are positive
    a = 15
    scale = (1 - a / 100) * 1
    roots = np.roots([2 - 2 / scale, 2 + 2 * (1 + a / 100) / scale, -2 * (a / 100) / scale])
    assert all(root > 0 for root in roots)
    assert fuses.accuracy_for_levels(a, 2) == pytest.approx(100 * min(roots))


def test_accuracy_just_below_spread_needs_two_levels():
    assert fuses.levels_needed(15, 14.999) == 2
    assert fuses.levels_needed(15, 0.001) > 10000


@pytest.mark.parametrize("a, b, message", [
    (15, 15, "tighter than"),
    (15, 15.001, "tighter than"),
    (15, 0, "between 0 and 100"),
    (15, -1, "between 0 and 100"),
    (100, 1, "between 0 and 100"),
    (99.999, 100, "between 0 and 100"),
    ("15%", 1, "not a number"),
    (15, None, "not a number"),
    (math.nan, 1, "between 0 and 100"),
    (True, 1, "not a number"),
])
def test_garbled_or_out_of_range_inputs_fail(a, b, message):
    with pytest.raises(ValueError, match=message):
        fuses.levels_needed(a, b)


def test_just_inside_the_spread_limit():
    assert fuses.levels_needed(99.999, 1) > 2


@pytest.mark.parametrize("bits, message", [(0, "positive whole"), (5.0, "positive whole"), ("5", "positive whole"),
                                           (False, "positive whole")])
def test_garbled_bit_counts_fail(bits, message):
    with pytest.raises(ValueError, match=message):
        fuses.best_accuracy(15, bits)


@pytest.mark.parametrize("n", [1, 0, 18.0, None])
def test_garbled_level_counts_fail(n):
    with pytest.raises(ValueError, match="level count"):
        fuses.ratios(15, 1, n)
