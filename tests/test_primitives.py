import pytest

from vantage_notch.layout.primitives import Drawing, mosfet, snap, tap_ring, Box, via_stack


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


def test_ring_encloses_its_box(helpers):
    drawing = Drawing("ring")
    inner = Box(-2.0, -1.0, 2.0, 1.0)
    outer, _ = tap_ring(drawing, inner, "n")
    assert helpers.covered(drawing.cell, "tap", -2.25, 0.0)
    assert not helpers.covered(drawing.cell, "tap", 0.0, 0.0)
    assert helpers.covered(drawing.cell, "nwell", 0.0, 0.0)
    with pytest.raises(ValueError, match="ring kind"):
        tap_ring(Drawing("bad"), inner, "x")


def test_via_stack_reaches_met4(helpers):
    drawing = Drawing("stack")
    via_stack(drawing, 0.0, 0.0, "met1", "met4")
    for name in ("via", "via2", "via3", "met1", "met2", "met3", "met4"):
        assert helpers.covered(drawing.cell, name, 0.0, 0.0), name
    assert not helpers.shapes(drawing.cell, "mcon")
    with pytest.raises(ValueError, match="no via stack"):
        via_stack(drawing, 0.0, 0.0, "met3", "met1")
