from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from vantage_notch.bias import (
    RESISTOR, SEGMENT_L, bias_devices, bias_ports, code_port, read_bias_size, string_bodies,
)
from vantage_notch.layout.bias import (
    chain_links, chain_nodes, draw_bias, fold, folded_string, plan, resistor_group, row_width,
)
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
    # 45 folded bodies, the strings, and the transistors by W/L
    devices, _ = bias_devices(SIZE)
    kinds = Counter((d.model.split("__")[1], d.params["w"], d.params["l"]) for d in devices
                    if d.model != RESISTOR)
    assert kinds[("nfet_01v8", 20, 2)] == 32 and kinds[("nfet_01v8", 32, 4)] == 19
    assert kinds[("pfet_01v8", 3, 20)] == 27 and kinds[("pfet_01v8", 32, 20)] == 8
    strings = [d for d in devices if d.name.startswith(("RS1_", "RS2_"))]
    assert all(d.params["w"] == SIZE.resistor_w for d in strings)
    for chain in ("1", "2"):
        string = {d.name[len(f"RS{chain}_"):]: d.params["l"] for d in strings if d.name.startswith(f"RS{chain}_")}
        below = {name: l for name, l in string.items() if name[0] in "VC"}
        assert sum(l for name, l in below.items() if name[0] == "V") == pytest.approx(SIZE.vgate_l, abs=1e-3)
        assert sum(l for name, l in below.items() if name[0] == "C") == pytest.approx(SIZE.code0_l, abs=1e-3)
        assert max(below.values()) <= SEGMENT_L
        assert [string[str(step)] for step in range(1, SIZE.codes)] == list(SIZE.step_l)
        assert len(string) == len(below) + SIZE.codes - 1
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
            # each dummy is as wide, as long and as high as the body nearest to it
            for index in range(len(row)):
                nearest = first if index < first else last if index > last else index
                assert size_of(boxes[index], True) == size_of(boxes[nearest], True), name
                assert boxes[index].y0 == boxes[nearest].y0, name
        assert next(dummies, None) is None


def test_strings_are_their_own_groups_and_drawn_alike(drawn):
    devices, _ = bias_devices(SIZE)
    for chain in ("1", "2"):
        rows = drawn.groups[f"string{chain}"]
        members = [member for row in rows for member in row if member]
        assert sorted(members) == sorted(d.name for d in devices if d.name.startswith(f"RS{chain}_"))
    assert drawn.groups["string2"] == [[name.replace("RS1_", "RS2_") if name else None for name in row]
                                       for row in drawn.groups["string1"]]
    first, second = drawn.bodies["RS1_V1"], drawn.bodies["RS2_V1"]
    for name, body in drawn.bodies.items():
        if name.startswith("RS1_"):
            twin = drawn.bodies[name.replace("RS1_", "RS2_")]
            assert (snap(body.x0 - first.x0), snap(body.y0 - first.y0), size_of(body, True)) == \
                (snap(twin.x0 - second.x0), snap(twin.y0 - second.y0), size_of(twin, True)), name


def test_the_strings_keep_the_resistor_row_within_the_widest_row():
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


def assert_joints_level_and_strapped(helpers, cell, bodies, chain, w):
    """Each joint of a chain is one met1 strap over a head of each body, with two licon and two mcon per head.

    Bodies side by side meet on level heads; a joint between rows runs
    from an upper head straight up to a lower head.
    """
    metal = gdstk.boolean(helpers.shapes(cell, "met1"), [], "or")
    cuts = {name: [tuple(sum(v) / 2 for v in zip(*shape.bounding_box())) for shape in helpers.shapes(cell, name)]
            for name in ("licon1", "mcon")}

    def piece(head):
        found = [index for index, shape in enumerate(metal) if shape.contain(centre(head))]
        assert len(found) == 1
        return found[0]

    for first, second in zip(chain, chain[1:]):
        a, b = heads(bodies[first.name], w), heads(bodies[second.name], w)
        joined = [(end, other) for end in (0, 1) for other in (0, 1) if piece(a[end]) == piece(b[other])]
        assert len(joined) == 1, (first.name, second.name)
        end, other = joined[0]
        if end == other:
            assert (a[end].y0, a[end].y1) == (b[other].y0, b[other].y1), (first.name, second.name)
        else:
            assert (end, other) == (1, 0) and a[1].x0 == b[0].x0 and a[1].y1 < b[0].y0, (first.name, second.name)
        for head in (a[end], b[other]):
            assert cuts_in(cuts["licon1"], head) >= 2 and cuts_in(cuts["mcon"], head) >= 2, (first.name, end)


def strings_of(devices):
    return {chain: [d for d in devices if d.name.startswith(f"RS{chain}_")] for chain in ("1", "2")}


def test_every_joint_of_the_strings_is_level_and_strapped(helpers, drawn):
    devices, _ = bias_devices(SIZE)
    for string in strings_of(devices).values():
        assert len({d.params["l"] for d in string}) > 2
        assert_joints_level_and_strapped(helpers, drawn.drawing.cell, drawn.bodies, string, SIZE.resistor_w)


# a short string whose upper joints meet both a shorter body (code 0 to step 1) and a longer one
SHORT = replace(SIZE, vgate_l=100.0, code0_l=30.0, step_l=(3.2, 3.5, 4.0, 5.0, 6.5), middle_code=1)
SHORT_TAPS = {"vgate1"} | {code_port("1", index) for index in range(SHORT.codes)}
SHORT_TOP = code_port("1", SHORT.codes - 1)
SHORT_ROUTED = {"rg1", SHORT_TOP, "vss"}


def short_chain(order):
    chain = string_bodies(SHORT, "1", "rg1")
    return chain if order == "rising" else chain[::-1]


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_bodies_of_different_lengths_meet_on_level_heads(helpers, order, rows):
    chain = short_chain(order)
    block = resistor_group("short", [chain], SHORT_ROUTED, SHORT_TAPS, "vss", rows)
    assert len(block.groups["short"]) == rows
    assert_joints_level_and_strapped(helpers, block.drawing.cell, block.bodies, chain, SHORT.resistor_w)

    # the lowest body of each row sits on the row's foot, and each row clears the one below
    rows_of = [[block.bodies[name] for name in row if name] for row in block.groups["short"]]
    feet = [min(body.y0 for body in row) for row in rows_of]
    head = head_length(SHORT.resistor_w)
    for below, above, foot in zip(rows_of, rows_of[1:], feet[1:]):
        assert foot - head - max(body.y1 for body in below) - head == pytest.approx(0.5)


def test_every_tap_of_a_short_string_has_its_pin(helpers):
    chain = short_chain("rising")
    block = resistor_group("short", [chain], SHORT_ROUTED, SHORT_TAPS, "vss", 2)
    assert {pin.net for pin in block.pins} == SHORT_ROUTED
    assert set(block.labels) == SHORT_TAPS - {SHORT_TOP}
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
    for chain, string in strings_of(devices).items():
        taps = {f"vgate{chain}"} | {code_port(chain, index) for index in range(SIZE.codes)}
        top = code_port(chain, SIZE.codes - 1)
        assert set(name for name in drawn.labels if name in taps) == taps - {top}
        assert top in {pin.net for pin in drawn.pins}
        assert_labels_on_their_heads(helpers, drawn.drawing.cell, drawn.bodies, string,
                                     {node: drawn.labels[node] for node in taps - {top}}, SIZE.resistor_w)


def test_fold_ends_every_row_on_an_odd_count():
    links = chain_links(short_chain("rising"))
    for rows, counts in ((2, [5, 3]), (4, [3, 3, 1, 1]), (8, [1] * 8)):
        runs = fold(links, rows)
        assert [link for run in runs for link in run] == links
        assert list(map(len, runs)) == counts
    # a count of the other parity cannot end every row upwards
    for rows in (1, 3, len(links) + 2):
        with pytest.raises(ValueError, match="do not fold"):
            fold(links, rows)


def test_a_string_takes_the_fewest_rows_that_fit_its_room():
    chain = short_chain("rising")
    two = resistor_group("short", [chain], SHORT_ROUTED, set(), "vss", 2).drawing.bbox().width
    assert len(folded_string("short", chain, SHORT_ROUTED, set(), two).groups["short"]) == 2
    assert len(folded_string("short", chain, SHORT_ROUTED, set(), two - GRID).groups["short"]) == 4


def test_garbled_chains_are_refused():
    chain = short_chain("rising")
    with pytest.raises(ValueError, match="returns the chain to"):
        chain_nodes(chain[:2] + [replace(chain[1], name="RS1_V2B")] + chain[2:])
    with pytest.raises(ValueError, match="does not continue"):
        chain_nodes(chain[:1] + chain[3:])
    # a node that a transistor reaches must lie on the top or bottom row
    inner = chain_links(chain)[4].start
    with pytest.raises(ValueError, match="no head on the top or bottom row"):
        resistor_group("short", [chain], SHORT_ROUTED | {inner}, set(), "vss", 4)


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
