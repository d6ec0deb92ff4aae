from dataclasses import dataclass

import gdstk

from ..transconductor import gm_unit_name, gm_unit_spice
from .cells import (
    BUS, BUS_OFFSET, BUS_PITCH, GATE_BUS_Y, HOLE_MARGIN, JOINT_CUTS, POSITION_GAP, RING_MARGIN, STRAP, Cell,
    PairSize, pair_cc,
)
from .primitives import (
    COLUMN_PITCH, DNWELL_OVER_HOLE, GATE_CUT_PITCH, GATE_PAD, GATE_PAD_GAP, IMPLANT_ENCL, KINDS, NWELL_ENCL,
    NWELL_OVER_DNWELL, SD_LEN, TWO_CUT_W, Box, Drawing, Mosfet, contact_column, deep_nwell, device_length,
    joined_columns, mosfet, snap, tap_ring, via_stack,
)

GATE_DROP = GATE_PAD_GAP + GATE_PAD / 2   # diffusion edge to the centre of its gate contact
PAIR_GAP = 0.60         # the pair's ring to the gate bus of the row below it
WELL_CLEARANCE = 1.00   # n-well edge to every p+ tap and n+ diffusion outside it
TIE = 0.50              # met1 bar from a dummy or the pair's ring to the outer ring
RING_WIDTH = 0.50


@dataclass
class Row:
    """Devices A and B of one half each, their terminals and the dummies at the row ends."""
    left: Mosfet
    right: Mosfet
    dummies: list
    drains: tuple       # met1 over the drain of A and of B
    source: Box         # met1 over the common source

    @property
    def top(self):
        return self.left.diff.y1

    @property
    def gate_y(self):
        return self.left.gate_pad.center[1]


def mirrored_row(drawing, kind, w, l, y0, gate_side):
    """A on the left and B on the right of x = 0, one finger each, on one diffusion whose middle
    is their common source, with a dummy of the same size at each end of the row."""
    length = device_length(l, 1)
    offset = GATE_CUT_PITCH / 2

    # A diffusion too narrow for two licon in a column takes a second column at every terminal.
    # The common source becomes two columns astride the axis, and each drain gains one beyond it.
    narrow = w < TWO_CUT_W
    shift = COLUMN_PITCH / 2 if narrow else 0.0
    x_left = snap(SD_LEN / 2 - length - shift)
    x_right = snap(-SD_LEN / 2 + shift)
    x_dummy = snap(x_left - 2 * shift - POSITION_GAP - length)

    # The gate contacts step outwards from each device, so the row is its own mirror image.
    def draw(x, sign):
        return mosfet(drawing, kind, w, l, 1, x, y0, gate_side=gate_side, contact_offset=sign * offset,
                      gate_cuts=JOINT_CUTS, implant=False)

    left = draw(x_left, -1)
    right = draw(x_right, 1)
    dummies = [draw(x_dummy, -1), draw(-x_dummy - length, 1)]
    drawing.box(KINDS[kind]["implant"], Box(x_dummy, y0, -x_dummy, y0 + w).grow(IMPLANT_ENCL))

    # TERMINALS
    drains = (left.sd_strips[0], right.sd_strips[1])
    source = left.sd_strips[1]
    if narrow:
        y1 = y0 + w
        outer = [contact_column(drawing, strip.center[0] + side * COLUMN_PITCH, y0, y1)
                 for strip, side in zip(drains, (-1, 1))]
        drains = tuple(joined_columns(drawing, [strip, extra], y0, y1) for strip, extra in zip(drains, outer))
        source = joined_columns(drawing, [left.sd_strips[1], right.sd_strips[0]], y0, y1)

        # the poly pads of A and B no longer meet over the wider source
        pad_y0 = y1 + GATE_PAD_GAP if gate_side == "top" else y0 - GATE_PAD_GAP - GATE_PAD
        drawing.rect("poly", left.gates[0].x1, pad_y0, right.gates[0].x0, pad_y0 + GATE_PAD)

    # GATE BUS
    pads = [via_stack(drawing, *device.gate_pad.center, "met1", "met2", cuts=JOINT_CUTS)["met2"]
            for device in (left, right)]
    y = left.gate_pad.center[1]
    drawing.rect("met2", pads[0].x0, y - BUS / 2, pads[1].x1, y + BUS / 2)
    return Row(left, right, dummies, drains, source)


def strip_to_bus(drawing, strip, y):
    """Two via1 from a source or drain strip to a met2 bus at y, with the strip drawn out to them."""
    pads = via_stack(drawing, strip.center[0], y, "met1", "met2", cuts=JOINT_CUTS)
    drawing.rect("met1", strip.x0, min(strip.y0, pads["met1"].y0), strip.x1, max(strip.y1, pads["met1"].y1))
    return pads["met2"]


def bus_to_strap(drawing, pads, x, y):
    """A met2 bus at y from the via1 landings to a met3 strap at x, joined by two via2."""
    via_stack(drawing, x, y, "met2", "met3", cuts=JOINT_CUTS)
    x0 = min([x] + [pad.x0 for pad in pads])
    x1 = max([x] + [pad.x1 for pad in pads])
    drawing.rect("met2", x0, y - BUS / 2, x1, y + BUS / 2)


def dummy_plate(drawing, device):
    """Gate, source and drain of a dummy on one met1 plate."""
    strips = device.sd_strips
    plate = Box(strips[0].x0, min(strips[0].y0, device.gate_pad.y0),
                strips[-1].x1, max(strips[0].y1, device.gate_pad.y1))
    return drawing.box("met1", plate)


def loads(drawing, size, y0):
    """M5 and M6 with their dummies, the vbp bus and the output landings, all inside the n+ ring."""
    row = mirrored_row(drawing, "pfet", size.load_w, size.load_l, y0, "top")
    output_y = snap(y0 - BUS_OFFSET)
    landings = [strip_to_bus(drawing, strip, output_y) for strip in row.drains]
    plates = [dummy_plate(drawing, device) for device in row.dummies]
    return row, output_y, landings, plates


def degeneration(drawing, size, y0):
    """M9 and M10 under the vmid and source buses, M7 and M8 over them."""
    tune = mirrored_row(drawing, "nfet", size.tune_w, size.tune_l, y0, "bottom")
    vmid_y = snap(tune.top + BUS_OFFSET)
    source_y = snap(vmid_y + BUS_PITCH)
    fixed = mirrored_row(drawing, "nfet", size.fixed_w, size.fixed_l, snap(source_y + BUS_OFFSET), "top")
    for row in (tune, fixed):
        strip_to_bus(drawing, row.source, vmid_y)
    landings = [[strip_to_bus(drawing, row.drains[side], source_y) for row in (tune, fixed)] for side in (0, 1)]
    return tune, fixed, vmid_y, source_y, landings


def gm_unit(size, generator, isolated=False):
    """The transconductor of Fig. 14(a): pair_cc as an instance, the tails below the degeneration
    below the pair, and the loads above it in their own n-well, all inside one p+ ring.

    With isolated, M7 to M10 sit in one p-well over a deep n-well, with the
    p-well's ring on vmid and the n-well ring of the deep n-well on vdd.
    """
    size.check()
    pair = pair_cc(PairSize(size.pair_w, size.pair_l, size.pair_fingers))
    top = Drawing(gm_unit_name(isolated))
    strap = {net: pair.drawing.ports[net][1].center[0] for net in ("sa", "sb", "da", "db")}

    # The pair is its own image under a half turn, so a strap that reaches y on one side reaches -y
    # on the other. The straps drawn here cover both spans, so that sa and sb, and outn and outp,
    # end up with straps that are mirror images.
    reach = {terminal: max(pair.drawing.ports[terminal + role][1].center[1] for role in "ab") + STRAP / 2
             for terminal in "sd"}

    # TAILS
    tails = mirrored_row(top, "nfet", size.tail_w, size.tail_l, 0.0, "bottom")
    tail_y = snap(tails.top + BUS_OFFSET)
    tail_landings = [strip_to_bus(top, strip, tail_y) for strip in tails.drains]

    # DEGENERATION, measured first when isolated so that its wells keep their clearance from the tails
    if isolated:
        measure = Drawing("degeneration")
        degeneration(measure, size, 0.0)
        rows = measure.bbox()
        well_reach = RING_MARGIN + RING_WIDTH + IMPLANT_ENCL + HOLE_MARGIN + DNWELL_OVER_HOLE + NWELL_OVER_DNWELL
        tune_y = snap(tails.top + WELL_CLEARANCE + well_reach - rows.y0)
    else:
        tune_y = snap(tail_y + BUS_PITCH + GATE_DROP)
    tune, fixed, vmid_y, source_y, degeneration_landings = degeneration(top, size, tune_y)
    if isolated:
        body_inner = Box(rows.x0, rows.y0 + tune_y, rows.x1, rows.y1 + tune_y).grow(RING_MARGIN)
        body, body_sides = tap_ring(top, body_inner, "p", RING_WIDTH)
        iso_well, iso_sides = deep_nwell(top, body.grow(IMPLANT_ENCL + HOLE_MARGIN), RING_WIDTH)

        # vmid bus out to the body ring on both sides
        x = body_sides[3].center[0]
        top.rect("met2", -x, vmid_y - BUS / 2, x, vmid_y + BUS / 2)
        for side in (-1, 1):
            via_stack(top, side * x, vmid_y, "met1", "met2", cuts=JOINT_CUTS)

    # PAIR
    pair_box = pair.drawing.bbox()
    if isolated:
        pair_y = snap(iso_well.y1 + WELL_CLEARANCE - pair_box.y0)
    else:
        pair_y = snap(fixed.gate_y + BUS / 2 + PAIR_GAP - pair_box.y0)
    top.cell.add(gdstk.Reference(pair.drawing.cell, (0, pair_y)))
    pair_box = Box(pair_box.x0, pair_box.y0 + pair_y, pair_box.x1, pair_box.y1 + pair_y)

    # Met2 over the top and bottom of the pair's ring, tied to it, to avoid coupling from the pair's
    # outermost buses (sa above, sb below) to the unlike rows above and below the pair.
    pair_ring = pair_box.grow(-IMPLANT_ENCL - RING_WIDTH / 2)   # centre line of the pair's ring
    for y in (pair_ring.y0, pair_ring.y1):
        top.rect("met2", pair_ring.x0, y - RING_WIDTH / 2, pair_ring.x1, y + RING_WIDTH / 2)
        for x in (pair_ring.x0, pair_ring.x1):
            via_stack(top, x, y, "met1", "met2", cuts=JOINT_CUTS)

    # SOURCES: met3 straps from the pair's own down to the tails
    for side, net in enumerate(("sa", "sb")):
        x = strap[net]
        bus_to_strap(top, tail_landings[side:side + 1], x, tail_y)
        bus_to_strap(top, degeneration_landings[side], x, source_y)
        top.rect("met3", x - STRAP / 2, tail_y - STRAP / 2, x + STRAP / 2, pair_y + reach["s"])

    # LOADS, measured first so that their n-well keeps its clearance from the pair's ring
    trial = Drawing("loads")
    loads(trial, size, 0.0)
    trial_box = trial.bbox()
    well_bottom = trial_box.y0 - RING_MARGIN - RING_WIDTH - NWELL_ENCL
    load_y = snap(pair_box.y1 + WELL_CLEARANCE - well_bottom)
    load, output_y, landings, plates = loads(top, size, load_y)
    inner = Box(trial_box.x0, trial_box.y0 + load_y, trial_box.x1, trial_box.y1 + load_y).grow(RING_MARGIN)
    well_ring, well_sides = tap_ring(top, inner, "n", RING_WIDTH)
    for box in plates + [load.source]:
        top.rect("met1", box.x0, inner.y0 - 0.01, box.x1, box.y1)

    # OUTPUTS: met3 straps from the pair's own up to the loads
    for landing, net in zip(landings, ("da", "db")):
        x = strap[net]
        bus_to_strap(top, [landing], x, output_y)
        top.rect("met3", x - STRAP / 2, pair_y - reach["d"], x + STRAP / 2, output_y + STRAP / 2)

    # OUTER RING AND ITS TIES
    well = well_ring.grow(NWELL_ENCL)
    outer_inner = top.bbox().union(pair_box).grow(RING_MARGIN).union(well.grow(WELL_CLEARANCE))
    if isolated:
        outer_inner = outer_inner.union(iso_well.grow(WELL_CLEARANCE))
    outer, sides = tap_ring(top, outer_inner, "p", RING_WIDTH)
    for box in [tails.source] + [dummy_plate(top, device) for device in tails.dummies]:
        top.rect("met1", box.x0, outer_inner.y0 - 0.01, box.x1, box.y1)

    def bar(x0, x1, y):
        top.rect("met1", x0, y - TIE / 2, x1, y + TIE / 2)

    # The degeneration dummies tie to the ring around them, which is vmid's body ring when isolated.
    tie = body_inner if isolated else outer_inner
    for each in (tune, fixed):
        left, right = (dummy_plate(top, device) for device in each.dummies)
        y = each.left.diff.center[1]
        bar(tie.x0 - 0.01, left.x0 + 0.01, y)
        bar(right.x1 - 0.01, tie.x1 + 0.01, y)
    bar(outer_inner.x0 - 0.01, pair_ring.x0, pair_y)
    bar(pair_ring.x1, outer_inner.x1 + 0.01, pair_y)

    # VDD OF THE DEEP N-WELL: a met2 strap on each side of the pair up to the loads' ring
    if isolated:
        x = snap((pair_box.x1 + outer_inner.x1) / 2)
        lower = iso_sides[0]
        upper = well_sides[1]
        for side in (-1, 1):
            top.rect("met2", side * (x - BUS / 2), lower.center[1], side * (x + BUS / 2), upper.center[1])
            for ring_side in (lower, upper):
                y = ring_side.center[1]
                corner = side * (ring_side.x1 - RING_WIDTH)
                via_stack(top, corner, y, "met1", "met2", cuts=JOINT_CUTS)
                top.rect("met2", corner, y - BUS / 2, side * (x + BUS / 2), y + BUS / 2)

    # PORTS
    def pin(metal, net, x, y):
        top.label(metal, net, Box(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))

    pin("met2", "inp", 0.0, pair_y + GATE_BUS_Y)
    pin("met2", "inn", 0.0, pair_y - GATE_BUS_Y)
    middle = (pair_box.y1 + well.y0) / 2
    pin("met3", "outn", strap["da"], middle)
    pin("met3", "outp", strap["db"], middle)
    pin("met2", "vctrl", 0.0, tune.gate_y)
    pin("met2", "vgate", 0.0, fixed.gate_y)
    pin("met2", "vbn", 0.0, tails.gate_y)
    pin("met2", "vbp", 0.0, load.gate_y)
    pin("met2", "vmid", 0.0, vmid_y)
    pin("met1", "vdd", 0.0, well_sides[1].center[1])
    pin("met1", "vss", 0.0, sides[0].center[1])

    gates = {"M3": tails.left.gates, "M4": tails.right.gates, "M5": load.left.gates, "M6": load.right.gates,
             "M7": fixed.left.gates, "M8": fixed.right.gates, "M9": tune.left.gates, "M10": tune.right.gates,
             "dummy": [gate for each in (tails, load, fixed, tune) for device in each.dummies
                       for gate in device.gates]}
    return Cell(top, gm_unit_spice(size, generator, isolated), gates)
