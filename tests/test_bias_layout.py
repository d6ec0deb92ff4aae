from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from vantage_notch.bias import RESISTOR, bias_devices, bias_ports, read_bias_size, string_bodies, string_taps
from vantage_notch.layout.bias import chain_steps, draw_bias, fold, folded_string, plan, resistor_group, row_width
from vantage_notch.layout.cells import centroid
from vantage_notch.layout.layers import LAYERS
from vantage_notch.layout.primitives import GRID, Box, snap
from vantage_notch.layout.resistor import head_length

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
    # 45 folded bodies, the unit bodies of the strings, and the transistors by W/L
    devices, _ = bias_devices(SIZE)
    kinds = Counter((d.model.split("__")[1], d.params["w"], d.params["l"]) for d in devices
                    if d.model != RESISTOR)
    assert kinds[("nfet_01v8", 20, 2)] == 32 and kinds[("nfet_01v8", 32, 4)] == 19
    assert kinds[("pfet_01v8", 3, 20)] == 27 and kinds[("pfet_01v8", 32, 20)] == 8
    strings = [d for d in devices if d.name.startswith(("RS1_", "RS2_"))]
    assert all((d.params["w"], d.params["l"]) == (SIZE.resistor_w, SIZE.unit_l) for d in strings)
    for chain in ("1", "2"):
        # a body alone is two half units, a parallel pair one
        steps = chain_steps([d for d in strings if d.name.startswith(f"RS{chain}_")])
        assert sum(2 // step.columns for step in steps) == SIZE.top_halves
    assert len(drawn.bodies) == 45 + len(strings)


def test_every_row_of_a_resistor_group_ends_in_dummies(drawn):
    assert set(drawn.groups) == {"folded", "string1", "string2"}
    for name, rows in drawn.groups.items():
        dummies = iter(drawn.dummies[name])
        for row in rows:
            named = [index for index, member in enumerate(row) if member is not None]
            first, last = named[0], named[-1]
            assert first >= 1 and last <= len(row) - 2, name
            assert named == list(range(first, last + 1)), name
            boxes = [drawn.bodies[row[index]] if row[index] else next(dummies) for index in range(len(row))]
            assert all(left.x1 < right.x0 for left, right in zip(boxes, boxes[1:])), name
            # each dummy is as wide and as long as the body nearest to it
            for index in range(len(row)):
                nearest = first if index < first else last if index > last else index
                assert size_of(boxes[index], True) == size_of(boxes[nearest], True), name
        assert next(dummies, None) is None


def test_strings_are_their_own_groups(drawn):
    devices, _ = bias_devices(SIZE)
    for chain in ("1", "2"):
        rows = drawn.groups[f"string{chain}"]
        members = [member for row in rows for member in row if member]
        assert sorted(members) == sorted(d.name for d in devices if d.name.startswith(f"RS{chain}_"))
        assert len(rows) > 1
    assert drawn.groups["string2"] == [[name.replace("RS1_", "RS2_") if name else None for name in row]
                                       for row in drawn.groups["string1"]]


def test_the_folded_strings_keep_the_resistor_row_within_the_widest_row():
    devices, _ = bias_devices(SIZE)
    widths = [row_width(blocks) for blocks, _ in plan(SIZE, devices)]
    assert widths[-1] <= max(widths[:-1])


def heads(body, w):
    """Lower and upper head of a drawn body."""
    head = head_length(w)
    return Box(body.x0, body.y0 - head, body.x1, body.y0), Box(body.x0, body.y1, body.x1, body.y1 + head)


def centre(box):
    return tuple(sum(pair) / 2 for pair in ((box.x0, box.x1), (box.y0, box.y1)))


def cuts_in(centres, box):
    return sum(box.x0 < x < box.x1 and box.y0 < y < box.y1 for x, y in centres)


def assert_pairs_strapped(helpers, cell, bodies, pairs, w):
    """Both heads of each pair's bodies lie under one met1 strap each, with two licon and two mcon per head."""
    metal = gdstk.boolean(helpers.shapes(cell, "met1"), [], "or")
    cuts = {name: [tuple(sum(v) / 2 for v in zip(*shape.bounding_box())) for shape in helpers.shapes(cell, name)]
            for name in ("licon1", "mcon")}
    for first, second in pairs:
        for end in (0, 1):
            a, b = heads(bodies[first], w)[end], heads(bodies[second], w)[end]
            strap = [piece for piece in metal if piece.contain(centre(a))]
            assert len(strap) == 1 and strap[0].contain(centre(b)), (first, second, end)
            for head in (a, b):
                assert cuts_in(cuts["licon1"], head) >= 2 and cuts_in(cuts["mcon"], head) >= 2, (first, end)


def pairs_of(devices):
    names = {device.name for device in devices}
    return [(name, name[:-1] + "B") for name in sorted(names) if name.endswith("A") and name[:-1] + "B" in names]


def test_every_parallel_pair_of_the_strings_is_strapped_at_both_heads(helpers, drawn):
    devices, _ = bias_devices(SIZE)
    strings = [d for d in devices if d.name.startswith(("RS1_", "RS2_"))]
    assert_pairs_strapped(helpers, drawn.drawing.cell, drawn.bodies, pairs_of(strings), SIZE.resistor_w)


# a short string with a pair in four of its five spans, folded over two rows
SHORT = replace(SIZE, code_halves=(5, 6, 9, 12), vgate_halves=3, middle_code=1)


@pytest.fixture(scope="module")
def short():
    chain = string_bodies(SHORT, "1", "rg1")
    taps = string_taps(SHORT, "1")
    top = taps[max(taps)]
    block = resistor_group("short", [chain], {"rg1", top, "vss"}, set(taps.values()), "vss", 2)
    return chain, set(taps.values()), block


def test_a_parallel_pair_is_two_bodies_strapped_at_both_heads(helpers, short):
    chain, _, block = short
    pairs = pairs_of(chain)
    assert len(pairs) == 4 and len(block.groups["short"]) == 2
    assert_pairs_strapped(helpers, block.drawing.cell, block.bodies, pairs, SHORT.resistor_w)
    for first, second in pairs:
        a, b = block.bodies[first], block.bodies[second]
        assert (a.y0, a.y1) == (b.y0, b.y1)
        assert max(a.x0, b.x0) - min(a.x1, b.x1) == pytest.approx(0.5)


def test_every_tap_of_a_short_string_has_its_pin(helpers, short):
    chain, taps, block = short
    top = max(string_taps(SHORT, "1").items())[1]
    routed = {pin.net for pin in block.pins}
    assert routed == {"rg1", top, "vss"}
    assert set(block.labels) == taps - {top}
    assert_labels_on_their_heads(helpers, block.drawing.cell, block.bodies, chain, block.labels, SHORT.resistor_w)


def assert_labels_on_their_heads(helpers, cell, bodies, chain, labels, w):
    """The met1 under each label joins exactly one head of every body that ends on its node."""
    metal = gdstk.boolean(helpers.shapes(cell, "met1"), [], "or")
    every = [(device, head) for device in chain for head in heads(bodies[device.name], w)]
    for node, box in labels.items():
        piece = [p for p in metal if p.contain(centre(box))]
        assert len(piece) == 1, node
        touching = [device.name for device, head in every if piece[0].contain(centre(head))]
        expected = sorted(device.name for device in chain if node in device.nodes[:2])
        assert sorted(touching) == expected, node


def test_every_tap_of_the_strings_has_its_pin(helpers, drawn):
    devices, _ = bias_devices(SIZE)
    for chain in ("1", "2"):
        string = [d for d in devices if d.name.startswith(f"RS{chain}_")]
        taps = set(string_taps(SIZE, chain).values())
        top = string_taps(SIZE, chain)[SIZE.top_halves]
        assert set(name for name in drawn.labels if name in taps) == taps - {top}
        assert top in {pin.net for pin in drawn.pins}
        assert_labels_on_their_heads(helpers, drawn.drawing.cell, drawn.bodies, string,
                                     {node: drawn.labels[node] for node in taps - {top}}, SIZE.resistor_w)


def test_fold_ends_every_row_on_an_odd_count():
    chain = string_bodies(SHORT, "1", "rg1")
    steps = chain_steps(chain)
    for rows in (2, 4):
        runs = fold(steps, rows)
        assert [step for run in runs for step in run] == steps
        assert all(len(run) % 2 == 1 for run in runs)
    # a count of the other parity cannot end every row upwards
    for rows in (1, 3, len(steps) + 2):
        with pytest.raises(ValueError, match="do not fold"):
            fold(steps, rows)


def test_a_string_takes_the_fewest_rows_that_fit_its_room():
    chain = string_bodies(SHORT, "1", "rg1")
    two = resistor_group("short", [chain], {"rg1", "ctrl1_3", "vss"}, set(), "vss", 2).drawing.bbox().width
    routed = {"rg1", "ctrl1_3", "vss"}
    assert len(folded_string("short", chain, routed, set(), two).groups["short"]) == 2
    assert len(folded_string("short", chain, routed, set(), two - GRID).groups["short"]) == 4


def test_garbled_chains_are_refused():
    chain = string_bodies(SHORT, "1", "rg1")
    with pytest.raises(ValueError, match="third body in parallel"):
        chain_steps(chain[:2] + [replace(chain[1], name="RS1_2C")] + chain[2:])
    with pytest.raises(ValueError, match="does not continue"):
        chain_steps(chain[:1] + chain[3:])
    # a node that a transistor reaches must lie on the top or bottom row
    inner = chain_steps(chain)[len(chain_steps(chain)) // 2].start
    with pytest.raises(ValueError, match="no head on the top or bottom row"):
        resistor_group("short", [chain], {"rg1", "ctrl1_3", "vss", inner}, set(), "vss", 4)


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
