import math
import tomllib
from pathlib import Path

import pytest

from vantage_notch import bias, biasbench, corners, design, sizing
from vantage_notch.restore import restore
from vantage_notch.transconductor import read_size

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
CHOSEN = design.read(ROOT / "specs" / "notch1m.toml")
HOT = 398.15
FLOOR = 4 * bias.thermal_voltage(HOT)     # 0.137 V


# HEADROOM CHECK

def test_four_thermal_voltages_at_125_c():
    assert FLOOR == pytest.approx(0.1372, abs=1e-4)


def test_headroom_just_inside_and_just_past():
    margins = bias.headroom({"inside": {"vds": FLOOR + 1e-4, "vdsat": 0.05},
                             "past": {"vds": FLOOR - 1e-4, "vdsat": 0.05}}, HOT)
    assert margins["inside"] == pytest.approx(1e-4, abs=1e-9)
    assert margins["past"] == pytest.approx(-1e-4, abs=1e-9)


def test_headroom_takes_vdsat_where_it_is_larger():
    margins = bias.headroom({"strong": {"vds": 0.30, "vdsat": 0.31}}, HOT)
    assert margins["strong"] == pytest.approx(-0.01)
    # a PMOS gives negative voltages, which count by magnitude
    assert bias.headroom({"p": {"vds": -0.5, "vdsat": -0.2}}, HOT)["p"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_source_in_both_orders(order):
    margins = {"a": 0.20, "b": 0.05}
    assert bias.worst({name: margins[name] for name in order}) == ("b", 0.05)


@pytest.mark.parametrize("devices", [
    {},
    {"m": {"vds": 0.5}},
    {"m": {"vds": "fast", "vdsat": 0.1}},
    {"m": {"vds": float("nan"), "vdsat": 0.1}},
    {"m": None},
])
def test_garbled_device_values_fail(devices):
    with pytest.raises(ValueError):
        bias.headroom(devices, HOT)


def test_no_margin_to_compare_fails():
    with pytest.raises(ValueError):
        bias.worst({})


# POWER-UP FIGURES

COMMITTED = {"tail_a": 2.5e-6, "string_a": 0.25e-6, "vcm_v": 1.25}


# the rows of signoff/notch1m.toml hold these figures to 5 % and 10 mV

def test_power_up_figures_just_inside_and_just_past():
    inside = biasbench.errors({"tail_a": 2.5e-6 * 1.0499, "string_a": 0.25e-6 * 0.9501, "vcm_v": 1.2599}, COMMITTED)
    assert inside["tail_error_pct"] < 5 and inside["string_error_pct"] < 5 and inside["vcm_error_mv"] < 10
    past = biasbench.errors({"tail_a": 2.5e-6 * 0.9499, "string_a": 0.25e-6 * 1.0501, "vcm_v": 1.2399}, COMMITTED)
    assert past["tail_error_pct"] > 5 and past["string_error_pct"] > 5 and past["vcm_error_mv"] > 10


def test_the_zero_current_state_is_far_off():
    found = biasbench.errors({"tail_a": 0.0, "string_a": 1e-15, "vcm_v": 1.25}, COMMITTED)
    assert found["tail_error_pct"] == pytest.approx(100) and found["string_error_pct"] == pytest.approx(100)


@pytest.mark.parametrize("measured, expected", [
    ({"tail_a": 2.5e-6, "string_a": 0.25e-6}, COMMITTED),
    ({"tail_a": float("nan"), "string_a": 0.25e-6, "vcm_v": 1.25}, COMMITTED),
    ({"tail_a": 2.5e-6, "string_a": 0.25e-6, "vcm_v": 1.25}, {**COMMITTED, "tail_a": 0.0}),
    ({"tail_a": 2.5e-6, "string_a": 0.25e-6, "vcm_v": 1.25}, {**COMMITTED, "vcm_v": "x"}),
])
def test_garbled_power_up_values_fail(measured, expected):
    with pytest.raises(biasbench.PowerUpError):
        biasbench.errors(measured, expected)


def test_committed_values_need_the_corner(tmp_path):
    assert biasbench.committed(SIZES, "ss_cold")["tail_a"] > 0
    with pytest.raises(biasbench.PowerUpError, match="no operating values for corner 'nocorner'"):
        biasbench.committed(SIZES, "nocorner")
    (tmp_path / "bad.toml").write_text("[operating\n")
    with pytest.raises(biasbench.PowerUpError, match="cannot read"):
        biasbench.committed(tmp_path / "bad.toml", "tt")
    with pytest.raises(biasbench.PowerUpError, match="cannot read"):
        biasbench.committed(tmp_path / "none.toml", "tt")


def test_power_up_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(biasbench.PowerUpError, match="not run by signoff"):
        biasbench.environment()


def test_ramp_deck_discharges_every_node():
    loads = biasbench.loads_of(read_size(SIZES), CHOSEN.bias_cell)
    text = biasbench.ramp_deck("* header", "/x/bias.spice", 1.8, 1e-6, loads)
    assert "uic" in text and "pwl(0 0 1e-06 1.8)" in text
    assert "\nop\n" not in text


# THE CELL

def test_committed_operating_values_cover_every_corner():
    data = tomllib.loads(SIZES.read_text())
    assert set(data["operating"]) == {corner.name for corner in corners.read(ROOT / "signoff" / "notch1m.limits.toml")}


def test_vcm_divider_against_the_hand_ratio():
    size = bias.read_bias_size(SIZES)
    ratio = size.vcm_lower_l / (size.vcm_upper_l + size.vcm_lower_l)
    assert ratio * CHOSEN.supply == pytest.approx(CHOSEN.operating.core_cm, abs=1e-3)
    for corner in corners.read(ROOT / "signoff" / "notch1m.limits.toml"):
        vcm = biasbench.committed(SIZES, corner.name)["vcm_v"]
        # the heads add a little to both halves, so vcm sits within 1 mV of the length ratio
        assert vcm == pytest.approx(CHOSEN.operating.core_cm, abs=1e-3)


def test_bias_budget_of_this_part():
    for corner in ("tt",):
        assert biasbench.committed(SIZES, corner)["supply_a"] <= 3.5e-6


def test_every_res_xhigh_po_of_the_cell_is_restored():
    text = (ROOT / "cells" / "bias.spice").read_text()
    bodies = sum(1 for line in text.splitlines() if "sky130_fd_pr__res_xhigh_po" in line)
    assert bodies == 3
    assert restore(text) != text


def test_bias_size_follows_the_tail_and_the_common_mode():
    size = read_size(SIZES)
    found = sizing.bias_size(CHOSEN, size)
    assert (found.diode_w, found.diode_l) == (size.tail_w, size.tail_l)
    assert found.vcm_upper_l + found.vcm_lower_l == pytest.approx(CHOSEN.bias_cell.vcm_divider_l, abs=0.02)
    assert found == bias.read_bias_size(SIZES)


@pytest.mark.parametrize("field, value, message", [
    ("pair_ratio", 0, "pair_ratio must be a whole number"),
    ("mirror_stack", 1.5, "mirror_stack must be a whole number"),
    ("pair_w", -1.0, "pair_w must be positive"),
    ("string_mirror_w", 0.3, "at least 0.42"),
])
def test_bad_bias_sizes_are_refused(field, value, message):
    size = bias.read_bias_size(SIZES)
    with pytest.raises(ValueError, match=message):
        bias.bias_spice(bias.BiasSize(**{**size.__dict__, field: value}), "a test")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    size = bias.read_bias_size(SIZES)
    loads = biasbench.loads_of(read_size(SIZES), CHOSEN.bias_cell)
    return biasbench.operating(size, loads, corners.by_name("tt"), ROOT / "cells" / "bias.spice",
                               tmp_path_factory.mktemp("tt"))


def test_tail_current_against_the_mirror_ratio(typical):
    """Hand: a reference branch times the branches into the diode times the diode's stack."""
    values, _, _ = typical
    size = bias.read_bias_size(SIZES)
    hand = values["branch_a"] * size.tail_branches * size.diode_stack
    assert values["tail_a"] == pytest.approx(hand, rel=0.10)
    assert values["tail_a"] == pytest.approx(biasbench.committed(SIZES, "tt")["tail_a"], rel=1e-4)


def test_string_current_against_ohms_law(typical):
    """Hand: the voltage on the reference resistor over its body at 2 kOhm/sq, heads left out."""
    values, _, _ = typical
    size = bias.read_bias_size(SIZES)
    hand = values["resistor_v"] / (2000.0 * size.string_resistor_l / size.resistor_w)
    assert values["string_a"] == pytest.approx(hand, rel=0.10)
    # the resistor holds about V_T ln(K), a little more in this kit's models
    delta = bias.thermal_voltage(300.15) * math.log(size.string_pair_ratio)
    assert 1.0 < values["resistor_v"] / delta < 1.4


def test_every_current_source_has_headroom_at_tt(typical):
    _, devices, margins = typical
    assert set(margins) == set(bias.current_sources(bias.read_bias_size(SIZES)))
    assert bias.worst(margins)[1] > 0


def test_a_garbled_netlist_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias vbn istr vcm vdd vss\nXM1 vbn vbn vss vss nomodel w=1 l=1\n.ends bias\n")
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.by_name("tt")))
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(name, value)
    loads = biasbench.loads_of(read_size(SIZES), CHOSEN.bias_cell)
    with pytest.raises(Exception) as failure:
        biasbench.run(1e-6, SIZES, loads)
    assert isinstance(failure.value, (biasbench.PowerUpError, sizing.cellbench.ngspice.SimulationError))


def test_tail_current_in_the_cell_against_the_bias_bench(tmp_path):
    """Second simulation: the gm_unit bench on the bias cell carries the committed tail current."""
    size = read_size(SIZES)
    cells = sizing.write_cells(size, tmp_path / "cells", bias=bias.read_bias_size(SIZES))
    core = CHOSEN.operating.core_cm
    result = sizing.cellbench.run_gm_unit(size, CHOSEN.bias, corners.by_name("tt"), tmp_path / "tt", cells,
                                          core, core, tail="bias", string_top=CHOSEN.bias_cell.string_top)
    committed = biasbench.committed(SIZES, "tt")
    assert result.devices["m3"]["id"] == pytest.approx(committed["tail_a"], rel=0.02)
    assert result.bias_supply == pytest.approx(committed["supply_a"], rel=0.05)
    assert result.supply == pytest.approx(result.cell_supply + result.bias_supply / 4)


def test_string_top_is_free_of_the_resistor_corner(tmp_path):
    size = bias.read_bias_size(SIZES)
    netlist = ROOT / "cells" / "bias.spice"
    low, _ = biasbench.string_point(size, "tt", "low", 27.0, netlist, tmp_path / "low", 1.8)
    high, _ = biasbench.string_point(size, "tt", "high", 27.0, netlist, tmp_path / "high", 1.8)
    hot, tap = biasbench.string_point(size, "tt", "typ", 125.0, netlist, tmp_path / "hot", 1.8)
    assert low == pytest.approx(high, rel=0.01)
    # proportional to absolute temperature: 398.15 K against 300.15 K
    assert hot / low == pytest.approx(398.15 / 300.15, rel=0.02)
    assert tap / hot == pytest.approx(0.5, abs=1e-3)


def test_power_up_at_tt_stands_in_for_the_signoff_rows(tmp_path, monkeypatch):
    """Our own power-up check: a 1 us ramp at tt reaches the committed values."""
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.by_name("tt")))
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(ROOT / "cells" / "bias.spice")), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    loads = biasbench.loads_of(read_size(SIZES), CHOSEN.bias_cell)
    figures = biasbench.run(1e-6, SIZES, loads)
    assert figures["tail_error_pct"] < 5 and figures["string_error_pct"] < 5 and figures["vcm_error_mv"] < 10
    assert figures["tail_a"] > 2e-6
