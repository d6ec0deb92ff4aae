import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import refused
from vantage_notch import benchdeck, cellbench
from vantage_notch.cli import main


def result(gm, noise_pa, thd, supply=7e-6):
    frequency = np.array([1e4, 1e5, 1e6])
    density = np.full(3, (noise_pa * 1e-12) ** 2)
    return cellbench.CellResult("tt", [0.1, 0.2, 0.3], [gm * 0.8, gm, gm * 1.2], [supply] * 3, supply, {}, {}, 0.0,
                                frequency, density, thd, 1)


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


# RUN FROM OPTIONS OR BY SIGNOFF

VARIABLES = benchdeck.SIGNOFF_VARIABLES + ("SIGNOFF_SEED",)


@pytest.fixture
def by_hand(monkeypatch):
    for name in VARIABLES:
        monkeypatch.delenv(name, raising=False)


def test_defaults_by_hand_are_the_cells_schematic(by_hand):
    options = SimpleNamespace(corner="ff_hot")
    found = benchdeck.setting(options, Path("cells/gm_unit_iso.spice"), Path("build/unitbench/gm_unit_iso"))
    assert found.netlist == Path("cells/gm_unit_iso.spice")
    assert found.folder == Path("build/unitbench/gm_unit_iso/ff_hot")


@pytest.mark.parametrize("argv, words", [
    (["--corner", "slow"], ["'slow'"]),
    (["--corner", "tt", "--vdd", "1.98"], ["corner tt is at 1.8 V"]),
    (["--corner", "tt", "--seed", "x"], ["--seed", "'x'"]),
    (["--corner", "tt", "--netlist", "build/none/gm_unit.spice"], ["build/none/gm_unit.spice"]),
    (["--cell", "gm_unit_iso"], ["--corner"]),
])
def test_bad_options_fail_in_one_line(argv, words, by_hand, tmp_path, capsys):
    work = tmp_path / "runs"
    refused(["unitbench", "--work", str(work), *argv], capsys, work, *words)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.8 V"), ("SIGNOFF_CORNER", "TT"),
                                         ("SIGNOFF_SEED", "1e3"), ("SIGNOFF_NETLIST", "/nowhere.spice")])
def test_garbled_variables_fail_in_one_line(name, value, tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    for variable, text in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_SEED", ""),
                           ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", "cells/gm_unit.spice"),
                           ("SIGNOFF_DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(variable, text)
    monkeypatch.setenv(name, value)
    refused(["unitbench"], capsys, tmp_path / "run", name)


def test_help_names_signoffs_variables(capsys):
    with pytest.raises(SystemExit):
        main(["unitbench", "--help"])
    out = " ".join(capsys.readouterr().out.split())
    for name in VARIABLES:
        assert name in out
