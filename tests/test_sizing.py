import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from vantage_notch import design, sizing
from vantage_notch.gm_in import read_gm_in_size
from vantage_notch.transconductor import read_size

ROOT = Path(__file__).resolve().parents[1]
CHOSEN = design.read(ROOT / "specs" / "notch1m.toml")
TARGET = CHOSEN.targets.unit_gm_siemens
SIZE = read_size(ROOT / "cells" / "notch1m_sizes.toml")
GM_IN = read_gm_in_size(ROOT / "cells" / "notch1m_sizes.toml")
GM0 = 5.7545e-6                # S, the section's Gm0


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


# COMMITTED START

def power_law(width, calls):
    """A cell whose Gm meets the unit Gm at width, recording every width it is simulated at."""
    def measure(size, chosen, folder):
        calls.append(size.tune_w)
        return TARGET * (size.tune_w / width) ** 0.6
    return measure


def test_a_committed_width_on_target_is_kept_after_one_run(tmp_path):
    calls = []
    size, gm = sizing.tune(SIZE, CHOSEN, tmp_path, measure=power_law(2.52, calls), start=2.52)
    assert calls == [2.52] and size.tune_w == 2.52 and gm == pytest.approx(TARGET)


def test_a_committed_width_that_misses_still_searches(tmp_path):
    calls = []
    size, gm = sizing.tune(SIZE, CHOSEN, tmp_path, measure=power_law(1.37, calls), start=2.52)
    assert calls[0] == 2.52 and len(calls) > 2
    assert size.tune_w == pytest.approx(1.37, abs=0.011)
    assert gm == pytest.approx(TARGET, rel=0.01)


@pytest.mark.parametrize("share, inside", [(0.9981, True), (1.0019, True), (0.9979, False), (1.0021, False)])
def test_kept_holds_a_tenth_of_the_tolerance(share, inside):
    assert sizing.kept(share * TARGET, TARGET, CHOSEN.sizing.tune_tolerance) == inside


@pytest.mark.parametrize("share", [0.9979, 1.0021])
def test_a_committed_width_just_past_the_kept_band_searches(tmp_path, share):
    calls = []

    def measure(size, chosen, folder):
        calls.append(size.tune_w)
        return share * TARGET * (size.tune_w / 2.52) ** 0.6
    sizing.tune(SIZE, CHOSEN, tmp_path, measure=measure, start=2.52)
    assert len(calls) > 1


@pytest.mark.parametrize("share", [0.9981, 1.0019])
def test_a_committed_width_just_inside_the_kept_band_ends_the_search(tmp_path, share):
    calls = []

    def measure(size, chosen, folder):
        calls.append(size.tune_w)
        return share * TARGET
    sizing.tune(SIZE, CHOSEN, tmp_path, measure=measure, start=2.52)
    assert calls == [2.52]


def test_without_a_committed_width_the_search_starts_from_the_size(tmp_path):
    calls = []
    sizing.tune(dataclasses.replace(SIZE, tune_w=1.0), CHOSEN, tmp_path, measure=power_law(1.37, calls))
    assert calls[:2] == [1.0, 1.5]


def test_missing_committed_sizes_start_from_scratch(tmp_path):
    assert sizing.committed_sizes(tmp_path / "none.toml") == (None, None)


def test_garbled_committed_sizes_start_from_scratch(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text("[gm_unit]\npair_w = \n")
    assert sizing.committed_sizes(path) == (None, None)
    assert "committed sizes are not used" in capsys.readouterr().err


def test_committed_sizes_are_read_from_the_sizes_file():
    unit, gm_in = sizing.committed_sizes(ROOT / "cells" / "notch1m_sizes.toml")
    assert unit == SIZE and gm_in.degeneration_l > 0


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


def degeneration_law(length, calls):
    """gm_in whose Gm0 meets its value at an R_S of length, recording every length it is simulated at."""
    def gm0_at_tt(size, bias, chosen, folder):
        calls.append(size.degeneration_l)
        return GM0 * (length / size.degeneration_l) ** 0.8
    return gm0_at_tt


def test_a_committed_degeneration_on_target_is_kept_after_one_run(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(sizing, "gm0_at_tt", degeneration_law(48.08, calls))
    size, gm0 = sizing.tune_degeneration(dataclasses.replace(GM_IN, degeneration_l=45.5), None, CHOSEN, GM0,
                                         tmp_path, start=48.08)
    assert calls == [48.08] and size.degeneration_l == 48.08


def test_a_committed_degeneration_that_misses_still_searches(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(sizing, "gm0_at_tt", degeneration_law(40.0, calls))
    size, gm0 = sizing.tune_degeneration(dataclasses.replace(GM_IN, degeneration_l=45.5), None, CHOSEN, GM0,
                                         tmp_path, start=48.08)
    assert calls[0] == 48.08 and len(calls) > 2
    assert size.degeneration_l == pytest.approx(40.0, abs=0.02)


# GM_IN ATTEMPTS

def fake_gm_in(monkeypatch, noise_by_choice, thd_by_choice):
    """size_gm_in on stand-ins: each pair choice gives the noise and THD verdicts given for it."""
    choices = list(CHOSEN.gm_in.pair_choices)
    simulated = []
    monkeypatch.setattr(sizing, "resistor_law", lambda *args: (0.0, 1.0))
    monkeypatch.setattr(sizing, "resistor_length", lambda *args: 55.4)
    monkeypatch.setattr(sizing.gmid, "load", lambda *args: None)
    monkeypatch.setattr(sizing, "gm_in_first", lambda design, section, nfet, gm_id, length, *rest:
                        dataclasses.replace(GM_IN, pair_l=length, pair_w=gm_id))
    monkeypatch.setattr(sizing, "tune_degeneration", lambda first, *args, **kwargs: (first, GM0))
    monkeypatch.setattr(sizing, "gm_in_cells", lambda *args: None)

    def run(size, bias, corner, folder, cells, design):
        simulated.append((size.pair_w, corner.name))
        return SimpleNamespace(corner=corner.name, gm0=GM0, gm0_noise=1e-15, thd_dbc=-80.0, choice=size.pair_w)
    monkeypatch.setattr(sizing.gminbench, "run", run)

    def verdicts(results, gm_in, gm0):
        choice = next(iter(results.values())).choice
        index = [gm_id for gm_id, _ in choices].index(choice)
        return {"noise": sizing.gminbench.Verdict(noise_by_choice[index], 7000, "ss_hot"),
                "thd": sizing.gminbench.Verdict(thd_by_choice[index], -55, "ff_hot")}
    monkeypatch.setattr(sizing.gminbench, "verdicts", verdicts)
    return choices, simulated


def test_every_pair_choice_runs_at_every_corner(monkeypatch, tmp_path):
    choices, simulated = fake_gm_in(monkeypatch, [8551, 7361, 7400], [-80, -78, -79])
    sizing.size_gm_in(CHOSEN, SIZE, None, SimpleNamespace(r_p=173.78e3, gm0=GM0), tmp_path, jobs=2)
    names = [corner.name for corner in sizing.corners.read()]
    assert sorted(simulated) == sorted((gm_id, name) for gm_id, _ in choices for name in names)


@pytest.mark.parametrize("noise, kept", [([8551, 7361, 7400], 1), ([7400, 7361, 8551], 1), ([7361, 7400, 8551], 0)])
def test_with_every_choice_missing_the_least_noise_is_kept(monkeypatch, tmp_path, noise, kept):
    choices, _ = fake_gm_in(monkeypatch, noise, [-80, -80, -80])
    attempt, attempts = sizing.size_gm_in(CHOSEN, SIZE, None, SimpleNamespace(r_p=173.78e3, gm0=GM0), tmp_path)
    assert len(attempts) == len(choices) and attempt is attempts[kept]


def test_fewer_misses_win_over_less_noise(monkeypatch, tmp_path):
    fake_gm_in(monkeypatch, [7100, 7300, 7200], [-50, -80, -50])
    attempt, attempts = sizing.size_gm_in(CHOSEN, SIZE, None, SimpleNamespace(r_p=173.78e3, gm0=GM0), tmp_path)
    assert attempt is attempts[1]


def test_the_first_choice_that_meets_every_target_ends_the_list(monkeypatch, tmp_path):
    fake_gm_in(monkeypatch, [7100, 6900, 6800], [-80, -80, -80])
    attempt, attempts = sizing.size_gm_in(CHOSEN, SIZE, None, SimpleNamespace(r_p=173.78e3, gm0=GM0), tmp_path)
    assert len(attempts) == 2 and attempt is attempts[1] and attempt.accepted
