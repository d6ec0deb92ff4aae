import dataclasses
import json
import re
from pathlib import Path

import pytest

from vantage_notch import biquad, design
from vantage_notch.cli import main

ROOT = Path(__file__).resolve().parents[1]
GOOD = (ROOT / "specs" / "notch1m.toml").read_text()
FIRST_CODE = design.read(ROOT / "specs" / "notch1m.toml").bias.codes[0]


def codes(values):
    return re.sub(r"^codes_v = \[[^\]]*\]", f"codes_v = [{values}]", GOOD, flags=re.M)


def run(tmp_path, capsys, text=None, path=None, extra=()):
    if path is None:
        path = tmp_path / "targets.toml"
        path.write_text(text)
    out = tmp_path / "out"
    code = main(["size", str(path), "--out", str(out), "--section-only", *extra])
    captured = capsys.readouterr()
    written = list(out.iterdir()) if out.exists() else []
    return code, captured, written


def test_json_holds_the_values(tmp_path, capsys):
    code, captured, written = run(tmp_path, capsys, GOOD, extra=["--json"])
    assert code == 0
    values = json.loads(captured.out)
    for key in ("f_p_hz", "q", "r_p_ohm", "c_f_farad", "c_l_farad", "gm0_siemens", "rejection_db"):
        assert isinstance(values[key], float)
    assert values["rejection_hz"] == 3e6
    assert [p.name for p in written] == ["notch1m_ideal.spice"]


def test_table_is_readable(tmp_path, capsys):
    code, captured, _ = run(tmp_path, capsys, GOOD)
    assert code == 0
    assert "R_P" in captured.out and "kOhm" in captured.out
    assert "abs(H) at 3 f_z (3000 kHz)" in captured.out


def test_rejection_follows_the_notch(tmp_path, capsys):
    text = GOOD.replace('name = "notch1m"', 'name = "notch2m"').replace("notch_hz = 1.0e6", "notch_hz = 2.0e6")
    text = text.replace("cutoff_hz = 400.0e3", "cutoff_hz = 800.0e3").replace("rejection = 3.0", "rejection = 2.5")
    code, captured, written = run(tmp_path, capsys, text, extra=["--json"])
    assert code == 0
    values = json.loads(captured.out)
    assert values["rejection_hz"] == 5e6
    # a section scaled in frequency keeps abs(H) at the same multiple of its notch
    scaled = biquad.solve(design.read(ROOT / "specs" / "notch1m.toml").targets).as_dict(2.5e6)
    assert values["rejection_db"] == pytest.approx(scaled["rejection_db"], abs=1e-6)
    assert [p.name for p in written] == ["notch2m_ideal.spice"]


@pytest.mark.parametrize("text, message", [
    ("[section\nname = 1", "not valid TOML"),
    ("[other]\nname = 'x'\n", "no [section] table"),
    (GOOD + "\n[extra]\nx = 1\n", "unknown table extra"),
    (GOOD.replace("cutoff_hz = 400.0e3", ""), "lacks cutoff_hz"),
    (GOOD.replace("unit_gm_siemens = 25.0e-6", ""), "lacks unit_gm_siemens"),
    (GOOD.replace("core_cm_v = 1.25", ""), "[operating] lacks core_cm_v"),
    (GOOD.replace("cutoff_hz = 400.0e3", "cutoff_hz = 1.0e6"), "must lie below the notch"),
    (GOOD.replace("cutoff_hz = 400.0e3", "cutoff_hz = 1.2e6"), "must lie below the notch"),
    (GOOD.replace("notch_hz = 1.0e6", "notch_hz = 0.0"), "notch_hz must be positive"),
    (GOOD.replace("unit_gm_siemens = 25.0e-6", "unit_gm_siemens = -25.0e-6"), "must be positive"),
    (GOOD.replace("cutoff_hz = 400.0e3", "cutoff_hz = 0"), "cutoff_hz must be positive"),
    (GOOD.replace("cutoff_hz = 400.0e3", "cutoff_hz = 'fast'"), "cutoff_hz must be a number"),
    (GOOD.replace('"maximally flat"', '"chebyshev"'), "only 'maximally flat'"),
    (GOOD.replace("supply_v = 1.8", "supply_v = 1.8\nripple_db = 1"), "unknown key ripple_db"),
    (GOOD.replace("pair_fingers = 8", "pair_fingers = 6"), "multiple of 4"),
    (GOOD.replace("pair_fingers = 8", "pair_fingers = 8.0"), "pair_fingers must be a whole number"),
    (codes("0.13, 0.12, 0.15"), "rising positive overdrives"),
    (codes("0.12, 0.13"), "must be 32 rising positive overdrives"),
    (codes(", ".join(f"{0.13 + 0.003 * index:g}" for index in range(33))), "must be 32 rising positive overdrives"),
    (re.sub(r"^fixed_overdrive_v = [0-9.]+", f"fixed_overdrive_v = {FIRST_CODE:g}", GOOD, flags=re.M),
     "fixed_overdrive_v must lie below code 0"),
    (GOOD.replace('gm1_well = "isolated"', 'gm1_well = "nokit"'), "gm1_well must be one of isolated, substrate"),
    (GOOD.replace("rail_margin_v = 0.15", "rail_margin_v = 0.91"), "rail_margin_v of 0.91 V is outside 0 V to 0.9 V"),
    (GOOD.replace("tune_w_um = [0.42, 20.0]", "tune_w_um = [20.0, 0.42]"), "least < greatest"),
    (GOOD.replace("gm2_nv2 = 1500.0", ""), "[noise_budget] lacks gm2_nv2"),
    (GOOD.replace("rest_nv2 = 500.0", "rest_nv2 = 0.0"), "noise budget rest_nv2 must be positive"),
    # half power this close below the notch needs k = 1 to the last bit, so Q is not finite
    (GOOD.replace("cutoff_hz = 400.0e3", "cutoff_hz = 999999.99999999"), "no maximally flat"),
    # names that would leave the project or break a subcircuit
    (GOOD.replace('name = "notch1m"', 'name = "../../escaped"'), "must be a plain identifier"),
    (GOOD.replace('name = "notch1m"', 'name = "notch 1m"'), "must be a plain identifier"),
    (GOOD.replace('name = "notch1m"', 'name = ""'), "must be a plain identifier"),
    # what the kit can build
    (GOOD.replace("notch_hz = 1.0e6", "notch_hz = 1.0").replace("cutoff_hz = 400.0e3", "cutoff_hz = 0.4"),
     "C_F = 2.7e-06 F, outside what the kit's MiM can build"),
    (GOOD.replace("notch_hz = 1.0e6", "notch_hz = 1.0e10").replace("cutoff_hz = 400.0e3", "cutoff_hz = 4.0e9"),
     "C_F = 2.7e-16 F, outside what the kit's MiM can build"),
    (GOOD.replace("cutoff_hz = 400.0e3", "cutoff_hz = 1.0e3"), "R_P = 4e+10 Ohm, outside what the kit's res_xhigh_po"),
    (GOOD.replace("cutoff_hz = 400.0e3", "cutoff_hz = 990.0e3"), "R_P = 8.244 Ohm, outside"),
    (GOOD.replace("dc_gain_db = 0.0", "dc_gain_db = 1000"), "dc_gain_db of 1000 dB is outside -20 dB to 20 dB"),
    (GOOD.replace("dc_gain_db = 0.0", "dc_gain_db = 1e6"), "dc_gain_db of 1e+06 dB is outside"),
    (GOOD.replace("dc_gain_db = 0.0", "dc_gain_db = -20.01"), "dc_gain_db of -20.01 dB is outside"),
    (GOOD.replace("supply_v = 1.8", "supply_v = 3.3"), "supply_v of 3.3 V is not one the core devices take"),
    (GOOD.replace("supply_v = 1.8", "supply_v = 1.99"), "supply_v of 1.99 V is not one"),
    (GOOD.replace("supply_v = 1.8", "supply_v = 1.61"), "supply_v of 1.61 V is not one"),
    (GOOD.replace("rejection = 3.0", "rejection = 1.0"), "rejection of 1 times the notch is outside"),
    (GOOD.replace("output_cm_v = 1.45", "output_cm_v = 1.9"), "output_cm_v of 1.9 V is outside 0 V to 1.8 V"),
])
def test_bad_targets_fail_cleanly(tmp_path, capsys, text, message):
    code, captured, written = run(tmp_path, capsys, text)
    assert code == 2
    assert message in captured.err
    assert "Traceback" not in captured.err
    assert len(captured.err.strip().splitlines()) == 1
    assert written == []


@pytest.mark.parametrize("replace, value", [
    ("dc_gain_db = 0.0", "dc_gain_db = 20.0"),
    ("dc_gain_db = 0.0", "dc_gain_db = -20.0"),
    ("supply_v = 1.8", "supply_v = 1.98"),
    ("supply_v = 1.8", "supply_v = 1.62"),
    ("rail_margin_v = 0.15", "rail_margin_v = 0.9"),
    ('gm1_well = "isolated"', 'gm1_well = "substrate"'),
])
def test_targets_at_the_bounds_are_taken(tmp_path, capsys, replace, value):
    code, captured, written = run(tmp_path, capsys, GOOD.replace(replace, value))
    assert code == 0, captured.err
    assert [p.name for p in written] == ["notch1m_ideal.spice"]


def test_missing_file_fails_cleanly(tmp_path, capsys):
    code, captured, written = run(tmp_path, capsys, path=tmp_path / "none.toml")
    assert code != 0 and "cannot read targets" in captured.err and written == []


def test_cutoff_just_below_the_notch_still_solves():
    targets = design.read(ROOT / "specs" / "notch1m.toml").targets
    section = biquad.solve(dataclasses.replace(targets, cutoff_hz=990.0e3))
    assert section.k < 1


def test_committed_ideal_netlist_is_the_generated_one(tmp_path, capsys):
    code, _, written = run(tmp_path, capsys, path=ROOT / "specs" / "notch1m.toml")
    assert code == 0
    generated = written[0].read_text().splitlines()[1:]
    committed = (ROOT / "cells" / "notch1m_ideal.spice").read_text().splitlines()
    assert committed[0] == ("* generated by vantage-notch size specs/notch1m.toml; "
                            "edit the generator or its inputs, not this file")
    assert committed[1:] == generated
