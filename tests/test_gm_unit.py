import math
from pathlib import Path

import numpy as np
import pytest

from vantage_notch import benchdeck, cellbench, corners, design, spread
from vantage_notch.biquad import BOLTZMANN
from vantage_notch.design import BiasLaw
from vantage_notch.transconductor import GmUnitSize, read_size, size_text

ROOT = Path(__file__).resolve().parents[1]
CHOSEN = design.read(ROOT / "specs" / "notch1m.toml")
CORE, OUTPUT = CHOSEN.operating.core_cm, CHOSEN.operating.output_cm


@pytest.fixture(scope="module")
def sized():
    return read_size(ROOT / "cells" / "notch1m_sizes.toml"), CHOSEN.bias


@pytest.fixture(scope="module")
def cells(sized, tmp_path_factory):
    size, _ = sized
    return benchdeck.write_cells(size, tmp_path_factory.mktemp("cells"))


@pytest.fixture(scope="module")
def typical(sized, cells, tmp_path_factory):
    size, law = sized
    return cellbench.run_gm_unit(size, law, corners.by_name("tt"), tmp_path_factory.mktemp("tt"), cells, CORE, CORE)


def test_gm_against_a_hand_calculation(sized, typical):
    size, _ = sized
    pair = typical.devices["pair"]
    fingers = size.pair_fingers
    gm = pair["gm"] * fingers
    gmb = pair["gmbs"] * fingers
    # M9 and M10 in series, in parallel with M7 and M8, all at V_DS near zero
    conductance = typical.devices["m9"]["gds"] / 2 + typical.devices["m7"]["gds"] / 2
    resistance = 1 / conductance
    hand = gm / (1 + (gm + gmb) * resistance / 2)
    assert typical.gm_middle == pytest.approx(hand, rel=0.05)
    # a factor of 2 in either place would be far off
    assert abs(gm / (1 + (gm + gmb) * resistance) / typical.gm_middle - 1) > 0.2
    assert abs(hand / 2 / typical.gm_middle - 1) > 0.2


def test_gm_rises_with_the_code(typical):
    # M9 and M10 are tuned on the bias cell, so the unit Gm is checked there and not on the ideal law
    assert all(b > a for a, b in zip(typical.gm, typical.gm[1:]))
    assert len(typical.gm) == len(CHOSEN.bias.codes)


def test_noise_fit_of_the_cell(sized, typical):
    gamma, corner, worst = cellbench.fit_noise(typical.noise_frequency, typical.noise_current / 4,
                                               typical.gm_middle, 300.15)
    assert 0.3 < gamma < 5
    assert 1e3 < corner < 1e6
    assert worst < 3


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_gm1_tracks_gm2_only_with_its_own_reference(sized, cells, tmp_path, corner):
    size, law = sized
    at = corners.by_name(corner)
    gm2 = cellbench.run_gm_unit(size, law, at, tmp_path / "gm2", cells, CORE, CORE)
    own = cellbench.run_gm_unit(size, law, at, tmp_path / "own", cells, OUTPUT, CORE)
    shared = cellbench.run_gm_unit(size, law, at, tmp_path / "shared", cells, OUTPUT, CORE,
                                   replica_source=gm2.nodes["vmid"])
    for a, b in zip(own.gm, gm2.gm):
        assert a / b == pytest.approx(1, abs=0.03)
    # the review's case: one reference for all three cells leaves Gm1's triode devices nearly off
    assert shared.gm_middle / gm2.gm_middle < 0.8


def test_sizes_round_trip(tmp_path, sized):
    size, _ = sized
    path = tmp_path / "sizes.toml"
    path.write_text(size_text(size, "a test"))
    assert read_size(path) == size
    path.write_text(path.read_text().replace("tail_l", "tail_length"))
    with pytest.raises(ValueError, match="wrong keys"):
        read_size(path)
    with pytest.raises(ValueError, match="cannot read"):
        read_size(tmp_path / "none.toml")
    with pytest.raises(ValueError, match="multiple of 4"):
        GmUnitSize(**{**size.__dict__, "pair_fingers": 6}).check()


def test_bias_law_scales_with_temperature():
    law = BiasLaw(tail_current=2e-6, tail_exponent=0.5, replica_current=0.2e-6, fixed_overdrive=0.2,
                  codes=(0.1, 0.2, 0.3), middle_code=1)
    hot = law.at(2 * 300.15)
    assert hot["tail_current"] == pytest.approx(2e-6 * math.sqrt(2))
    assert hot["codes"] == pytest.approx([0.2, 0.4, 0.6])
    assert hot["middle"] == pytest.approx(0.4)


# STUDY FIGURES

def test_extreme_in_both_orders():
    assert spread.extreme({"a": 1.0, "b": 2.0}, max) == "b"
    assert spread.extreme({"b": 2.0, "a": 1.0}, max) == "b"
    assert spread.extreme({"a": 1.0, "b": 2.0}, min) == "a"
    assert spread.extreme({"b": 2.0, "a": 1.0}, min) == "a"


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": -1.0}, {"a": 0.0}, {"a": "1"}])
def test_extreme_refuses_garbled_values(values):
    with pytest.raises(spread.StudyError):
        spread.extreme(values, max)


def summary(gm_high=1.27, noise=2e-12, supply_hot=1.5):
    gm = {"tt": 1.0, "hot": gm_high}
    return spread.summarize(gm, {"tt": 1e-12, "hot": noise}, {"tt": 1.0, "hot": supply_hot}, CHOSEN.study)


def test_targets_just_inside_and_just_past():
    inside = summary(gm_high=1.269, noise=1.999e-12, supply_hot=1.499)
    assert inside.misses() == {}
    assert inside.gm_low == "tt" and inside.gm_high == "hot"
    past = summary(gm_high=1.271, noise=2.001e-12, supply_hot=1.501)
    assert set(past.misses()) == {"gm_spread", "notch_spread", "gm2_noise_pa", "supply_growth"}
    assert past.notch_spread == pytest.approx(1.271 * 1.3)


def test_summary_needs_matching_corners():
    with pytest.raises(spread.StudyError):
        spread.summarize({"tt": 1.0}, {"tt": 1.0, "hot": 1.0}, {"tt": 1.0}, CHOSEN.study)
    with pytest.raises(spread.StudyError, match="no tt"):
        spread.summarize({"hot": 1.0}, {"hot": 1.0}, {"hot": 1.0}, CHOSEN.study)


# NOISE FIT AND THD

def test_noise_fit_recovers_gamma_and_corner():
    f = np.logspace(3, 7, 41)
    gm, kelvin = 25e-6, 300.15
    density = 4 * BOLTZMANN * kelvin * 1.3 * gm * (1 + 2e4 / f)
    gamma, corner, worst = cellbench.fit_noise(f, density, gm, kelvin)
    assert gamma == pytest.approx(1.3, rel=1e-6)
    assert corner == pytest.approx(2e4, rel=1e-6)
    assert worst < 1e-6
    with pytest.raises(benchdeck.BenchError):
        cellbench.fit_noise(f, -density, gm, kelvin)
    with pytest.raises(benchdeck.BenchError):
        cellbench.fit_noise(f[:2], density[:2], gm, kelvin)


def write_wave(path, harmonic_db, points_per_period=500, periods=12, frequency=100e3):
    t = np.arange(periods * points_per_period) / (points_per_period * frequency)
    a3 = 10 ** (harmonic_db / 20)
    y = 1e-6 * (np.sin(2 * np.pi * frequency * t) + a3 * np.sin(2 * np.pi * 3 * frequency * t))
    with open(path, "w") as out:
        out.write("time idiff\n")
        for a, b in zip(t, y):
            out.write(f"{a:.12e} {b:.12e}\n")


def test_thd_of_a_known_wave(tmp_path):
    write_wave(tmp_path / "wave.txt", -60.0)
    thd, harmonics = benchdeck.thd_of(tmp_path / "wave.txt", 100e3, (4, 12))
    assert thd == pytest.approx(-60.0, abs=0.01)
    assert harmonics[3] == pytest.approx(-60.0, abs=0.01)
    assert harmonics[2] < -150


def test_thd_refuses_a_bad_wave(tmp_path):
    with pytest.raises(benchdeck.BenchError):
        benchdeck.thd_of(tmp_path / "none.txt", 100e3, (4, 12))
    (tmp_path / "short.txt").write_text("time idiff\n0 0\n1e-6 1\n")
    with pytest.raises(benchdeck.BenchError):
        benchdeck.thd_of(tmp_path / "short.txt", 100e3, (4, 12))
    (tmp_path / "text.txt").write_text("time idiff\n0 zero\n")
    with pytest.raises(benchdeck.BenchError):
        benchdeck.thd_of(tmp_path / "text.txt", 100e3, (4, 12))


def test_unfilled_template_field_fails():
    with pytest.raises(benchdeck.BenchError, match="@NAME@"):
        benchdeck.fill("x @NAME@ y", {"OTHER": 1})
