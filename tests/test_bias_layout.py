from collections import Counter
from pathlib import Path

import gdstk
import pytest

from vantage_notch.bias import RESISTOR, bias_devices, bias_ports, read_bias_size
from vantage_notch.layout.bias import draw_bias
from vantage_notch.layout.cells import centroid
from vantage_notch.layout.layers import LAYERS
from vantage_notch.layout.primitives import GRID, snap

ROOT = Path(__file__).resolve().parents[1]
SIZE = read_bias_size(ROOT / "cells" / "notch1m_sizes.toml")
LABEL_TO_METAL = {(LAYERS[f"{m}_label"][0], LAYERS[f"{m}_label"][1]): m
                  for m in ("li1", "met1", "met2", "met3", "met4")}


@pytest.fixture(scope="module")
def drawn():
    return draw_bias(SIZE)


def size_of(box, vertical):
    """W and L of a channel or a body: a gate's channel runs in x, a body in y."""
    w, l = (box.width, box.height) if vertical else (box.height, box.width)
    return round(w, 3), round(l, 3)


def test_every_device_is_drawn_at_its_schematic_size(drawn):
    devices, _ = bias_devices(SIZE)
    for device in devices:
        w, l = device.params["w"], device.params["l"]
        if device.model == RESISTOR:
            body = drawn.bodies[device.name]
            assert size_of(body, True) == (w, snap(l)), device.name
        else:
            gates = drawn.gates[device.name]
            assert all(round(gate.width, 3) == l for gate in gates), device.name
            assert sum(gate.height for gate in gates) == pytest.approx(w), device.name
    assert set(drawn.gates) | set(drawn.bodies) == {device.name for device in devices}


def test_drawn_gates_and_bodies_are_the_recorded_ones(helpers, drawn):
    cell = drawn.drawing.cell
    gates = Counter(size_of(box, False) for boxes in drawn.gates.values() for box in boxes)
    gates += Counter(size_of(box, False) for box in drawn.dummy_gates)
    found = Counter()
    for gate in helpers.overlap(cell, "poly", "diff"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        found[(round(y1 - y0, 3), round(x1 - x0, 3))] += 1
    assert found == gates

    bodies = Counter(size_of(box, True) for box in drawn.bodies.values())
    bodies += Counter(size_of(box, True) for boxes in drawn.dummies.values() for box in boxes)
    found = Counter()
    for body in helpers.shapes(cell, "poly_res"):
        (x0, y0), (x1, y1) = body.bounding_box()
        found[(round(x1 - x0, 3), round(y1 - y0, 3))] += 1
    assert found == bodies


def test_schematic_counts_by_size(drawn):
    # 48 string units, 45 folded bodies, and the transistors by W/L
    devices, _ = bias_devices(SIZE)
    kinds = Counter((d.model.split("__")[1], d.params["w"], d.params["l"]) for d in devices
                    if d.model != RESISTOR)
    assert kinds[("nfet_01v8", 20, 2)] == 32 and kinds[("nfet_01v8", 32, 4)] == 19
    assert kinds[("pfet_01v8", 3, 20)] == 27 and kinds[("pfet_01v8", 32, 20)] == 8
    assert sum(1 for d in devices if d.model == RESISTOR and d.params["l"] == SIZE.unit_l) == 48
    assert len(drawn.bodies) == 93


def test_each_resistor_group_has_a_dummy_at_each_end(drawn):
    assert set(drawn.groups) == {"folded", "string1", "string2"}
    for name, members in drawn.groups.items():
        assert members[0] is None and members[-1] is None, name
        assert None not in members[1:-1], name
        dummies = drawn.dummies[name]
        assert len(dummies) == 2
        bodies = [drawn.bodies[member] for member in members[1:-1]]
        assert dummies[0].x1 < min(body.x0 for body in bodies)
        assert dummies[1].x0 > max(body.x1 for body in bodies)
        # each dummy is as wide and as long as its neighbour
        assert size_of(dummies[0], True) == size_of(bodies[0], True)
        assert size_of(dummies[1], True) == size_of(bodies[-1], True)


def test_strings_are_their_own_groups(drawn):
    for chain in ("1", "2"):
        members = drawn.groups[f"string{chain}"][1:-1]
        assert len(members) == SIZE.top_units
        assert all(name.startswith(f"RS{chain}_") for name in members)


def test_every_port_is_labelled_on_metal(helpers, drawn):
    cell = drawn.drawing.cell
    seen = []
    for label in cell.labels:
        metal = LABEL_TO_METAL[(label.layer, label.texttype)]
        assert helpers.covered(cell, metal, *label.origin), f"{label.text} is not on {metal}"
        seen.append(label.text)
    assert sorted(seen) == sorted(bias_ports(SIZE))


def joints(helpers, cell, cut, lower, upper):
    """Cuts in each overlap of two metals that holds any."""
    centres = [tuple(sum(v) / 2 for v in zip(*shape.bounding_box())) for shape in helpers.shapes(cell, cut)]
    counts = []
    for overlap in gdstk.boolean(helpers.shapes(cell, lower), helpers.shapes(cell, upper), "and"):
        inside = sum(overlap.contain(centre) for centre in centres)
        if inside:
            counts.append(inside)
    assert sum(counts) == len(centres), f"{cut} cuts outside {lower} and {upper}"
    return counts


@pytest.mark.parametrize("cut, lower, upper", [("via", "met1", "met2"), ("via2", "met2", "met3")])
def test_every_via_joint_has_two_cuts(helpers, drawn, cut, lower, upper):
    counts = joints(helpers, drawn.drawing.cell, cut, lower, upper)
    assert counts and min(counts) >= 2, f"{cut} joints with a single cut: {counts.count(1)}"


def test_every_source_and_drain_contact_has_two_cuts(helpers, drawn):
    cell = drawn.drawing.cell
    diffusion = gdstk.boolean(helpers.shapes(cell, "diff"), [], "or")
    centres = {cut: [tuple(sum(v) / 2 for v in zip(*shape.bounding_box())) for shape in helpers.shapes(cell, cut)]
               for cut in ("licon1", "mcon")}
    on_diffusion = [c for c in centres["licon1"] if any(piece.contain(c) for piece in diffusion)]
    counts = []
    for strip in gdstk.boolean(helpers.shapes(cell, "li1"), [], "or"):
        licon = sum(strip.contain(c) for c in on_diffusion)
        if licon:
            counts.append((licon, sum(strip.contain(c) for c in centres["mcon"])))
    assert len(counts) > 300
    assert min(min(pair) for pair in counts) >= 2


def test_one_substrate_tie(helpers, drawn):
    cell = drawn.drawing.cell
    wells = helpers.shapes(cell, "nwell") + helpers.shapes(cell, "dnwell")
    outside = gdstk.boolean(helpers.shapes(cell, "tap"), wells, "not")
    p_taps = gdstk.boolean(outside, helpers.shapes(cell, "psdm"), "and")
    assert len(gdstk.boolean(p_taps, [], "or")) == 1


@pytest.mark.parametrize("reference, matched", [
    (["MN2"], [f"MN1{chr(ord('A') + i)}" for i in range(SIZE.pair_ratio)]),
    (["MNR"], [f"MNS{chr(ord('A') + i)}" for i in range(SIZE.string_pair_ratio)]),
])
def test_reference_pairs_share_a_centroid(drawn, reference, matched):
    ax, ay = centroid([box for name in reference for box in drawn.gates[name]])
    bx, by = centroid([box for name in matched for box in drawn.gates[name]])
    assert abs(ax - bx) <= GRID and abs(ay - by) <= GRID


def test_tail_mirror_branches_are_interdigitated_in_one_row(drawn):
    vbn = [f"MPV{chr(ord('A') + i)}" for i in range(SIZE.tail_branches)]
    branches = ["MPT", "MPN", "MPC", "MSU", "MR1", "MR2"] + vbn
    levels = range(1, SIZE.mirror_stack + 1)
    owner = {box.x0: branch for branch in branches for index in levels for box in drawn.gates[f"{branch}{index}"]}
    rows = {(box.y0, box.y1) for branch in branches for index in levels for box in drawn.gates[f"{branch}{index}"]}
    assert len(rows) == 1
    sequence = [owner[x] for x in sorted(owner)]
    passes = [sequence[start:start + len(branches)] for start in range(0, len(sequence), len(branches))]
    assert len(passes) == SIZE.mirror_stack
    assert all(sorted(one) == sorted(branches) for one in passes)
    every = centroid([box for b in branches for i in levels for box in drawn.gates[f"{b}{i}"]])
    tail = centroid([box for b in vbn for i in levels for box in drawn.gates[f"{b}{i}"]])
    assert abs(every[0] - tail[0]) <= GRID
