import math
from dataclasses import dataclass

from ..bias import RESISTOR
from ..netlist import Device, subckt
from .primitives import (
    GATE_PAD, IMPLANT_ENCL, KINDS, M1_ENCL_VIA1, M2_ENCL_VIA1, METAL_SPACE, SD_LEN, SD_STRIP, VIA1,
    VIA1_SPACE, Box, Drawing, check_count, check_positive, deep_nwell, device_length, mosfet, snap,
    tap_ring, via_stack,
)
from .resistor import draw_implants, res_xhigh_po

GENERATOR = "vantage_notch.layout.cells"

BUS = 0.30            # met2 bus width
BUS_PITCH = 0.50
POSITION_GAP = 0.50   # diffusion to diffusion between positions of a row
STRAP = 0.40          # met3 strap joining the buses above and below the rows
STRAP_PITCH = 0.90    # met3 space from a strap to the next one's widened via2 landing
GATE_BUS_Y = 0.25     # centre of the upper gate bus; the lower one is its mirror
RING_MARGIN = 0.40
CONTACT_SHIFT = 0.25  # gate contacts sit off centre so both rows' gate wires pass
ROW_Y = 1.10          # bottom of the upper row's diffusion
BUS_OFFSET = 0.45     # diffusion top to the inner bus centre, not a kit rule
JOINT_CUTS = 2        # cuts at every via1, via2 and gate contact, so one open cut disconnects nothing
RES_GAP = 0.50        # between the bodies of res_pair, where poly.2 asks 0.21
# Resistor poly to the tap of the ring. poly.9 asks 0.48, and psdm.1 between the
# resistors' implant and the ring's asks more.
RES_RING_MARGIN = 0.70


@dataclass
class PairSize:
    w: float = 4.0
    l: float = 1.0
    fingers: int = 4

    def check(self):
        check_positive(w=self.w, l=self.l)
        check_count("fingers", self.fingers)
        if self.fingers % 4:
            raise ValueError(f"fingers must be a multiple of 4 for ABBA over two rows, got {self.fingers}")

    @property
    def finger_w(self):
        return self.w / self.fingers

    @property
    def per_position(self):
        return self.fingers // 4


def matched_pair(name, kind, size=None):
    """Two devices A and B placed ABBA over two rows, with a dummy at each row end, in a tap ring.

    The lower row is the upper row turned by half a turn with A and B
    exchanged, so the two halves are drawn and routed alike and share a
    centroid. kind 'nfet' sits in a p+ ring that is its only substrate tie
    (port vss); kind 'pfet' sits in an n-well with an n+ ring (port vdd).
    """
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}, expected nfet or pfet")
    size = size or PairSize()
    size.check()
    supply = "vss" if kind == "nfet" else "vdd"
    half = Drawing(f"{name}_half")
    k = size.per_position
    fw = size.finger_w
    active_len = device_length(size.l, k)
    dummy_len = device_length(size.l, 1)
    order = ["dummy", "a", "b", "b", "a", "dummy"]
    lengths = [dummy_len if p == "dummy" else active_len for p in order]
    total = sum(lengths) + POSITION_GAP * (len(order) - 1)
    shift = min(CONTACT_SHIFT, active_len / 2 - GATE_PAD / 2)
    # the gate wires of the two rows pass each other with their via1 landings, which are wider than a wire
    gate_landing = max(VIA1 + 2 * M1_ENCL_VIA1, SD_STRIP)
    if 2 * shift < gate_landing + METAL_SPACE["met1"]:
        raise ValueError(f"L = {size.l} um leaves no room for the gate wires of both rows")
    landing = JOINT_CUTS * VIA1 + (JOINT_CUTS - 1) * VIA1_SPACE + 2 * M1_ENCL_VIA1
    if size.l + SD_LEN < landing / 2 + METAL_SPACE["met1"] + SD_STRIP / 2:
        raise ValueError(f"L = {size.l} um leaves no room for {JOINT_CUTS} via1 side by side "
                         "on each source and drain strip")

    # UPPER ROW
    positions = []
    x = snap(-total / 2)
    for role, length in zip(order, lengths):
        fingers = 1 if role == "dummy" else k
        offset = 0.0 if role == "dummy" else -shift

        # The second gate cut steps away from the device centre, clear of the other row's wire.
        device = mosfet(half, kind, fw * fingers, size.l, fingers, x, ROW_Y,
                        gate_side="bottom", contact_offset=offset, gate_cuts=JOINT_CUTS,
                        implant=False)
        positions.append((role, device))
        x = snap(x + length + POSITION_GAP)
    diff_top = ROW_Y + fw
    edge = snap(total / 2)
    half.box(KINDS[kind]["implant"], Box(-edge, ROW_Y, edge, diff_top).grow(IMPLANT_ENCL))

    # BUSES ABOVE THE UPPER ROW, inner to outer
    bus_nets = ["db", "da", "sb", "sa"]
    bus_y = {net: snap(diff_top + BUS_OFFSET + i * BUS_PITCH) for i, net in enumerate(bus_nets)}
    strap_x = {"d": snap(edge + RING_MARGIN / 2 + STRAP / 2 + 0.2)}
    strap_x["s"] = snap(strap_x["d"] + STRAP_PITCH)
    landings = {net: [] for net in bus_nets}
    for role, device in positions:
        if role == "dummy":
            continue
        for column, strip in enumerate(device.sd_strips):
            net = device.terminal(column) + role
            pads = via_stack(half, strip.center[0], bus_y[net], "met1", "met2", cuts=JOINT_CUTS)
            half.rect("met1", strip.x0, strip.y0, strip.x1, pads["met1"].y1)
            landings[net].append(pads["met2"])
    for net, y in bus_y.items():
        terminal, role = net[0], net[1]
        sx = strap_x[terminal]
        if role == "a":
            x0, x1 = -sx - STRAP / 2, max(pad.x1 for pad in landings[net])
        else:
            x0, x1 = min(pad.x0 for pad in landings[net]), sx + STRAP / 2
        half.rect("met2", x0, y - BUS / 2, x1, y + BUS / 2)
        strap_centre = -sx if role == "a" else sx
        via_stack(half, strap_centre, y, "met2", "met3", cuts=JOINT_CUTS)
        half.rect("met3", strap_centre - STRAP / 2, 0.0, strap_centre + STRAP / 2, y + STRAP / 2)

    # GATE WIRES TO THE BUSES BETWEEN THE ROWS
    gate_x = [device.gate_x for r, device in positions if r != "dummy"]
    bus_reach = max(abs(x) for x in gate_x) + shift + VIA1 / 2 + M2_ENCL_VIA1
    half.rect("met2", -bus_reach, GATE_BUS_Y - BUS / 2, bus_reach, GATE_BUS_Y + BUS / 2)
    for role, device in positions:
        if role == "dummy":
            continue
        pad = device.gate_pad
        xc = device.gate_x
        y = GATE_BUS_Y if role == "a" else -GATE_BUS_Y

        # The cuts run along the wire from the bus centre away from the other gate bus,
        # because the other row's gate wire passes too close for a row across it.
        away = (JOINT_CUTS - 1) * (VIA1 + VIA1_SPACE) / 2
        vias = via_stack(half, xc, y + math.copysign(away, y), "met1", "met2",
                         cuts=JOINT_CUTS, axis="y")
        half.rect("met1", xc - SD_STRIP / 2, min(vias["met1"].y0, pad.y0),
                  xc + SD_STRIP / 2, max(vias["met1"].y1, pad.y1))

    # DUMMIES: gate, source and drain on one met1 plate
    plates = []
    for role, device in positions:
        if role != "dummy":
            continue
        strips = device.sd_strips
        plate = Box(strips[0].x0, device.gate_pad.y0, strips[-1].x1, strips[0].y1)
        half.box("met1", plate)
        plates.append(plate)

    # WHOLE CELL
    top = Drawing(name)
    top.merge_from(half)
    top.merge_from(half, rotate_half_turn=True)
    inner = top.bbox().grow(RING_MARGIN)
    outer, sides = tap_ring(top, inner, "p" if kind == "nfet" else "n")
    for plate in plates:
        top.rect("met1", plate.x0, plate.y1 - 0.01, plate.x1, inner.y1 + 0.01)
        top.rect("met1", -plate.x1, -inner.y1 - 0.01, -plate.x0, -plate.y1 + 0.01)

    # PORTS
    for net, y in bus_y.items():
        x0 = -strap_x[net[0]] if net[1] == "a" else strap_x[net[0]]
        top.label("met2", net, Box(snap(x0 - 0.1), snap(y - 0.1), snap(x0 + 0.1), snap(y + 0.1)))
    top.label("met2", "ga", Box(-0.1, GATE_BUS_Y - 0.1, 0.1, GATE_BUS_Y + 0.1))
    top.label("met2", "gb", Box(-0.1, -GATE_BUS_Y - 0.1, 0.1, -GATE_BUS_Y + 0.1))
    ring_top = sides[1]
    top.label("met1", supply, Box(-0.1, snap(ring_top.center[1] - 0.1), 0.1, snap(ring_top.center[1] + 0.1)))

    # SCHEMATIC
    model = KINDS[kind]["model"]
    body = supply
    devices = []
    for device_name in ("a", "b"):
        for index in range(size.fingers):
            devices.append(Device(f"{device_name.upper()}{index + 1}", model,
                                  (f"d{device_name}", f"g{device_name}", f"s{device_name}", body),
                                  {"w": fw, "l": size.l}))
    for index in range(4):
        devices.append(Device(f"DUMMY{index + 1}", model, (supply,) * 4, {"w": fw, "l": size.l}))
    ports = ["da", "db", "ga", "gb", "sa", "sb", supply]
    spice = subckt(name, ports, devices, f"{GENERATOR}.matched_pair({kind}, w={size.w}, "
                   f"l={size.l}, fingers={size.fingers})")
    gates = {"a": [], "b": [], "dummy": []}
    turned = {"a": "b", "b": "a", "dummy": "dummy"}
    for role, device in positions:
        for gate in device.gates:
            gates[role].append(gate)
            gates[turned[role]].append(Box(-gate.x1, -gate.y1, -gate.x0, -gate.y0))
    return Cell(top, spice, gates)


@dataclass
class Cell:
    drawing: Drawing
    spice: str
    gates: dict       # gate rectangles of each device, in the cell's coordinates

    @property
    def name(self):
        return self.drawing.cell.name


def centroid(boxes):
    """Area-weighted centre of a set of rectangles."""
    total = sum(b.width * b.height for b in boxes)
    if total <= 0:
        raise ValueError("no area to take a centroid of")
    x = sum(b.width * b.height * b.center[0] for b in boxes) / total
    y = sum(b.width * b.height * b.center[1] for b in boxes) / total
    return x, y


def pair_cc(size=None):
    """The NMOS input pair of the transconductors."""
    return matched_pair("pair_cc", "nfet", size)


def pfet_pair(size=None):
    """Test cell of the PMOS primitive: two pfet_01v8 in an n-well with its n+ ring."""
    return matched_pair("pfet_pair", "pfet", size)


def res_pair(w=0.69, l=14.0):
    """Test cell of the res_xhigh_po primitive: two bodies in series, side by side, in a p+ ring."""
    top = Drawing("res_pair")
    y0 = snap(-l / 2)
    first = res_xhigh_po(top, w, l, -RES_GAP / 2 - w, y0, implants=False)
    second = res_xhigh_po(top, w, l, RES_GAP / 2, y0, implants=False)
    poly = first.outline.union(second.outline)
    draw_implants(top, poly)

    # mid joins the upper heads
    upper = first.pads[1].union(second.pads[1])
    top.box("met1", upper)
    _, sides = tap_ring(top, poly.grow(RES_RING_MARGIN), "p")

    # PORTS
    for name, pad in (("a", first.pads[0]), ("mid", upper), ("b", second.pads[0])):
        x, y = pad.center
        top.label("met1", name, Box(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))
    ring_top = sides[1]
    top.label("met1", "vss", Box(-0.1, snap(ring_top.center[1] - 0.1), 0.1, snap(ring_top.center[1] + 0.1)))

    # SCHEMATIC
    devices = [Device("R1", RESISTOR, ("a", "mid", "vss"), {"w": w, "l": l}),
               Device("R2", RESISTOR, ("mid", "b", "vss"), {"w": w, "l": l})]
    spice = subckt("res_pair", ["a", "mid", "b", "vss"], devices, f"{GENERATOR}.res_pair(w={w}, l={l})")
    return Cell(top, spice, {})


HOLE_MARGIN = 0.40    # implant of the body ring to the inner edge of the n-well ring


def iso_nfet(w=2.0, l=1.0, fingers=2):
    """Test cell of the deep n-well primitive: one nfet_01v8 in an isolated p-well whose p+ ring
    ties the body to the source, the deep n-well's n+ ring (port vdd) and a p+ substrate ring (port vss)."""
    check_positive(w=w, l=l)
    check_count("fingers", fingers)
    if fingers % 2:
        raise ValueError(f"fingers must be even so that both outer columns are sources, got {fingers}")
    top = Drawing("iso_nfet")
    length = device_length(l, fingers)
    device = mosfet(top, "nfet", w, l, fingers, snap(-length / 2), 0.0, gate_side="bottom",
                    gate_cuts=JOINT_CUTS)

    # BODY RING, joined to every source strip
    inner = top.bbox().grow(RING_MARGIN)
    body, body_sides = tap_ring(top, inner, "p")
    for column, strip in enumerate(device.sd_strips):
        if device.terminal(column) == "s":
            top.rect("met1", strip.x0, strip.y0, strip.x1, inner.y1 + 0.01)

    # DEEP N-WELL AND SUBSTRATE RING
    well, well_sides = deep_nwell(top, body.grow(IMPLANT_ENCL + HOLE_MARGIN))
    outer, sides = tap_ring(top, well.grow(1.0), "p")

    # PORTS
    drains = [strip for column, strip in enumerate(device.sd_strips) if device.terminal(column) == "d"]
    top.label("met1", "d", Box(drains[0].center[0] - 0.1, drains[0].center[1] - 0.1,
                               drains[0].center[0] + 0.1, drains[0].center[1] + 0.1))
    gate = device.gate_pad.center
    top.label("met1", "g", Box(gate[0] - 0.1, gate[1] - 0.1, gate[0] + 0.1, gate[1] + 0.1))
    for net, side in (("s", body_sides[1]), ("vdd", well_sides[1]), ("vss", sides[1])):
        y = side.center[1]
        top.label("met1", net, Box(-0.1, snap(y - 0.1), 0.1, snap(y + 0.1)))

    # SCHEMATIC
    model = KINDS["nfet"]["model"]
    devices = [Device(f"M{index + 1}", model, ("d", "g", "s", "s"), {"w": w / fingers, "l": l})
               for index in range(fingers)]
    spice = subckt("iso_nfet", ["d", "g", "s", "vdd", "vss"], devices,
                   f"{GENERATOR}.iso_nfet(w={w}, l={l}, fingers={fingers})")
    return Cell(top, spice, {"m": device.gates})
