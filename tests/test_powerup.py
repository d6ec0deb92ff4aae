import contextlib
import io
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import refused
from vantage_notch import benchdeck, bias, biasbench, design
from vantage_notch.cli import main
from vantage_notch.transconductor import read_size

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
SAMPLE = tomllib.loads((ROOT / "tests" / "cases" / "powerup_ss_cold_seed9014.toml").read_text())
VARIABLES = benchdeck.SIGNOFF_VARIABLES + ("SIGNOFF_SEED",)


@pytest.fixture(autouse=True)
def by_hand(monkeypatch):
    for name in VARIABLES:
        monkeypatch.delenv(name, raising=False)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """signoff's variables for a run at tt, with a header and netlist that exist."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(ROOT / "cells" / "bias.spice"), "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def options(**given):
    return SimpleNamespace(**given)


# RAMP

@pytest.mark.parametrize("text", ["1e-9", "1e-6", "1e-3", "0.01"])
def test_ramps_at_and_inside_the_limits(text):
    assert biasbench.ramp_time(text) == float(text)


@pytest.mark.parametrize("text", ["0.99e-9", "1.01e-2", "1e9", "inf", "-inf", "nan", "0", "-1e-6", "fast", ""])
def test_ramps_past_the_limits_or_garbled_fail(text):
    with pytest.raises(biasbench.PowerUpError, match="--ramp"):
        biasbench.ramp_time(text)


def test_limits_of_the_ramp():
    assert (biasbench.RAMP_LEAST_S, biasbench.RAMP_MOST_S) == (1e-9, 10e-3)


@pytest.mark.parametrize("text", ["1e9", "inf", "nan", "0", "-1e-6"])
def test_a_bad_ramp_fails_before_anything_runs(text, tmp_path, capsys):
    work = tmp_path / "runs"
    refused(["powerup", f"--ramp={text}", "--corner", "tt", "--work", str(work)], capsys, work, "--ramp")


def test_a_bad_ramp_fails_under_signoff_too(signoff, capsys):
    refused(["powerup", "--ramp", "1e9"], capsys, signoff["SIGNOFF_DIR"], "--ramp")


# TIME STEP

def largest_step(ramp, steps=biasbench.STEPS[0]):
    size = bias.read_bias_size(SIZES)
    loads = biasbench.loads_of(read_size(SIZES), design.read(ROOT / "specs" / "notch1m.toml").bias_cell)
    deck = biasbench.ramp_deck("* header", "/x/bias.spice", 1.8, ramp, loads, size, steps)
    assert "option method=gear" in deck
    words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    assert words[3:] == ["0", words[1], "uic"]
    return float(words[1]), float(words[2])


@pytest.mark.parametrize("ramp, stop", [(1e-6, 101e-6), (1e-3, 1.1e-3)])
def test_each_ramp_takes_a_125th_then_a_250th_and_then_a_4000th_of_the_run(ramp, stop):
    assert biasbench.STEPS == (125, 250, 4000)
    step, found = largest_step(ramp)
    assert found == pytest.approx(stop) and step == pytest.approx(stop / 125)
    assert largest_step(ramp, 250)[0] == pytest.approx(stop / 250)
    assert largest_step(ramp, 4000)[0] == pytest.approx(stop / 4000)


class Simulator:
    """ngspice as the power-up bench calls it, failing with the given messages before it succeeds."""

    def __init__(self, failures, log):
        self.failures, self.log, self.decks = list(failures), log, []

    def __call__(self, deck, folder):
        self.decks.append(deck)
        if self.failures:
            raise biasbench.ngspice.SimulationError(self.failures.pop(0))
        return biasbench.ngspice.Run(Path(folder), self.log)


def committed_log(corner="tt"):
    values = biasbench.committed(SIZES, corner)
    return "\n".join(f"{name} = {values[name]!r}" for name in biasbench.FIGURES) + "\n"


def steps_of(decks):
    return [round(float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
                  / float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[1]))
            for deck in decks]


def test_a_run_that_stops_with_a_small_step_runs_again_finer(tmp_path, monkeypatch):
    simulator = Simulator(["ngspice failed on deck.sp: Timestep too small; time = 0.000736"], committed_log())
    monkeypatch.setattr(biasbench.ngspice, "run", simulator)
    found = biasbench.run(1e-3, SIZES, {"tail_w": 1, "tail_l": 1, "tail_drain": 0.5},
                          benchdeck.setting(options(corner="tt", work=str(tmp_path)), ROOT / "cells" / "bias.spice",
                                            tmp_path))
    assert steps_of(simulator.decks) == [125, 250]
    assert found["tail_error_pct"] == pytest.approx(0, abs=1e-9)


def test_a_run_that_stops_at_every_step_fails(tmp_path, monkeypatch):
    stopped = "ngspice failed on deck.sp: Timestep too small; time = 0.000736"
    monkeypatch.setattr(biasbench.ngspice, "run", Simulator([stopped, stopped, stopped], committed_log()))
    with pytest.raises(biasbench.ngspice.SimulationError, match="Timestep too small"):
        biasbench.run(1e-3, SIZES, {"tail_w": 1, "tail_l": 1, "tail_drain": 0.5},
                      benchdeck.setting(options(corner="tt", work=str(tmp_path)), ROOT / "cells" / "bias.spice",
                                        tmp_path))


def test_any_other_failure_is_not_run_again(tmp_path, monkeypatch):
    simulator = Simulator(["ngspice failed on deck.sp: singular matrix"], committed_log())
    monkeypatch.setattr(biasbench.ngspice, "run", simulator)
    with pytest.raises(biasbench.ngspice.SimulationError, match="singular matrix"):
        biasbench.run(1e-3, SIZES, {"tail_w": 1, "tail_l": 1, "tail_drain": 0.5},
                      benchdeck.setting(options(corner="tt", work=str(tmp_path)), ROOT / "cells" / "bias.spice",
                                        tmp_path))
    assert steps_of(simulator.decks) == [125]


# OUTSIDE SIGNOFF

def test_defaults_by_hand():
    found = benchdeck.setting(options(corner="tt"), Path("cells/bias.spice"), Path("build/powerup"))
    assert found.corner.name == "tt" and found.vdd == 1.8 and found.seed is None
    assert found.netlist == Path("cells/bias.spice") and found.folder == Path("build/powerup/tt")
    assert ".param MC_MM_SWITCH=0" in found.header_text()
    assert ".option seed=1" in found.header_text() and ".temp 27" in found.header_text()


def test_a_sample_by_hand(tmp_path):
    found = benchdeck.setting(options(corner="ss_cold", seed="9014", vdd="1.8", work=str(tmp_path)),
                              Path("cells/bias.spice"), Path("build/powerup"))
    assert found.seed == 9014 and found.folder == tmp_path / "ss_cold_sample_9014"
    header = found.header_text()
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=9014" in header and ".temp -40" in header
    assert "parameters_res_high" in header
    assert str(found) == "ss_cold sample 9014 at 1.8 V"


def test_a_supply_just_inside_and_just_past_the_corners():
    netlist, work = Path("cells/bias.spice"), Path("build/powerup")
    assert benchdeck.setting(options(corner="tt", vdd="1.8000005"), netlist, work).vdd == pytest.approx(1.8)
    with pytest.raises(benchdeck.BenchError, match="corner tt is at 1.8 V"):
        benchdeck.setting(options(corner="tt", vdd="1.800002"), netlist, work)
    with pytest.raises(benchdeck.BenchError, match="corner tt is at 1.8 V"):
        benchdeck.setting(options(corner="tt", vdd="1.799998"), netlist, work)


@pytest.mark.parametrize("argv, words", [
    (["--corner", "nocorner"], ["'nocorner'", "tt", "ss_cold"]),
    (["--corner", "tt", "--vdd", "1.62"], ["1.62 V", "corner tt is at 1.8 V"]),
    (["--corner", "tt", "--vdd", "high"], ["'high'"]),
    (["--corner", "tt", "--vdd", "nan"], ["nan"]),
    (["--corner", "tt", "--seed", "0"], ["--seed is 0"]),
    (["--corner", "tt", "--seed", "1.5"], ["'1.5'"]),
    (["--corner", "tt", "--netlist", "cells/none.spice"], ["cells/none.spice"]),
    ([], ["--corner"]),
])
def test_bad_options_fail_in_one_line(argv, words, tmp_path, capsys):
    work = tmp_path / "runs"
    refused(["powerup", "--ramp", "1e-6", "--work", str(work), *argv], capsys, work, *words)


# UNDER SIGNOFF

def test_signoffs_variables_are_taken(signoff):
    found = benchdeck.setting(options(), Path("cells/bias.spice"), Path("build/powerup"))
    assert found.corner.name == "tt" and found.seed is None and found.folder == Path(signoff["SIGNOFF_DIR"])
    assert found.netlist == Path(signoff["SIGNOFF_NETLIST"]) and found.header_text() == "* tt\n"


def test_signoffs_sample_is_taken(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert benchdeck.setting(options(), Path("cells/bias.spice"), Path("build/powerup")).seed == 3


@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_CORNER", "typical", ["SIGNOFF_CORNER", "'typical'"]),
    ("SIGNOFF_VDD", "1,8", ["SIGNOFF_VDD", "'1,8'"]),
    ("SIGNOFF_VDD", "inf", ["SIGNOFF_VDD"]),
    ("SIGNOFF_VDD", "1.98", ["SIGNOFF_VDD", "corner tt is at 1.8 V"]),
    ("SIGNOFF_SEED", "seven", ["SIGNOFF_SEED", "'seven'"]),
    ("SIGNOFF_SEED", "-2", ["SIGNOFF_SEED"]),
    ("SIGNOFF_NETLIST", "/nowhere/cells.spice", ["SIGNOFF_NETLIST", "/nowhere/cells.spice"]),
    ("SIGNOFF_HEADER", "/nowhere/header.spice", ["SIGNOFF_HEADER"]),
    ("SIGNOFF_VDD", "", ["SIGNOFF_VDD", "missing or empty"]),
])
def test_garbled_variables_fail_in_one_line(name, value, words, signoff, monkeypatch, capsys):
    monkeypatch.setenv(name, value)
    refused(["powerup", "--ramp", "1e-6"], capsys, signoff["SIGNOFF_DIR"], *words)


def test_a_missing_variable_fails(signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    refused(["powerup", "--ramp", "1e-6"], capsys, signoff["SIGNOFF_DIR"], "SIGNOFF_DIR")


def test_options_beside_signoffs_variables_fail(signoff, capsys):
    refused(["powerup", "--ramp", "1e-6", "--corner", "ss_cold"], capsys, signoff["SIGNOFF_DIR"], "--corner")


def test_help_names_signoffs_variables(capsys):
    with pytest.raises(SystemExit):
        main(["powerup", "--help"])
    out = " ".join(capsys.readouterr().out.split())
    for name in VARIABLES:
        assert name in out
    assert "1e-09 to 0.01 s" in out


# THE SAMPLE THAT STOPPED NGSPICE

@pytest.fixture(scope="module")
def sample_run(tmp_path_factory):
    """The one simulation of this file: the sample on the schematic, run from the command's options."""
    work = tmp_path_factory.mktemp("sample")
    argv = ["powerup", "--ramp", f"{SAMPLE['ramp_s']:g}", "--corner", SAMPLE["corner"], "--seed",
            str(SAMPLE["seed"]), "--netlist", str(ROOT / SAMPLE["netlist"]), "--work", str(work)]
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        for name in VARIABLES:
            patch.delenv(name, raising=False)
        code = main(argv)
    figures = {}
    for line in printed.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    folder = work / f"{SAMPLE['corner']}_sample_{SAMPLE['seed']}" / f"ramp_{SAMPLE['ramp_s']:g}"
    return code, figures, folder


def test_the_sample_finishes(sample_run):
    code, figures, folder = sample_run
    assert code == 0
    log = (folder / "ngspice.log").read_text().lower()
    assert "timestep too small" not in log and "aborted" not in log
    assert set(biasbench.FIGURES) <= set(figures)


def test_the_sample_meets_the_rows(sample_run):
    code, figures, _ = sample_run
    assert code == 0
    assert figures["tail_error_pct"] <= biasbench.CURRENT_LIMIT_PCT
    assert figures["string_error_pct"] <= biasbench.CURRENT_LIMIT_PCT
    assert figures["vcm_error_mv"] <= biasbench.VCM_LIMIT_MV
