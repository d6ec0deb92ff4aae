import math
from dataclasses import dataclass, field

import gdstk

from .layers import gds, label_layer, layer

GRID = 0.005

# SKY130 PERIPHERY RULES USED BY THE GENERATORS (um)
DIFF_MIN_W = 0.42           # smallest nfet_01v8 and pfet_01v8 width with a model bin
POLY_MIN_L = 0.15           # poly.1a
POLY_ENDCAP = 0.13          # poly.8
CONT = 0.17                 # licon.1, ct.1
LICON_SPACE = 0.17          # licon.2
LICON_TO_GATE = 0.06        # licon.11 is 0.055
DIFF_ENCL_LICON = 0.06      # licon.5c, both directions here
TAP_ENCL_LICON = 0.12       # licon.7
LI_ENCL = 0.08              # li.5
MCON_SPACE = 0.19           # ct.2
M1_ENCL_MCON = 0.06         # m1.5, both directions here
VIA1 = 0.15                 # via.1a
VIA1_SPACE = 0.17           # via.2
M1_ENCL_VIA1 = 0.085        # via.5a, both directions here
M2_ENCL_VIA1 = 0.085        # m2.5
VIA2 = 0.20                 # via2.1a
VIA2_SPACE = 0.20           # via2.2
M2_ENCL_VIA2 = 0.085        # via2.5
M3_ENCL_VIA2 = 0.065        # m3.4
VIA3 = 0.20                 # via3.1
VIA3_SPACE = 0.20           # via3.2
M3_ENCL_VIA3 = 0.09         # via3.5
M4_ENCL_VIA3 = 0.065        # m4.3
M1_MIN_AREA = 0.083         # m1.6, um2
M2_MIN_AREA = 0.0676        # m2.6, um2
M3_MIN_AREA = 0.24          # m3.6, um2
M4_MIN_AREA = 0.24          # m4.4a, um2
METAL_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
METAL_SPACE = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
IMPLANT_ENCL = 0.125        # nsd.5a, psd.5a
NPC_ENCL = 0.10             # licon.15
NWELL_ENCL = 0.18           # difftap.8, difftap.10
DNWELL_MIN_W = 3.0          # dnwell.2
NWELL_OVER_DNWELL = 0.40    # nwell.5, outside the deep n-well's edge
DNWELL_OVER_HOLE = 1.03     # nwell.6, inside it
GATE_PAD = CONT + 2 * LI_ENCL   # poly, li1 and met1 pad of a gate contact
GATE_PAD_GAP = 0.20         # diffusion edge to the poly pad of the gate contact
GATE_CUT_PITCH = CONT + MCON_SPACE   # licon and mcon of a gate contact share the ct.2 pitch
SD_LEN = LICON_TO_GATE + CONT + LICON_TO_GATE
SD_STRIP = 0.29             # met1 strip over a source or drain, wide enough for via1
TWO_CUT_W = 2 * CONT + LICON_SPACE + 2 * DIFF_ENCL_LICON   # narrowest diffusion with two licon in a column
COLUMN_PITCH = CONT + MCON_SPACE   # contact columns side by side on one terminal

KINDS = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm"},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm"},
}


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def check_positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{name} must be a number, got {value!r}")
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")


def check_count(name, value):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be at least 1, got {value}")


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


class Drawing:
    """A gdstk cell drawn on the manufacturing grid, with its port labels."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.ports = {}

    def rect(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {name} rectangle at ({x0}, {y0})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), **gds(name)))
        return Box(x0, y0, x1, y1)

    def box(self, name, box):
        return self.rect(name, box.x0, box.y0, box.x1, box.y1)

    def label(self, metal, text, box):
        """Label a port on a metal shape, with a pin shape under the text."""
        number, datatype = label_layer(metal)
        x, y = box.center
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
        pin_number, pin_datatype = layer(f"{metal}_pin")
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                      layer=pin_number, datatype=pin_datatype))
        self.ports[text] = (metal, box)

    def bbox(self, names=None):
        shapes = [p for p in self.cell.polygons
                  if names is None or (p.layer, p.datatype) in {layer(n) for n in names}]
        if not shapes:
            raise ValueError(f"cell {self.cell.name} has no shapes")
        (x0, y0), (x1, y1) = gdstk.Cell("tmp").add(*[p.copy() for p in shapes]).bounding_box()
        return Box(snap(x0), snap(y0), snap(x1), snap(y1))

    def merge_from(self, other, rotate_half_turn=False):
        """Copy another drawing's shapes, turned by 180 degrees about the origin if asked."""
        for polygon in other.cell.polygons:
            copy = polygon.copy()
            if rotate_half_turn:
                copy.rotate(math.pi)
            copy.points[:] = [[snap(x), snap(y)] for x, y in copy.points]
            self.cell.add(copy)


def spread(length, size, space, margin):
    """Centres of as many cuts of a size as fit along a length with a margin at each end."""
    usable = length - 2 * margin
    count = max(1, math.floor((usable + space) / (size + space) + 1e-9))
    if usable < size - 1e-9:
        raise ValueError(f"no room for a {size} um cut in {length} um with {margin} um margins")
    span = count * size + (count - 1) * space
    first = (length - span) / 2 + size / 2
    return [first + i * (size + space) for i in range(count)]


def licon_column(drawing, x, y0, y1, margin):
    """Contacts from diffusion or poly to li1 in a column, with the li1 strip over them."""
    centres = spread(y1 - y0, CONT, LICON_SPACE, margin)
    for yc in centres:
        drawing.rect("licon1", x - CONT / 2, y0 + yc - CONT / 2, x + CONT / 2, y0 + yc + CONT / 2)
    top = y0 + centres[-1] + CONT / 2 + LI_ENCL
    bottom = y0 + centres[0] - CONT / 2 - LI_ENCL
    return drawing.rect("li1", x - CONT / 2, bottom, x + CONT / 2, top)


def mcon_column(drawing, x, y0, y1):
    """mcon cuts from li1 to met1 along a li1 strip."""
    centres = spread(y1 - y0, CONT, MCON_SPACE, 0.0)
    for yc in centres:
        drawing.rect("mcon", x - CONT / 2, y0 + yc - CONT / 2, x + CONT / 2, y0 + yc + CONT / 2)
    return Box(x - CONT / 2, y0 + centres[0] - CONT / 2, x + CONT / 2, y0 + centres[-1] + CONT / 2)


VIA_STEPS = [
    # cut, size, space, lower metal, upper metal, lower enclosure, upper enclosure
    ("mcon", CONT, MCON_SPACE, "li1", "met1", 0.0, M1_ENCL_MCON),
    ("via", VIA1, VIA1_SPACE, "met1", "met2", M1_ENCL_VIA1, M2_ENCL_VIA1),
    ("via2", VIA2, VIA2_SPACE, "met2", "met3", M2_ENCL_VIA2, M3_ENCL_VIA2),
    ("via3", VIA3, VIA3_SPACE, "met3", "met4", M3_ENCL_VIA3, M4_ENCL_VIA3),
]


def cut_offsets(cuts, size, space):
    """Centres of a row of cuts at their smallest pitch, from the middle of the row."""
    check_count("cuts", cuts)
    return [(index - (cuts - 1) / 2) * (size + space) for index in range(cuts)]


def via_stack(drawing, x, y, bottom, top, cuts=1, axis="x"):
    """Cuts of each via from metal bottom up to metal top, in a row along axis centred on (x, y)."""
    check_count("cuts", cuts)
    if axis not in ("x", "y"):
        raise ValueError(f"axis must be x or y, got {axis!r}")
    names = [step[3] for step in VIA_STEPS] + ["met4"]
    if bottom not in names or top not in names or names.index(bottom) >= names.index(top):
        raise ValueError(f"no via stack from {bottom} to {top}")
    pads = {}
    for cut, size, space, lower, upper, lower_encl, upper_encl in VIA_STEPS:
        if names.index(lower) < names.index(bottom) or names.index(upper) > names.index(top):
            continue
        half = size / 2
        for offset in cut_offsets(cuts, size, space):
            cx, cy = (x + offset, y) if axis == "x" else (x, y + offset)
            drawing.rect(cut, cx - half, cy - half, cx + half, cy + half)
        row = cuts * size + (cuts - 1) * space
        for metal, encl in ((lower, lower_encl), (upper, upper_encl)):
            along = max(row + 2 * encl, METAL_WIDTH[metal])
            across = max(size + 2 * encl, METAL_WIDTH[metal])
            width, height = (along, across) if axis == "x" else (across, along)
            pad = Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            pads[metal] = pad if metal not in pads else pads[metal].union(pad)
    for metal, pad in pads.items():
        if metal == "met1" and pad.width * pad.height < M1_MIN_AREA:
            pad = pad.grow(0.0, (M1_MIN_AREA / pad.width - pad.height) / 2 + GRID)
        if metal == "met2" and pad.width * pad.height < M2_MIN_AREA:
            pad = pad.grow(0.0, (M2_MIN_AREA / pad.width - pad.height) / 2 + GRID)
        if metal == "met3" and pad.width * pad.height < M3_MIN_AREA:
            pad = pad.grow((M3_MIN_AREA ** 0.5 - pad.width) / 2 + GRID)
        if metal == "met4" and pad.width * pad.height < M4_MIN_AREA:
            pad = pad.grow((M4_MIN_AREA ** 0.5 - pad.width) / 2 + GRID)
        drawing.box(metal, pad)
    return pads


@dataclass
class Mosfet:
    """Where a drawn multi-finger MOSFET has its terminals."""
    kind: str
    w: float
    l: float
    fingers: int
    diff: Box
    gates: list = field(default_factory=list)        # channel of each finger
    sd_strips: list = field(default_factory=list)    # met1 over each source and drain, left to right
    gate_pad: Box = None                               # met1 over the gate contact
    gate_x: float = 0.0                                # first gate cut, where a wire meets the pad

    @property
    def finger_width(self):
        return self.w / self.fingers

    def terminal(self, column):
        """'s' or 'd' for a source or drain column, counted from the left."""
        return "s" if column % 2 == 0 else "d"


def device_length(l, fingers):
    return fingers * l + (fingers + 1) * SD_LEN


def mosfet(drawing, kind, w, l, fingers, x0, y0, gate_side="bottom", contact_offset=0.0,
           gate_cuts=1, implant=True, centre_cuts=False):
    """Draw a MOSFET of total width w over fingers with shared diffusion at (x0, y0).

    gate_side puts the poly pad that joins the gates above or below the
    diffusion; contact_offset moves its contact from the centre in x.
    A contact of gate_cuts cuts runs from there away from the centre, or
    towards -x when centred, unless centre_cuts centres the row of cuts
    on that point. A row of devices leaves out the implant and draws one
    over the row.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}, expected nfet or pfet")
    check_positive(w=w, l=l)
    check_count("fingers", fingers)
    check_count("gate_cuts", gate_cuts)
    finger_w = w / fingers
    if snap(finger_w) != round(finger_w, 6):
        raise ValueError(f"finger width {finger_w} um is off the {GRID} um grid")
    if finger_w < DIFF_MIN_W - 1e-9:
        raise ValueError(f"finger width {finger_w} um is below {DIFF_MIN_W} um")
    if l < POLY_MIN_L - 1e-9 or snap(l) != round(l, 6):
        raise ValueError(f"L {l} um is below {POLY_MIN_L} um or off the grid")
    if gate_side not in ("top", "bottom"):
        raise ValueError(f"gate_side must be top or bottom, got {gate_side!r}")

    pitch = l + SD_LEN
    length = device_length(l, fingers)
    diff = drawing.rect("diff", x0, y0, x0 + length, y0 + finger_w)
    if implant:
        drawing.box(KINDS[kind]["implant"], diff.grow(IMPLANT_ENCL))
    device = Mosfet(kind, w, l, fingers, diff)

    # gates and the poly pad that joins them
    if gate_side == "bottom":
        pad = Box(x0, y0 - GATE_PAD_GAP - GATE_PAD, x0 + length, y0 - GATE_PAD_GAP)
    else:
        pad = Box(x0, diff.y1 + GATE_PAD_GAP, x0 + length, diff.y1 + GATE_PAD_GAP + GATE_PAD)
    for index in range(fingers):
        gx = x0 + SD_LEN + index * pitch
        if gate_side == "bottom":
            gate = drawing.rect("poly", gx, pad.y1, gx + l, diff.y1 + POLY_ENDCAP)
        else:
            gate = drawing.rect("poly", gx, diff.y0 - POLY_ENDCAP, gx + l, pad.y0)
        device.gates.append(Box(gate.x0, diff.y0, gate.x1, diff.y1))
    drawing.box("poly", pad)
    cx = (pad.x0 + pad.x1) / 2 + contact_offset
    cy = (pad.y0 + pad.y1) / 2
    step = GATE_CUT_PITCH if contact_offset > 0 else -GATE_CUT_PITCH
    xs = sorted(cx + index * step for index in range(gate_cuts))
    if centre_cuts:
        xs = [cx + offset for offset in cut_offsets(gate_cuts, CONT, GATE_CUT_PITCH - CONT)]
    if xs[0] - GATE_PAD / 2 < pad.x0 - 1e-9 or xs[-1] + GATE_PAD / 2 > pad.x1 + 1e-9:
        raise ValueError(f"gate contact of {gate_cuts} cuts at offset {contact_offset} um "
                         "leaves the poly pad")
    half = CONT / 2
    for x in xs:
        drawing.rect("licon1", x - half, cy - half, x + half, cy + half)
        drawing.rect("mcon", x - half, cy - half, x + half, cy + half)
    drawing.rect("npc", xs[0] - half - NPC_ENCL, cy - half - NPC_ENCL,
                 xs[-1] + half + NPC_ENCL, cy + half + NPC_ENCL)
    drawing.rect("li1", xs[0] - GATE_PAD / 2, cy - GATE_PAD / 2, xs[-1] + GATE_PAD / 2, cy + GATE_PAD / 2)
    device.gate_pad = drawing.rect("met1", xs[0] - SD_STRIP / 2, cy - SD_STRIP / 2,
                                   xs[-1] + SD_STRIP / 2, cy + SD_STRIP / 2)
    device.gate_x = cx

    # sources and drains
    for column in range(fingers + 1):
        sx = x0 + SD_LEN / 2 + column * pitch
        device.sd_strips.append(contact_column(drawing, sx, y0, diff.y1))
    return device


def contact_column(drawing, x, y0, y1):
    """licon and mcon in a column at x over a diffusion from y0 to y1, with li1 and a met1 strip over them."""
    li = licon_column(drawing, x, y0, y1, DIFF_ENCL_LICON)
    cuts = mcon_column(drawing, x, li.y0, li.y1)
    return drawing.rect("met1", x - SD_STRIP / 2, cuts.y0 - M1_ENCL_MCON, x + SD_STRIP / 2, cuts.y1 + M1_ENCL_MCON)


def joined_columns(drawing, strips, y0, y1):
    """Diffusion, li1 and met1 across contact columns whose met1 strips are given, making them one terminal."""
    x0 = min(strip.center[0] for strip in strips)
    x1 = max(strip.center[0] for strip in strips)
    drawing.rect("diff", x0 - SD_LEN / 2, y0, x1 + SD_LEN / 2, y1)
    bottom = max(strip.y0 for strip in strips)
    top = min(strip.y1 for strip in strips)
    drawing.rect("li1", x0, bottom, x1, top)
    return drawing.rect("met1", x0 - SD_STRIP / 2, min(strip.y0 for strip in strips),
                        x1 + SD_STRIP / 2, max(strip.y1 for strip in strips))


def ring_sides(outer, inner):
    """Bottom, top, left and right sides of the ring between two boxes."""
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def tap_ring(drawing, inner, kind, width=0.5, well=True):
    """A tap ring around a box, with contacts, li1 and met1 all round.

    kind 'p' draws a p+ substrate ring; kind 'n' draws an n+ ring and the
    n-well that encloses it and everything inside, unless well is false.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind must be p or n, got {kind!r}")
    check_positive(width=width)
    outer = inner.grow(width)
    sides = ring_sides(outer, inner)
    ring_tap(drawing, outer, sides, kind, width, well)
    ring_metal(drawing, outer, sides, width)
    return outer, sides


def deep_nwell(drawing, hole, width=0.5):
    """A deep n-well under a box, the n-well ring over its edge and an n+ tap ring in that n-well.

    The box is left as a p-well isolated from the substrate. The n-well
    covers the deep n-well's edge from 1.03 um inside to 0.4 um outside,
    and the tap ring runs along the middle of it.
    """
    check_positive(width=width)
    band = DNWELL_OVER_HOLE + NWELL_OVER_DNWELL
    if width > band - 2 * NWELL_ENCL + 1e-9:
        raise ValueError(f"a tap ring of {width} um does not fit in the {band} um n-well ring")
    dnwell = hole.grow(DNWELL_OVER_HOLE)
    if min(dnwell.width, dnwell.height) < DNWELL_MIN_W - 1e-9:
        raise ValueError(f"deep n-well of {dnwell.width:.3f} by {dnwell.height:.3f} um is below "
                         f"{DNWELL_MIN_W} um")
    drawing.box("dnwell", dnwell)
    outer = dnwell.grow(NWELL_OVER_DNWELL)
    for side in ring_sides(outer, hole):
        drawing.box("nwell", side)
    tap_outer, sides = tap_ring(drawing, hole.grow((band - width) / 2), "n", width, well=False)
    return outer, sides


def ring_cuts(outer, width, space):
    """Centres of cuts along the middle of each side of a ring, clear of the corners."""
    middle = width / 2
    corner = width + TAP_ENCL_LICON
    centres = []
    for y in (outer.y0 + middle, outer.y1 - middle):
        centres += [(outer.x0 + corner + xc, y)
                    for xc in spread(outer.width - 2 * corner, CONT, space, 0.0)]
    for x in (outer.x0 + middle, outer.x1 - middle):
        centres += [(x, outer.y0 + corner + yc)
                    for yc in spread(outer.height - 2 * corner, CONT, space, 0.0)]
    return centres


def ring_tap(drawing, outer, sides, kind, width, well=True):
    implant = "psdm" if kind == "p" else "nsdm"
    for side in sides:
        drawing.box("tap", side)
        drawing.box(implant, side.grow(IMPLANT_ENCL))
    if kind == "n" and well:
        drawing.box("nwell", outer.grow(NWELL_ENCL))
    for x, y in ring_cuts(outer, width, LICON_SPACE):
        drawing.rect("licon1", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def ring_metal(drawing, outer, sides, width):
    for side in sides:
        drawing.box("li1", side)
        drawing.box("met1", side)
    for x, y in ring_cuts(outer, width, MCON_SPACE):
        drawing.rect("mcon", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
