import math
from dataclasses import dataclass

from .primitives import CONT, GRID, M1_ENCL_MCON, MCON_SPACE, NPC_ENCL, Box, check_positive, snap, spread

# RES_XHIGH_PO RULES (um), as the kit's Magic tech file states them
MIN_W = 0.35                # P+ poly.1a, uhrpoly width
SLOT_W = 0.19               # licon.1b, the exact width of a contact on a precision resistor
SLOT_L = 2.00               # licon.1c
SLOT_SPACE_ALONG = 0.35     # licon.2b
SLOT_SPACE_ACROSS = 0.52    # Magic's spacing across a head, which meets the count rule (licon.2b is 0.35)
POLY_ENCL_SLOT = 0.08       # licon.8a
HEAD_EXTEND = 2.16          # licon.1c + li.5, the head beyond the body as Magic reads it
HEAD_GRAB = 0.08            # body that Magic reads into each head
MIN_L = round(MIN_W + 2 * HEAD_GRAB, 3)
URPM_ENCL = 0.20            # rpm.3
URPM_MIN_W = 1.27           # urpm.1a
PSDM_ENCL = 0.11            # the implant that Magic writes around the resistor


@dataclass
class Resistor:
    """Where a drawn res_xhigh_po has its body and its terminals."""
    w: float
    l: float
    body: Box                 # poly under the poly.res marker
    heads: tuple              # poly of the lower and the upper head
    pads: tuple               # met1 over the lower and the upper head
    cuts: int                 # licon slots in each head

    @property
    def outline(self):
        """Poly of the whole resistor, heads included."""
        return self.heads[0].union(self.heads[1])


def slot_columns(w):
    """Slots that fit side by side across a head of width w."""
    usable = w - 2 * POLY_ENCL_SLOT
    return max(1, math.floor((usable + SLOT_SPACE_ACROSS) / (SLOT_W + SLOT_SPACE_ACROSS) + 1e-9))


def slot_rows(w):
    """Slots in line along a head; a narrow head takes two so that no head hangs on one cut."""
    return 1 if slot_columns(w) > 1 else 2


def head_length(w):
    """Head poly beyond the poly.res marker, whose edge is the inner edge of the first slot."""
    rows = slot_rows(w)
    slots = rows * SLOT_L + (rows - 1) * SLOT_SPACE_ALONG + POLY_ENCL_SLOT
    return snap(max(slots, HEAD_EXTEND - HEAD_GRAB))


def check_size(w, l):
    check_positive(w=w, l=l)
    for name, value in (("w", w), ("l", l)):
        if snap(value) != round(value, 6):
            raise ValueError(f"{name} = {value} um is off the {GRID} um grid")
    if w < MIN_W - 1e-9:
        raise ValueError(f"w = {w} um is below the kit's {MIN_W} um for res_xhigh_po")

    # Magic reads 0.08 um of the body into each head and adds 0.16 um back to l,
    # but it checks P+ poly.1a on the shortened body, so l needs 0.16 um more than MIN_W.
    if l < MIN_L - 1e-9:
        raise ValueError(f"l = {l} um is below {MIN_L} um, which leaves Magic a body shorter than {MIN_W} um")


def res_xhigh_po(drawing, w, l, x0, y0, implants=True):
    """Draw one res_xhigh_po whose body, w wide, runs up from (x0, y0) for l between the heads.

    A group of resistors leaves out the implants and draws them once over
    the group, so the urpm, psdm and npc of neighbours do not notch.
    """
    check_size(w, l)
    x0, y0 = snap(x0), snap(y0)
    head = head_length(w)

    # BODY AND HEADS
    body = drawing.rect("poly_res", x0, y0, x0 + w, y0 + l)
    drawing.rect("poly", x0, y0 - head, x0 + w, y0 + l + head)
    lower = Box(x0, y0 - head, x0 + w, y0)
    upper = Box(x0, body.y1, x0 + w, body.y1 + head)

    # SLOTS
    columns, rows = slot_columns(w), slot_rows(w)
    span = columns * SLOT_W + (columns - 1) * SLOT_SPACE_ACROSS
    first_x = x0 + math.floor((w - span) / 2 / GRID + 1e-9) * GRID
    xs = [first_x + index * (SLOT_W + SLOT_SPACE_ACROSS) for index in range(columns)]
    for x in xs:
        for row in range(rows):
            offset = row * (SLOT_L + SLOT_SPACE_ALONG)
            drawing.rect("licon1", x, lower.y1 - offset - SLOT_L, x + SLOT_W, lower.y1 - offset)
            drawing.rect("licon1", x, upper.y0 + offset, x + SLOT_W, upper.y0 + offset + SLOT_L)

    # LI1, MCON AND MET1 OVER EACH HEAD
    pads = []
    for box in (lower, upper):
        drawing.box("li1", box)
        for x in xs:
            centre = x + SLOT_W / 2
            for yc in spread(box.height, CONT, MCON_SPACE, M1_ENCL_MCON):
                y = box.y0 + yc
                drawing.rect("mcon", centre - CONT / 2, y - CONT / 2, centre + CONT / 2, y + CONT / 2)
        pads.append(drawing.box("met1", box))

    resistor = Resistor(w, l, body, (lower, upper), tuple(pads), columns * rows)
    if implants:
        draw_implants(drawing, resistor.outline)
    return resistor


def draw_implants(drawing, poly):
    """urpm, psdm and npc over the poly of one resistor or a group of them."""
    urpm = poly.grow(URPM_ENCL)
    grow_x = max(0.0, math.ceil((URPM_MIN_W - urpm.width) / 2 / GRID - 1e-9) * GRID)
    grow_y = max(0.0, math.ceil((URPM_MIN_W - urpm.height) / 2 / GRID - 1e-9) * GRID)
    drawing.box("urpm", urpm.grow(grow_x, grow_y))
    drawing.box("psdm", poly.grow(PSDM_ENCL))
    drawing.box("npc", poly.grow(NPC_ENCL))
