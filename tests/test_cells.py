from pathlib import Path

import gdstk
import pytest

from vantage_notch.cli import CELLS
from vantage_notch.layout.cells import PairSize, centroid, iso_nfet, pair_cc, pfet_pair, res_pair
from vantage_notch.layout.layers import LAYERS
from vantage_notch.layout.primitives import GRID

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
LABEL_TO_METAL = {(LAYERS[f"{m}_label"][0], LAYERS[f"{m}_label"][1]): m
                  for m in ("li1", "met1", "met2", "met3", "met4")}


@pytest.mark.parametrize("generator", [pair_cc, pfet_pair])
def test_centroids_of_a_and_b_coincide(helpers, generator):
    cell = generator()
    ax, ay = centroid(cell.gates["a"])
    bx, by = centroid(cell.gates["b"])
    assert abs(ax - bx) <= GRID and abs(ay - by) <= GRID
    # the recorded gates are the drawn ones
    drawn = sorted(tuple(round(v, 3) for p in g.bounding_box() for v in p)
                   for g in helpers.overlap(cell.drawing.cell, "poly", "diff"))
    recorded = sorted((round(b.x0, 3), round(b.y0, 3), round(b.x1, 3), round(b.y1, 3))
                      for role in ("a", "b", "dummy") for b in cell.gates[role])
    assert drawn == recorded


def test_centroid_sees_an_offset():
    from vantage_notch.layout.primitives import Box
    assert centroid([Box(0, 0, 1, 1), Box(2, 0, 3, 1)]) == (1.5, 0.5)
    assert centroid([Box(2, 0, 3, 1), Box(0, 0, 1, 4)]) == pytest.approx((0.9, 1.7))
    with pytest.raises(ValueError):
        centroid([])


@pytest.mark.parametrize("generator, ports", [
    (pair_cc, {"da", "db", "ga", "gb", "sa", "sb", "vss"}),
    (pfet_pair, {"da", "db", "ga", "gb", "sa", "sb", "vdd"}),
    (res_pair, {"a", "mid", "b", "vss"}),
    (iso_nfet, {"d", "g", "s", "vdd", "vss"}),
])
def test_every_port_is_labelled_on_metal_inside_the_cell(helpers, generator, ports):
    cell = generator().drawing.cell
    (x0, y0), (x1, y1) = cell.bounding_box()
    seen = set()
    for label in cell.labels:
        metal = LABEL_TO_METAL[(label.layer, label.texttype)]
        x, y = label.origin
        assert x0 <= x <= x1 and y0 <= y <= y1, label.text
        assert helpers.covered(cell, metal, x, y), f"{label.text} is not on {metal}"
        seen.add(label.text)
    assert seen == ports


def joint_cuts(helpers, cell, cut, lower, upper):
    """Cuts in each overlap of two metals that holds any."""
    centres = [tuple(sum(v) / 2 for v in zip(*shape.bounding_box()))
               for shape in helpers.shapes(cell, cut)]
    counts = []
    for overlap in gdstk.boolean(helpers.shapes(cell, lower), helpers.shapes(cell, upper), "and"):
        inside = sum(overlap.contain(centre) for centre in centres)
        if inside:
            counts.append(inside)
    assert sum(counts) == len(centres), f"{cut} cuts outside {lower} and {upper}"
    return counts


@pytest.mark.parametrize("name", ["pair_cc", "pfet_pair"])
def test_every_via_joint_has_two_cuts(helpers, name):
    cell = CELLS[name](SIZES)
    fingers = len(cell.gates["a"])
    # a strip per source and drain and a wire per gate contact of A and B, in both rows
    expected = {"via": 2 * fingers + 16, "via2": 8}
    for cut, lower, upper in (("via", "met1", "met2"), ("via2", "met2", "met3")):
        counts = joint_cuts(helpers, cell.drawing.cell, cut, lower, upper)
        assert len(counts) == expected[cut], f"{cut} joints: {counts}"
        assert min(counts) >= 2, f"{cut} joints with a single cut: {counts.count(1)}"


@pytest.mark.parametrize("name", ["pair_cc", "pfet_pair"])
def test_every_gate_contact_has_two_cuts(helpers, name):
    cell = CELLS[name](SIZES).drawing.cell
    poly = gdstk.boolean(helpers.shapes(cell, "poly"), [], "or")
    centres = {cut: [tuple(sum(v) / 2 for v in zip(*shape.bounding_box()))
                     for shape in helpers.shapes(cell, cut)]
               for cut in ("licon1", "mcon")}
    on_poly = [c for c in centres["licon1"] if any(piece.contain(c) for piece in poly)]
    contacts = [pad for pad in helpers.shapes(cell, "li1") if any(pad.contain(c) for c in on_poly)]
    assert len(contacts) == 12
    for cut in ("licon1", "mcon"):
        counts = [sum(pad.contain(c) for c in centres[cut]) for pad in contacts]
        assert min(counts) >= 2, f"{cut}: {counts}"


@pytest.mark.parametrize("generator", [pair_cc, res_pair])
def test_one_substrate_tie(helpers, generator):
    cell = generator().drawing.cell
    # tap appears only in the ring: one piece, with a hole
    taps = gdstk.boolean(helpers.shapes(cell, "tap"), [], "or")
    assert len(taps) == 1


def test_iso_nfet_sits_in_its_isolated_well(helpers):
    cell = iso_nfet()
    drawing = cell.drawing.cell
    dnwell = gdstk.boolean(helpers.shapes(drawing, "dnwell"), [], "or")
    nwell = gdstk.boolean(helpers.shapes(drawing, "nwell"), [], "or")
    assert len(dnwell) == 1 and len(nwell) == 1
    for gate in cell.gates["m"]:
        x, y = gate.center
        assert dnwell[0].contain((x, y)) and not nwell[0].contain((x, y))
    # two p+ rings, the body inside the deep n-well and the substrate tie outside it
    p_taps = gdstk.boolean(helpers.shapes(drawing, "tap"), helpers.shapes(drawing, "nsdm"), "not")
    inside = [tap for tap in p_taps if not gdstk.boolean(tap, dnwell, "not")]
    outside = [tap for tap in p_taps if not gdstk.boolean(tap, dnwell, "and")]
    assert len(inside) == 1 and len(outside) == 1
    assert "XM1 d g s s sky130_fd_pr__nfet_01v8" in cell.spice


@pytest.mark.parametrize("arguments, message", [
    ({"fingers": 3}, "fingers must be even"),
    ({"w": 0.0}, "w must be positive"),
])
def test_bad_iso_nfet_sizes_are_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        iso_nfet(**arguments)


@pytest.mark.parametrize("size, message", [
    (PairSize(w=4.0, l=1.0, fingers=6), "multiple of 4"),
    (PairSize(w=0.0, l=1.0, fingers=4), "w must be positive"),
    (PairSize(w=4.0, l=-1.0, fingers=4), "l must be positive"),
    (PairSize(w=4.0, l=1.0, fingers=0), "fingers must be at least 1"),
    (PairSize(w=4.0, l=0.15, fingers=4), "no room for the gate wires"),
    # the via1 landings of the two rows' gate wires, 0.32 um wide, would sit 0.13 um apart
    (PairSize(w=4.0, l=0.2, fingers=4), "no room for the gate wires"),
    (PairSize(w=8.0, l=0.3, fingers=8), "no room for 2 via1 side by side"),
])
def test_bad_pair_sizes_are_refused(size, message):
    with pytest.raises(ValueError, match=message):
        pair_cc(size)


def test_pair_of_eight_fingers_is_drawn(helpers):
    cell = pair_cc(PairSize(w=8.0, l=0.5, fingers=8))
    assert len(cell.gates["a"]) == 8 and len(cell.gates["b"]) == 8
    assert "XA8 da ga sa vss" in cell.spice


@pytest.mark.parametrize("name", sorted(CELLS))
def test_committed_schematic_is_the_generated_one(name):
    committed = (ROOT / "cells" / f"{name}.spice").read_text()
    assert committed == CELLS[name](SIZES).spice
    assert committed.startswith("* generated by vantage")
