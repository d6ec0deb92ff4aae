import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import sizing_run
from vantage_notch import corners, design, sectionbench
from vantage_notch.biquad import BOLTZMANN, solve
from vantage_notch.benchdeck import BenchError
from vantage_notch.cli import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "notch1m.toml"
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
CHOSEN = design.read(SPEC)
SECTION = solve(CHOSEN.targets)
NAN = float("nan")

# Gm2's (i_outp - i_outn) at tt on the ideal bias law, from the unit's table of the sizing report
GM2_NOISE_TT = 1.702e-12


def result(noise, corner="tt", frequency=None, response=None):
    frequency = np.logspace(1, 7, 601) if frequency is None else frequency
    response = np.ones_like(frequency) if response is None else response
    total = sum(noise.values())
    return sectionbench.SectionResult(corner, 27.0, 25e-6, {}, frequency, response, dict(noise), total, 1e5)


def figures(**change):
    """A noise split in V^2/Hz, every row inside its budget unless changed (nV^2/Hz given)."""
    found = {"r_p": 6000.0, "gm0": 6900.0, "gm0_tail": 1.0, "gm2": 400.0, "rest": 20.0}
    found.update(change)
    return {row: value * 1e-18 for row, value in found.items()}


# NOISE BY CELL

GROUPS = {"m1": "pair", "rsa": "degeneration", "rpp": "load", "mta1": "tail"}
PARTS = {
    "onoise.m.x0.xm1.msky130_fd_pr__nfet_01v8": 3e-8,
    "onoise.m.x0.xm1.msky130_fd_pr__nfet_01v8.id": 2e-8,
    "onoise_r.x0.rrestore_body_xrsa": 4e-8,
    "onoise_r.x0.rrestore_body_xrsa_thermal": 4e-8,
    "onoise_r.x0.rrestore_body_xrpp": 5e-8,
    "onoise.m.x0.xmta1.msky130_fd_pr__nfet_01v8": 1e-12,
    "onoise.m.x2.xm3.msky130_fd_pr__nfet_01v8": 2e-8,
    "onoise.m.x1.xm3.msky130_fd_pr__nfet_01v8": 1e-9,
    "onoise.m.x3.xm3.msky130_fd_pr__nfet_01v8": 1e-9,
    "onoise_r.xcy.rrestore_body_xrp": 1e-9,
    "onoise.m.xcx.xma.msky130_fd_pr__nfet_01v8": 1e-9,
    "onoise_r.xbias.rrestore_body_xrs1": 2e-9,
}
TOTAL = math.sqrt(9e-16 + 16e-16 + 25e-16 + 1e-24 + 4e-16 + 4 * 1e-18 + 4e-18)


def test_each_row_counts_every_device_once():
    found = sectionbench.noise_rows(PARTS, TOTAL, GROUPS)
    assert found["r_p"] == pytest.approx(25e-16)
    assert found["gm0"] == pytest.approx(9e-16 + 16e-16)
    assert found["gm0_tail"] == pytest.approx(1e-24)
    assert found["gm2"] == pytest.approx(4e-16)
    assert found["rest"] == pytest.approx(4 * 1e-18 + 4e-18)


@pytest.mark.parametrize("change, total, message", [
    ({"onoise.m.x0.xm9.msky130_fd_pr__nfet_01v8": 1e-9}, TOTAL, "belongs to none of its devices"),
    ({"onoise.m.x7.xm3.msky130_fd_pr__nfet_01v8": 1e-9}, TOTAL, "belongs to no cell"),
    ({"onoise_r.vin": 1e-9}, TOTAL, "belongs to no cell"),
    ({"onoise_r.x0.rrestore_body_xrpp": NAN}, TOTAL, "not a noise density"),
    ({"onoise_r.x0.rrestore_body_xrpp": -5e-8}, TOTAL, "not a noise density"),
    ({"onoise_r.x0.rrestore_body_xrpp": True}, TOTAL, "not a noise density"),
    ({}, TOTAL * 1.01, "adds up to"),
    ({}, 0.0, "total output noise"),
    ({}, None, "total output noise"),
])
def test_garbled_noise_fails(change, total, message):
    with pytest.raises(BenchError, match=message):
        sectionbench.noise_rows({**PARTS, **change}, total, GROUPS)


def test_no_noise_parts_fail():
    with pytest.raises(BenchError, match="no device parts"):
        sectionbench.noise_rows({}, TOTAL, GROUPS)


# RESPONSE

def test_response_is_read_and_interpolated(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(" frequency h\n 1e3 1.0\n 1e4 0.1\n 1e5 0.01\n")
    frequency, magnitude = sectionbench.read_response(path)
    assert sectionbench.response_at(frequency, magnitude, math.sqrt(1e3 * 1e4)) == pytest.approx(math.sqrt(0.1))
    with pytest.raises(BenchError, match="outside the sweep"):
        sectionbench.response_at(frequency, magnitude, 2e5)


@pytest.mark.parametrize("text", [
    " frequency h\n 1e3 1.0\n 1e4 0.1\n",
    " frequency h\n 1e3 1.0\n 1e4 nan\n 1e5 0.1\n",
    " frequency h\n 1e3 1.0\n 1e3 0.1\n 1e5 0.1\n",
    " frequency h\n 1e3 1.0 0\n 1e4 0.1 0\n 1e5 0.1 0\n",
    " frequency h\n 1e3 1.0\n 1e4 fast\n 1e5 0.1\n",
])
def test_garbled_response_fails(tmp_path, text):
    path = tmp_path / "response.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        sectionbench.read_response(path)


def test_missing_response_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        sectionbench.read_response(tmp_path / "response.txt")


def test_notch_is_the_least_response_and_not_an_end_of_the_sweep():
    frequency = np.logspace(1, 7, 601)
    response = np.abs(1 - (frequency / 1e6) ** 2) + 1e-3
    notch, depth = result(figures(), frequency=frequency, response=response).notch()
    assert notch == pytest.approx(1e6) and depth == pytest.approx(1e-3)
    with pytest.raises(BenchError, match="end of the sweep"):
        result(figures(), frequency=frequency, response=1 / frequency).notch()


# BUDGET

def by_row(found, corner):
    return {check.row: check for check in found if check.corner == corner}


@pytest.mark.parametrize("row, inside, past", [
    ("r_p", 6749.9, 6750.1),
    ("gm0", 6999.9, 7000.1),
    ("gm2", 1499.9, 1500.1),
    ("rest", 499.9, 500.1),
])
def test_a_row_just_inside_and_just_past_its_budget(row, inside, past):
    for value, met in ((inside, True), (past, False)):
        results = {"tt": result(figures()), "ss_hot": result(figures(**{row: value}), "ss_hot")}
        found = sectionbench.checks(results, CHOSEN)
        assert by_row(found, "ss_hot")[row].met is met
        assert by_row(found, "tt")[row].met


def test_the_tail_is_held_to_its_share_of_the_pair_and_degeneration():
    share = CHOSEN.gm_in.tail_share * 6900.0
    for value, met in ((share * 0.999, True), (share * 1.001, False)):
        found = sectionbench.checks({"tt": result(figures(gm0_tail=value)), "ss_hot": result(figures(), "ss_hot")},
                                    CHOSEN)
        assert by_row(found, "tt")["gm0_tail"].met is met


def test_the_total_just_past_its_budget_misses():
    rows, total = sectionbench.budget(CHOSEN)
    assert total == pytest.approx(6750 + 7000 + 1500 + 500)
    # every row inside its own budget, the total just past
    crowded = figures(r_p=6749.9, gm0=6999.9, gm0_tail=1.0, gm2=1499.9, rest=499.5)
    found = sectionbench.checks({"tt": result(crowded), "ss_hot": result(figures(), "ss_hot")}, CHOSEN)
    assert [check.row for check in found if not check.met] == ["total"]


@pytest.mark.parametrize("results, message", [
    ({"tt": result(figures())}, "no section noise run at ss_hot"),
    ({"tt": result({**figures(), "gm0": NAN}), "ss_hot": result(figures(), "ss_hot")}, "not a number"),
])
def test_missing_or_garbled_budget_figures_fail(results, message):
    with pytest.raises(BenchError, match=message):
        sectionbench.checks(results, CHOSEN)


def test_a_missing_row_fails():
    short = figures()
    del short["gm2"]
    with pytest.raises(BenchError, match="noise rows"):
        sectionbench.checks({"tt": result(short), "ss_hot": result(figures(), "ss_hot")}, CHOSEN)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": 300.0, "ss_hot": 500.0}
    results = {name: result(figures(gm2=values[name]), name) for name in order}
    assert sectionbench.worst_corner(results, "gm2") == ("ss_hot", pytest.approx(500.0))


def test_worst_corner_of_nothing_or_garbage_fails():
    with pytest.raises(BenchError, match="no corner"):
        sectionbench.worst_corner({}, "gm2")
    with pytest.raises(BenchError, match="not a number"):
        sectionbench.worst_corner({"tt": result(figures(gm2=NAN))}, "gm2")


def test_load_noise_by_hand_is_two_resistors_through_h_over_gm0():
    typical = result(figures(), response=np.full(601, 0.5))
    expected = 2 * 4 * BOLTZMANN * 300.15 / 100e3 * (0.5 / 10e-6) ** 2
    assert sectionbench.load_noise_by_hand(typical, 100e3, 10e-6) == pytest.approx(expected)


def test_wrong_kit_is_refused(capsys):
    assert main(["noise", "--kit", "nokit"]) != 0
    assert "nokit" in capsys.readouterr().err


# THE SECTION CORE AT TT

@pytest.fixture(scope="module")
def typical():
    """The section core at tt as `make netlists` simulated it for the noise budget."""
    folder = sizing_run(CHOSEN.name, "noise", "tt")
    return sectionbench.read(CHOSEN, SIZES, corners.by_name("tt"), folder)


def test_a_folder_without_a_run_fails(tmp_path):
    with pytest.raises(BenchError, match="no run of the section bench"):
        sectionbench.read(CHOSEN, SIZES, corners.by_name("tt"), tmp_path)


def test_load_row_against_four_kt_over_r_p(typical):
    # a factor of two in the split or a swapped H/Gm0 would be far outside 1 %
    by_hand = sectionbench.load_noise_by_hand(typical, SECTION.r_p, SECTION.gm0)
    assert typical.noise["r_p"] == pytest.approx(by_hand, rel=0.01)


def test_gm2_row_against_its_noise_current_through_y(typical):
    # Gm2's current through the ideal transimpedance of Y, against the unit's own bench within 1 dB
    z_y = abs(SECTION.transimpedance_at("y", CHOSEN.study.noise_frequency))
    by_hand = (GM2_NOISE_TT * z_y) ** 2
    assert abs(10 * math.log10(typical.noise["gm2"] / by_hand)) < 1.0


def test_rows_add_up_and_the_notch_sits_at_its_target(typical):
    assert sum(typical.noise.values()) == pytest.approx(typical.noise_total, rel=1e-3)
    notch, depth = typical.notch()
    assert notch == pytest.approx(CHOSEN.targets.notch_hz, rel=0.02)
    assert depth < 0.1
    assert typical.gain_at(10.0) == pytest.approx(1.0, abs=0.03)


def test_report_holds_every_row_and_both_checks(typical):
    text = "\n".join(sectionbench.budget_report({"tt": typical, "ss_hot": dataclasses.replace(typical,
                                                                                             corner="ss_hot")},
                                               CHOSEN))
    for row in sectionbench.ROWS:
        assert sectionbench.LABELS[row] in text
    assert "hand checks at tt" in text and "budget, at tt and ss_hot" in text

