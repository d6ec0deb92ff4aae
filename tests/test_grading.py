import itertools
import math

import numpy as np
import pytest

from vantage_notch.grading import GradingError, grade, steps

GRID = [round(0.10 + 0.01 * index, 2) for index in range(12)]


def curve(slope, bend):
    return [1e-6 * (20 + slope * (v - 0.10) * 100 - bend * ((v - 0.10) * 100) ** 2) for v in GRID]


def brute_force(gm, codes):
    """The least largest step over every choice of codes from the first to the last grid point."""
    best = math.inf
    for inner in itertools.combinations(range(1, len(GRID) - 1), codes - 2):
        taps = (0,) + inner + (len(GRID) - 1,)
        largest = max(max(steps(values, taps)) for values in gm.values())
        best = min(best, largest)
    return best


def test_grading_matches_the_least_largest_step_of_every_choice():
    gm = {"cold": curve(2.0, 0.05), "hot": curve(1.2, -0.03)}
    found = grade(GRID, gm, GRID[0], GRID[-1], codes=5)
    assert found.taps[0] == 0 and found.taps[-1] == len(GRID) - 1
    assert found.largest_step == pytest.approx(brute_force(gm, 5), rel=1e-9)
    assert found.overdrives == tuple(GRID[index] for index in found.taps)


def test_the_steepest_corner_is_named_in_either_order():
    steep, flat = curve(3.0, 0.0), curve(1.0, 0.0)
    for gm in ({"a": steep, "b": flat}, {"b": flat, "a": steep}):
        found = grade(GRID, gm, GRID[0], GRID[-1], codes=4)
        assert found.steepest == "a"
        assert found.largest_step == pytest.approx(max(steps(steep, found.taps)))


def test_the_steps_are_evened_within_the_largest():
    gm = {"only": [1e-6 * math.exp(v) for v in GRID]}
    found = grade(GRID, gm, GRID[0], GRID[-1], codes=12)
    assert found.taps == tuple(range(12))
    found = grade(GRID, gm, GRID[0], GRID[-1], codes=6)
    ratios = steps(gm["only"], found.taps)
    assert max(ratios) == pytest.approx(found.largest_step)
    assert max(ratios) - min(ratios) < 0.011


def test_ends_off_the_grid_or_too_close_fail():
    gm = {"tt": curve(2.0, 0.0)}
    with pytest.raises(GradingError, match="not a point"):
        grade(GRID, gm, 0.105, GRID[-1])
    with pytest.raises(GradingError, match="cannot hold"):
        grade(GRID, gm, GRID[0], GRID[-1], codes=13)


@pytest.mark.parametrize("gm, message", [
    ({}, "no corner"),
    ({"tt": curve(2.0, 0.0)[:-1]}, "11 Gm values"),
    ({"tt": curve(2.0, 0.0)[:5] + [float("nan")] + curve(2.0, 0.0)[6:]}, "not positive"),
    ({"tt": curve(2.0, 0.0)[:5] + curve(2.0, 0.0)[4:11]}, "does not rise"),
])
def test_garbled_curves_fail(gm, message):
    with pytest.raises(GradingError, match=message):
        grade(GRID, gm, GRID[0], GRID[-1], codes=4)


def test_a_grid_that_does_not_rise_fails():
    with pytest.raises(GradingError, match="rising"):
        grade(list(reversed(GRID)), {"tt": curve(2.0, 0.0)}, GRID[-1], GRID[0], codes=4)
    assert np.isfinite(grade(GRID, {"tt": curve(2.0, 0.0)}, GRID[0], GRID[-1], codes=4).largest_step)
