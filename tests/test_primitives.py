import gdstk
import pytest

from vantage_notch.layout.primitives import (
    DNWELL_OVER_HOLE, M1_ENCL_VIA1, M2_ENCL_VIA1, M2_ENCL_VIA2, M3_ENCL_VIA2, MCON_SPACE, NWELL_ENCL,
    NWELL_OVER_DNWELL, SD_STRIP, VIA1_SPACE, VIA2_SPACE, Box, Drawing, deep_nwell, mosfet, snap, tap_ring,
    via_stack,
)


@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nfet", 4.0, 1.0, 4),
    ("nfet", 1.5, 0.5, 1),
    ("pfet", 6.0, 2.0, 3),
    ("pfet", 0.42, 0.15, 1),
])
def test_drawn_w_and_l_equal_the_parameters(helpers, kind, w, l, fingers):
    drawing = Drawing("device")
    device = mosfet(drawing, kind, w, l, fingers, 0.0, 0.0)
    gates = helpers.overlap(drawing.cell, "poly", "diff")
    assert len(gates) == fingers
    total_w = 0.0
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert snap(x1 - x0) == snap(l)
        total_w += y1 - y0
        assert gate.area() == pytest.approx((x1 - x0) * (y1 - y0))
    assert total_w == pytest.approx(w)
    assert device.finger_width == pytest.approx(w / fingers)


@pytest.mark.parametrize("w, l, fingers, message", [
    (0.0, 1.0, 1, "w must be positive"),
    (-1.0, 1.0, 1, "w must be positive"),
    (1.0, 0.0, 1, "l must be positive"),
    (1.0, -0.5, 1, "l must be positive"),
    (1.0, 1.0, 0, "fingers must be at least 1"),
    (1.0, 1.0, -2, "fingers must be at least 1"),
    (1.0, 1.0, 1.5, "fingers must be a whole number"),
    (0.41, 1.0, 1, "below 0.42"),
    (1.0, 0.145, 1, "below 0.15"),
])
def test_bad_sizes_are_refused(w, l, fingers, message):
    with pytest.raises(ValueError, match=message):
        mosfet(Drawing("bad"), "nfet", w, l, fingers, 0.0, 0.0)


def test_smallest_legal_sizes_are_drawn():
    mosfet(Drawing("edge"), "nfet", 0.42, 0.15, 1, 0.0, 0.0)


def test_unknown_device_kind_is_refused():
    with pytest.raises(ValueError, match="unknown device kind"):
        mosfet(Drawing("bad"), "nmos", 1.0, 1.0, 1, 0.0, 0.0)


def test_gate_contact_holds_its_cuts(helpers):
    drawing = Drawing("device")
    device = mosfet(drawing, "nfet", 2.0, 1.0, 2, 0.0, 0.0, contact_offset=-0.25, gate_cuts=2)
    poly = gdstk.boolean(helpers.shapes(drawing.cell, "poly"), [], "or")
    for name in ("licon1", "mcon"):
        on_pad = [box for box in cut_boxes(helpers, drawing.cell, name) if box[3] < device.diff.y0]
        assert len(on_pad) == 2, name
        assert on_pad[1][0] - on_pad[0][2] >= MCON_SPACE - 1e-9
        for x0, y0, x1, y1 in on_pad:
            assert any(p.contain(((x0 + x1) / 2, (y0 + y1) / 2)) for p in poly)
            assert device.gate_pad.x0 <= x0 and x1 <= device.gate_pad.x1
    # a wire meets the cut nearer the centre, and the other cut lies away from the centre
    centre = (device.diff.x0 + device.diff.x1) / 2
    assert device.gate_x == pytest.approx(centre - 0.25)
    assert device.gate_pad.x1 == pytest.approx(device.gate_x + SD_STRIP / 2)


@pytest.mark.parametrize("arguments, message", [
    ({"gate_cuts": 0}, "gate_cuts must be at least 1"),
    ({"gate_cuts": 3}, "gate contact of 3 cuts at offset 0.0 um leaves the poly pad"),
    ({"gate_cuts": 2, "contact_offset": 0.1}, "gate contact of 2 cuts at offset 0.1 um leaves the poly pad"),
    ({"gate_cuts": 1, "contact_offset": -0.3}, "leaves the poly pad"),
])
def test_gate_contact_that_does_not_fit_is_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        mosfet(Drawing("bad"), "nfet", 0.42, 0.15, 1, 0.0, 0.0, **arguments)


def test_ring_encloses_its_box(helpers):
    drawing = Drawing("ring")
    inner = Box(-2.0, -1.0, 2.0, 1.0)
    outer, _ = tap_ring(drawing, inner, "n")
    assert helpers.covered(drawing.cell, "tap", -2.25, 0.0)
    assert not helpers.covered(drawing.cell, "tap", 0.0, 0.0)
    assert helpers.covered(drawing.cell, "nwell", 0.0, 0.0)
    with pytest.raises(ValueError, match="ring kind"):
        tap_ring(Drawing("bad"), inner, "x")


def test_ring_can_leave_out_its_well(helpers):
    drawing = Drawing("ring")
    tap_ring(drawing, Box(-2.0, -1.0, 2.0, 1.0), "n", well=False)
    assert helpers.covered(drawing.cell, "tap", -2.25, 0.0)
    assert not helpers.shapes(drawing.cell, "nwell")


def test_deep_nwell_leaves_an_isolated_hole(helpers):
    drawing = Drawing("isolation")
    hole = Box(-2.0, -1.0, 2.0, 1.0)
    outer, sides = deep_nwell(drawing, hole)
    cell = drawing.cell
    (x0, y0), (x1, y1) = gdstk.boolean(helpers.shapes(cell, "dnwell"), [], "or")[0].bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((-3.03, -2.03, 3.03, 2.03))
    assert (outer.x0, outer.y1) == pytest.approx((x0 - NWELL_OVER_DNWELL, y1 + NWELL_OVER_DNWELL))

    # the n-well covers the deep n-well's edge from 1.03 um inside to 0.4 um outside, and no more
    assert hole.x0 - x0 == pytest.approx(DNWELL_OVER_HOLE)
    assert helpers.covered(cell, "nwell", hole.x0 - 0.01, 0.0)
    assert helpers.covered(cell, "nwell", x0 - NWELL_OVER_DNWELL + 0.01, 0.0)
    assert not helpers.covered(cell, "nwell", x0 - NWELL_OVER_DNWELL - 0.01, 0.0)
    assert not helpers.covered(cell, "nwell", 0.0, 0.0)

    # the n+ tap and its contacts sit inside the n-well ring with their enclosure
    nwell = gdstk.boolean(helpers.shapes(cell, "nwell"), [], "or")
    taps = gdstk.boolean(helpers.shapes(cell, "tap"), [], "or")
    assert len(taps) == 1
    grown = gdstk.offset(taps, NWELL_ENCL - 1e-3)
    assert not gdstk.boolean(grown, nwell, "not")
    assert helpers.shapes(cell, "licon1") and helpers.shapes(cell, "mcon")
    assert sides[1].center[1] > hole.y1


@pytest.mark.parametrize("hole, width, message", [
    (Box(-0.4, -0.4, 0.4, 0.4), 0.5, "below 3.0 um"),
    (Box(-2.0, -2.0, 2.0, 2.0), 1.2, "does not fit"),
])
def test_deep_nwell_that_breaks_a_rule_is_refused(hole, width, message):
    with pytest.raises(ValueError, match=message):
        deep_nwell(Drawing("bad"), hole, width)


def test_via_stack_reaches_met4(helpers):
    drawing = Drawing("stack")
    via_stack(drawing, 0.0, 0.0, "met1", "met4")
    for name in ("via", "via2", "via3", "met1", "met2", "met3", "met4"):
        assert helpers.covered(drawing.cell, name, 0.0, 0.0), name
    assert not helpers.shapes(drawing.cell, "mcon")
    with pytest.raises(ValueError, match="no via stack"):
        via_stack(drawing, 0.0, 0.0, "met3", "met1")


def cut_boxes(helpers, cell, name):
    return sorted(tuple(v for point in shape.bounding_box() for v in point)
                  for shape in helpers.shapes(cell, name))


@pytest.mark.parametrize("cuts, axis", [(2, "x"), (3, "y"), (1, "x")])
def test_via_row_is_spaced_and_enclosed(helpers, cuts, axis):
    drawing = Drawing("row")
    pads = via_stack(drawing, 1.0, -0.5, "met1", "met3", cuts=cuts, axis=axis)
    along = 0 if axis == "x" else 1
    for cut, space, enclosures in (
        ("via", VIA1_SPACE, {"met1": M1_ENCL_VIA1, "met2": M2_ENCL_VIA1}),
        ("via2", VIA2_SPACE, {"met2": M2_ENCL_VIA2, "met3": M3_ENCL_VIA2}),
    ):
        boxes = cut_boxes(helpers, drawing.cell, cut)
        assert len(boxes) == cuts
        for first, second in zip(boxes, boxes[1:]):
            assert second[along] - first[along + 2] == pytest.approx(space)
            assert second[1 - along] == pytest.approx(first[1 - along])
        for x0, y0, x1, y1 in boxes:
            for metal, encl in enclosures.items():
                pad = pads[metal]
                assert pad.x0 <= x0 - encl + 1e-9 and x1 + encl <= pad.x1 + 1e-9, (cut, metal)
                assert pad.y0 <= y0 - encl + 1e-9 and y1 + encl <= pad.y1 + 1e-9, (cut, metal)
                assert helpers.covered(drawing.cell, metal, (x0 + x1) / 2, (y0 + y1) / 2)


@pytest.mark.parametrize("arguments, message", [
    ({"cuts": 0}, "cuts must be at least 1"),
    ({"cuts": -2}, "cuts must be at least 1"),
    ({"cuts": 1.5}, "cuts must be a whole number"),
    ({"cuts": True}, "cuts must be a whole number"),
    ({"cuts": 2, "axis": "z"}, "axis must be x or y"),
])
def test_bad_via_rows_are_refused(arguments, message):
    drawing = Drawing("bad")
    with pytest.raises(ValueError, match=message):
        via_stack(drawing, 0.0, 0.0, "met1", "met2", **arguments)
    assert not drawing.cell.polygons


def test_gate_cuts_can_be_centred_on_a_finger(helpers):
    drawing = Drawing("device")
    device = mosfet(drawing, "nfet", 2.52, 1.0, 1, 0.0, 0.0, gate_cuts=2, centre_cuts=True)
    centre = (device.diff.x0 + device.diff.x1) / 2
    pad = device.gate_pad
    assert (pad.x0 + pad.x1) / 2 == pytest.approx(centre)
    on_pad = [box for box in cut_boxes(helpers, drawing.cell, "licon1") if box[3] < device.diff.y0]
    assert len(on_pad) == 2
    # both source and drain strips keep the met1 space to the centred pad
    strips = device.sd_strips
    assert pad.x0 - strips[0].x1 >= 0.14 - 1e-9 and strips[1].x0 - pad.x1 >= 0.14 - 1e-9
