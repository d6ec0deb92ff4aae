import shutil
import subprocess
from pathlib import Path

import pytest

from vantage_notch import mirror

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def mismatches(path):
    rows, passed = mirror.check(path)
    return {(net, partner): value for net, partner, _, _, value in rows}, passed


def test_pair_just_inside_passes():
    found, passed = mismatches(CASES / "mirror_inside.spice")
    assert found[("sa", "sb")] == pytest.approx(0.019, rel=1e-6)
    assert passed


@pytest.mark.parametrize("name", ["mirror_past.spice", "mirror_past_swapped.spice"])
def test_pair_just_past_fails_in_either_order(name):
    found, passed = mismatches(CASES / name)
    assert found[("sa", "sb")] == pytest.approx(0.021, rel=1e-6)
    assert not passed


def test_pieces_of_an_rc_extraction_are_summed_into_their_net():
    found, passed = mismatches(CASES / "mirror_rc_inside.spice")
    assert found == {("da", "db"): pytest.approx(0.0), ("sa", "sb"): pytest.approx(0.019, rel=1e-6)}
    assert passed
    _, totals = mirror.net_capacitance(CASES / "mirror_rc_inside.spice")
    assert totals["sa"] == pytest.approx(10.19e-15)


@pytest.mark.parametrize("name", ["mirror_rc_past.spice", "mirror_rc_past_swapped.spice"])
def test_rc_pair_just_past_fails_in_either_order(name):
    found, passed = mismatches(CASES / name)
    assert found[("sa", "sb")] == pytest.approx(0.021, rel=1e-6)
    assert not passed


def test_bias_nets_are_no_mirrors():
    found, _ = mismatches(CASES / "mirror_inside.spice")
    assert set(found) == {("da", "db"), ("sa", "sb")}


@pytest.mark.parametrize("text, message", [
    (".subckt half sa sb vss\nC0 sa vss ten\n.ends half\n", "is not 'Cname node node value'"),
    (".subckt half sa sb vss\nC0 sa vss\n.ends half\n", "is not 'Cname node node value'"),
    (".subckt half sa sb vss\nX1 sa sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends half\n", "no capacitance"),
    ("C0 sa vss 1e-15\nC1 sb vss 1e-15\n", "no .subckt"),
    (".subckt half sa sb vss\nC0 sa vss 1e-15\n.ends half\n", "port sb has no capacitance"),
    (".subckt half x y vss\nC0 x vss 1e-15\nC1 y vss 1e-15\n.ends half\n", "no net has a mirror"),
    (".subckt half sa sb vss\nC0 sa vss 1f\nC1 sb vss 1e-15\n.ends half\n", "is not 'Cname node node value'"),
    (".subckt half sa sb vss\nC0 sa vss 1e-15 $ wire\nC1 sb vss 1e-15\n.ends half\n", "is not 'Cname"),
    (".subckt half sa sb vss\nRw0 sa sb__t1 10\nC0 sa vss 1e-15\nC1 sb vss 1e-15\n.ends half\n",
     "joins the nets sa and sb"),
    (".subckt half sa sb vss\nRw0 sa sa__t1 ten\nC0 sa vss 1e-15\nC1 sb vss 1e-15\n.ends half\n",
     "is not 'Rname node node value'"),
    (".subckt half sa sb vss\nM0 sa sb vss vss nmos\nC0 sa vss 1e-15\nC1 sb vss 1e-15\n.ends half\n",
     "is not read by the mirror check"),
    (".subckt half sa sb vss\n.param scale=2\nC0 sa vss 1e-15\nC1 sb vss 1e-15\n.ends half\n",
     "is not read by the mirror check"),
    ("+ sa sb vss\n.subckt half sa sb vss\nC0 sa vss 1e-15\nC1 sb vss 1e-15\n.ends half\n",
     "follows no statement"),
    (".subckt half sa sb vss\nC0 sa vss 1e-15\nC1 sb vss 1e-15\n.ends half\n.subckt other sa\n.ends other\n",
     "a second .subckt"),
    (".subckt half sa sb vss\nC0 sa vss -1e-15\nC1 sb vss 1e-15\n.ends half\n", "is not a value"),
])
def test_garbled_extraction_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(mirror.MirrorError, match=message):
        mirror.check(path)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(mirror.MirrorError, match="cannot read"):
        mirror.check(tmp_path / "none.spice")


@pytest.mark.parametrize("cell, expected", [
    ("pair_cc", {("da", "db"), ("ga", "gb"), ("sa", "sb")}),
    ("gm_unit", {("inp", "inn"), ("outp", "outn"), ("sa", "sb")}),
    ("gm_unit_iso", {("inp", "inn"), ("outp", "outn"), ("sa", "sb")}),
])
def test_halves_match_on_the_extraction(cell, expected):
    assert (ROOT / "build" / "gds" / f"{cell}.gds").exists(), "run make layout first"
    done = subprocess.run([shutil.which("signoff") or "signoff", "extract", "signoff/notch1m.toml", cell],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    rows, passed = mirror.check(ROOT / "build" / "extracted" / f"{cell}.spice")
    assert {(net, partner) for net, partner, *_ in rows} == expected
    assert passed
