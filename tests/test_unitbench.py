import math

import numpy as np
import pytest

from vantage_notch import benchdeck, cellbench


def result(gm, noise_pa, thd, supply=7e-6):
    frequency = np.array([1e4, 1e5, 1e6])
    density = np.full(3, (noise_pa * 1e-12) ** 2)
    return cellbench.CellResult("tt", [0.1, 0.2, 0.3], [gm * 0.8, gm, gm * 1.2], [supply] * 3, supply, {}, {}, 0.0,
                                frequency, density, thd)


def test_compare_by_hand():
    found = cellbench.compare(result(25.5e-6, 1.8, -52.0), result(25e-6, 1.7, -55.0), 1e5)
    assert found["gm_us"] == pytest.approx(25.5)
    assert found["gm_error_pct"] == pytest.approx(2.0)
    assert found["noise_error_db"] == pytest.approx(20 * math.log10(1.8 / 1.7))
    assert found["thd_error_db"] == pytest.approx(3.0)
    assert found["supply_ua"] == pytest.approx(7.0)


@pytest.mark.parametrize("measured, reference", [
    ((25.51e-6, 1.7, -55.0), (25e-6, 1.7, -55.0)),
    ((24.49e-6, 1.7, -55.0), (25e-6, 1.7, -55.0)),
])
def test_gm_just_past_two_percent_either_way(measured, reference):
    assert cellbench.compare(result(*measured), result(*reference), 1e5)["gm_error_pct"] > 2.0


def test_noise_and_thd_in_both_orders():
    low, high = result(25e-6, 1.7, -55.0), result(25e-6, 1.8, -52.0)
    one, other = cellbench.compare(low, high, 1e5), cellbench.compare(high, low, 1e5)
    assert one["noise_error_db"] == pytest.approx(other["noise_error_db"])
    assert one["thd_error_db"] == pytest.approx(other["thd_error_db"]) == pytest.approx(3.0)


@pytest.mark.parametrize("bad", [result(0.0, 1.7, -55.0), result(25e-6, 1.7, -55.0, supply=0.0)])
def test_a_dead_run_fails(bad):
    with pytest.raises(benchdeck.BenchError):
        cellbench.compare(bad, result(25e-6, 1.7, -55.0), 1e5)


def test_noise_outside_the_sweep_fails():
    with pytest.raises(benchdeck.BenchError):
        cellbench.compare(result(25e-6, 1.7, -55.0), result(25e-6, 1.7, -55.0), 1e8)
