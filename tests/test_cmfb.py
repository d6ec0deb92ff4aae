import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import sizing_run
from vantage_notch import benchdeck, cmfbbench, corners, design, sizing
from vantage_notch.benchdeck import BenchError
from vantage_notch.cli import CELLS, main
from vantage_notch.biquad import solve
from vantage_notch.cmfb import CmfbSize, cmfb_size, cmfb_spice, floating_cl, mim_side, saturated
from vantage_notch.ngspice import SimulationError
from vantage_notch.bias import read_bias_size
from vantage_notch.transconductor import read_size

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "notch1m.toml"
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
GOOD = SPEC.read_text()
CHOSEN = design.read(SPEC)
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_xhigh_po",
       "sky130_fd_pr__cap_mim_m3_1"}


def size(node):
    return cmfb_size(CHOSEN.cmfb, read_size(SIZES), read_bias_size(SIZES), node)


# SCHEMATIC

@pytest.mark.parametrize("name", ["cmfb_x", "cmfb_y"])
def test_cell_holds_only_the_four_kit_devices(name):
    lines = [line for line in CELLS[name](SIZES).spice.splitlines() if line and not line.startswith(("*", "."))]
    assert lines and all(line.startswith("X") for line in lines)
    assert {line.split()[-3] if "=" in line.split()[-1] else line.split()[-1] for line in lines} <= KIT
    assert f".subckt {name} inp inn vcm vbp vbn vdd vss" in CELLS[name](SIZES).spice


@pytest.mark.parametrize("name", ["cmfb_x", "cmfb_y"])
def test_resistor_bodies_are_0p69_wide_and_at_most_60_um(name):
    bodies = re.findall(r"res_xhigh_po w=(\S+) l=(\S+)", CELLS[name](SIZES).spice)
    assert bodies
    assert all(float(w) == 0.69 and float(l) <= 60 for w, l in bodies)
    sense = [line for line in CELLS[name](SIZES).spice.splitlines() if line.startswith("XRP")]
    assert sum(float(line.split("l=")[1]) for line in sense) == pytest.approx(CHOSEN.cmfb.sense_l)


def test_the_two_loops_differ_in_compensation_only():
    x, y = size("x"), size("y")
    shared = [item.name for item in dataclasses.fields(CmfbSize)
              if item.name not in ("degeneration_l", "sense_c", "miller_c", "hold_c", "hold_l")]
    assert all(getattr(x, name) == getattr(y, name) for name in shared)
    assert x.miller_c == 0 and x.sense_c == 0 and x.hold_c > 0
    assert y.miller_c > 0 and y.hold_c == 0


@pytest.mark.parametrize("node", ["x", "y"])
def test_probed_copy_splits_two_nodes_and_is_otherwise_the_cell(node):
    plain = cmfb_spice(size(node), "test", node).splitlines()
    probed = cmfb_spice(size(node), "test", node, probe=True).splitlines()
    assert probed[1] == f".subckt cmfb_{node}_probe inp inn vcm vbp vbn vdd vss vba cm cmg"
    joined = [re.sub(r"\bvba\b", "vbp", re.sub(r"\bcmg\b", "cm", line)) for line in probed[2:]]
    assert joined == [line.replace(f"cmfb_{node}", f"cmfb_{node}_probe") for line in plain[2:]]


def test_mim_just_past_its_least_side_is_refused():
    assert mim_side(2.0e-15 * (2.0 + 0.15) ** 2) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="below the 2 um"):
        mim_side(2.0e-15 * (1.99 + 0.15) ** 2)


def test_unknown_node_is_refused():
    with pytest.raises(ValueError, match="no common-mode loop"):
        cmfb_size(CHOSEN.cmfb, read_size(SIZES), read_bias_size(SIZES), "z")


def test_layout_refuses_a_schematic_only_cell(tmp_path, capsys):
    assert main(["layout", "cmfb_x", "--out", str(tmp_path)]) == 2
    assert "schematic only" in capsys.readouterr().err
    assert main(["netlists", "cmfb_y", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "cmfb_y.spice").read_text() == (ROOT / "cells" / "cmfb_y.spice").read_text()


def test_wrong_kit_is_refused(capsys):
    assert main(["cmfb", "--kit", "nokit"]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("y_miller_c_f = 150.0e-15", "y_miller_c_f = 5.0e-15", "neither 0 nor"),
    ("x_hold_c_f = 4.0e-12", "x_hold_c_f = 0.0", "needs a hold capacitor"),
    ("nmirror_w_um = 1.0", "nmirror_w_um = 0.41", "below the 0.42 um"),
    ("step_v = 0.01", "step_v = 0.2", "no small step"),
    ("phase_margin_deg = 45.0", "phase_margin_deg = 90.0", "cannot be met"),
    ("nmirror_stack = 4", "nmirror_stack = 0", "whole number"),
    ("current_a = 4.0e-6          # both loops, at tt\n", "", "lacks current_a"),
    ("sense_l_um = 990.0", 'sense_l_um = "long"', "must be a number"),
    ("sense_least_ohm = 2.0e6     # each sensing resistor, at every corner\n", "", "lacks sense_least_ohm"),
    ("sense_least_ohm = 2.0e6", 'sense_least_ohm = "2 MOhm"', "must be a number"),
    ("sense_least_ohm = 2.0e6", "sense_least_ohm = 0.0", "must be positive"),
])
def test_bad_cmfb_choices_are_refused(tmp_path, old, new, message):
    assert old in GOOD
    path = tmp_path / "targets.toml"
    path.write_text(GOOD.replace(old, new))
    with pytest.raises(design.SpecError, match=message):
        design.read(path)


def test_saturated_devices_are_the_drain_ends_of_their_stacks():
    assert list(saturated(size("x"))) == ["MA", "MB", "MTA1", "MTB1", "MPA", "MPB", "MPC", "MPD", "MNA1", "MNB1"]
    single = dataclasses.replace(size("y"), tail_stack=1, nmirror_stack=1)
    assert list(saturated(single))[2:4] == ["MTA", "MTB"] and list(saturated(single))[-2:] == ["MNA", "MNB"]
    assert saturated(single)["MPB"] == "sky130_fd_pr__pfet_01v8"


def test_device_vectors_name_the_probed_instances():
    lines = cmfb_spice(size("y"), "test", "y", probe=True).splitlines()
    assert any(line.startswith("XMTA1 ") for line in lines) and any(line.startswith("XMPD ") for line in lines)
    vectors = cmfbbench.saves({node: size(node) for node in "xy"}).split()
    assert len(vectors) == 2 * 10 * len(cmfbbench.QUANTITIES)
    assert "@m.xcy.xmta1.msky130_fd_pr__nfet_01v8[vdsat]" in vectors
    assert "@m.xcx.xmpd.msky130_fd_pr__pfet_01v8[gm]" in vectors


def printed(values):
    def read(name):
        if name not in values:
            raise SimulationError(f"ngspice printed 0 values of '{name}', not one")
        return values[name]
    return read


def operating_points(change=None, drop=None):
    sizes = {node: size(node) for node in "xy"}
    values = {vector: {"id": 1e-7, "gm": 2e-6, "vds": 0.5, "vdsat": 0.1}[vector.split("[")[1][:-1]]
              for vector in cmfbbench.saves(sizes).split()}
    values.update(change or {})
    values.pop(drop, None)
    return printed(values), sizes


def test_operating_points_of_both_loops_are_read():
    devices = cmfbbench.read_devices(*operating_points())
    assert len(devices) == 20 and devices[("y", "MNB1")]["vdsat"] == 0.1


@pytest.mark.parametrize("change, drop, error", [
    (None, "@m.xcx.xmb.msky130_fd_pr__nfet_01v8[vdsat]", SimulationError),
    ({"@m.xcy.xmpa.msky130_fd_pr__pfet_01v8[gm]": float("nan")}, None, BenchError),
    ({"@m.xcy.xmna1.msky130_fd_pr__nfet_01v8[id]": 0.0}, None, BenchError),
])
def test_missing_or_garbled_operating_point_fails(change, drop, error):
    with pytest.raises(error):
        cmfbbench.read_devices(*operating_points(change, drop))


# LOOP GAIN

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


FREQUENCY = np.logspace(1, 9, 161)


def test_tian_returns_the_loaded_loop_gain():
    # a source of gain G and impedance Zo into an input of impedance Zin
    gain, ratio = 40.0, 0.25
    found = cmfbbench.tian(np.full(3, gain + ratio), np.full(3, (1 + gain) / ratio))
    assert found == pytest.approx(np.full(3, gain / (1 + ratio)))


@pytest.mark.parametrize("bad", [(np.ones(3), np.ones(4)), (np.array([1, np.nan]), np.ones(2)), ([], [])])
def test_tian_refuses_unmatched_or_garbled_injections(bad):
    with pytest.raises(BenchError):
        cmfbbench.tian(*bad)


def test_margin_of_a_two_pole_loop():
    loop = cmfbbench.loop_figures(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 1e6))
    # unity near 0.786 MHz, where the second pole costs atan(0.786) of phase
    assert loop.crossover_hz == pytest.approx(786e3, rel=0.01)
    assert loop.margin_deg == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.5)
    assert loop.dc_db == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("phases", [(-120.0, -150.0), (-150.0, -120.0)])
def test_least_margin_over_two_crossings_in_both_orders(phases):
    # unity is crossed downward near 2.5 kHz and again near 316 kHz, each at its own phase
    level = np.log10(FREQUENCY)
    magnitude = 10 ** (np.interp(level, [1, 4, 5, 6, 9], [40, -10, 10, -10, -60]) / 20)
    phase = np.interp(level, [1, 2, 4.5, 4.6, 9], [0, phases[0], phases[0], phases[1], phases[1]])
    loop = cmfbbench.loop_figures(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    assert loop.crossings == 2
    assert loop.margin_deg == pytest.approx(30.0)
    assert loop.crossover_hz == pytest.approx(10 ** (3.4 if phases[0] < phases[1] else 5.5), rel=0.01)


@pytest.mark.parametrize("gain, message", [
    (lambda f: two_pole(f, 0.5, 1e3, 1e6), "not above unity"),
    (lambda f: -two_pole(f, 1000, 1e3, 1e6), "not negative feedback"),
    (lambda f: two_pole(f, 1e9, 1e3, 1e12), "stays above unity"),
    (lambda f: np.where(f > 1e5, np.nan, 100), "not finite"),
])
def test_bad_loop_gains_fail(gain, message):
    with pytest.raises(BenchError, match=message):
        cmfbbench.loop_figures(FREQUENCY, gain(FREQUENCY))


# STEP

def second_order_step(zeta, natural, time, start):
    t = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    decay = np.exp(-zeta * natural * t)
    phase = math.acos(zeta)
    return 1.25 + 0.01 * (1 - decay * np.sin(damped * t + phase) / math.sqrt(1 - zeta**2)) * (time >= start)


def test_step_of_a_known_second_order_response():
    time = np.linspace(0, 12e-6, 12001)
    value = second_order_step(0.5, 2 * np.pi * 1e6, time, 2e-6)
    step = cmfbbench.step_figures(time, value, 2e-6, 12e-6, 1.0)
    assert step.size_v == pytest.approx(0.01, rel=1e-3)
    assert step.overshoot_pct == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.1)
    # the envelope exp(-zeta w t)/sqrt(1 - zeta^2) falls below 1 % at 1.51 us, the last excursion a little before
    assert 1.2e-6 < step.settle_s < 1.52e-6
    assert cmfbbench.second_order_overshoot(51.83) == pytest.approx(16.3, abs=0.1)


def test_step_that_has_not_settled_fails():
    time = np.linspace(0, 12e-6, 12001)
    value = second_order_step(0.02, 2 * np.pi * 1e6, time, 2e-6)
    with pytest.raises(BenchError, match="not settled"):
        cmfbbench.step_figures(time, value, 2e-6, 12e-6, 1.0)


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 1e-6, 100), np.ones(100)),
    (np.linspace(0, 12e-6, 100), np.full(100, np.nan)),
    (np.linspace(0, 12e-6, 100), np.ones(99)),
])
def test_garbled_step_fails(time, value):
    with pytest.raises(BenchError):
        cmfbbench.step_figures(time, value, 2e-6, 12e-6, 1.0)


# SIMULATOR OUTPUT

def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        cmfbbench.read_loop(tmp_path, "x", "out")
    (tmp_path / "x_out_v.txt").write_text("frequency tv tv\n1 2 0\n10 2 0\n100 2 0\n")
    (tmp_path / "x_out_i.txt").write_text("frequency ti\n1 2\n10 2\n100 2\n")
    with pytest.raises(BenchError, match="not frequency and one complex"):
        cmfbbench.read_loop(tmp_path, "x", "out")
    (tmp_path / "x_out_i.txt").write_text("frequency ti ti\n1 2 0\n10 2 0\n200 2 0\n")
    with pytest.raises(BenchError, match="different frequencies"):
        cmfbbench.read_loop(tmp_path, "x", "out")
    (tmp_path / "step.txt").write_text("time xcm ycm\n0 1.2 fast\n")
    with pytest.raises(BenchError, match="cannot read"):
        cmfbbench.read_steps(tmp_path / "step.txt", 1.0)


# TARGETS

def result(margin=60.0, overshoot=10.0, current=2e-6, name="tt", sense=2.1e6):
    loop = cmfbbench.Loop(80.0, 1e6, margin, 1)
    step = cmfbbench.Step(0.01, overshoot, 1e-6)
    nodes = {"xp": 1.245, "xn": 1.245, "yp": 1.248, "yn": 1.248, "vcm": 1.25}
    return cmfbbench.LoopsResult(name, {(node, probe): loop for node in "xy" for probe in ("out", "in")},
                                 {node: step for node in "xy"}, {"x": current / 2, "y": current / 2}, sense,
                                 nodes, cmfbbench.read_devices(*operating_points()))


@pytest.mark.parametrize("figures, missed", [
    ({"margin": 45.1}, 0), ({"margin": 44.9}, 2),
    ({"overshoot": 19.9}, 0), ({"overshoot": 20.1}, 2),
    ({"current": 3.99e-6}, 0), ({"current": 4.01e-6}, 1),
    ({"sense": 2.001e6}, 0), ({"sense": 1.999e6}, 1),
])
def test_targets_just_inside_and_just_past(figures, missed):
    assert len(cmfbbench.misses({"tt": result(**figures)}, CHOSEN.cmfb)) == missed


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": (70.0, 5.0), "ss_cold": (44.0, 21.0)}
    results = {name: result(margin=values[name][0], overshoot=values[name][1], name=name) for name in order}
    found = cmfbbench.misses(results, CHOSEN.cmfb)
    assert "x phase margin 44.0 degrees at ss_cold" in found and "x overshoot 21.0 % at ss_cold" in found
    assert cmfbbench.worst({name: values[name][0] for name in order}) == ("ss_cold", 44.0)
    assert cmfbbench.worst({name: values[name][1] for name in order}, lowest=False) == ("ss_cold", 21.0)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_least_sensing_in_both_orders(order):
    values = {"tt": 3.1e6, "ff_hot": 1.95e6}
    found = cmfbbench.misses({name: result(name=name, sense=values[name]) for name in order}, CHOSEN.cmfb)
    assert found == ["sensing 1.950 MOhm per side at ff_hot"]


@pytest.mark.parametrize("sense", [float("nan"), None, "2.1e6"])
def test_garbled_sensing_fails(sense):
    with pytest.raises(BenchError):
        cmfbbench.misses({"tt": result(), "ff_hot": result(name="ff_hot", sense=sense)}, CHOSEN.cmfb)


@pytest.mark.parametrize("figures, marks", [
    ({"margin": 45.1, "sense": 2.001e6}, ["MET"] * 6),
    ({"margin": 44.9, "overshoot": 20.1, "current": 4.01e-6, "sense": 1.999e6}, ["MISSED"] * 6),
])
def test_target_lines_mark_each_target(figures, marks):
    lines = sizing.cmfb_target_lines(cmfbbench.verdicts({"tt": result(**figures)}, CHOSEN.cmfb))
    assert [line.rsplit(", ", 1)[1] for line in lines] == marks
    assert lines[0].startswith("  least phase margin of the loop of X (tt): ")


def test_report_holds_devices_figures_targets_and_c_l():
    results = {"tt": result(sense=3.1e6), "ff_hot": result(name="ff_hot", sense=2.11e6, margin=55.0)}
    text = "\n".join(sizing.cmfb_report(results, CHOSEN, SIZES))
    assert "RP1 to RP17, RN1 to RN17 (sensing)" in text and "990 um per resistor" in text
    assert "CH (hold capacitor)" in text and "4 pF, side 44.57 um" in text and "100 fF, side 6.92 um" in text
    assert "loop of Y: V_DS - V_DSAT (mV)" in text and "MNB1" in text
    assert "least phase margin of the loop of Y (ff_hot): 55.0 degrees, at least 45 degrees, MET" in text
    assert "least sensing resistance per side (ff_hot): 2.110 MOhm, at least 2 MOhm, MET" in text
    section = solve(CHOSEN.targets)
    assert f"floating C_L array holds {floating_cl(section, CHOSEN.cmfb) * 1e12:.4f} pF" in text


def test_report_refuses_a_corner_without_a_device():
    broken = result(name="ff_hot")
    del broken.devices[("x", "MTB1")]
    with pytest.raises(BenchError, match="no operating point of MTB1"):
        sizing.cmfb_report({"tt": result(), "ff_hot": broken}, CHOSEN, SIZES)


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": "45"}])
def test_worst_refuses_garbled_values(values):
    with pytest.raises(BenchError):
        cmfbbench.worst(values)


# BOTH LOOPS ON THE REAL CELLS AT TT

@pytest.fixture(scope="module")
def typical():
    """The loops at tt as `make netlists` simulated them for the sizing report."""
    folder = sizing_run(CHOSEN.name, "cmfb", "tt")
    return cmfbbench.read_loops(CHOSEN, SIZES, corners.by_name("tt"), folder)


def test_a_folder_without_a_run_fails(tmp_path):
    with pytest.raises(BenchError, match="no run of the loop bench"):
        cmfbbench.read_loops(CHOSEN, SIZES, corners.by_name("tt"), tmp_path)


def test_loops_meet_their_targets_at_tt(typical):
    assert cmfbbench.misses({"tt": typical}, CHOSEN.cmfb) == []
    assert typical.sense_ohm >= 2e6
    for node in "xy":
        offset = (typical.nodes[f"{node}p"] + typical.nodes[f"{node}n"]) / 2 - typical.nodes["vcm"]
        assert abs(offset) < 0.01
        assert typical.steps[node].size_v == pytest.approx(CHOSEN.cmfb.step_v, rel=0.01)


@pytest.mark.parametrize("node", ["x", "y"])
def test_every_saturated_device_is_read_at_tt(typical, node):
    for name in saturated(size(node)):
        assert 5 < typical.gm_id(node, name) < 30
        assert typical.margin(node, name) > 0.1


@pytest.mark.parametrize("node", ["x", "y"])
def test_margin_by_hand_at_a_second_break(typical, node):
    # the loop broken at the amplifier's input gives the margin of the loop broken at its output;
    # a factor of two in either would differ by far more than this
    outer, inner = typical.loops[(node, "out")], typical.loops[(node, "in")]
    assert inner.margin_deg == pytest.approx(outer.margin_deg, abs=3)
    assert inner.crossover_hz == pytest.approx(outer.crossover_hz, rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed as plan:miss:cmfb_y_overshoot_by_hand: with 990 um of sensing, Y "
                                      "overshoots 13.9 % at tt against 3.3 % for a loop of an integrator and one pole")
def test_overshoot_of_y_by_hand(typical):
    # Y has no zero below its crossover, so its step follows a loop of an integrator and one pole;
    # X does not, because C_F and R_P put a zero at 340 kHz in its forward path
    predicted = cmfbbench.second_order_overshoot(typical.loops[("y", "out")].margin_deg)
    assert typical.steps["y"].overshoot_pct == pytest.approx(predicted, abs=8)


def test_floating_cl_takes_off_what_cmfb_y_adds():
    chosen = design.read(SPEC)
    section = solve(chosen.targets)
    added = chosen.cmfb.y_sense_c + chosen.cmfb.y_miller_c
    assert added > 0
    assert floating_cl(section, chosen.cmfb) == pytest.approx((section.c_l - added) / 2, rel=1e-12)
    bare = dataclasses.replace(chosen.cmfb, y_sense_c=0.0, y_miller_c=0.0)
    assert floating_cl(section, bare) == pytest.approx(section.c_l / 2, rel=1e-12)


def test_floating_cl_refuses_a_loop_that_adds_more_than_c_l():
    chosen = design.read(SPEC)
    section = solve(chosen.targets)
    heavy = dataclasses.replace(chosen.cmfb, y_miller_c=section.c_l)
    with pytest.raises(ValueError, match="more than C_L"):
        floating_cl(section, heavy)


# OPERATING POINT

GOOD_NODES = {"vcm": 1.25, "xp": 1.24, "xn": 1.24, "yp": 1.26, "yn": 1.26}


@pytest.mark.parametrize("node, value, fails", [
    ("xp", 2 * (1.25 + 0.0499) - 1.24, False),
    ("xp", 2 * (1.25 + 0.0501) - 1.24, True),
    ("yn", 2 * (1.25 - 0.0501) - 1.26, True),
    ("yn", 2 * (1.25 - 0.0499) - 1.26, False),
])
def test_x_and_y_just_inside_and_just_past_their_band(node, value, fails):
    nodes = {**GOOD_NODES, node: value}
    if fails:
        with pytest.raises(BenchError, match="loop is not holding it"):
            benchdeck.check_common_modes(nodes, 0.05)
    else:
        benchdeck.check_common_modes(nodes, 0.05)


@pytest.mark.parametrize("node, value", [("xn", None), ("vcm", float("nan")), ("yp", "1.25")])
def test_missing_or_garbled_node_fails(node, value):
    nodes = {**GOOD_NODES, node: value}
    if value is None:
        del nodes[node]
    with pytest.raises(BenchError, match="not a voltage"):
        benchdeck.check_common_modes(nodes)


def test_the_second_probe_runs_at_the_check_corner_only():
    assert cmfbbench.probes_at(corners.by_name(cmfbbench.CHECK_CORNER)) == ("out", "in")
    for corner in corners.read():
        if corner.name != cmfbbench.CHECK_CORNER:
            assert cmfbbench.probes_at(corner) == ("out",)


def test_the_report_leaves_the_second_probe_blank_where_it_did_not_run():
    checked = result()
    single = result(name="ff_hot")
    single.loops.pop(("x", "in"))
    single.loops.pop(("y", "in"))
    lines = sizing.cmfb_figures({"tt": checked, "ff_hot": single})
    rows = [line.split() for line in lines if line.startswith("x ")]
    assert [row[1] for row in rows] == ["tt", "ff_hot"]
    assert rows[0].count("60.0") == 2 and rows[1].count("60.0") == 1
    assert len(rows[1]) == len(rows[0]) - 1
