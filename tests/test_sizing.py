import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from vantage_notch import design, sizing
from vantage_notch.transconductor import read_size

ROOT = Path(__file__).resolve().parents[1]
CHOSEN = design.read(ROOT / "specs" / "notch1m.toml")
TARGET = CHOSEN.targets.unit_gm_siemens
SIZE = read_size(ROOT / "cells" / "notch1m_sizes.toml")


def ceiling(share):
    """A cell whose Gm saturates at share times the unit Gm, however wide M9 is drawn."""
    def measure(size, chosen, folder):
        return share * TARGET * size.tune_w / (size.tune_w + 1e-3)
    return measure


# TUNE LIMIT

def test_gm_just_inside_the_tune_limit_is_taken(tmp_path):
    size, gm = sizing.tune(SIZE, CHOSEN, tmp_path, measure=ceiling(0.981))
    assert size.tune_w == CHOSEN.sizing.tune_width[1]
    assert gm / TARGET == pytest.approx(0.981, abs=1e-4)


def test_gm_just_past_the_tune_limit_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"not 25.00 uS within 2%"):
        sizing.tune(SIZE, CHOSEN, tmp_path, measure=ceiling(0.979))


def test_tune_finds_the_width_of_a_power_law(tmp_path):
    def measure(size, chosen, folder):
        return TARGET * (size.tune_w / 1.37) ** 0.6
    size, gm = sizing.tune(dataclasses.replace(SIZE, tune_w=1.0), CHOSEN, tmp_path, measure=measure)
    assert size.tune_w == pytest.approx(1.37, abs=0.011)
    assert gm == pytest.approx(TARGET, rel=0.01)


def test_tolerance_both_ways():
    assert sizing.within_tolerance(1.0199, 1.0, 0.02)
    assert sizing.within_tolerance(0.9801, 1.0, 0.02)
    assert not sizing.within_tolerance(1.0201, 1.0, 0.02)
    assert not sizing.within_tolerance(0.9799, 1.0, 0.02)


# MARGIN RULE

def corner(**margins):
    return SimpleNamespace(margins=lambda: margins)


def test_margin_just_inside_is_accepted():
    worst, where = sizing.worst_margin({"tt": corner(m3=0.1001, m5=0.3, pair=0.2)}, 0.10)
    assert worst == pytest.approx(0.0001) and where == "m3 at tt"
    assert worst >= 0


def test_margin_just_past_is_refused():
    worst, where = sizing.worst_margin({"tt": corner(m3=0.3, m5=0.0999, pair=0.2)}, 0.10)
    assert worst == pytest.approx(-0.0001) and where == "m5 at tt"
    attempt = sizing.Attempt(5, 5, SIZE, None, worst, where, {})
    assert not attempt.accepted


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_margin_in_both_orders(order):
    results = {"tt": corner(m3=0.3, m5=0.25, pair=0.2), "ss_hot": corner(m3=0.12, m5=0.25, pair=0.2)}
    worst, where = sizing.worst_margin({name: results[name] for name in order}, 0.10)
    assert where == "m3 at ss_hot" and worst == pytest.approx(0.02)


def test_triode_devices_do_not_count():
    worst, where = sizing.worst_margin({"tt": corner(m3=0.3, m5=0.3, pair=0.25, m7=-0.5, m9=-0.4)}, 0.10)
    assert where == "pair at tt" and worst == pytest.approx(0.15)


def test_no_saturated_device_is_no_verdict():
    worst, where = sizing.worst_margin({"tt": corner(m7=-0.5)}, 0.10)
    attempt = sizing.Attempt(5, 5, SIZE, None, worst, where, {})
    assert where is None and not attempt.accepted
