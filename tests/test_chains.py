import dataclasses
import math
import re
from pathlib import Path

import pytest

from vantage_notch import benchdeck, bias, cellbench, corners, design, ngspice, sizing, spread, transconductor
from vantage_notch.transconductor import read_size

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
SPEC = (ROOT / "specs" / "notch1m.toml").read_text()
CHOSEN = design.read(ROOT / "specs" / "notch1m.toml")
CELL = bias.read_bias_size(SIZES)
NAN = float("nan")


# RAIL RULE

def test_rail_margin_just_inside_and_just_past():
    found = bias.rail_margins({"inside": 1.8 - 0.15 - 1e-4, "past": 1.8 - 0.15 + 1e-4}, 1.8, 0.15)
    assert found["inside"] == pytest.approx(1e-4, abs=1e-9)
    assert found["past"] == pytest.approx(-1e-4, abs=1e-9)


@pytest.mark.parametrize("voltages", [
    {},
    {"c2_top": None},
    {"c2_top": "x"},
    {"c2_top": NAN},
    {"c2_top": float("inf")},
    {"c1_top": 1.4, "c2_top": True},
])
def test_garbled_node_voltages_fail(voltages):
    with pytest.raises(ValueError):
        bias.rail_margins(voltages, 1.8, 0.15)


@pytest.mark.parametrize("order", [("c1_code6", "c2_code6"), ("c2_code6", "c1_code6")])
def test_worst_rail_margin_in_both_orders(order):
    rails = bias.rail_margins({"c1_code6": 1.604, "c2_code6": 1.55}, 1.8, 0.15)
    assert bias.worst({name: rails[name] for name in order}) == ("c1_code6", pytest.approx(0.046))


# STRING UNITS

def test_string_lengths_of_a_hand_case():
    # 0.2 uA and 1 kOhm plus 3 kOhm per um: vgate 0.1 V is 500 kOhm, code 0 0.03 V more is 150 kOhm, and the
    # steps of 2.3 and 6 mV are 11.5 and 30 kOhm
    design = dataclasses.replace(CHOSEN, bias=dataclasses.replace(CHOSEN.bias, codes=(0.13, 0.1323, 0.1383),
                                                                    middle_code=1))
    vgate_l, code0_l, steps = sizing.string_lengths(design, 0.2e-6, (1000.0, 3000.0))
    assert steps == (pytest.approx(10.5 / 3), pytest.approx(29 / 3))
    assert vgate_l == pytest.approx((500e3 - 3 * 1000.0) / 3000.0, abs=0.01)
    assert code0_l == pytest.approx((150e3 - 3 * 1000.0) / 3000.0, abs=0.01)


def test_a_step_too_short_for_its_heads_fails():
    design = dataclasses.replace(CHOSEN, bias=dataclasses.replace(CHOSEN.bias, codes=(0.13, 0.1301), middle_code=1))
    with pytest.raises(sizing.SizingError, match="shorter than"):
        sizing.string_lengths(design, 0.2e-6, (1000.0, 3000.0))
    with pytest.raises(sizing.SizingError, match="cannot set its taps"):
        sizing.string_lengths(CHOSEN, 0.0, (1000.0, 3000.0))


def spec_with(key, value):
    """The specification with one key's value replaced, its comment kept."""
    text, count = re.subn(rf"^{key} = [^#\n]*?([ \t]*(#.*)?)$", rf"{key} = {value}\1", SPEC, flags=re.M)
    assert count == 1
    return text


@pytest.mark.parametrize("key, value, message", [
    ("fixed_overdrive_v", f"{CHOSEN.bias.codes[0]:g}", "fixed_overdrive_v must lie below code 0"),
    ("gm1_well", '"nokit"', "gm1_well must be one of isolated, substrate, got 'nokit'"),
    ("codes_v", "[" + ", ".join(f"{code:g}" for code in CHOSEN.bias.codes[1:]) + "]",
     "codes_v must be 32 rising positive overdrives"),
    ("codes_v", "[" + ", ".join(f"{code:g}" for code in CHOSEN.bias.codes[:-1]) + ", 0.2339]",
     "codes_v must be 32 rising positive overdrives"),
    ("middle_code", "32", "middle_code must be a code from 0 to 31, got 32"),
    ("rail_margin_v", "-0.01", "rail_margin_v of -0.01 V is outside 0 V to 0.9 V"),
])
def test_bad_bias_cell_choices_are_refused(tmp_path, key, value, message):
    path = tmp_path / "notch1m.toml"
    path.write_text(spec_with(key, value))
    with pytest.raises(design.SpecError, match=re.escape(message)):
        design.read(path)


# COVERAGE OF THE CODE RANGE

TT_GM = {"tt": [20e-6, 25e-6, 31e-6]}
TT_CAP = {"tt": 200e-15}
SPREAD = (0.97, 1.04)


def test_coverage_of_a_hand_case():
    found = spread.coverage(TT_GM, TT_CAP, 25e-6, SPREAD, 0.03, 0.02)
    assert found.need["tt"] == pytest.approx((24.25e-6, 26e-6))
    assert found.reach["tt"] == (20e-6, 31e-6)
    # 24.25 uS may be met from up to 3 % above, 26 uS from up to 3 % below
    assert found.low_margin["tt"] == pytest.approx(24.25 * 1.03 / 20 - 1)
    assert found.high_margin["tt"] == pytest.approx(31 / (26 * 0.97) - 1)
    # 31 steps of equal ratio from 20 to 31 uS, 1.42 % each
    assert found.largest_step == pytest.approx(math.exp(math.log(31 / 20) / 31) - 1)
    assert found.steps == 31
    assert found.covered and found.passes


@pytest.mark.parametrize("share, covered", [(1.0001, True), (0.9999, False)])
def test_coverage_at_the_high_end(share, covered):
    top = 26e-6 * 0.97 * share
    found = spread.coverage({"tt": [20e-6, 25e-6, top]}, TT_CAP, 25e-6, SPREAD, 0.03, 0.02)
    assert (found.high_margin["tt"] >= 0) == covered
    assert found.covered == covered and found.passes == covered


@pytest.mark.parametrize("share, covered", [(0.9999, True), (1.0001, False)])
def test_coverage_at_the_low_end(share, covered):
    bottom = 24.25e-6 * 1.03 * share
    found = spread.coverage({"tt": [bottom, 25e-6, 31e-6]}, TT_CAP, 25e-6, SPREAD, 0.03, 0.02)
    assert (found.low_margin["tt"] >= 0) == covered
    assert found.covered == covered


@pytest.mark.parametrize("share, passes", [(1.0001, True), (0.9999, False)])
def test_step_limit_just_inside_and_just_past(share, passes):
    step = math.exp(math.log(31 / 20) / 31) - 1
    found = spread.coverage(TT_GM, TT_CAP, 25e-6, SPREAD, 0.03, step * share)
    assert found.covered and found.passes == passes


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_coverage_in_both_orders(order):
    gm = {"tt": [20e-6, 25e-6, 31e-6], "ss_hot": [22e-6, 26e-6, 33e-6]}
    cap = {"tt": 200e-15, "ss_hot": 210e-15}
    found = spread.coverage({name: gm[name] for name in order}, {name: cap[name] for name in reversed(order)},
                            25e-6, SPREAD, 0.03, 0.02)
    # ss_hot's MiM is 5 % larger, so it needs 5 % more Gm
    assert found.need["ss_hot"] == pytest.approx((24.25e-6 * 1.05, 26e-6 * 1.05))
    assert found.high_margin["ss_hot"] == pytest.approx(33 / (26 * 1.05 * 0.97) - 1)
    assert found.low_margin["tt"] == pytest.approx(24.25 * 1.03 / 20 - 1)
    # each tap interval is graded for the corner that spreads most there
    spans = math.log(25 / 20) + math.log(33 / 26)
    assert found.largest_step == pytest.approx(math.exp(spans / 31) - 1)


@pytest.mark.parametrize("gm, cap, mismatch, message", [
    ({"tt": [31e-6, 25e-6, 20e-6]}, TT_CAP, SPREAD, "does not rise with the code"),
    ({"tt": [20e-6, 25e-6, 25e-6]}, TT_CAP, SPREAD, "does not rise with the code"),
    (TT_GM, TT_CAP, (1.01, 1.04), "must bracket 1"),
    (TT_GM, TT_CAP, (0.97, 0.99), "must bracket 1"),
    (TT_GM, {"tt": 0.0}, SPREAD, "must be positive"),
    (TT_GM, {"tt": -200e-15}, SPREAD, "must be positive"),
    ({"tt": [20e-6, 0.0, 31e-6]}, TT_CAP, SPREAD, "must be positive"),
    ({"tt": [20e-6, "x", 31e-6]}, TT_CAP, SPREAD, "must be positive"),
    ({"tt": [20e-6, NAN, 31e-6]}, TT_CAP, SPREAD, "must be positive"),
    (TT_GM, {"tt": 200e-15, "ss_hot": 210e-15}, SPREAD, "same corners"),
    ({**TT_GM, "ss_hot": [22e-6, 33e-6]}, {**TT_CAP, "ss_hot": 210e-15}, SPREAD, "same two or more code taps"),
    ({"tt": [25e-6]}, TT_CAP, SPREAD, "same two or more code taps"),
    ({"ss_hot": [20e-6, 31e-6]}, {"ss_hot": 210e-15}, SPREAD, "no tt corner"),
    ({}, {}, SPREAD, "same corners"),
])
def test_garbled_coverage_inputs_fail(gm, cap, mismatch, message):
    with pytest.raises(spread.StudyError, match=message):
        spread.coverage(gm, cap, 25e-6, mismatch, 0.03, 0.02)


@pytest.mark.parametrize("value", ["x", None])
def test_a_capacitance_that_is_no_number_fails(value):
    with pytest.raises(spread.StudyError):
        spread.coverage(TT_GM, {"tt": value}, 25e-6, SPREAD, 0.03, 0.02)


# TRIM LIMITS

def test_trim_limits_of_the_specification():
    window, step = spread.trim_limits(ROOT / "signoff" / "notch1m.limits.toml")
    assert window == pytest.approx(0.03) and step == pytest.approx(0.02)


WINDOW = '[[spec]]\nname = "notch_trimmed"\nmin = 970\nmax = 1030\n'
STEP = '[[spec]]\nname = "trim_step"\nmax = 2\n'


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "notch_depth"\nmin = 20\n',
    WINDOW,
    STEP,
    WINDOW.replace("max = 1030", 'max = "fast"') + STEP,
    WINDOW.replace("min = 970\n", "") + STEP,
    WINDOW.replace("min = 970", "min = 1040") + STEP,
    WINDOW + STEP.replace("max = 2", "max = 0"),
    "[[spec]\n",
])
def test_garbled_trim_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spread.StudyError):
        spread.trim_limits(path)


def test_unreadable_trim_limits_fail(tmp_path):
    with pytest.raises(spread.StudyError, match="cannot read"):
        spread.trim_limits(tmp_path / "none.toml")
    with pytest.raises(spread.StudyError, match="cannot read"):
        spread.trim_limits(tmp_path)


@pytest.mark.parametrize("text", ["spec = 1\n", 'spec = ["x"]\n'])
def test_a_spec_that_is_no_table_list_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spread.StudyError):
        spread.trim_limits(path)


# MISMATCH AND GM1 RATIO

def test_notch_factors_of_a_hand_case():
    # sqrt(Gm2 Gm3) of 20, 25 and 30 uS against their mean of 25 uS
    found = spread.notch_factors([(16e-6, 25e-6), (25e-6, 25e-6), (36e-6, 25e-6)])
    assert found == pytest.approx([0.8, 1.0, 1.2])


@pytest.mark.parametrize("samples", [
    [(25e-6, 25e-6)],
    [(25e-6, 25e-6), (0.0, 25e-6)],
    [(25e-6, 25e-6), (25e-6, -25e-6)],
    [(25e-6, 25e-6), ("x", 25e-6)],
    [(25e-6, 25e-6), (25e-6, NAN)],
    [(25e-6, 25e-6), (None, 25e-6)],
])
def test_garbled_samples_fail(samples):
    with pytest.raises(spread.StudyError):
        spread.notch_factors(samples)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_ratio_range_in_both_orders(order):
    gm1 = {"tt": [20e-6, 26e-6], "ss_hot": [30e-6, 33e-6]}
    gm2 = {"tt": [20e-6, 25e-6], "ss_hot": [31e-6, 33e-6]}
    low, high = spread.ratio_range({name: gm1[name] for name in order}, {name: gm2[name] for name in order})
    assert low == pytest.approx(30 / 31) and high == pytest.approx(26 / 25)


@pytest.mark.parametrize("gm1, gm2, message", [
    ({"tt": [20e-6, 26e-6]}, {"tt": [20e-6]}, "different numbers of codes"),
    ({"tt": [20e-6]}, {"ss_hot": [20e-6]}, "same corners"),
    ({}, {}, "same corners"),
])
def test_unmatched_ratio_inputs_fail(gm1, gm2, message):
    with pytest.raises(spread.StudyError, match=message):
        spread.ratio_range(gm1, gm2)


@pytest.mark.parametrize("gm1, gm2", [
    ([20e-6, 26e-6], [0.0, 25e-6]),
    ([-20e-6, 26e-6], [20e-6, 25e-6]),
    ([20e-6, "x"], [20e-6, 25e-6]),
])
def test_garbled_ratio_inputs_fail(gm1, gm2):
    with pytest.raises(spread.StudyError):
        spread.ratio_range({"tt": gm1}, {"tt": gm2})


# CALIBRATION AND SUPPLY

def test_calibrated_ocm_of_a_hand_case():
    first = dataclasses.replace(CELL, ocm_l=20.0)
    # 0.2 V on the replica where 0.35 V is wanted
    assert sizing.calibrated_ocm(CHOSEN, {"ocm": 1.60}, first) == 35.0


@pytest.mark.parametrize("ocm", [1.80, 1.90])
def test_a_drop_that_is_not_positive_fails(ocm):
    with pytest.raises(sizing.SizingError, match="not a positive voltage"):
        sizing.calibrated_ocm(CHOSEN, {"ocm": ocm}, dataclasses.replace(CELL, ocm_l=20.0))


def point(vdd, drive, corner="tt", gate=1.19):
    return sizing.BiasPoint(corner, vdd, {"c2_rg": gate, "c2_code3": gate + drive}, {}, {}, {})


def test_supply_movement_of_a_hand_case():
    points = [point(1.62, 0.160), point(1.8, 0.161), point(1.98, 0.1616), point(1.98, 0.2, corner="ff_hot")]
    assert sizing.overdrive(points[0], "2", 3) == pytest.approx(0.160)
    assert sizing.supply_movement(points, "2", 3, 1.62, 1.98) == pytest.approx(0.01)


def test_supply_movement_needs_both_supplies():
    points = [point(1.62, 0.160), point(1.98, 0.1616, corner="ff_hot")]
    with pytest.raises(sizing.SizingError, match="no operating point at tt and 1.98 V"):
        sizing.supply_movement(points, "2", 3, 1.62, 1.98)


def test_bias_points_cover_each_corner_at_each_supply(tmp_path, monkeypatch):
    def operating(size, loads, corner, netlist, folder, vdd):
        values = {label: 1.0 for label in sizing.rail_nodes(size)}
        values.update(tail_a=2.5e-6, vcm_v=1.25)
        return values, {}, {"MP11": vdd - 1.7}

    monkeypatch.setattr(sizing.biasbench, "operating", operating)
    points = sizing.bias_points(CELL, read_size(SIZES), CHOSEN, tmp_path, jobs=1, supplies=(1.62, 1.98),
                                every_corner=(1.62,))
    names = [corner.name for corner in corners.read()]
    assert [(p.corner, p.vdd) for p in points] == ([(name, 1.8) for name in names] + [(name, 1.62) for name in names]
                                                   + [("tt", 1.98)])
    assert sum(p.nominal for p in points) == len(names)
    assert set(points[0].rails) == set(sizing.rail_nodes(CELL))
    assert points[0].rails["c1_top"] == pytest.approx(1.8 - 0.15 - 1.0)
    assert points[-2].rails["c2_code0"] == pytest.approx(1.62 - 0.15 - 1.0)


# THE BENCH ON THE BIAS CELL

CODES = CELL.codes


def bench_log(count=CODES, gm2="2.5e-05", gm1="2.5e-05", skip=()):
    lines = []
    for _ in range(count):
        lines += ["code_idd = 4.0e-06", "code_bias = 3.6e-06"]
        lines += [line for line in (f"code_gm1 = {gm1}", f"code_gm2 = {gm2}", "code_gm3 = 2.5e-05",
                                    "cap_f = 2.06e-13") if line.split()[0] not in skip]
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    decks = []

    def use(log):
        def run(deck, folder, name="deck.sp"):
            decks.append(deck)
            return ngspice.Run(Path(folder), log)
        monkeypatch.setattr(ngspice, "run", run)
        return cellbench.run_units_on_bias(read_size(SIZES), CELL, corners.by_name("tt"), tmp_path / "tt",
                                           tmp_path / "cells", CHOSEN, codes_only=True)
    use.decks = decks
    return use


def test_bench_on_the_bias_cell_reads_every_code(fake_bench):
    result = fake_bench(bench_log())
    assert result.gm2 == [2.5e-05] * CODES and result.cap == pytest.approx(2.06e-13)
    deck = fake_bench.decks[0]
    ports = " ".join("vddb" if port == "vdd" else "0" if port == "vss" else port for port in bias.bias_ports(CELL))
    assert f"\nXbias {ports} bias\n" in deck
    assert "gm_unit_iso.spice" in deck and " vmid1 vdd1 0 gm_unit_iso\n" in deck


@pytest.mark.parametrize("log, error", [
    ("", benchdeck.BenchError),
    (bench_log(skip=("code_gm1", "code_gm2", "code_gm3")), benchdeck.BenchError),
    (bench_log(skip=("cap_f",)), benchdeck.BenchError),
    (bench_log(count=CODES - 1), benchdeck.BenchError),
    (bench_log(gm2="fast"), ngspice.SimulationError),
    (bench_log(gm2="0"), benchdeck.BenchError),
    (bench_log(gm1="-2.5e-05"), benchdeck.BenchError),
])
def test_missing_or_garbled_bench_output_fails(fake_bench, log, error):
    with pytest.raises(error):
        fake_bench(log)


# NETLISTS

def triode_bodies(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("XM3", "XM7", "XM8", "XM9", "XM10"):
            found[words[0]] = words[4]
    return found


@pytest.mark.parametrize("isolated, name, body", [(True, "gm_unit_iso", "vmid"), (False, "gm_unit", "vss")])
def test_gm_unit_triode_bodies(isolated, name, body):
    text = transconductor.gm_unit_spice(read_size(SIZES), "a test", isolated=isolated)
    assert transconductor.gm_unit_name(isolated) == name
    assert f"\n.subckt {name} {' '.join(transconductor.GM_UNIT_PORTS)}\n" in text
    assert text.endswith(f".ends {name}\n")
    bodies = triode_bodies(text)
    assert [bodies[device] for device in ("XM7", "XM8", "XM9", "XM10")] == [body] * 4
    assert bodies["XM3"] == "vss"


def test_every_chain_has_its_ports():
    ports = bias.bias_ports(CELL)
    assert ports[:2] == ("vbn", "vcm") and ports[-2:] == ("vdd", "vss")
    for chain in bias.CHAINS:
        taps = [port for port in ports if port.startswith(f"ctrl{chain}_")]
        assert taps == [f"ctrl{chain}_{index}" for index in range(CELL.codes)]
        assert ports.index(f"vgate{chain}") == ports.index(taps[0]) - 1
    assert len(ports) == len(set(ports)) == 4 + len(bias.CHAINS) * (1 + CELL.codes)
    assert f"\n.subckt bias {' '.join(ports)}\n" in bias.bias_spice(CELL, "a test")


@pytest.mark.parametrize("chain", bias.CHAINS)
def test_each_string_runs_from_the_gate_through_vgate_and_every_code(chain):
    devices = {device.name: device for device in bias.bias_devices(CELL)[0]}
    bodies = [devices[name] for name in devices if name.startswith(f"RS{chain}_")]
    assert {body.params["w"] for body in bodies} == {CELL.resistor_w}
    nodes = [f"rg{chain}"]
    for body in bodies:
        assert body.nodes[1] == nodes[-1]
        nodes.append(body.nodes[0])
    taps = [node for node in nodes if node.startswith(("vgate", "ctrl"))]
    assert taps == [f"vgate{chain}"] + [f"ctrl{chain}_{index}" for index in range(CELL.codes)]
    steps = bodies[-(CELL.codes - 1):]
    assert [body.params["l"] for body in steps] == list(CELL.step_l)
    assert sum(body.params["l"] for body in bodies[:-(CELL.codes - 1)]) == pytest.approx(CELL.vgate_l + CELL.code0_l)
    source = bias.string_source(CELL, chain)
    assert devices[source].nodes[0] == nodes[-1] == bias.string_nodes(CELL, chain)["top"]
    assert bias.device_kinds(CELL)[source] == "pfet"
    assert source in bias.current_sources(CELL)


def test_a_hand_string():
    size = dataclasses.replace(CELL, vgate_l=130.0, code0_l=20.0, step_l=(3.0, 4.5), middle_code=1)
    found = [(body.name, body.nodes[1], body.nodes[0], body.params["l"]) for body in bias.string_bodies(size, "2", "rg2")]
    assert found == [("RS2_V1", "rg2", "s2v_1", 43.3333), ("RS2_V2", "s2v_1", "s2v_2", 43.3333),
                     ("RS2_V3", "s2v_2", "vgate2", 43.3333), ("RS2_C1", "vgate2", "ctrl2_0", 20.0),
                     ("RS2_1", "ctrl2_0", "ctrl2_1", 3.0), ("RS2_2", "ctrl2_1", "ctrl2_2", 4.5)]


@pytest.mark.parametrize("count, name", [(1, "MP2"), (2, "MP21"), (3, "MP21")])
def test_string_source_follows_the_stack(count, name):
    size = dataclasses.replace(CELL, string_mirror_stack=count)
    assert bias.string_source(size, "2") == name
    assert bias.device_kinds(size)[name] == "pfet" and name in bias.current_sources(size)


def test_string_nodes_of_a_chain():
    nodes = bias.string_nodes(CELL, "1")
    assert (nodes["rg"], nodes["rs"], nodes["vgate"], nodes["code0"]) == ("rg1", "rs1", "vgate1", "ctrl1_0")
    assert nodes["top"] == f"ctrl1_{CELL.codes - 1}"


@pytest.mark.parametrize("well, body", [("isolated", "rs1"), ("substrate", "vss")])
def test_chain_1_replica_body_follows_the_well(well, body):
    devices = {device.name: device for device in bias.bias_devices(dataclasses.replace(CELL, gm1_well=well))[0]}
    assert devices["MC1"].nodes == ("rg1", "rg1", "rs1", body)
    assert devices["MC2"].nodes == ("rg2", "rg2", "rs2", "vss")


def test_committed_cell_isolates_chain_1():
    assert CELL.gm1_well == "isolated"
    assert "\nXMC1 rg1 rg1 rs1 rs1 sky130_fd_pr__nfet_01v8 " in bias.bias_spice(CELL, "a test")


# BENCH HELPERS

def test_selector_picks_one_tap():
    ports = ["ctrl2_0", "ctrl2_1", "ctrl2_2"]
    voltages = {"ctrl2_0": 1.31, "ctrl2_1": 1.32, "ctrl2_2": 1.34}
    expression = cellbench.selector(ports)
    for code, port in enumerate(ports):
        names = {name: name for name in ports + ["sel"]}
        names["u"] = lambda x: 1.0 if x > 0 else 0.0
        names["v"] = lambda node, code=code: code if node == "sel" else voltages[node]
        assert eval(expression, {"__builtins__": {}}, names) == pytest.approx(voltages[port])


def test_output_cm_stand_in_is_the_replica_at_full_scale():
    lines = benchdeck.output_cm_stand_in(CELL).splitlines()
    resistor = lines[0].split()
    assert resistor[1:4] == ["vddo", "ocm", "0"]
    assert resistor[6] == f"l={CELL.ocm_l / CELL.ocm_ratio:.6g}"
    sinks = [line.split() for line in lines[1:]]
    assert len(sinks) == CELL.ocm_ratio * CELL.ocm_stack
    for branch in range(CELL.ocm_ratio):
        series = [words for words in sinks if words[0].startswith(f"XI0_{branch}_")]
        assert len(series) == CELL.ocm_stack
        assert series[0][1] == "ocm" and series[-1][3] == "0"
        assert all(upper[3] == lower[1] for upper, lower in zip(series, series[1:]))
        assert all(words[2] == "vbn" for words in series)


# FOLDED RESISTORS

@pytest.mark.parametrize("length, count", [(60.0, 1), (60.01, 2), (133.0, 3), (1320.76, 23)])
def test_segments_split_a_body_into_equal_pieces_no_longer_than_the_limit(length, count):
    pieces = bias.segments("RX", "top", "bottom", 0.69, length)
    assert len(pieces) == count
    assert all(piece.params["l"] <= bias.SEGMENT_L for piece in pieces)
    assert sum(piece.params["l"] for piece in pieces) == pytest.approx(length, abs=1e-4 * count)
    assert pieces[0].nodes[0] == "top" and pieces[-1].nodes[1] == "bottom"
    assert all(a.nodes[1] == b.nodes[0] for a, b in zip(pieces, pieces[1:]))
