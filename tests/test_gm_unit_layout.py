from pathlib import Path

import gdstk
import pytest

from vantage_notch.cli import CELLS, main
from vantage_notch.layout.layers import LAYERS, layer
from vantage_notch.layout.primitives import GRID, SD_LEN, Drawing, device_length, mosfet
from vantage_notch.transconductor import GM_UNIT_PORTS, read_size

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
LABEL_TO_METAL = {(LAYERS[f"{m}_label"][0], LAYERS[f"{m}_label"][1]): m
                  for m in ("li1", "met1", "met2", "met3", "met4")}
MIRRORED = [("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10")]
ISOLATED = {"M7", "M8", "M9", "M10"}
AREA_BUDGET = 1500.0    # um2 for one transconductor in the section's area plan


@pytest.fixture(scope="module", params=["gm_unit", "gm_unit_iso"])
def cell(request):
    return CELLS[request.param](SIZES)


def flat(cell):
    return cell.drawing.cell.copy("flat").flatten()


def rounded(box):
    return tuple(round(value, 3) for value in (box.x0, box.y0, box.x1, box.y1))


def reflected(box):
    return rounded(type(box)(-box.x1, box.y0, -box.x0, box.y1))


# HIERARCHY AND SIZE

def test_pair_is_the_signed_off_pair_cc(cell):
    references = cell.drawing.cell.references
    assert len(references) == 1
    reference = references[0]
    assert reference.cell.name == "pair_cc"
    assert reference.origin[0] == 0 and reference.rotation == 0 and not reference.x_reflection
    drawn = sorted((p.layer, p.datatype, p.points.round(3).tobytes()) for p in reference.cell.polygons)
    alone = sorted((p.layer, p.datatype, p.points.round(3).tobytes())
                   for p in CELLS["pair_cc"](SIZES).drawing.cell.polygons)
    assert drawn == alone


def test_bounding_box(cell):
    (x0, y0), (x1, y1) = cell.drawing.cell.bounding_box()
    assert x0 == pytest.approx(-x1)
    (px0, py0), (px1, py1) = cell.drawing.cell.references[0].bounding_box()
    assert x0 < px0 and px1 < x1 and y0 < py0 and py1 < y1
    # the outer ring's implant is the outermost shape
    psdm = [p.bounding_box() for p in cell.drawing.cell.polygons if (p.layer, p.datatype) == layer("psdm")]
    assert min(b[0][0] for b in psdm) == pytest.approx(x0)
    assert max(b[1][1] for b in psdm) == pytest.approx(y1)
    assert (x1 - x0) * (y1 - y0) < AREA_BUDGET


@pytest.mark.parametrize("name", ["gm_unit", "gm_unit_iso"])
def test_gds_holds_the_cell_over_pair_cc(tmp_path, name):
    assert main(["layout", name, "--out", str(tmp_path)]) == 0
    library = gdstk.read_gds(str(tmp_path / f"{name}.gds"))
    assert sorted(c.name for c in library.cells) == [name, "pair_cc"]
    assert [c.name for c in library.top_level()] == [name]


# WELLS

def test_only_gm_unit_iso_has_a_deep_nwell(helpers, cell):
    assert bool(helpers.shapes(cell.drawing.cell, "dnwell")) == (cell.name == "gm_unit_iso")


def test_degeneration_sits_alone_in_the_isolated_well(helpers):
    cell = CELLS["gm_unit_iso"](SIZES)
    top = cell.drawing.cell
    dnwell = gdstk.boolean(helpers.shapes(top, "dnwell"), [], "or")
    nwell = gdstk.boolean(helpers.shapes(top, "nwell"), [], "or")
    assert len(dnwell) == 1

    def isolated(gate):
        return dnwell[0].contain(gate.center) and not any(well.contain(gate.center) for well in nwell)

    for left, right in MIRRORED:
        for name in (left, right):
            assert all(isolated(gate) for gate in cell.gates[name]) == (name in ISOLATED), name
    assert sum(isolated(gate) for gate in cell.gates["dummy"]) == 4

    # one p+ ring on the body inside the deep n-well, and the substrate ring outside it
    p_taps = gdstk.boolean(helpers.shapes(top, "tap"), helpers.shapes(top, "nsdm"), "not")
    inside = [tap for tap in p_taps if not gdstk.boolean(tap, dnwell, "not")]
    outside = [tap for tap in p_taps if not gdstk.boolean(tap, dnwell, "and")]
    assert len(inside) == 1 and len(outside) == 1


# SYMMETRY

def test_own_shapes_are_their_mirror_image(cell):
    by_layer = {}
    for polygon in cell.drawing.cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for key, shapes in by_layer.items():
        mirrored = [p.copy().mirror((0, 0), (0, 1)) for p in shapes]
        difference = gdstk.boolean(shapes, mirrored, "xor", precision=1e-4)
        assert sum(p.area() for p in difference) < GRID ** 2, f"layer {key} is not symmetric about x = 0"


@pytest.mark.parametrize("left, right", MIRRORED)
def test_devices_of_the_halves_are_mirror_images(cell, left, right):
    assert sorted(reflected(gate) for gate in cell.gates[left]) == sorted(rounded(g) for g in cell.gates[right])
    assert all(gate.x1 <= 0 for gate in cell.gates[left])


def test_recorded_gates_are_the_drawn_ones(helpers, cell):
    drawn = sorted(tuple(round(v, 3) for point in gate.bounding_box() for v in point)
                   for gate in helpers.overlap(cell.drawing.cell, "poly", "diff"))
    recorded = sorted(rounded(gate) for gates in cell.gates.values() for gate in gates)
    assert drawn == recorded
    assert len(cell.gates["dummy"]) == 8


def test_drawn_sizes_are_the_schematic_ones(cell):
    for line in cell.spice.splitlines():
        if line.startswith("XM"):
            name, *_, w, l = line.split()
            gates = cell.gates[name[1:]]
            assert sum(g.height for g in gates) == pytest.approx(float(w.split("=")[1]))
            assert all(g.width == pytest.approx(float(l.split("=")[1])) for g in gates)


# CUTS AND PORTS

@pytest.mark.parametrize("cut, lower, upper", [("via", "met1", "met2"), ("via2", "met2", "met3")])
def test_every_via_comes_in_a_group_of_two(helpers, cell, cut, lower, upper):
    whole = flat(cell)
    centres = [tuple(sum(v) / 2 for v in zip(*shape.bounding_box())) for shape in helpers.shapes(whole, cut)]
    counts = []
    for joint in gdstk.boolean(helpers.shapes(whole, lower), helpers.shapes(whole, upper), "and"):
        inside = sum(joint.contain(centre) for centre in centres)
        if inside:
            counts.append(inside)
    assert sum(counts) == len(centres), f"{cut} cuts outside {lower} and {upper}"
    assert min(counts) >= 2, f"{cut} joints with a single cut: {counts.count(1)}"


def test_every_port_is_labelled_on_metal_in_the_top_cell(helpers, cell):
    top = cell.drawing.cell
    whole = flat(cell)
    (x0, y0), (x1, y1) = top.bounding_box()
    seen = set()
    for label in top.labels:
        metal = LABEL_TO_METAL[(label.layer, label.texttype)]
        x, y = label.origin
        assert x0 <= x <= x1 and y0 <= y <= y1, label.text
        assert helpers.covered(whole, metal, x, y), f"{label.text} is not on {metal}"
        seen.add(label.text)
    assert seen == set(GM_UNIT_PORTS)


# CUTS AT THE CURRENT JOINTS

def centres(cell, name):
    """Where the cuts of a layer are, each once, as two devices sharing a column both draw its cuts."""
    return sorted({tuple(round(sum(v) / 2, 3) for v in zip(*shape.bounding_box()))
                   for shape in on_layer(cell, name)})


def on_layer(cell, name):
    number, datatype = layer(name)
    return [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def joint_cuts(cell, gates):
    """Each source or drain beside a gate of gates: the devices it serves, its licon and its mcon."""
    diffusion = gdstk.boolean(on_layer(cell, "diff"), [], "or")
    terminals = gdstk.boolean(diffusion, on_layer(cell, "poly"), "not")
    li = gdstk.boolean(on_layer(cell, "li1"), [], "or")
    licon = centres(cell, "licon1")
    mcon = centres(cell, "mcon")
    found = []
    for terminal in terminals:
        (x0, y0), (x1, y1) = terminal.bounding_box()
        devices = sorted({name for name, boxes in gates.items() for gate in boxes
                          if (abs(x1 - gate.x0) < 1e-3 or abs(x0 - gate.x1) < 1e-3)
                          and y0 < gate.y1 - 1e-3 and gate.y0 + 1e-3 < y1})
        if not devices:
            continue
        cuts = [centre for centre in licon if terminal.contain(centre)]
        strips = [strip for strip in li if any(strip.contain(centre) for centre in cuts)]
        above = [centre for centre in mcon if any(strip.contain(centre) for strip in strips)]
        found.append((tuple(devices), len(cuts), len(above)))
    return sorted(found)


def single_cuts(joints):
    return [joint for joint in joints if min(joint[1:]) < 2]


def test_every_joint_of_m7_and_m8_has_two_cuts_of_each_kind(cell):
    joints = joint_cuts(flat(cell), {name: cell.gates[name] for name in ("M7", "M8")})
    assert [devices for devices, *_ in joints] == [("M7",), ("M7", "M8"), ("M8",)]
    assert single_cuts(joints) == []


def test_every_current_joint_of_the_cell_has_two_cuts(cell):
    pair = CELLS["pair_cc"](SIZES)
    (_, y), = [reference.origin for reference in cell.drawing.cell.references]
    gates = {name: boxes for name, boxes in cell.gates.items() if name != "dummy"}
    gates.update({f"pair {name}": [type(box)(box.x0, box.y0 + y, box.x1, box.y1 + y) for box in boxes]
                  for name, boxes in pair.gates.items() if name != "dummy"})
    joints = joint_cuts(flat(cell), gates)
    assert {name for devices, *_ in joints for name in devices} == set(gates)
    assert single_cuts(joints) == []


def test_a_row_drawn_with_one_cut_per_joint_fails():
    # M7 and M8 as they were drawn before, one column on each terminal
    size = read_size(SIZES)
    drawing = Drawing("one_cut")
    length = device_length(size.fixed_l, 1)
    left = mosfet(drawing, "nfet", size.fixed_w, size.fixed_l, 1, SD_LEN / 2 - length, 0.0, implant=False)
    right = mosfet(drawing, "nfet", size.fixed_w, size.fixed_l, 1, -SD_LEN / 2, 0.0, implant=False)
    joints = joint_cuts(drawing.cell, {"M7": left.gates, "M8": right.gates})
    assert single_cuts(joints) == [(("M7",), 1, 1), (("M7", "M8"), 1, 1), (("M8",), 1, 1)]
