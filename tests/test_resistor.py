import gdstk
import pytest

from vantage_notch.cli import CELLS
from vantage_notch.layout.cells import res_pair
from vantage_notch.layout.primitives import Drawing, snap
from vantage_notch.layout.resistor import (
    MIN_L, MIN_W, POLY_ENCL_SLOT, SLOT_L, SLOT_W, head_length, res_xhigh_po,
)

SIZES = [(0.69, 14.0), (0.35, 1.0), (1.41, 5.0), (2.85, 0.51), (5.73, 2.0), (0.355, 13.97)]


def boxes(helpers, cell, name):
    return [tuple(round(v, 4) for point in shape.bounding_box() for v in point)
            for shape in helpers.shapes(cell, name)]


@pytest.mark.parametrize("w, l", SIZES)
def test_drawn_body_is_w_by_l(helpers, w, l):
    drawing = Drawing("body")
    resistor = res_xhigh_po(drawing, w, l, 0.0, 0.0)
    cell = drawing.cell
    bodies = helpers.overlap(cell, "poly", "poly_res")
    assert len(bodies) == 1
    (x0, y0), (x1, y1) = bodies[0].bounding_box()
    assert snap(x1 - x0) == snap(w) and snap(y1 - y0) == snap(l)
    assert bodies[0].area() == pytest.approx(w * l)

    # the heads' slots end where the body does
    slots = boxes(helpers, cell, "licon1")
    below = max(box[3] for box in slots if box[3] <= resistor.body.y0 + 1e-9)
    above = min(box[1] for box in slots if box[1] >= resistor.body.y1 - 1e-9)
    assert snap(above - below) == snap(l)
    for xc in (x0 + 0.001, x1 - 0.001):
        assert helpers.covered(cell, "poly", xc, (y0 + y1) / 2)
    assert not helpers.covered(cell, "poly", x0 - 0.001, (y0 + y1) / 2)


@pytest.mark.parametrize("w, l", SIZES)
def test_every_head_holds_two_slots(helpers, w, l):
    drawing = Drawing("heads")
    resistor = res_xhigh_po(drawing, w, l, 0.0, 0.0)
    cell = drawing.cell
    slots = boxes(helpers, cell, "licon1")
    cuts = {name: [tuple(sum(v) / 2 for v in zip(*shape.bounding_box()))
                   for shape in helpers.shapes(cell, name)] for name in ("licon1", "mcon")}
    for head, pad in zip(resistor.heads, resistor.pads):
        for name, centres in cuts.items():
            inside = [c for c in centres if head.x0 < c[0] < head.x1 and head.y0 < c[1] < head.y1]
            assert len(inside) >= 2, name
            assert all(helpers.covered(cell, "li1", *c) and helpers.covered(cell, "met1", *c) for c in inside)
        assert pad == head
        assert snap(head.height) == head_length(w)
    assert resistor.cuts >= 2
    for x0, y0, x1, y1 in slots:
        assert snap(x1 - x0) == SLOT_W and snap(y1 - y0) == SLOT_L
        assert x0 - resistor.body.x0 >= POLY_ENCL_SLOT - 1e-9
        assert resistor.body.x1 - x1 >= POLY_ENCL_SLOT - 1e-9
        assert y1 <= resistor.body.y0 + 1e-9 or y0 >= resistor.body.y1 - 1e-9


def test_markers_cover_the_body_and_heads(helpers):
    drawing = Drawing("markers")
    resistor = res_xhigh_po(drawing, 0.69, 14.0, 0.0, 0.0)
    cell = drawing.cell
    body_centre = resistor.body.center
    for head in resistor.heads:
        for name in ("urpm", "psdm", "npc"):
            assert helpers.covered(cell, name, *head.center), name
        assert not helpers.covered(cell, "poly_res", *head.center)
    for name in ("urpm", "psdm", "npc", "poly_res"):
        assert helpers.covered(cell, name, *body_centre), name
    (urpm,) = helpers.shapes(cell, "urpm")
    (x0, y0), (x1, y1) = urpm.bounding_box()
    assert x1 - x0 >= 1.27 - 1e-9


def test_no_implants_when_asked(helpers):
    drawing = Drawing("bare")
    res_xhigh_po(drawing, 0.69, 2.0, 0.0, 0.0, implants=False)
    for name in ("urpm", "psdm", "npc"):
        assert not helpers.shapes(drawing.cell, name)


@pytest.mark.parametrize("w, l, message", [
    (0.34, 14.0, "below the kit's 0.35 um"),
    (0.0, 14.0, "w must be positive"),
    (-0.69, 14.0, "w must be positive"),
    (0.69, 0.0, "l must be positive"),
    (0.69, -1.0, "l must be positive"),
    (0.69, 0.16, "below 0.51 um"),
    (0.35, 0.505, "below 0.51 um"),
    (0.6901, 14.0, "off the 0.005 um grid"),
    (0.69, 14.001, "off the 0.005 um grid"),
    ("0.69", 14.0, "w must be a number"),
])
def test_bad_sizes_are_refused(w, l, message):
    drawing = Drawing("bad")
    with pytest.raises(ValueError, match=message):
        res_xhigh_po(drawing, w, l, 0.0, 0.0)
    assert not drawing.cell.polygons


def test_narrowest_resistor_is_drawn():
    res_xhigh_po(Drawing("edge"), MIN_W, MIN_L, 0.0, 0.0)


def test_res_pair_schematic_names_w_and_l():
    lines = CELLS["res_pair"](None).spice.splitlines()
    assert ".subckt res_pair a mid b vss" in lines
    assert "XR1 a mid vss sky130_fd_pr__res_xhigh_po w=0.69 l=14" in lines
    assert "XR2 mid b vss sky130_fd_pr__res_xhigh_po w=0.69 l=14" in lines
    assert "XR1 a mid vss sky130_fd_pr__res_xhigh_po w=1.41 l=3.5" in res_pair(1.41, 3.5).spice


def test_res_pair_draws_two_bodies_of_its_size(helpers):
    cell = res_pair().drawing.cell
    bodies = helpers.overlap(cell, "poly", "poly_res")
    assert len(bodies) == 2
    for body in bodies:
        (x0, y0), (x1, y1) = body.bounding_box()
        assert snap(x1 - x0) == 0.69 and snap(y1 - y0) == 14.0
    poly = gdstk.boolean(helpers.shapes(cell, "poly"), [], "or")
    assert len(poly) == 2
