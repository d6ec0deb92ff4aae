import dataclasses
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from vantage_notch import benchdeck, bias, biasbench, corners, design, sizing
from vantage_notch.restore import restore
from vantage_notch.transconductor import read_size

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
CHOSEN = design.read(ROOT / "specs" / "notch1m.toml")
MIDDLE = len(CHOSEN.bias.codes) // 2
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

COMMITTED = {"tail_a": 2.5e-6, "string_v": 0.14, "vcm_v": 1.25}


# the rows of signoff/notch1m.toml hold these figures to 5 % and 10 mV

def test_power_up_figures_just_inside_and_just_past():
    inside = biasbench.errors({"tail_a": 2.5e-6 * 1.0499, "string_v": 0.14 * 0.9501, "vcm_v": 1.2599}, COMMITTED)
    assert inside["tail_error_pct"] < 5 and inside["string_error_pct"] < 5 and inside["vcm_error_mv"] < 10
    past = biasbench.errors({"tail_a": 2.5e-6 * 0.9499, "string_v": 0.14 * 1.0501, "vcm_v": 1.2399}, COMMITTED)
    assert past["tail_error_pct"] > 5 and past["string_error_pct"] > 5 and past["vcm_error_mv"] > 10


def test_the_zero_current_state_is_far_off():
    found = biasbench.errors({"tail_a": 0.0, "string_v": 1e-12, "vcm_v": 1.25}, COMMITTED)
    assert found["tail_error_pct"] == pytest.approx(100) and found["string_error_pct"] == pytest.approx(100)


@pytest.mark.parametrize("measured, expected", [
    ({"tail_a": 2.5e-6, "string_v": 0.14}, COMMITTED),
    ({"tail_a": float("nan"), "string_v": 0.14, "vcm_v": 1.25}, COMMITTED),
    ({"tail_a": 2.5e-6, "string_v": 0.14, "vcm_v": 1.25}, {**COMMITTED, "tail_a": 0.0}),
    ({"tail_a": 2.5e-6, "string_v": 0.14, "vcm_v": 1.25}, {**COMMITTED, "vcm_v": "x"}),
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


def test_power_up_by_hand_needs_a_corner(monkeypatch):
    for name in benchdeck.SIGNOFF_VARIABLES + ("SIGNOFF_SEED",):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(benchdeck.BenchError, match="--corner is needed"):
        benchdeck.setting(SimpleNamespace(), ROOT / "cells" / "bias.spice", ROOT / "build" / "powerup")


def test_power_up_errors_are_bench_errors():
    assert issubclass(biasbench.PowerUpError, benchdeck.BenchError)


def test_ramp_deck_discharges_every_node():
    size = bias.read_bias_size(SIZES)
    loads = biasbench.loads_of(read_size(SIZES), CHOSEN.bias_cell)
    text = biasbench.ramp_deck("* header", "/x/bias.spice", 1.8, 1e-6, loads, size)
    assert "uic" in text and "pwl(0 0 1e-06 1.8)" in text
    assert "\nop\n" not in text
    ports = " ".join("0" if port == "vss" else port for port in bias.bias_ports(size))
    assert f"\nXbias {ports} bias\n" in text
    assert f"ctrl2_{size.codes - 1}" in ports and "istr" not in text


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
    assert biasbench.committed(SIZES, "tt")["supply_a"] <= CHOSEN.study.bias_current


def test_every_res_xhigh_po_of_the_cell_is_restored():
    size = bias.read_bias_size(SIZES)
    text = bias.bias_spice(size, "a test")
    bodies = sum(1 for line in text.splitlines() if "sky130_fd_pr__res_xhigh_po" in line)
    # RS, RU, RL and RO in bodies of at most SEGMENT_L, then one string per chain
    folded = sum(math.ceil(length / bias.SEGMENT_L - 1e-9) for length in
                 (size.string_resistor_l, size.vcm_upper_l, size.vcm_lower_l, size.ocm_l))
    # and each string: vgate and code 0 folded alike, then one body per step
    strings = sum(math.ceil(length / bias.SEGMENT_L - 1e-9) for length in (size.vgate_l, size.code0_l))
    assert bodies == folded + 2 * (strings + len(size.step_l))
    restored = restore(text)
    assert restored.count("\nRrestore_body_") == bodies


def test_bias_size_follows_the_tail_and_the_common_mode():
    size = read_size(SIZES)
    committed = bias.read_bias_size(SIZES)
    found = sizing.bias_size(CHOSEN, size, (committed.vgate_l, committed.code0_l, committed.step_l), committed.ocm_l)
    assert (found.diode_w, found.diode_l) == (size.tail_w, size.tail_l)
    assert found.vcm_upper_l + found.vcm_lower_l == pytest.approx(CHOSEN.bias_cell.vcm_divider_l, abs=0.02)
    assert found == dataclasses.replace(committed, step_l=tuple(committed.step_l))


def test_bias_size_copies_gm_unit_and_the_law():
    size = read_size(SIZES)
    found = sizing.bias_size(CHOSEN, size)
    assert found.ocm_l == sizing.PLACEHOLDER_L
    assert (found.vgate_l, found.code0_l, found.step_l) == sizing.string_lengths(CHOSEN, sizing.PLACEHOLDER_STRING_A,
                                                                                 sizing.PLACEHOLDER_LAW)
    assert found.follower_w * found.follower_stack == pytest.approx(size.pair_w, abs=1e-3)
    assert (found.follower_l, found.follower_stack) == (size.pair_l, size.pair_fingers)
    assert (found.replica_w, found.replica_l) == (size.tune_w, size.tune_l)
    assert found.codes == len(CHOSEN.bias.codes) and found.middle_code == CHOSEN.bias.middle_code


def test_sizes_file_gives_back_the_bias_size():
    committed = bias.read_bias_size(SIZES)
    assert isinstance(committed.step_l, tuple)
    assert committed == sizing.bias_size(CHOSEN, read_size(SIZES), (committed.vgate_l, committed.code0_l,
                                                                     committed.step_l), committed.ocm_l)
    hash(committed)


@pytest.mark.parametrize("field, value, message", [
    ("pair_ratio", 0, "pair_ratio must be a whole number"),
    ("mirror_stack", 1.5, "mirror_stack must be a whole number"),
    ("pair_w", -1.0, "pair_w must be positive"),
    ("string_mirror_w", 0.3, "at least 0.42"),
    ("follower_w", 0.3, "at least 0.42"),
    ("gm1_well", "nokit", "gm1_well must be isolated or substrate"),
    ("step_l", (), "step_l must be a list of positive lengths"),
    ("step_l", (3.2, 0.0), "step_l must be a list of positive lengths"),
    ("step_l", (3.2, "long"), "step_l must be a list of positive lengths"),
    ("vgate_l", 0.0, "vgate_l must be positive"),
    ("middle_code", 32, "middle_code must be a code of the string"),
    ("middle_code", -1, "middle_code must be a code of the string"),
])
def test_bad_bias_sizes_are_refused(field, value, message):
    size = bias.read_bias_size(SIZES)
    with pytest.raises(ValueError, match=message):
        bias.bias_spice(bias.BiasSize(**{**size.__dict__, field: value}), "a test")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("cell") / "bias_schematic.spice"
    path.write_text(bias.bias_spice(bias.read_bias_size(SIZES), "a test"))
    return path


def operating(netlist, folder, corner, vdd=None):
    loads = biasbench.loads_of(read_size(SIZES), CHOSEN.bias_cell)
    return biasbench.operating(bias.read_bias_size(SIZES), loads, corner, netlist, folder, vdd)


def overdrive(values, chain, index=MIDDLE):
    return values[f"c{chain}_code{index}"] - values[f"c{chain}_rg"]


@pytest.fixture(scope="module")
def typical(netlist, tmp_path_factory):
    return operating(netlist, tmp_path_factory.mktemp("tt"), corners.by_name("tt"))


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
    assert values["string_v"] == pytest.approx(biasbench.committed(SIZES, "tt")["string_v"], rel=1e-4)
    # the span holds string_a across its units of like resistors
    assert values["string_v"] == pytest.approx(CHOSEN.bias.codes[-1] - CHOSEN.bias.fixed_overdrive, rel=0.02)
    # the resistor holds about V_T ln(K), a little more in this kit's models
    delta = bias.thermal_voltage(300.15) * math.log(size.string_pair_ratio)
    assert 1.0 < values["resistor_v"] / delta < 1.4


def test_every_current_source_has_headroom_at_tt(typical):
    _, devices, margins = typical
    assert set(margins) == set(bias.current_sources(bias.read_bias_size(SIZES)))
    assert bias.worst(margins)[1] > 0


def test_a_garbled_netlist_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "bias.spice"
    ports = " ".join(bias.bias_ports(bias.read_bias_size(SIZES)))
    netlist.write_text(f".subckt bias {ports}\nXM1 vbn vbn vss vss nomodel w=1 l=1\n.ends bias\n")
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.by_name("tt")))
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(name, value)
    loads = biasbench.loads_of(read_size(SIZES), CHOSEN.bias_cell)
    setting = benchdeck.setting(SimpleNamespace(), netlist, tmp_path)
    with pytest.raises(Exception) as failure:
        biasbench.run(1e-6, SIZES, loads, setting)
    assert isinstance(failure.value, (biasbench.PowerUpError, sizing.cellbench.ngspice.SimulationError))


def test_three_instances_on_the_bias_cell_at_tt(tmp_path):
    """Second simulation: Gm1, Gm2 and Gm3 on the bias cell at every code tap."""
    size, cell = read_size(SIZES), bias.read_bias_size(SIZES)
    cells = benchdeck.write_cells(size, tmp_path / "cells", bias=cell)
    result = sizing.cellbench.run_units_on_bias(size, cell, corners.by_name("tt"), tmp_path / "tt", cells, CHOSEN,
                                                codes_only=True)
    assert all(b > a for a, b in zip(result.gm2, result.gm2[1:]))
    # M9 and M10 are tuned on the bias cell, so Gm2 meets the unit Gm there
    assert result.gm_middle == pytest.approx(CHOSEN.targets.unit_gm_siemens, rel=CHOSEN.sizing.tune_tolerance)
    low, high = sizing.spread.ratio_range({"tt": result.gm1}, {"tt": result.gm2})
    tolerance = CHOSEN.study.gm1_tolerance
    assert 1 - tolerance <= low <= high <= 1 + tolerance
    committed = biasbench.committed(SIZES, "tt")["supply_a"]
    for supply in result.bias_at_codes:
        assert supply == pytest.approx(committed, rel=0.02)
        assert supply <= CHOSEN.study.bias_current


def test_taps_give_the_law_at_tt(typical):
    """At T0 every tap sits its code's overdrive above the replica's gate, and vgate the fixed one."""
    values, _, _ = typical
    for chain in bias.CHAINS:
        for index, code in enumerate(CHOSEN.bias.codes):
            assert overdrive(values, chain, index) == pytest.approx(code, rel=0.01)
        assert values[f"c{chain}_vgate"] - values[f"c{chain}_rg"] == pytest.approx(
            CHOSEN.bias.fixed_overdrive, rel=0.01)
    assert values["ocm"] == pytest.approx(CHOSEN.operating.output_cm, abs=2e-3)


def test_committed_lengths_come_from_the_calibration(tmp_path):
    found = sizing.sized_bias(CHOSEN, read_size(SIZES), tmp_path)
    committed = bias.read_bias_size(SIZES)
    assert (found.vgate_l, found.code0_l, found.step_l, found.ocm_l) == (committed.vgate_l, committed.code0_l,
                                                                        committed.step_l, committed.ocm_l)


def test_every_chain_node_clears_the_rail_at_tt(typical):
    values, _, _ = typical
    size = bias.read_bias_size(SIZES)
    labels = sizing.rail_nodes(size)
    assert len(labels) == len(bias.CHAINS) * (2 + size.codes)
    rails = bias.rail_margins({label: values[label] for label in labels}, 1.8, CHOSEN.bias_cell.rail_margin)
    assert bias.worst(rails)[1] > 0


def test_middle_overdrive_is_ptat(netlist, typical, tmp_path):
    values = {27.0: typical[0]}
    for temp in (-40.0, 125.0):
        corner = corners.Corner(f"tt_{temp:g}", "tt", 1.8, temp)
        values[temp] = operating(netlist, tmp_path / f"{temp:g}", corner)[0]
    for chain in bias.CHAINS:
        per_kelvin = [overdrive(values[temp], chain) / (temp + 273.15) for temp in values]
        assert max(per_kelvin) / min(per_kelvin) - 1 < 0.03


def test_middle_overdrive_is_free_of_the_resistor_corner(netlist, tmp_path):
    low, high = (operating(netlist, tmp_path / res, corners.Corner(f"tt_{res}", "tt", 1.8, 27.0, res, res))[0]
                 for res in ("low", "high"))
    for chain in bias.CHAINS:
        assert overdrive(low, chain) == pytest.approx(overdrive(high, chain), rel=0.02)


@pytest.fixture(scope="module")
def hot_and_low(netlist, tmp_path_factory):
    """ff_hot at the lowest core supply, where the string sources have the least room."""
    return operating(netlist, tmp_path_factory.mktemp("ff_hot"), corners.by_name("ff_hot"), 1.62)


def test_chain_nodes_clear_the_rail_at_ff_hot_and_1v62(hot_and_low):
    values, _, _ = hot_and_low
    labels = sizing.rail_nodes(bias.read_bias_size(SIZES))
    rails = bias.rail_margins({label: values[label] for label in labels}, 1.62, CHOSEN.bias_cell.rail_margin)
    assert bias.worst(rails)[1] > 0


@pytest.mark.xfail(strict=True, reason="design: MP11, chain 1's string source, has -9 mV of headroom at ff_hot, "
                                       "1.62 V (doc/notch1m_sizing.txt, least headroom column)")
def test_every_current_source_has_headroom_at_ff_hot_and_1v62(hot_and_low):
    _, _, margins = hot_and_low
    assert bias.worst(margins)[1] > 0


def test_bias_sizes_missing_garbled_or_with_wrong_keys_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    assert isinstance(bias.read_bias_size(SIZES).step_l, tuple)
    with pytest.raises(ValueError, match="cannot read bias sizes"):
        bias.read_bias_size(tmp_path / "none.toml")
    path.write_text("[bias\n")
    with pytest.raises(ValueError, match="cannot read bias sizes"):
        bias.read_bias_size(path)
    path.write_text(SIZES.read_text().replace("[bias]", "[biasing]"))
    with pytest.raises(ValueError, match=r"\[bias\] is missing or has wrong keys"):
        bias.read_bias_size(path)
    path.write_text(SIZES.read_text().replace("\nocm_ratio =", "\nocm_share ="))
    with pytest.raises(ValueError, match="wrong keys"):
        bias.read_bias_size(path)
